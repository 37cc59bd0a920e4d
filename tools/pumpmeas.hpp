// Small-signal charge share of detector and pump, from the charge per cycle at a sustained error either way
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace pumpmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &column(const std::string &name) const
    {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name)
                return columns[i];
        throw Failure(source + ": no column '" + name + "'");
    }
};

// a whole word as a finite number, or a Failure that names where it came from
inline double parse_number(const std::string &word, const std::string &where)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    return value;
}

// ngspice's wrdata with wr_vecnames and wr_singlescale: one line of names, then a row a time point
inline Table read_table(std::istream &in, const std::string &source)
{
    Table table;
    table.source = source;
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
            table.columns[i].push_back(parse_number(word, source + ":" + std::to_string(number)));
        }
        std::string extra;
        if (row >> extra)
            throw Failure(source + ":" + std::to_string(number) + ": more values than names");
    }

    const auto &time = table.columns[0];
    if (time.size() < 2)
        throw Failure(source + ": fewer than two time points");
    for (size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw Failure(source + ":" + std::to_string(i + 2) + ": time does not rise");
    return table;
}

inline Table read_table(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path);
}

// Lines of "name = value", with blank lines and lines starting with '*' skipped
inline std::map<std::string, double> read_values(std::istream &in, const std::string &source)
{
    std::map<std::string, double> values;
    std::string line;
    for (size_t number = 1; std::getline(in, line); ++number) {
        std::istringstream words(line);
        std::string name, equals, value, extra;
        if (!(words >> name) || name[0] == '*')
            continue;
        std::string where = source + ":" + std::to_string(number);
        if (!(words >> equals >> value) || equals != "=" || (words >> extra))
            throw Failure(where + ": expected 'name = value'");
        if (values.count(name))
            throw Failure(where + ": " + name + " given twice");
        values[name] = parse_number(value, where);
    }
    return values;
}

inline std::map<std::string, double> read_values(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_values(in, path);
}

// a number with a fixed count of decimals, for messages
inline std::string fixed(double value, int decimals)
{
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(decimals);
    out << value;
    return out.str();
}

inline double at(const std::vector<double> &time, const std::vector<double> &value, double when)
{
    auto after = std::upper_bound(time.begin(), time.end(), when);
    if (after == time.begin())
        return value.front();
    if (after == time.end())
        return value.back();
    size_t i = after - time.begin();
    double share = (when - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

// Trapezoidal integral of value - offset from `from` to `to`, both inside the trace
inline double integral(const std::vector<double> &time, const std::vector<double> &value, double from, double to,
                       double offset = 0)
{
    double sum = 0, last_time = from, last_value = at(time, value, from) - offset;
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        double now = value[i] - offset;
        sum += 0.5 * (now + last_value) * (time[i] - last_time);
        last_time = time[i], last_value = now;
    }
    double end = at(time, value, to) - offset;
    return sum + 0.5 * (end + last_value) * (to - last_time);
}

// Times where value rises through the middle of its own range, interpolated between points
inline std::vector<double> rising_edges(const std::vector<double> &time, const std::vector<double> &value)
{
    auto [low, high] = std::minmax_element(value.begin(), value.end());
    double level = (*low + *high) / 2;
    std::vector<double> edges;
    if (!(*high > *low))
        return edges;
    for (size_t i = 1; i < value.size(); ++i)
        if (value[i - 1] < level && value[i] >= level)
            edges.push_back(time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]));
    return edges;
}

struct Settings {
    int skip_cycles = 12;             // cycles of held error ahead of those read
    int read_cycles = 3;
    double vctrl_tolerance_v = 5e-3;  // vctrl's mean over the cycles read against the named point
    double min_error_span_s = 10e-12; // late against early fb
    double settle_share = 0.01;       // spread of a copy's cycles read against the two copies' difference
};

// One copy of the bench, with fb held at a fixed error
struct Side {
    double error_s = 0;                 // fb's edge after the reference's, over the cycles read
    double charge_c = 0;                // mean per cycle, positive into vctrl
    double vctrl_v = 0;                 // mean over the cycles read
    std::vector<double> cycle_charge_c; // each cycle read
};

// Reference cycles are counted from the clock's rising edges, and a cycle runs from one edge to
// the next, so the pump's pulse, which follows the edge through the detector, lies inside it.
inline Side side(const Table &table, const std::string &name, const Settings &settings = {})
{
    const auto &time = table.columns[0];
    const auto &clock = table.column("clock"), &fb = table.column("fb_" + name);
    const auto &vctrl = table.column("vctrl_" + name), &current = table.column("current_" + name);

    auto clock_edges = rising_edges(time, clock), fb_edges = rising_edges(time, fb);
    size_t needed = settings.skip_cycles + settings.read_cycles + 1;
    if (clock_edges.size() < needed)
        throw Failure(table.source + ": " + std::to_string(clock_edges.size()) +
                      " reference edges, and the cycles read need " + std::to_string(needed));
    if (fb_edges.empty())
        throw Failure(table.source + ": fb_" + name + " has no rising edge");

    Side out;
    double first = clock_edges[settings.skip_cycles], last = clock_edges[needed - 1];
    for (size_t k = settings.skip_cycles; k + 1 < needed; ++k) {
        double edge = clock_edges[k];
        auto nearest = std::min_element(fb_edges.begin(), fb_edges.end(), [edge](double a, double b) {
            return std::fabs(a - edge) < std::fabs(b - edge);
        });
        out.error_s += (*nearest - edge) / settings.read_cycles;
        out.cycle_charge_c.push_back(integral(time, current, edge, clock_edges[k + 1]));
        out.charge_c += out.cycle_charge_c.back() / settings.read_cycles;
    }
    out.vctrl_v = integral(time, vctrl, first, last) / (last - first);
    return out;
}

struct Point {
    double named_v = 0;
    Side late, early;
    double source_a = 0, sink_a = 0;  // the held pump's DC current, each side positive
    double slope_a = 0;               // charge per cycle against error, less the sign
    double zero_error_charge_c = 0;   // charge per cycle at no error, from the line through both
    double pct = 0;                   // slope against the mean of source and sink
};

// The pump sinks for a late fb, so the charge per cycle falls as the error grows and the share is
// the negated slope, taken against the mean of the two sides' DC currents as the loop's gain is.
inline Point measure(const Table &table, double named_v, double source_a, double sink_a, const Settings &settings = {})
{
    if (!(source_a > 0) || !(sink_a > 0))
        throw Failure(table.source + ": the held pump's currents must both be positive");

    Point point;
    point.named_v = named_v;
    point.source_a = source_a;
    point.sink_a = sink_a;
    point.late = side(table, "late", settings);
    point.early = side(table, "early", settings);

    for (const auto &[name, copy] : {std::pair{"late", point.late}, std::pair{"early", point.early}}) {
        double miss = copy.vctrl_v - named_v;
        if (std::fabs(miss) > settings.vctrl_tolerance_v)
            throw Failure(table.source + ": the " + name + " copy's vctrl sat at " + fixed(copy.vctrl_v, 4) + " V, " +
                          fixed(miss * 1e3, 1) + " mV from its point at " + fixed(named_v, 2) + " V");
    }
    double span = point.late.error_s - point.early.error_s;
    if (!(span >= settings.min_error_span_s))
        throw Failure(table.source + ": late fb is only " + fixed(span * 1e12, 2) + " ps after early fb");

    double difference = std::fabs(point.early.charge_c - point.late.charge_c);
    for (const auto &[name, copy] : {std::pair{"late", point.late}, std::pair{"early", point.early}}) {
        auto [low, high] = std::minmax_element(copy.cycle_charge_c.begin(), copy.cycle_charge_c.end());
        if (*high - *low > settings.settle_share * difference)
            throw Failure(table.source + ": the " + name + " copy's charge per cycle still moves by " +
                          fixed((*high - *low) * 1e15, 3) + " fC over the cycles read, against " +
                          fixed(difference * 1e15, 3) + " fC between the copies");
    }
    point.slope_a = (point.early.charge_c - point.late.charge_c) / span;
    point.zero_error_charge_c = point.late.charge_c + point.slope_a * point.late.error_s;
    point.pct = 100 * point.slope_a / ((source_a + sink_a) / 2);
    return point;
}

// vctrl points of the bench, as tag and volts
inline const std::vector<std::pair<std::string, double>> &points()
{
    static const std::vector<std::pair<std::string, double>> list = {{"035", 0.35}, {"060", 0.6}, {"085", 0.85}};
    return list;
}

// the tag of the point with the smallest share
inline std::string worst(const std::map<std::string, Point> &found)
{
    if (found.empty())
        throw Failure("no points measured");
    auto lowest = found.begin();
    for (auto entry = found.begin(); entry != found.end(); ++entry)
        if (entry->second.pct < lowest->second.pct)
            lowest = entry;
    return lowest->first;
}

}  // namespace pumpmeas
