// Charge per pulse of the pump into the real vctrl network, against an ideal pulse into the same network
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

struct Settings {
    double window_s = 30e-9;   // from the first kick
    double lead_s = 0.5e-9;    // the window opens this far ahead of the ideal pulse's first edge
};

struct Point {
    double start_s;
    double charge_c, charge_ideal_c;   // signed, positive into vctrl
    double area_vs, area_ideal_vs;     // vctrl's signed area against its value at the start
    double charge_pct, area_pct, pct;  // pct is the smaller of the two
};

// Columns: vctrl and current (pump into the network), vctrl_ideal and current_ideal
inline Point measure(const Table &table, const Settings &settings = {})
{
    const auto &time = table.columns[0];
    const auto &vctrl = table.column("vctrl"), &current = table.column("current");
    const auto &vctrl_ideal = table.column("vctrl_ideal"), &current_ideal = table.column("current_ideal");

    double peak = 0;
    for (double value : current_ideal)
        peak = std::max(peak, std::fabs(value));
    if (!(peak > 0))
        throw Failure(table.source + ": the ideal source gives no pulse");
    size_t first = 0;
    while (std::fabs(current_ideal[first]) < 0.5 * peak)
        ++first;

    Point point;
    point.start_s = time[first] - settings.lead_s;
    double end = point.start_s + settings.window_s;
    if (point.start_s < time.front())
        throw Failure(table.source + ": the ideal pulse comes before the window's lead");
    if (end > time.back())
        throw Failure(table.source + ": the trace ends at " + std::to_string(time.back() * 1e9) +
                      " ns, before the window's end at " + std::to_string(end * 1e9) + " ns");

    point.charge_c = integral(time, current, point.start_s, end);
    point.charge_ideal_c = integral(time, current_ideal, point.start_s, end);
    point.area_vs = integral(time, vctrl, point.start_s, end, at(time, vctrl, point.start_s));
    point.area_ideal_vs = integral(time, vctrl_ideal, point.start_s, end, at(time, vctrl_ideal, point.start_s));
    if (point.area_ideal_vs == 0)
        throw Failure(table.source + ": the ideal pulse leaves vctrl where it was");
    point.charge_pct = 100 * point.charge_c / point.charge_ideal_c;
    point.area_pct = 100 * point.area_vs / point.area_ideal_vs;
    point.pct = std::min(point.charge_pct, point.area_pct);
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
