// Duty cycle of a differential clock from its interpolated zero crossings
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace dutymeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Trace {
    std::string source;
    std::string name;
    std::vector<double> time, value;
};

// wrdata with wr_vecnames and wr_singlescale: a line "time NAME", then a row a time point
inline Trace read_trace(std::istream &in, const std::string &source)
{
    Trace trace;
    trace.source = source;
    std::string line;
    if (!std::getline(in, line))
        throw Failure(source + ": empty file");
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string name; header >> name;)
        names.push_back(name);
    if (names.size() != 2 || names[0] != "time")
        throw Failure(source + ": the first line must be 'time' and one signal name");
    trace.name = names[1];

    size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        double pair[2];
        for (double &slot : pair) {
            std::string word;
            if (!(row >> word))
                throw Failure(source + ":" + std::to_string(number) + ": too few values");
            size_t used = 0;
            try {
                slot = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(slot))
                throw Failure(source + ":" + std::to_string(number) + ": '" + word + "' is not a number");
        }
        std::string extra;
        if (row >> extra)
            throw Failure(source + ":" + std::to_string(number) + ": more values than names");
        if (!trace.time.empty() && !(pair[0] > trace.time.back()))
            throw Failure(source + ":" + std::to_string(number) + ": time does not rise");
        trace.time.push_back(pair[0]);
        trace.value.push_back(pair[1]);
    }
    if (trace.time.size() < 2)
        throw Failure(source + ": fewer than two time points");
    return trace;
}

inline Trace read_trace(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_trace(in, path);
}

struct Settings {
    int min_cycles = 8;
    // A period further than this from the median means a glitch or a missed edge.
    double period_tolerance = 0.2;
};

struct Result {
    int cycles = 0;
    double duty_pct = 0;        // mean of the cycles' shares above zero
    double duty_spread_pct = 0; // largest less smallest cycle
    double frequency_hz = 0;
    double first_rise_s = 0, last_rise_s = 0;
};

// Cycles run from one rising crossing to the next, so a part cycle at either end is dropped.
// Crossings alternate, so the one after each rise is its fall.
inline Result measure(const Trace &trace, const Settings &settings = {})
{
    const auto &time = trace.time, &value = trace.value;
    std::vector<double> crossings;
    size_t first_rise = 0;
    bool rise_seen = false;
    for (size_t i = 1; i < time.size(); ++i) {
        bool was_high = value[i - 1] > 0, is_high = value[i] > 0;
        if (was_high == is_high)
            continue;
        if (is_high && !rise_seen) {
            first_rise = crossings.size();
            rise_seen = true;
        }
        double share = value[i - 1] / (value[i - 1] - value[i]);
        crossings.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
    }

    int cycles = rise_seen ? int((crossings.size() - first_rise - 1) / 2) : 0;
    if (cycles < settings.min_cycles)
        throw Failure(trace.source + ": " + std::to_string(cycles) + " whole cycles, at least " +
                      std::to_string(settings.min_cycles) + " needed");

    auto rise = [&](int k) { return crossings[first_rise + 2 * k]; };
    auto fall = [&](int k) { return crossings[first_rise + 2 * k + 1]; };
    std::vector<double> periods;
    for (int k = 0; k < cycles; ++k)
        periods.push_back(rise(k + 1) - rise(k));
    std::vector<double> sorted = periods;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    double median = sorted[sorted.size() / 2];

    Result result;
    result.cycles = cycles;
    double low = 100, high = 0, sum = 0;
    for (int k = 0; k < cycles; ++k) {
        if (std::fabs(periods[k] - median) > settings.period_tolerance * median)
            throw Failure(trace.source + ": the cycle from " + std::to_string(rise(k) * 1e9) + " ns lasts " +
                          std::to_string(periods[k] * 1e12) + " ps against a median of " +
                          std::to_string(median * 1e12) + " ps");
        double duty = 100 * (fall(k) - rise(k)) / periods[k];
        sum += duty;
        low = std::min(low, duty);
        high = std::max(high, duty);
    }
    result.duty_pct = sum / cycles;
    result.duty_spread_pct = high - low;
    result.first_rise_s = rise(0);
    result.last_rise_s = rise(cycles);
    result.frequency_hz = cycles / (rise(cycles) - rise(0));
    return result;
}

}  // namespace dutymeas
