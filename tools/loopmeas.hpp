// Phase error and supply power of a loop run, from an ngspice wrdata table
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace loopmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &column(const std::string &name) const
    {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name)
                return columns[i];
        throw Failure("no column '" + name + "' in the table");
    }
};

// ngspice writes one header line of vector names (wr_vecnames, wr_singlescale)
// and then one row of numbers a time point.
inline Table read_table(std::istream &in, const std::string &source)
{
    Table table;
    std::string line;
    if (!std::getline(in, line))
        throw Failure(source + ": empty file");
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    if (table.names.size() < 2 || table.names[0] != "time")
        throw Failure(source + ": the first line must name the columns, starting with 'time'");
    table.columns.resize(table.names.size());

    size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        for (size_t i = 0; i < table.names.size(); ++i) {
            std::string word;
            if (!(row >> word))
                throw Failure(source + ":" + std::to_string(number) + ": too few values");
            size_t used = 0;
            double value;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw Failure(source + ":" + std::to_string(number) + ": '" + word + "' is not a number");
            table.columns[i].push_back(value);
        }
        std::string extra;
        if (row >> extra)
            throw Failure(source + ":" + std::to_string(number) + ": too many values");
    }
    const auto &time = table.columns[0];
    if (time.size() < 2)
        throw Failure(source + ": fewer than two time points");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw Failure(source + ": time falls at row " + std::to_string(i + 2));
    return table;
}

inline Table read_table(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path);
}

// Rising crossings of a threshold, placed by linear interpolation
inline std::vector<double> rising_edges(const std::vector<double> &time, const std::vector<double> &value, double threshold)
{
    std::vector<double> edges;
    for (size_t i = 1; i < time.size(); ++i)
        if (value[i - 1] < threshold && value[i] >= threshold) {
            double share = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            edges.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
        }
    return edges;
}

struct Result {
    double start_error_ps;    // signed fb - ref at the first compared reference edge, fb late is positive
    double lock_error_ps;     // largest |fb - ref| over the last reference edges
    double power_mw;          // mean supply power over the same cycles
    double final_error_ps;    // signed fb - ref at the last reference edge, fb late is positive
    double correction_pct;    // share of the first error removed by the last edge, negative if it grew; NaN under 1 ps
    int compared_edges;
    std::vector<double> edges, errors;
};

struct Settings {
    double vdd = 1.2;
    double fref_hz = 250e6;
    double from = 0;          // reference edges before this time are not compared
    double to = HUGE_VAL;     // nor are those after this time
    int last = 10;            // cycles judged for lock and power
    int cycles = 0;           // fewest reference edges that must be compared
};

// Signed error fb - ref of the fb edge nearest each reference edge
inline std::vector<double> edge_errors(const std::vector<double> &ref, const std::vector<double> &fb)
{
    if (fb.empty())
        throw Failure("the feedback clock has no rising edge");
    std::vector<double> errors;
    for (double edge : ref) {
        auto next = std::lower_bound(fb.begin(), fb.end(), edge);
        double best = INFINITY;
        if (next != fb.end())
            best = *next - edge;
        if (next != fb.begin() && std::fabs(*(next - 1) - edge) < std::fabs(best))
            best = *(next - 1) - edge;
        errors.push_back(best);
    }
    return errors;
}

// Mean of v * -i over [start, stop]; ngspice gives a source's current flowing into its + node
inline double mean_power(const std::vector<double> &time, const std::vector<double> &current, double vdd, double start, double stop)
{
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw Failure("the power window lies outside the run");
    auto at = [&](double t) {
        auto upper = std::upper_bound(time.begin(), time.end(), t);
        if (upper == time.end())
            return current.back();
        size_t i = upper - time.begin();
        if (i == 0)
            return current.front();
        double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return current[i - 1] + share * (current[i] - current[i - 1]);
    };
    double charge = 0, previous_time = start, previous_current = at(start);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= start)
            continue;
        if (time[i] >= stop)
            break;
        charge += 0.5 * (current[i] + previous_current) * (time[i] - previous_time);
        previous_time = time[i];
        previous_current = current[i];
    }
    double end_current = at(stop);
    charge += 0.5 * (end_current + previous_current) * (stop - previous_time);
    return -vdd * charge / (stop - start);
}

inline Result measure(const Table &table, const std::string &ref_name, const std::string &fb_name,
                      const std::string &supply_name, const Settings &settings)
{
    const auto &time = table.columns[0];
    double threshold = settings.vdd / 2;
    double period = 1 / settings.fref_hz;

    std::vector<double> ref;
    for (double edge : rising_edges(time, table.column(ref_name), threshold))
        if (edge >= settings.from && edge <= settings.to)
            ref.push_back(edge);
    auto fb = rising_edges(time, table.column(fb_name), threshold);
    if (settings.cycles > 0 && ref.size() < size_t(settings.cycles))
        throw Failure("only " + std::to_string(ref.size()) + " reference cycles compared, " +
                      std::to_string(settings.cycles) + " needed");
    if (ref.size() < size_t(settings.last) + 2)
        throw Failure("only " + std::to_string(ref.size()) + " reference edges to compare, " +
                      std::to_string(settings.last + 2) + " needed");
    for (size_t i = 1; i < ref.size(); ++i)
        if (std::fabs(ref[i] - ref[i - 1] - period) > 0.05 * period)
            throw Failure("the reference period is not that of " + std::to_string(settings.fref_hz / 1e6) + " MHz");

    auto errors = edge_errors(ref, fb);
    Result result{};
    result.compared_edges = int(errors.size());
    result.start_error_ps = errors.front() * 1e12;
    size_t first = errors.size() - settings.last;
    for (size_t i = first; i < errors.size(); ++i)
        result.lock_error_ps = std::max(result.lock_error_ps, std::fabs(errors[i]) * 1e12);
    result.final_error_ps = errors.back() * 1e12;
    // 100 sign(e0) (e0 - e_last) / |e0|: positive when the loop moves fb toward the reference
    double e0 = errors.front();
    result.correction_pct = std::fabs(e0) < 1e-12 ? NAN : 100 * (e0 - errors.back()) / e0;
    result.edges = ref;
    result.errors = errors;

    // A cycle slip leaves an fb edge out, which the nearest-edge pairing alone would not see
    double window_start = ref[first] - period / 2, window_stop = ref.back() + period / 2;
    size_t fb_in_window = std::count_if(fb.begin(), fb.end(), [&](double t) { return t >= window_start && t < window_stop; });
    if (fb_in_window != errors.size() - first)
        result.lock_error_ps = std::max(result.lock_error_ps, period / 2 * 1e12);

    result.power_mw = mean_power(time, table.column(supply_name), settings.vdd, ref[first], ref.back()) * 1e3;
    return result;
}

// Where a short open run puts the first ref and fb edges, and the tank's frequency there
struct Alignment {
    double first_ref_s, first_fb_s, tank_hz;
    int tank_cycles;
};

inline Alignment align(const Table &table, const std::string &ref_name, const std::string &fb_name,
                       const std::string &tank_p, const std::string &tank_n, double vdd, double from)
{
    const auto &time = table.columns[0];
    auto ref = rising_edges(time, table.column(ref_name), vdd / 2);
    auto fb = rising_edges(time, table.column(fb_name), vdd / 2);
    if (ref.empty())
        throw Failure("the reference has no rising edge");
    if (fb.empty())
        throw Failure("the feedback clock has no rising edge");

    const auto &p = table.column(tank_p), &n = table.column(tank_n);
    std::vector<double> difference(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        difference[i] = p[i] - n[i];
    std::vector<double> crossings;
    for (double t : rising_edges(time, difference, 0))
        if (t >= from)
            crossings.push_back(t);
    if (crossings.size() < 11)
        throw Failure("the tank makes only " + std::to_string(crossings.size()) + " cycles after " +
                      std::to_string(from * 1e9) + " ns, 11 needed");
    int cycles = int(crossings.size()) - 1;
    return {ref.front(), fb.front(), cycles / (crossings.back() - crossings.front()), cycles};
}

}  // namespace loopmeas
