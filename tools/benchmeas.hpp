// Judged figures of the detector and pump benches, from the values their decks print
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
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
        const std::string &word = found->second.front();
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

}  // namespace benchmeas
