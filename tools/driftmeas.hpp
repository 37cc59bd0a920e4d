// Control voltage after calibrating at one temperature extreme and running at the other
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

namespace driftmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int codes = 32;
constexpr double window_cycles = 1024;   // the monitor's count over 1024 logic cycles, target 1024
constexpr double range_low_v = 0.35, range_high_v = 0.85;
const std::vector<int> sweep_mv = {250, 350, 450, 550, 650, 750, 850, 950};
const std::vector<std::string> temperatures = {"m40", "125"};

struct Log {
    std::vector<double> targets_ghz;
    double vmid_v = NAN;
    std::map<std::string, std::map<int, double>> mid_ghz;                       // temperature, code
    std::map<std::string, std::map<int, std::map<int, double>>> sweep_ghz;       // temperature, code, mV
    std::map<std::string, std::map<int, int>> deck_code;                         // temperature, target tag
};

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

inline int tag(double target_ghz)
{
    return int(std::lround(target_ghz * 1000));
}

inline Log read_log(std::istream &in, const std::string &source)
{
    static const std::regex mid_form(R"(^\s*f_mid_c(\d+)_at_(m40|125)_ghz\s*=\s*(\S+)\s*$)");
    static const std::regex sweep_form(R"(^\s*f_c(\d+)_at_(m40|125)_v(\d+)_ghz\s*=\s*(\S+)\s*$)");
    static const std::regex code_form(R"(^\s*code_(\d+)_at_(m40|125)\s*=\s*(\S+)\s*$)");
    static const std::regex target_form(R"(^\s*target_ghz\s*=\s*(\S+)\s*$)");
    static const std::regex vmid_form(R"(^\s*vmid_v\s*=\s*(\S+)\s*$)");

    Log log;
    std::string line;
    size_t number = 0;
    auto code_of = [&](const std::string &text, const std::string &where) {
        int code = text.size() > 2 ? codes : std::stoi(text);
        if (code >= codes)
            throw Failure(where + ": code " + text + " is beyond the bank");
        return code;
    };
    auto frequency = [&](const std::string &text, const std::string &where) {
        double value = parse_number(text, where);
        if (value <= 0)
            throw Failure(where + ": " + text + " GHz is no oscillation");
        return value;
    };
    while (std::getline(in, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        std::smatch match;
        if (std::regex_match(line, match, mid_form)) {
            int code = code_of(match[1], where);
            if (!log.mid_ghz[match[2]].emplace(code, frequency(match[3], where)).second)
                throw Failure(where + ": the mid-tap frequency of code " + match[1].str() + " is given twice");
        } else if (std::regex_match(line, match, sweep_form)) {
            int code = code_of(match[1], where);
            int millivolts = std::stoi(match[3]);
            if (std::find(sweep_mv.begin(), sweep_mv.end(), millivolts) == sweep_mv.end())
                throw Failure(where + ": " + match[3].str() + " mV is no sweep point");
            if (!log.sweep_ghz[match[2]][code].emplace(millivolts, frequency(match[4], where)).second)
                throw Failure(where + ": code " + match[1].str() + " at " + match[3].str() + " mV is given twice");
        } else if (std::regex_match(line, match, code_form)) {
            double code = parse_number(match[3], where);
            if (code != std::floor(code) || code < 0 || code >= codes)
                throw Failure(where + ": '" + match[3].str() + "' is no band code");
            if (!log.deck_code[match[2]].emplace(std::stoi(match[1]), int(code)).second)
                throw Failure(where + ": the kept code is given twice");
        } else if (std::regex_match(line, match, target_form)) {
            log.targets_ghz.push_back(frequency(match[1], where));
        } else if (std::regex_match(line, match, vmid_form)) {
            if (!std::isnan(log.vmid_v))
                throw Failure(where + ": vmid_v is given twice");
            log.vmid_v = parse_number(match[1], where);
        }
    }
    if (log.targets_ghz.empty())
        throw Failure(source + ": no target_ghz line");
    if (std::isnan(log.vmid_v))
        throw Failure(source + ": no vmid_v line");
    return log;
}

inline Log read_log(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_log(in, path);
}

// Frequency falls with vctrl. The end segments are extended beyond the sweep.
inline double solve_vctrl(const std::map<int, double> &sweep, double frequency_ghz)
{
    std::vector<double> volts, ghz;
    for (auto [millivolts, value] : sweep)
        volts.push_back(millivolts / 1000.0), ghz.push_back(value);
    size_t segment = 0;
    while (segment + 2 < ghz.size() && ghz[segment + 1] > frequency_ghz)
        ++segment;
    double share = (ghz[segment] - frequency_ghz) / (ghz[segment] - ghz[segment + 1]);
    return volts[segment] + share * (volts[segment + 1] - volts[segment]);
}

inline double margin_mv(double vctrl)
{
    return 1000 * std::min(vctrl - range_low_v, range_high_v - vctrl);
}

struct Case {
    std::string calibrated, run, path;    // temperature names and "cold_hot" or "hot_cold"
    int tag = 0, code = 0;
    double target_ghz = 0, kept_ghz = 0;
    double above_mhz = 0, below_mhz = 0;  // furthest the target can sit above and below the kept code
    double vctrl_target_v = 0, vctrl_above_v = 0, vctrl_below_v = 0, vctrl_kept_v = 0;
    double shift_mv = 0;                  // kept code's own frequency against the mid tap, temperature alone
    double margin_mv = 0;                 // worst of the three solutions
};

struct Result {
    std::vector<Case> cases;
    double margin_target_mv = INFINITY;   // the targets themselves
    double margin_mv = INFINITY;          // every case at its worst
};

// We keep the measured code nearest each target at the calibration temperature, as the search
// does. The target can still sit half a step to the next code plus the count error away, on
// either side, so each case is solved for the target and for both of those frequencies.
inline Result measure(const Log &log, int counts)
{
    if (counts < 0)
        throw Failure("a negative count error");
    Result result;
    for (size_t first = 0; first < temperatures.size(); ++first) {
        const std::string &calibrated = temperatures[first], &run = temperatures[1 - first];
        auto found = log.mid_ghz.find(calibrated);
        if (found == log.mid_ghz.end())
            throw Failure("no mid-tap frequency at " + calibrated);
        const auto &mids = found->second;

        for (double target : log.targets_ghz) {
            Case item;
            item.calibrated = calibrated, item.run = run, item.path = first == 0 ? "cold_hot" : "hot_cold";
            item.tag = tag(target), item.target_ghz = target;
            std::string name = std::to_string(item.tag) + " MHz calibrated at " + calibrated;

            // nearest measured code, whose neighbours must be measured and slower with each code
            int code = -1;
            for (auto [candidate, ghz] : mids)
                if (code < 0 || std::fabs(ghz - target) < std::fabs(mids.at(code) - target))
                    code = candidate;
            if (code > 0 && !mids.count(code - 1))
                throw Failure(name + ": code " + std::to_string(code - 1) + " next to the kept code was not measured");
            if (code < codes - 1 && !mids.count(code + 1))
                throw Failure(name + ": code " + std::to_string(code + 1) + " next to the kept code was not measured");
            double faster = code > 0 ? mids.at(code - 1) - mids.at(code) : NAN;
            double slower = code < codes - 1 ? mids.at(code) - mids.at(code + 1) : NAN;
            if (faster <= 0 || slower <= 0)
                throw Failure(name + ": the codes around " + std::to_string(code) + " do not fall in frequency");
            if (std::isnan(faster))
                faster = slower;
            if (std::isnan(slower))
                slower = faster;

            auto deck = log.deck_code.find(calibrated);
            if (deck == log.deck_code.end() || !deck->second.count(item.tag))
                throw Failure(name + ": the deck printed no kept code");
            if (deck->second.at(item.tag) != code)
                throw Failure(name + ": the deck swept code " + std::to_string(deck->second.at(item.tag)) +
                              ", but the nearest is " + std::to_string(code));

            auto sweeps = log.sweep_ghz.find(run);
            if (sweeps == log.sweep_ghz.end() || !sweeps->second.count(code))
                throw Failure(name + ": no sweep of code " + std::to_string(code) + " at " + run);
            const auto &sweep = sweeps->second.at(code);
            for (int millivolts : sweep_mv)
                if (!sweep.count(millivolts))
                    throw Failure(name + ": the sweep at " + run + " lacks " + std::to_string(millivolts) + " mV");
            for (auto point = std::next(sweep.begin()); point != sweep.end(); ++point)
                if (!(point->second < std::prev(point)->second))
                    throw Failure(name + ": the sweep at " + run + " does not fall at " + std::to_string(point->first) + " mV");

            double count_ghz = counts * target / window_cycles;
            item.code = code;
            item.kept_ghz = mids.at(code);
            item.above_mhz = 1000 * (faster / 2 + count_ghz);
            item.below_mhz = 1000 * (slower / 2 + count_ghz);
            item.vctrl_target_v = solve_vctrl(sweep, target);
            item.vctrl_kept_v = solve_vctrl(sweep, item.kept_ghz);
            item.shift_mv = 1000 * (item.vctrl_kept_v - log.vmid_v);
            item.vctrl_above_v = solve_vctrl(sweep, item.kept_ghz + item.above_mhz / 1000);
            item.vctrl_below_v = solve_vctrl(sweep, item.kept_ghz - item.below_mhz / 1000);
            double target_margin = margin_mv(item.vctrl_target_v);
            item.margin_mv = std::min({target_margin, margin_mv(item.vctrl_above_v), margin_mv(item.vctrl_below_v)});
            result.margin_target_mv = std::min(result.margin_target_mv, target_margin);
            result.margin_mv = std::min(result.margin_mv, item.margin_mv);
            result.cases.push_back(item);
        }
    }
    return result;
}

}  // namespace driftmeas
