// Figures of the detector, pump and tuning benches, from the values their decks print
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace benchmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Every "name = word" line of a log, in order. A name printed more than once keeps every word.
struct Log {
    std::string source;
    std::map<std::string, std::vector<std::string>> words;

    double number(const std::string &name) const
    {
        auto found = words.find(name);
        if (found == words.end())
            throw Failure(source + ": no line '" + name + " = number'");
        if (found->second.size() != 1)
            throw Failure(source + ": " + name + " is printed " + std::to_string(found->second.size()) + " times");
        return parse(name, found->second.front());
    }

    std::vector<double> numbers(const std::string &name) const
    {
        std::vector<double> values;
        auto found = words.find(name);
        if (found != words.end())
            for (const auto &word : found->second)
                values.push_back(parse(name, word));
        return values;
    }

    double parse(const std::string &name, const std::string &word) const
    {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception &) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value))
            throw Failure(source + ": " + name + " = '" + word + "' is not a number");
        return value;
    }
};

inline Log read_log(std::istream &in, const std::string &source)
{
    static const std::regex line_form(R"(^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$)");
    Log log{source, {}};
    std::string line;
    while (std::getline(in, line)) {
        std::smatch match;
        if (std::regex_match(line, match, line_form))
            log.words[match[1]].push_back(match[2]);
    }
    return log;
}

inline Log read_log(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_log(in, path);
}

// Pump: up and down currents over vctrl 0.35 to 0.85 V in 50 mV steps
struct Pump {
    double mismatch_max_pct = 0;   // largest |up - dn| as a share of their mean
    double worst_v = 0;
    double icp_min_ua = INFINITY, icp_max_ua = 0;
};

inline std::string pump_tag(int millivolts)
{
    char text[8];
    std::snprintf(text, sizeof text, "%03d", millivolts / 10);
    return text;
}

inline Pump pump(const Log &log)
{
    Pump result;
    result.mismatch_max_pct = -1;
    for (int millivolts = 350; millivolts <= 850; millivolts += 50) {
        std::string tag = pump_tag(millivolts);
        double up = log.number("icp_up_ua_v" + tag), down = log.number("icp_dn_ua_v" + tag);
        if (!(up > 0) || !(down > 0))
            throw Failure(log.source + ": the pump gives no current at " + std::to_string(millivolts) + " mV");
        double mismatch = 200 * std::fabs(up - down) / (up + down);
        if (mismatch > result.mismatch_max_pct)
            result.mismatch_max_pct = mismatch, result.worst_v = millivolts / 1000.0;
        result.icp_min_ua = std::min({result.icp_min_ua, up, down});
        result.icp_max_ua = std::max({result.icp_max_ua, up, down});
    }
    return result;
}

// vctrl's move over the first ten cycles after en rises, the detector running in phase, in mV
inline double enable_step_mv(const Log &log)
{
    double before = log.number("enable_vctrl_before_v"), after = log.number("enable_vctrl_after_v");
    if (!(before > 0 && before < 1.5) || !(after > 0 && after < 1.5))
        throw Failure(log.source + ": the enable run's vctrl is not a voltage inside the supply");
    return 1e3 * (after - before);
}

// A wrdata table (wr_vecnames, wr_singlescale): one line of names starting with time, then rows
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
    Log parser{source, {}};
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
            table.columns[i].push_back(parser.parse("line " + std::to_string(number), word));
        }
    }
    const auto &time = table.columns[0];
    if (time.size() < 2)
        throw Failure(source + ": fewer than two time points");
    for (size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw Failure(source + ": time does not rise at row " + std::to_string(i + 1));
    return table;
}

inline Table read_table(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path);
}

// Pump output in lock: net charge per reference cycle and the current's component at fref,
// both over whole cycles from `from`
struct Ripple {
    double charge_per_cycle_c;
    double fref_amplitude_a;   // peak
};

inline Ripple ripple(const std::vector<double> &time, const std::vector<double> &current, double fref_hz,
                     double from, double to, const std::string &source)
{
    double cycles = (to - from) * fref_hz;
    if (!(fref_hz > 0) || !(cycles >= 0.999) || std::fabs(cycles - std::round(cycles)) > 1e-6)
        throw Failure(source + ": the window is not a whole number of reference periods");
    if (from < time.front() || to > time.back())
        throw Failure(source + ": the window runs past the trace, which ends at " + std::to_string(time.back() * 1e9) + " ns");

    // trapezoids on the trace's own steps, with the window's ends interpolated
    auto value_at = [&](double when) {
        size_t i = std::upper_bound(time.begin(), time.end(), when) - time.begin();
        if (i == 0)
            return current.front();
        if (i == time.size())
            return current.back();
        double share = (when - time[i - 1]) / (time[i] - time[i - 1]);
        return current[i - 1] + share * (current[i] - current[i - 1]);
    };
    std::vector<double> t = {from}, v = {value_at(from)};
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > from && time[i] < to)
            t.push_back(time[i]), v.push_back(current[i]);
    t.push_back(to), v.push_back(value_at(to));

    double charge = 0, cosine = 0, sine = 0, omega = 2 * M_PI * fref_hz;
    for (size_t i = 1; i < t.size(); ++i) {
        double step = t[i] - t[i - 1];
        charge += 0.5 * (v[i] + v[i - 1]) * step;
        cosine += 0.5 * (v[i] * std::cos(omega * t[i]) + v[i - 1] * std::cos(omega * t[i - 1])) * step;
        sine += 0.5 * (v[i] * std::sin(omega * t[i]) + v[i - 1] * std::sin(omega * t[i - 1])) * step;
    }
    double span = to - from;
    return {charge / std::round(cycles), 2 / span * std::hypot(cosine, sine)};
}

// Pump current after enable: charge per reference cycle under a sustained phase error, in the
// tenth cycle after en rises, against a copy enabled from the start, for the sink (fb late) and
// the source (fb early). The bias node of the late copy is read beside it.
constexpr int enable_cycles = 10;

struct EnableCurrent {
    double sink_pct, source_pct;
    double worst_pct;   // the one further from 100
    double ib_before_v, ib_least_v, ib_tenth_v, ib_settled_v;
};

inline double value_at(const std::vector<double> &time, const std::vector<double> &value, double when)
{
    size_t i = std::upper_bound(time.begin(), time.end(), when) - time.begin();
    if (i == 0)
        return value.front();
    if (i == time.size())
        return value.back();
    double share = (when - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

inline EnableCurrent enable_current(const Table &table, double fref_hz, double enable_s)
{
    if (!(fref_hz > 0) || !(enable_s > table.columns[0].front()))
        throw Failure(table.source + ": the enable time is not inside the trace");
    const auto &time = table.columns[0];
    double from = enable_s + (enable_cycles - 1) / fref_hz, to = enable_s + enable_cycles / fref_hz;

    auto charge = [&](const std::string &name) {
        return ripple(time, table.column(name), fref_hz, from, to, table.source).charge_per_cycle_c;
    };
    double sink = charge("i_sink"), sink_ref = charge("i_sink_ref");
    double source = charge("i_source"), source_ref = charge("i_source_ref");
    // under 1 fC a cycle the error delivers no charge worth comparing
    if (!(sink_ref < -1e-15))
        throw Failure(table.source + ": the copy enabled from the start does not sink under a late fb");
    if (!(source_ref > 1e-15))
        throw Failure(table.source + ": the copy enabled from the start does not source under an early fb");

    EnableCurrent result;
    result.sink_pct = 100 * sink / sink_ref;
    result.source_pct = 100 * source / source_ref;
    result.worst_pct = std::fabs(result.sink_pct - 100) >= std::fabs(result.source_pct - 100) ? result.sink_pct : result.source_pct;

    const auto &ib = table.column("ib_sink");
    const auto &ib_ref = table.column("ib_sink_ref");
    result.ib_before_v = value_at(time, ib, enable_s);
    result.ib_least_v = result.ib_before_v;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > enable_s && time[i] <= to)
            result.ib_least_v = std::min(result.ib_least_v, ib[i]);
    result.ib_tenth_v = value_at(time, ib, to);
    result.ib_settled_v = value_at(time, ib_ref, to);
    for (double volts : {result.ib_before_v, result.ib_least_v, result.ib_tenth_v, result.ib_settled_v})
        if (!(volts > 0 && volts < 1.5))
            throw Failure(table.source + ": the pump's bias is not a voltage inside the supply");
    return result;
}

// Detector: the crossings of up, dn and their complements in one cycle, in seconds
struct Detector {
    double reset_ns;                      // both outputs high
    double up_width_ns, dn_width_ns;
    double skew_up_on_ps, skew_up_off_ps, skew_dn_on_ps, skew_dn_off_ps;
};

inline Detector detector(const Log &log, const std::string &name)
{
    auto time = [&](const std::string &edge) { return log.number(edge + "_s_" + name); };
    double up_rise = time("up_rise"), up_fall = time("up_fall"), dn_rise = time("dn_rise"), dn_fall = time("dn_fall");
    double upb_fall = time("upb_fall"), upb_rise = time("upb_rise"), dnb_fall = time("dnb_fall"), dnb_rise = time("dnb_rise");
    for (double value : {up_rise, up_fall, dn_rise, dn_fall, upb_fall, upb_rise, dnb_fall, dnb_rise})
        if (!(value > 0))
            throw Failure(log.source + ": in case " + name + " a crossing was not found");
    if (!(up_fall > up_rise) || !(dn_fall > dn_rise))
        throw Failure(log.source + ": in case " + name + " an output falls before it rises");
    if (!(upb_rise > upb_fall) || !(dnb_rise > dnb_fall))
        throw Failure(log.source + ": in case " + name + " a complement rises before it falls");

    Detector result;
    result.reset_ns = (std::min(up_fall, dn_fall) - std::max(up_rise, dn_rise)) * 1e9;
    result.up_width_ns = (up_fall - up_rise) * 1e9;
    result.dn_width_ns = (dn_fall - dn_rise) * 1e9;
    result.skew_up_on_ps = (upb_fall - up_rise) * 1e12;
    result.skew_up_off_ps = (upb_rise - up_fall) * 1e12;
    result.skew_dn_on_ps = (dnb_fall - dn_rise) * 1e12;
    result.skew_dn_off_ps = (dnb_rise - dn_fall) * 1e12;
    return result;
}

// Oscillator tuning: the code nearest each target at vctrl 0.6 V and its curve there, from
// frequencies at 0.35, 0.6 and 0.85 V. The lock point solves the parabola through the three.
struct Tuning {
    int tag, code;
    double vctrl_v;
    double kvco_mhz_per_v, kvco_low_mhz_per_v, kvco_high_mhz_per_v;
    double bank_step_mhz, span_lsb;
};

inline std::vector<Tuning> tuning(const Log &log)
{
    static const std::regex name_form(R"(f_c(\d+)_v(035|060|085)_ghz)");
    std::map<int, std::map<std::string, double>> found;
    for (const auto &[name, words] : log.words) {
        std::smatch match;
        if (!std::regex_match(name, match, name_form))
            continue;
        int code = match[1].str().size() > 2 ? 32 : std::stoi(match[1]);
        if (code > 31)
            throw Failure(log.source + ": code " + match[1].str() + " is beyond the bank");
        double ghz = log.number(name);
        if (!(ghz > 0))
            throw Failure(log.source + ": " + name + " = " + words.front() + " is no oscillation");
        found[code][match[2]] = ghz;
    }
    auto targets = log.numbers("target_ghz");
    if (targets.empty())
        throw Failure(log.source + ": no line 'target_ghz = number'");

    auto mid = [&](int code) {
        auto entry = found.find(code);
        if (entry == found.end() || !entry->second.count("060"))
            throw Failure(log.source + ": code " + std::to_string(code) + " has no frequency at 0.6 V");
        return entry->second.at("060");
    };
    std::vector<Tuning> result;
    for (double target : targets) {
        int code = -1;
        for (const auto &[candidate, points] : found)
            if (points.count("060") && (code < 0 || std::fabs(points.at("060") - target) < std::fabs(mid(code) - target)))
                code = candidate;
        if (code < 0)
            throw Failure(log.source + ": no code measured at 0.6 V");
        const auto &points = found.at(code);
        if (points.size() != 3)
            throw Failure(log.source + ": code " + std::to_string(code) + " lacks a frequency at 0.35 or 0.85 V");
        int below = std::max(code - 1, 0), above = std::min(code + 1, 31);
        double step = (mid(below) - mid(above)) / (above - below);
        if (!(step > 0))
            throw Failure(log.source + ": the codes around " + std::to_string(code) + " do not fall in frequency");

        double f0 = points.at("035"), f1 = points.at("060"), f2 = points.at("085");
        double slope = (f2 - f0) / 0.5, curve = (f2 - 2 * f1 + f0) / (2 * 0.25 * 0.25);
        // root of curve u^2 + slope u + (f1 - target) nearest u = 0, in the form that stays exact for small curve
        double discriminant = slope * slope - 4 * curve * (f1 - target);
        if (discriminant < 0 || slope == 0)
            throw Failure(log.source + ": code " + std::to_string(code) + " never reaches " + std::to_string(target) + " GHz");
        double u = -2 * (f1 - target) / (slope + std::copysign(std::sqrt(discriminant), slope));

        Tuning item;
        item.tag = int(std::lround(target * 1000));
        item.code = code;
        item.vctrl_v = 0.6 + u;
        item.kvco_mhz_per_v = slope * 1e3;
        item.kvco_low_mhz_per_v = (f1 - f0) / 0.25 * 1e3;
        item.kvco_high_mhz_per_v = (f2 - f1) / 0.25 * 1e3;
        item.bank_step_mhz = step * 1e3;
        item.span_lsb = (f0 - f2) / step;
        result.push_back(item);
    }
    return result;
}

}  // namespace benchmeas
