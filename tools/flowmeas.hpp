// Figures of the logic flow from its sign-off STA, DRC and power reports
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace flowmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline std::vector<std::string> read_lines(std::istream &in)
{
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

inline std::vector<std::string> read_lines(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_lines(in);
}

inline double number(const std::string &word, const std::string &where)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (word.empty() || used != word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    return value;
}

inline bool blank(const std::string &line)
{
    return line.find_first_not_of(" \t") == std::string::npos;
}

// report_worst_slack: one line "worst slack max 7.7662" (or min). OpenSTA prints INF where no
// path is constrained, which is not a number and so fails here.
inline double worst_slack(const std::vector<std::string> &lines, const std::string &side, const std::string &source)
{
    const std::regex pattern("worst slack " + side + " (\\S+)");
    bool found = false;
    double slack = 0;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (blank(lines[i]))
            continue;
        std::smatch match;
        if (!std::regex_match(lines[i], match, pattern))
            throw Failure(source + ":" + std::to_string(i + 1) + ": not a 'worst slack " + side + " N' line");
        if (found)
            throw Failure(source + ": more than one worst slack");
        slack = number(match[1], source + ":" + std::to_string(i + 1));
        found = true;
    }
    if (!found)
        throw Failure(source + ": no 'worst slack " + side + "' line");
    return slack;
}

struct Derate {
    double early_cell = NAN, early_net = NAN, late_cell = NAN, late_net = NAN;
};

// The set_timing_derate lines of write_sdc. A line with no type applies to cell and net
// delays. Rise, fall, clock-only, data-only and per-object derates cover part of the paths,
// so they are refused rather than counted.
inline Derate read_derate(const std::vector<std::string> &lines, const std::string &source)
{
    Derate derate;
    for (size_t i = 0; i < lines.size(); ++i) {
        std::istringstream words(lines[i]);
        std::string word;
        if (!(words >> word) || word != "set_timing_derate")
            continue;
        const std::string where = source + ":" + std::to_string(i + 1);
        std::vector<std::string> rest;
        while (words >> word)
            rest.push_back(word);
        if (rest.empty())
            throw Failure(where + ": set_timing_derate without a value");
        double value = number(rest.back(), where);
        rest.pop_back();

        int side = 0;  // -1 early, +1 late
        bool cell = false, net = false, check = false;
        for (const auto &flag : rest) {
            if (flag == "-early" && side == 0)
                side = -1;
            else if (flag == "-late" && side == 0)
                side = 1;
            else if (flag == "-cell_delay")
                cell = true;
            else if (flag == "-net_delay")
                net = true;
            else if (flag == "-cell_check")
                check = true;
            else
                throw Failure(where + ": '" + flag + "' in a derate, which covers only part of the paths");
        }
        if (side == 0)
            throw Failure(where + ": a derate that is neither -early nor -late");
        if (!cell && !net && !check)
            cell = net = true;
        auto keep = [&](double &slot) {
            if (!std::isnan(slot) && slot != value)
                throw Failure(where + ": a second derate of another value for the same delays");
            slot = value;
        };
        if (cell)
            keep(side < 0 ? derate.early_cell : derate.late_cell);
        if (net)
            keep(side < 0 ? derate.early_net : derate.late_net);
    }
    return derate;
}

// The smallest derate in percent over cells and nets, early and late. Each must be set and
// point the right way: early below 1 and late above.
inline double derate_pct(const Derate &derate, const std::string &source)
{
    struct Entry {
        double value;
        int side;
        const char *name;
    } entries[] = {{derate.early_cell, -1, "early cell"},
                   {derate.early_net, -1, "early net"},
                   {derate.late_cell, 1, "late cell"},
                   {derate.late_net, 1, "late net"}};
    double smallest = INFINITY;
    for (const auto &entry : entries) {
        if (std::isnan(entry.value))
            throw Failure(source + ": no " + std::string(entry.name) + " derate");
        double pct = 100 * entry.side * (entry.value - 1);
        if (!(pct > 0))
            throw Failure(source + ": the " + std::string(entry.name) + " derate " + std::to_string(entry.value) +
                          " does not derate");
        smallest = std::min(smallest, pct);
    }
    return smallest;
}

// A DRC report of the detailed router or check_drc: three lines a violation, "violation
// type: NAME", a tab and "srcs: ...", a tab and "bbox = ...". An empty report is clean.
inline int drc_violations(const std::vector<std::string> &lines, const std::string &source)
{
    int count = 0;
    size_t i = 0;
    while (i < lines.size()) {
        if (blank(lines[i])) {
            ++i;
            continue;
        }
        const std::string where = source + ":" + std::to_string(i + 1);
        if (lines[i].rfind("violation type: ", 0) != 0)
            throw Failure(where + ": not a 'violation type:' line");
        if (i + 2 >= lines.size() || lines[i + 1].rfind("\tsrcs:", 0) != 0 || lines[i + 2].rfind("\tbbox = ", 0) != 0)
            throw Failure(where + ": a violation without its srcs and bbox lines");
        ++count;
        i += 3;
    }
    return count;
}

// One "Found N KIND violations." line of check_antennas in a log
inline int antenna_violations(const std::vector<std::string> &lines, const std::string &kind, const std::string &source)
{
    const std::regex pattern(".*\\] Found (\\S+) " + kind + " violations\\.");
    int found = 0, count = 0;
    for (const auto &line : lines) {
        std::smatch match;
        if (!std::regex_match(line, match, pattern))
            continue;
        const std::string word = match[1];
        if (word.find_first_not_of("0123456789") != std::string::npos)
            throw Failure(source + ": '" + word + "' antenna " + kind + " violations is not a count");
        count = std::stoi(word);
        ++found;
    }
    if (found != 1)
        throw Failure(source + ": " + std::to_string(found) + " antenna " + kind + " counts, want one");
    return count;
}

// The sign-off session's own count of drivers that have loads and no parasitics
inline int loaded_unannotated(const std::vector<std::string> &lines, const std::string &source)
{
    const std::regex pattern("loaded_unannotated_drivers = (\\S+)");
    std::smatch match;
    if (lines.empty() || !std::regex_match(lines[0], match, pattern))
        throw Failure(source + ": no 'loaded_unannotated_drivers = N' line first");
    const std::string word = match[1];
    if (word.find_first_not_of("0123456789") != std::string::npos)
        throw Failure(source + ": '" + word + "' is not a count");
    int count = std::stoi(word);
    if (int(lines.size()) - 1 != count)
        throw Failure(source + ": says " + word + " drivers and names " + std::to_string(lines.size() - 1));
    return count;
}

struct Power {
    double internal_w = 0, switching_w = 0, leakage_w = 0, total_w = 0;
};

// report_power: the "Total" row of the group table, in watts, whose parts must add up
inline Power read_power(const std::vector<std::string> &lines, const std::string &source)
{
    bool watts = false, found = false;
    Power power;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (lines[i].find("Power (Watts)") != std::string::npos)
            watts = true;
        std::istringstream words(lines[i]);
        std::string first;
        if (!(words >> first) || first != "Total")
            continue;
        const std::string where = source + ":" + std::to_string(i + 1);
        if (!watts)
            throw Failure(where + ": a Total row before the '(Watts)' header");
        if (found)
            throw Failure(where + ": a second Total row");
        std::string word[5];
        for (auto &slot : word)
            if (!(words >> slot))
                throw Failure(where + ": a Total row short of its four powers and share");
        power.internal_w = number(word[0], where);
        power.switching_w = number(word[1], where);
        power.leakage_w = number(word[2], where);
        power.total_w = number(word[3], where);
        if (word[4] != "100.0%")
            throw Failure(where + ": the Total row's share is '" + word[4] + "', not 100.0%");
        found = true;
    }
    if (!found)
        throw Failure(source + ": no Total row");
    double sum = power.internal_w + power.switching_w + power.leakage_w;
    if (!(power.total_w > 0) || std::fabs(sum - power.total_w) > 1e-4 * power.total_w)
        throw Failure(source + ": the parts add up to " + std::to_string(sum) + " W against a total of " +
                      std::to_string(power.total_w) + " W");
    return power;
}

struct Corner {
    std::string name;
    double setup_ns = 0, hold_ns = 0, derate_pct = 0;
};

// check_setup -verbose prints nothing for a design with every endpoint clocked and constrained
inline void check_setup_clean(const std::vector<std::string> &lines, const std::string &source)
{
    for (size_t i = 0; i < lines.size(); ++i)
        if (!blank(lines[i]))
            throw Failure(source + ":" + std::to_string(i + 1) + ": check_setup reports '" + lines[i] + "'");
}

inline Corner read_corner(const std::string &folder, const std::string &name)
{
    const std::string base = folder + "/sta_" + name + "/";
    Corner corner;
    corner.name = name;
    check_setup_clean(read_lines(base + "check_setup.rpt"), base + "check_setup.rpt");
    int missing = loaded_unannotated(read_lines(base + "unannotated.rpt"), base + "unannotated.rpt");
    if (missing != 0)
        throw Failure(base + "unannotated.rpt: " + std::to_string(missing) + " loaded drivers have no parasitics");
    corner.setup_ns = worst_slack(read_lines(base + "setup.rpt"), "max", base + "setup.rpt");
    corner.hold_ns = worst_slack(read_lines(base + "hold.rpt"), "min", base + "hold.rpt");
    corner.derate_pct = derate_pct(read_derate(read_lines(base + "applied.sdc"), base + "applied.sdc"),
                                   base + "applied.sdc");
    return corner;
}

struct Result {
    std::vector<Corner> corners;
    double setup_ns = INFINITY, hold_ns = INFINITY, derate_pct = INFINITY;
    std::string setup_corner, hold_corner;
    int router_drc = 0, final_drc = 0, antenna_nets = 0, antenna_pins = 0, route_violations = 0;
    Power power;
};

// A run folder as flow/run lays it out: sta_slow, sta_fast and sta_typ from the sign-off
// sessions, and drc with the router's last report, check_drc's on 6_final.odb and its log.
inline Result measure(const std::string &folder)
{
    Result result;
    for (const char *name : {"slow", "fast"}) {
        Corner corner = read_corner(folder, name);
        if (corner.setup_ns < result.setup_ns) {
            result.setup_ns = corner.setup_ns;
            result.setup_corner = name;
        }
        if (corner.hold_ns < result.hold_ns) {
            result.hold_ns = corner.hold_ns;
            result.hold_corner = name;
        }
        result.derate_pct = std::min(result.derate_pct, corner.derate_pct);
        result.corners.push_back(corner);
    }

    const std::string drc = folder + "/drc/";
    result.router_drc = drc_violations(read_lines(drc + "router.rpt"), drc + "router.rpt");
    result.final_drc = drc_violations(read_lines(drc + "final.rpt"), drc + "final.rpt");
    auto log = read_lines(drc + "drc.log");
    result.antenna_nets = antenna_violations(log, "net", drc + "drc.log");
    result.antenna_pins = antenna_violations(log, "pin", drc + "drc.log");
    result.route_violations = std::max(result.router_drc, result.final_drc) + result.antenna_nets;

    const std::string typical = folder + "/sta_typ/";
    int missing = loaded_unannotated(read_lines(typical + "unannotated.rpt"), typical + "unannotated.rpt");
    if (missing != 0)
        throw Failure(typical + "unannotated.rpt: " + std::to_string(missing) + " loaded drivers have no parasitics");
    result.power = read_power(read_lines(typical + "power.rpt"), typical + "power.rpt");
    return result;
}

}  // namespace flowmeas
