// Oscillator start-up: time to 90% of the final differential swing, from a wrdata trace of the tank
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace startmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Trace {
    std::string source;
    std::vector<double> time, outp, outn, divided;
};

struct Settings {
    double stop_s = 0;        // the run's stop time, which the trace must reach
    double window_s = 10e-9;  // final window, where the swing is read
    double growth = 10;       // least ratio of final to first envelope sample
    double settle = 0.02;     // largest change of the envelope between the window's halves
};

struct Result {
    double t90_s = 0;
    double final_v = 0;      // peak of v(outp) - v(outn), mean over the final window
    double first_v = 0;      // first envelope sample
    double side_p_v = 0;     // half the peak-to-peak of each side over the final window
    double side_n_v = 0;
    double side_min_v = 0;
    double drift_pct = 0;    // envelope change between the halves of the final window
    size_t peaks = 0;
    size_t tank_cycles = 0;  // rising crossings in the final window, of the tank and the divider
    size_t divider_cycles = 0;
    double divider_ratio = 0;  // divider period over tank period in the final window, 0 when it holds still
};

// ngspice's wrdata with wr_vecnames and wr_singlescale: time, v(outp), v(outn), v(div_out)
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
    if (names != std::vector<std::string>{"time", "v(outp)", "v(outn)", "v(div_out)"})
        throw Failure(source + ": the first line must be 'time v(outp) v(outn) v(div_out)'");

    size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        double values[4];
        for (double &value : values) {
            std::string word;
            if (!(row >> word))
                throw Failure(source + ":" + std::to_string(number) + ": too few values");
            size_t used = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw Failure(source + ":" + std::to_string(number) + ": '" + word + "' is not a number");
        }
        std::string extra;
        if (row >> extra)
            throw Failure(source + ":" + std::to_string(number) + ": more than four values");
        if (!trace.time.empty() && !(values[0] > trace.time.back()))
            throw Failure(source + ":" + std::to_string(number) + ": time does not rise");
        trace.time.push_back(values[0]);
        trace.outp.push_back(values[1]);
        trace.outn.push_back(values[2]);
        trace.divided.push_back(values[3]);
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

// Peak of |v(outp) - v(outn)| in each half cycle, between zero crossings, at its time
struct Peak {
    double time, value;
};

inline std::vector<Peak> envelope(const Trace &trace)
{
    std::vector<Peak> peaks;
    size_t start = 0;
    auto diff = [&](size_t i) { return trace.outp[i] - trace.outn[i]; };
    for (size_t i = 1; i < trace.time.size(); ++i) {
        bool crossed = (diff(i - 1) < 0) != (diff(i) < 0);
        if (!crossed)
            continue;
        if (start > 0) {
            Peak best{trace.time[start], std::fabs(diff(start))};
            for (size_t k = start; k < i; ++k)
                if (std::fabs(diff(k)) > best.value)
                    best = {trace.time[k], std::fabs(diff(k))};
            peaks.push_back(best);
        }
        start = i;
    }
    return peaks;
}

// Rising crossings of a signal through a level from a given time on
inline size_t rises(const std::vector<double> &time, const std::vector<double> &signal, double level, double from)
{
    size_t count = 0;
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] >= from && signal[i - 1] < level && signal[i] >= level)
            ++count;
    return count;
}

// times of the rising crossings through `level` from `from` on, interpolated between samples
inline std::vector<double> rise_times(const std::vector<double> &time, const std::vector<double> &signal, double level,
                                      double from)
{
    std::vector<double> times;
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] >= from && signal[i - 1] < level && signal[i] >= level)
            times.push_back(time[i - 1] + (time[i] - time[i - 1]) * (level - signal[i - 1]) / (signal[i] - signal[i - 1]));
    return times;
}

// mean period from the first to the last crossing
inline double mean_period(const std::vector<double> &times)
{
    return (times.back() - times.front()) / double(times.size() - 1);
}

inline Result measure(const Trace &trace, const Settings &settings)
{
    const std::string &source = trace.source;
    if (!(settings.window_s > 0) || !(settings.stop_s > settings.window_s))
        throw Failure(source + ": the stop time must exceed the final window");
    double last = trace.time.back();
    if (last < settings.stop_s * (1 - 1e-6))
        throw Failure(source + ": the trace ends at " + std::to_string(last * 1e9) + " ns, before the run's stop at " +
                      std::to_string(settings.stop_s * 1e9) + " ns");

    std::vector<Peak> peaks = envelope(trace);
    if (peaks.size() < 8)
        throw Failure(source + ": " + std::to_string(peaks.size()) + " half cycles, too few to call an oscillation");

    // final swing, and whether it has settled
    double from = last - settings.window_s, middle = last - settings.window_s / 2;
    double early = 0, late = 0;
    size_t early_count = 0, late_count = 0;
    for (const Peak &peak : peaks) {
        if (peak.time < from)
            continue;
        if (peak.time < middle) {
            early += peak.value;
            ++early_count;
        } else {
            late += peak.value;
            ++late_count;
        }
    }
    if (early_count < 2 || late_count < 2)
        throw Failure(source + ": too few half cycles in the final window");
    early /= early_count;
    late /= late_count;

    Result result;
    result.peaks = peaks.size();
    result.first_v = peaks.front().value;
    result.final_v = (early * early_count + late * late_count) / (early_count + late_count);
    result.drift_pct = 100 * (late - early) / result.final_v;
    if (!(result.final_v >= settings.growth * result.first_v))
        throw Failure(source + ": the swing did not grow: " + std::to_string(result.first_v * 1e3) + " mV at first, " +
                      std::to_string(result.final_v * 1e3) + " mV at the end");
    if (std::fabs(late - early) > settings.settle * result.final_v)
        throw Failure(source + ": the swing has not settled: " + std::to_string(result.drift_pct) +
                      "% between the halves of the final window");

    // last rise through 90%, interpolated between peaks
    double level = 0.9 * result.final_v;
    size_t below = peaks.size();
    for (size_t i = peaks.size(); i-- > 0;)
        if (peaks[i].value < level) {
            below = i;
            break;
        }
    if (below == peaks.size())
        throw Failure(source + ": the first half cycle is already above 90% of the final swing");
    if (below + 1 == peaks.size())
        throw Failure(source + ": the last half cycle is below 90% of the final swing");
    const Peak &low = peaks[below], &high = peaks[below + 1];
    result.t90_s = low.time + (high.time - low.time) * (level - low.value) / (high.value - low.value);

    // swing a side
    double p_max = -1e9, p_min = 1e9, n_max = -1e9, n_min = 1e9;
    for (size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] < from)
            continue;
        p_max = std::max(p_max, trace.outp[i]);
        p_min = std::min(p_min, trace.outp[i]);
        n_max = std::max(n_max, trace.outn[i]);
        n_min = std::min(n_min, trace.outn[i]);
    }
    result.side_p_v = (p_max - p_min) / 2;
    result.side_n_v = (n_max - n_min) / 2;
    result.side_min_v = std::min(result.side_p_v, result.side_n_v);

    // tank and divider cycles, where a divider output that moves under 0.1 V has none
    std::vector<double> diff(trace.time.size());
    for (size_t i = 0; i < diff.size(); ++i)
        diff[i] = trace.outp[i] - trace.outn[i];
    double divider_low = 1e9, divider_high = -1e9;
    for (size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] >= from) {
            divider_low = std::min(divider_low, trace.divided[i]);
            divider_high = std::max(divider_high, trace.divided[i]);
        }
    double middle_level = (divider_low + divider_high) / 2;
    result.tank_cycles = rises(trace.time, diff, 0, from);
    result.divider_cycles = divider_high - divider_low > 0.1 ? rises(trace.time, trace.divided, middle_level, from) : 0;

    // A divider that divides by two has exactly twice the tank's period; one that runs free or
    // slips a cycle in the window does not.
    auto tank_rises = rise_times(trace.time, diff, 0, from);
    if (tank_rises.size() < 2)
        throw Failure(source + ": fewer than two tank cycles in the final window");
    if (result.divider_cycles >= 2)
        result.divider_ratio =
            mean_period(rise_times(trace.time, trace.divided, middle_level, from)) / mean_period(tank_rises);
    return result;
}

} // namespace startmeas
