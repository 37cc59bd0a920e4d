// Reference spur from the ripple of vctrl in lock and the oscillator's gain
#pragma once

#include "pumpmeas.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>
#include <utility>
#include <vector>

namespace spurmeas {

using pumpmeas::Failure;
using pumpmeas::Table;
using pumpmeas::read_table;

// Rising crossings of `level`, interpolated, from `from` on
inline std::vector<double> rising(const std::vector<double> &time, const std::vector<double> &value, double level,
                                  double from = -1e300)
{
    std::vector<double> found;
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        if (value[i - 1] < level && value[i] >= level) {
            double share = (level - value[i - 1]) / (value[i] - value[i - 1]);
            double when = time[i - 1] + share * (time[i] - time[i - 1]);
            if (when >= from)
                found.push_back(when);
        }
    }
    return found;
}

// Oscillator frequency from the whole cycles of a differential trace after `from`
inline double frequency(const Table &table, const std::string &column, double from)
{
    auto edges = rising(table.columns[0], table.column(column), 0, from);
    if (edges.size() < 4)
        throw Failure(table.source + ": fewer than three whole cycles of '" + column + "' after " +
                      std::to_string(from * 1e9) + " ns");
    return (edges.size() - 1) / (edges.back() - edges.front());
}

struct Tuning {
    double vctrl_v;       // where the oscillator reaches the target
    double kvco_hz_per_v; // signed, from the two points either side
    double low_v, high_v; // those points
};

// The lock point from (vctrl, frequency) points of one code: the pair either side of the target
// sets both the vctrl, by linear interpolation, and the gain
inline Tuning lock_point(std::vector<std::pair<double, double>> points, double target_hz)
{
    if (points.size() < 2)
        throw Failure("the gain needs at least two vctrl points");
    std::sort(points.begin(), points.end());
    for (size_t i = 1; i < points.size(); ++i)
        if (!(points[i].first > points[i - 1].first))
            throw Failure("two frequencies at vctrl " + std::to_string(points[i].first) + " V");
    for (size_t i = 1; i < points.size(); ++i) {
        auto [v1, f1] = points[i - 1];
        auto [v2, f2] = points[i];
        if ((f1 - target_hz) * (f2 - target_hz) > 0)
            continue;
        if (f1 == f2)
            throw Failure("the frequency does not move between " + std::to_string(v1) + " and " + std::to_string(v2) + " V");
        Tuning tuning;
        tuning.kvco_hz_per_v = (f2 - f1) / (v2 - v1);
        tuning.vctrl_v = v1 + (target_hz - f1) / tuning.kvco_hz_per_v;
        tuning.low_v = v1, tuning.high_v = v2;
        return tuning;
    }
    throw Failure("the target " + std::to_string(target_hz * 1e-9) + " GHz is outside " +
                  std::to_string(points.front().second * 1e-9) + " to " + std::to_string(points.back().second * 1e-9) +
                  " GHz over vctrl " + std::to_string(points.front().first) + " to " +
                  std::to_string(points.back().first) + " V");
}

// A column over the last `periods` whole reference periods of its trace, on a uniform grid at
// the middle of `per_period` equal steps
struct Window {
    double period_s;
    int periods;
    std::vector<double> time, value;
};

inline Window window(const Table &table, const std::string &column, double fref_hz, int periods, int per_period = 1024)
{
    if (!(fref_hz > 0) || periods < 2 || per_period < 16)
        throw Failure(table.source + ": the window needs a positive fref and at least two periods");
    const auto &time = table.columns[0];
    const auto &value = table.column(column);
    Window out;
    out.period_s = 1 / fref_hz;
    out.periods = periods;
    double start = time.back() - periods * out.period_s;
    if (start < time.front())
        throw Failure(table.source + ": the trace spans " + std::to_string((time.back() - time.front()) * 1e9) +
                      " ns, under the " + std::to_string(periods) + " periods asked for");
    double step = out.period_s / per_period;
    size_t count = size_t(periods) * per_period;
    out.time.resize(count);
    out.value.resize(count);
    for (size_t k = 0; k < count; ++k) {
        out.time[k] = start + (k + 0.5) * step;
        out.value[k] = pumpmeas::at(time, value, out.time[k]);
    }
    return out;
}

// Mean over each whole period. A periodic ripple has the same mean in every period, so these
// carry the drift alone.
inline std::vector<double> period_means(const Window &window)
{
    size_t per_period = window.time.size() / window.periods;
    std::vector<double> means(window.periods, 0);
    for (size_t k = 0; k < window.time.size(); ++k)
        means[k / per_period] += window.value[k] / per_period;
    return means;
}

// Least-squares line through the period means, as value at the window's middle and slope per period
struct Trend {
    double middle, per_period;
};

inline Trend trend(const Window &window)
{
    auto means = period_means(window);
    double n = means.size(), centre = (n - 1) / 2, sum = 0, weighted = 0, spread = 0;
    for (size_t k = 0; k < means.size(); ++k) {
        sum += means[k];
        weighted += (k - centre) * means[k];
        spread += (k - centre) * (k - centre);
    }
    return {sum / n, weighted / spread};
}

struct Ripple {
    double amplitude;       // peak, at fref, after the drift is removed
    double drift_per_period;
};

// Amplitude of the fundamental over the window's whole periods, with the drift removed. The
// harmonics make spurs of their own at multiples of fref and are left out.
inline Ripple ripple(const Window &window)
{
    auto line = trend(window);
    double middle_time = 0.5 * (window.time.front() + window.time.back());
    std::complex<double> sum = 0;
    for (size_t k = 0; k < window.time.size(); ++k) {
        double phase = 2 * M_PI * window.time[k] / window.period_s;
        double line_value = line.middle + line.per_period * (window.time[k] - middle_time) / window.period_s;
        sum += (window.value[k] - line_value) * std::polar(1.0, -phase);
    }
    return {2 * std::abs(sum) / double(window.time.size()), line.per_period};
}

// The fb offset where vctrl holds, from (offset, drift per period) points. Two points either
// side of zero drift are interpolated, and otherwise the two with the smallest drift are
// extended along their line.
inline double lock_offset(std::vector<std::pair<double, double>> points)
{
    if (points.size() < 2)
        throw Failure("the lock offset needs at least two fb offsets");
    std::sort(points.begin(), points.end());
    for (size_t i = 1; i < points.size(); ++i)
        if (!(points[i].first > points[i - 1].first))
            throw Failure("two drifts at the fb offset " + std::to_string(points[i].first));
    for (size_t i = 1; i < points.size(); ++i) {
        auto [x1, y1] = points[i - 1];
        auto [x2, y2] = points[i];
        if (y1 * y2 <= 0 && y1 != y2)
            return x1 - y1 * (x2 - x1) / (y2 - y1);
    }
    std::sort(points.begin(), points.end(),
              [](const auto &a, const auto &b) { return std::fabs(a.second) < std::fabs(b.second); });
    auto [x1, y1] = points[0];
    auto [x2, y2] = points[1];
    if (y1 == y2)
        throw Failure("the drift does not move with the fb offset");
    return x1 - y1 * (x2 - x1) / (y2 - y1);
}

// Narrowband FM: a ripple of peak A at fref on a gain K gives sidebands of K A / (2 fref) each
inline double spur_dbc(double kvco_hz_per_v, double amplitude_v, double fref_hz)
{
    if (!(amplitude_v > 0) || !(fref_hz > 0) || kvco_hz_per_v == 0)
        throw Failure("the spur needs a ripple, a gain and a reference frequency");
    return 20 * std::log10(std::fabs(kvco_hz_per_v) * amplitude_v / (2 * fref_hz));
}

// Mean time of each fb rise from the nearest ref rise, at half the supply, over the window. An
// fb rise whose ref rise falls outside the trace is left out.
inline double skew(const Table &table, const std::string &ref, const std::string &fb, double level, double from)
{
    auto ref_edges = rising(table.columns[0], table.column(ref), level, from);
    auto fb_edges = rising(table.columns[0], table.column(fb), level, from);
    if (ref_edges.size() < 2 || fb_edges.size() < 2)
        throw Failure(table.source + ": fewer than two edges of '" + ref + "' and '" + fb + "' in the window");
    double period = (ref_edges.back() - ref_edges.front()) / (ref_edges.size() - 1);
    double sum = 0;
    int count = 0;
    for (double edge : fb_edges) {
        auto next = std::lower_bound(ref_edges.begin(), ref_edges.end(), edge);
        double nearest = 1e300;
        if (next != ref_edges.end())
            nearest = *next - edge;
        if (next != ref_edges.begin() && edge - *(next - 1) < std::fabs(nearest))
            nearest = *(next - 1) - edge;
        if (std::fabs(nearest) >= period / 2)
            continue;
        sum -= nearest;
        ++count;
    }
    if (count == 0)
        throw Failure(table.source + ": no fb edge follows a ref edge");
    return sum / count;
}

}  // namespace spurmeas
