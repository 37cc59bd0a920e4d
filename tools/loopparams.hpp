// Model parameters from the block runs of the loop and model benches
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace loopparams {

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
    const std::vector<double> &scale() const { return columns[0]; }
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
    if (used == 0 || used != word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    return value;
}

// An ngspice wrdata table with wr_vecnames and wr_singlescale: a line of names, the scale
// first, then one row of numbers a point. The scale must rise.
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
    if (table.names.size() < 2)
        throw Failure(source + ": the first line must name the columns");
    table.columns.resize(table.names.size());

    size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        std::string where = source + ":" + std::to_string(number);
        for (size_t i = 0; i < table.names.size(); ++i) {
            std::string word;
            if (!(row >> word))
                throw Failure(where + ": too few values");
            table.columns[i].push_back(parse_number(word, where));
        }
        std::string extra;
        if (row >> extra)
            throw Failure(where + ": too many values");
    }
    const auto &scale = table.columns[0];
    if (scale.size() < 2)
        throw Failure(source + ": fewer than two rows");
    for (size_t i = 1; i < scale.size(); ++i)
        if (!(scale[i] > scale[i - 1]))
            throw Failure(source + ": " + table.names[0] + " does not rise at row " + std::to_string(i + 1));
    return table;
}

inline Table read_table(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path);
}

// Crossings of a level in one direction, placed by linear interpolation
inline std::vector<double> crossings(const std::vector<double> &time, const std::vector<double> &value, double level, bool rising)
{
    std::vector<double> found;
    for (size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1] - level, after = value[i] - level;
        if (rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0))
            found.push_back(time[i - 1] + before / (before - after) * (time[i] - time[i - 1]));
    }
    return found;
}

inline void covers(const Table &table, double from, double to)
{
    const auto &time = table.scale();
    if (!(to > from))
        throw Failure(table.source + ": an empty window");
    // A run saved from tstart begins at its first step after it, so allow 1% of the window
    double slack = 0.01 * (to - from);
    if (time.front() > from + slack || time.back() < to - slack)
        throw Failure(table.source + ": the run covers " + std::to_string(time.front() * 1e9) + " to " +
                      std::to_string(time.back() * 1e9) + " ns, not the window " + std::to_string(from * 1e9) +
                      " to " + std::to_string(to * 1e9) + " ns (an ngspice run can stop early without a word)");
}

// Rising crossings of the differential tank voltage inside [from, to]
inline std::vector<double> tank_crossings(const Table &table, const std::string &p, const std::string &n, double from, double to)
{
    covers(table, from, to);
    const auto &time = table.scale(), &plus = table.column(p), &minus = table.column(n);
    std::vector<double> difference(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        difference[i] = plus[i] - minus[i];
    std::vector<double> inside;
    for (double t : crossings(time, difference, 0, true))
        if (t >= from && t <= to)
            inside.push_back(t);
    if (inside.size() < 11)
        throw Failure(table.source + ": the tank makes " + std::to_string(inside.size() ? inside.size() - 1 : 0) +
                      " cycles between " + std::to_string(from * 1e9) + " and " + std::to_string(to * 1e9) + " ns, 10 needed");
    return inside;
}

// Mean frequency over the whole cycles of the window, Hz
inline double tank_frequency(const Table &table, const std::string &p, const std::string &n, double from, double to)
{
    auto edges = tank_crossings(table, p, n, from, to);
    return (edges.size() - 1) / (edges.back() - edges.front());
}

// Time average of (p + n) / 2 over the whole cycles of the window
inline double common_mode(const Table &table, const std::string &p, const std::string &n, double from, double to)
{
    auto edges = tank_crossings(table, p, n, from, to);
    const auto &time = table.scale(), &plus = table.column(p), &minus = table.column(n);
    double start = edges.front(), stop = edges.back(), area = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = std::max(time[i - 1], start), b = std::min(time[i], stop);
        if (b <= a)
            continue;
        auto at = [&](double t) {
            double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
            return 0.5 * ((plus[i - 1] + minus[i - 1]) + share * ((plus[i] + minus[i]) - (plus[i - 1] + minus[i - 1])));
        };
        area += 0.5 * (at(a) + at(b)) * (b - a);
    }
    return area / (stop - start);
}

// Pump current against vctrl from a DC sweep of the source that holds vctrl. ngspice gives a
// source's current flowing into its + node, which is the pump's output current.
struct Curve {
    std::vector<double> volts, microamps;
};

inline Curve pump_current(const Table &table, const std::string &volts, const std::string &current, bool source)
{
    Curve curve;
    const auto &v = table.column(volts), &i = table.column(current);
    for (size_t k = 0; k < v.size(); ++k) {
        double value = (source ? i[k] : -i[k]) * 1e6;
        if (!(value > 0))
            throw Failure(table.source + ": the pump " + (source ? "sources " : "sinks ") + std::to_string(value) +
                          " uA at vctrl " + std::to_string(v[k]) + " V, which is no current in its direction");
        curve.volts.push_back(v[k]);
        curve.microamps.push_back(value);
    }
    for (size_t k = 1; k < curve.volts.size(); ++k)
        if (!(curve.volts[k] > curve.volts[k - 1]))
            throw Failure(table.source + ": vctrl does not rise");
    if (curve.volts.size() != 11 || std::fabs(curve.volts.front() - 0.35) > 1e-3 || std::fabs(curve.volts.back() - 0.85) > 1e-3)
        throw Failure(table.source + ": the sweep must have 11 points from 0.35 to 0.85 V");
    return curve;
}

// Open-circuit voltage and resistance of a tap, from a sweep of the source on vctrl
struct Thevenin {
    double volts, ohms;
};

inline Thevenin thevenin(const Table &table, const std::string &volts, const std::string &current)
{
    const auto &v = table.column(volts), &i = table.column(current);
    for (size_t k = 1; k < v.size(); ++k) {
        if (!(i[k - 1] > 0 && i[k] <= 0))
            continue;
        double share = i[k - 1] / (i[k - 1] - i[k]);
        double open = v[k - 1] + share * (v[k] - v[k - 1]);
        double slope = (i[k] - i[k - 1]) / (v[k] - v[k - 1]);
        if (!(slope < 0))
            break;
        return {open, -1 / slope};
    }
    throw Failure(table.source + ": the tap's current does not fall through zero inside the sweep");
}

// The model takes one resistance for every tap, so it gets the highest
inline double preset_ohms(const std::vector<Thevenin> &taps)
{
    if (taps.size() != 3)
        throw Failure("the preset needs its low, mid and high taps");
    if (!(taps[0].volts < taps[1].volts && taps[1].volts < taps[2].volts))
        throw Failure("the taps are not in the order low, mid, high");
    double ohms = 0;
    for (const auto &tap : taps)
        ohms = std::max(ohms, tap.ohms);
    return ohms;
}

// The varactor's feed, v(gate)/v(vctrl), as triples of frequency, real and imaginary part. A
// table that starts far from 1 or never falls under 0.7 holds some other node than the gates.
inline std::vector<double> feed_samples(const Table &table)
{
    if (table.names.size() != 3)
        throw Failure(table.source + ": expected three columns, frequency, real and imaginary part");
    const auto &f = table.scale(), &re = table.columns[1], &im = table.columns[2];
    if (f.size() < 6)
        throw Failure(table.source + ": fewer than six frequencies");
    if (!(f.front() > 0))
        throw Failure(table.source + ": frequencies must be positive");
    for (size_t k = 1; k < f.size(); ++k)
        if (!(f[k] > f[k - 1]))
            throw Failure(table.source + ": frequencies do not rise");
    if (std::fabs(std::hypot(re.front(), im.front()) - 1) > 0.02)
        throw Failure(table.source + ": the transfer is " + std::to_string(std::hypot(re.front(), im.front())) +
                      " at the lowest frequency, not 1");
    bool falls = false;
    std::vector<double> line;
    for (size_t k = 0; k < f.size(); ++k) {
        falls = falls || std::hypot(re[k], im[k]) < 0.7;
        line.insert(line.end(), {f[k], re[k], im[k]});
    }
    if (!falls)
        throw Failure(table.source + ": the transfer never falls under 0.7, so the feed's pole lies outside the sweep");
    return line;
}

// The lines "name = number" of a log, every value printed under each name
using Values = std::map<std::string, std::vector<double>>;

inline Values read_values(std::istream &in, const std::string &source)
{
    Values values;
    std::string line;
    while (std::getline(in, line)) {
        auto equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        std::istringstream left(line.substr(0, equals)), right(line.substr(equals + 3));
        std::string name, word, extra;
        if (!(left >> name) || (left >> extra) || !(right >> word) || (right >> extra))
            continue;
        if (name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
            continue;
        values[name].push_back(parse_number(word, source + ": " + name));
    }
    return values;
}

inline Values read_values(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_values(in, path);
}

// A value taken from a log must be printed once, or always the same
inline double value(const Values &values, const std::string &name, const std::string &source)
{
    auto found = values.find(name);
    if (found == values.end())
        throw Failure(source + " prints no " + name);
    for (double other : found->second)
        if (other != found->second.front())
            throw Failure(source + ": " + name + " is printed twice with different values");
    return found->second.front();
}

// Lock window threshold from the bench's log, ns: the shorter of the up and dn thresholds, since
// either pulse sets pulse_long
inline double lock_window_ns(const Values &values, const std::string &source)
{
    double up = value(values, "threshold_up_ns", source), dn = value(values, "threshold_dn_ns", source);
    if (!(up > 0 && dn > 0))
        throw Failure(source + ": a lock window threshold that is not positive");
    return std::min(up, dn);
}

// Tank law as the model has it: the bits' capacitance adds up in 1/f^2 at mid vctrl, and the
// varactor's shift from mid adds in frequency, the same at every code. A band measured on its
// own follows its own curve.
struct Tank {
    std::vector<double> volts, ghz;   // code 0
    double mid_volts = 0;
    std::vector<double> bits_ghz;     // codes 1, 2, 4, 8, 16 at mid_volts
    int band = -1;
    std::vector<double> band_volts, band_ghz;

    static double interpolate_inverse_square(const std::vector<double> &x, const std::vector<double> &f, double v)
    {
        size_t k = 1;
        while (k + 1 < x.size() && v > x[k])
            ++k;
        double share = (v - x[k - 1]) / (x[k] - x[k - 1]);
        double low = inverse_square(f[k - 1]), high = inverse_square(f[k]);
        return low + share * (high - low);
    }

    static double inverse_square(double ghz) { return 1 / (ghz * ghz); }

    double code0_inverse_square(double v) const { return interpolate_inverse_square(volts, ghz, v); }

    double frequency_ghz(int code, double v) const
    {
        if (code < 0 || code > 31)
            throw Failure("band " + std::to_string(code) + " is not a 5-bit code");
        if (code == band)
            return 1 / std::sqrt(interpolate_inverse_square(band_volts, band_ghz, v));
        int band = code;
        double mid = code0_inverse_square(mid_volts), x = mid;
        for (int bit = 0; bit < 5; ++bit)
            if (band >> bit & 1)
                x += inverse_square(bits_ghz[bit]) - mid;
        return 1 / std::sqrt(x) + 1 / std::sqrt(code0_inverse_square(v)) - 1 / std::sqrt(mid);
    }

    double slope_ghz_per_volt(int band, double v) const
    {
        double step = 0.01;
        return (frequency_ghz(band, v + step) - frequency_ghz(band, v - step)) / (2 * step);
    }
};

// The tank lines of a parameter file
inline Tank read_tank(std::istream &in, const std::string &source)
{
    Tank tank;
    bool code0 = false, bits = false;
    std::string line;
    while (std::getline(in, line)) {
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key, word;
        if (!(words >> key) || (key != "tank_code0" && key != "tank_bits" && key != "tank_band"))
            continue;
        std::vector<double> numbers;
        while (words >> word)
            numbers.push_back(parse_number(word, source + ": " + key));
        if (key == "tank_code0") {
            if (numbers.size() < 4 || numbers.size() % 2)
                throw Failure(source + ": tank_code0 needs pairs of vctrl and GHz");
            for (size_t k = 0; k < numbers.size(); k += 2) {
                tank.volts.push_back(numbers[k]);
                tank.ghz.push_back(numbers[k + 1]);
                if (k && !(numbers[k] > numbers[k - 2]))
                    throw Failure(source + ": tank_code0's vctrl does not rise");
            }
            code0 = true;
        } else if (key == "tank_band") {
            if (numbers.size() < 7 || numbers.size() % 2 != 1 || numbers[0] != std::floor(numbers[0]) || numbers[0] < 0 || numbers[0] > 31)
                throw Failure(source + ": tank_band needs a code and at least three pairs of vctrl and GHz");
            tank.band = int(numbers[0]);
            for (size_t k = 1; k < numbers.size(); k += 2) {
                if (k > 1 && !(numbers[k] > numbers[k - 2]))
                    throw Failure(source + ": tank_band's vctrl does not rise");
                if (!(numbers[k + 1] > 0))
                    throw Failure(source + ": a tank frequency is not positive");
                tank.band_volts.push_back(numbers[k]);
                tank.band_ghz.push_back(numbers[k + 1]);
            }
        } else {
            if (numbers.size() != 6)
                throw Failure(source + ": tank_bits needs vctrl and five frequencies");
            tank.mid_volts = numbers[0];
            tank.bits_ghz.assign(numbers.begin() + 1, numbers.end());
            bits = true;
        }
    }
    if (!code0 || !bits)
        throw Failure(source + ": no " + std::string(code0 ? "tank_bits" : "tank_code0") + " line");
    for (double f : tank.ghz)
        if (!(f > 0))
            throw Failure(source + ": a tank frequency is not positive");
    for (double f : tank.bits_ghz)
        if (!(f > 0))
            throw Failure(source + ": a tank frequency is not positive");
    return tank;
}

// vctrl that brings the tank to target, from one pump-off pass along the tank law's slope at
// that band, or from two passes along their own slope when it has the law's sign
inline double trim(const Tank &tank, int band, double target_ghz, const std::vector<std::pair<double, double>> &passes)
{
    if (passes.empty() || passes.size() > 2)
        throw Failure("trim takes one or two passes");
    auto [volts, ghz] = passes.back();
    double slope = tank.slope_ghz_per_volt(band, volts);
    if (passes.size() == 2) {
        auto [first_volts, first_ghz] = passes.front();
        if (first_volts != volts) {
            double measured = (ghz - first_ghz) / (volts - first_volts);
            if (measured * slope > 0)
                slope = measured;
        }
    }
    if (!(std::fabs(slope) > 0))
        throw Failure("the tank law is flat at band " + std::to_string(band));
    double next = volts + (target_ghz - ghz) / slope;
    if (!(next > 0.3 && next < 0.9))
        throw Failure("band " + std::to_string(band) + " can't reach " + std::to_string(target_ghz) +
                      " GHz inside 0.3 to 0.9 V (vctrl would be " + std::to_string(next) + " V)");
    return next;
}

// Reference delay for a set lead at the first compared edge. In a pump-off pass the fb edges
// don't depend on the reference, so the lock run, with the same start and the pump held off,
// repeats them up to that edge.
struct Start {
    double ref_delay_s;       // delay of the reference source
    double compared_ref_s;    // first compared reference edge at the detector
    double fb_s;              // fb edge that it is compared with
    int preroll_cycles;       // reference edges before it
    double path_s;            // from the reference source to the detector
};

inline Start start(const std::vector<double> &ref_edges, double pass_ref_delay_s, const std::vector<double> &fb_edges,
                   double after_s, double lead_s, double period_s)
{
    if (ref_edges.empty())
        throw Failure("the pass shows no reference edge at the detector");
    auto fb = std::lower_bound(fb_edges.begin(), fb_edges.end(), after_s);
    if (fb == fb_edges.end())
        throw Failure("the pass shows no fb edge after " + std::to_string(after_s * 1e9) + " ns");
    double path = ref_edges.front() - pass_ref_delay_s;
    if (!(path > 0 && path < period_s))
        throw Failure("the reference path's delay is not inside one period");
    double wanted = *fb - lead_s - path;
    int cycles = int(std::floor(wanted / period_s));
    if (cycles < 1)
        throw Failure("the chosen fb edge comes before the first reference period");
    return {wanted - cycles * period_s, *fb - lead_s, *fb, cycles, path};
}

// The lock run's phase step. The reference is aligned with fb at the first compared edge, the
// pump comes on 1 ns after that pair has reset the detector, and the loop runs step_cycles
// periods in lock, so the pump's servo has left its disabled state before the step. The
// reference then moves lead_s earlier: a second source, lead_s ahead, takes over a quarter
// period before its first edge, while both are low.
struct Step {
    double ref_lead_delay_s;  // delay of the leading source, one period on so it is positive
    double switch_s;          // time at which the leading source takes over
    double pump_on_s;         // cp_en rises
    double first_from_s;      // the whole run is compared from here, half a period before the aligned pair
    double compared_ref_s;    // first compared reference edge at the detector, the step's
    double compare_from_s;    // reference edges before this time are not compared
    double offset_from_s;     // the start frequency offset is read from here to compare_from_s
    double stop_s;            // end of the run
};

inline Step phase_step(const Start &aligned, int step_cycles, double lead_s, double period_s, int cycles)
{
    if (step_cycles < 4)
        throw Failure("the step needs at least 4 cycles in lock before it");
    if (!(lead_s > 0 && lead_s < period_s / 4))
        throw Failure("the step's lead must be positive and under a quarter period");
    if (cycles < 2)
        throw Failure("the run compares at least 2 cycles");
    Step step;
    double source_edge = aligned.ref_delay_s + (aligned.preroll_cycles + step_cycles) * period_s;
    step.ref_lead_delay_s = aligned.ref_delay_s - lead_s + period_s;
    step.switch_s = source_edge - lead_s - period_s / 4;
    step.pump_on_s = aligned.fb_s + 1e-9;
    step.first_from_s = aligned.compared_ref_s - period_s / 2;
    step.compared_ref_s = aligned.compared_ref_s + step_cycles * period_s - lead_s;
    step.compare_from_s = step.compared_ref_s - period_s / 2;
    step.offset_from_s = step.compare_from_s - 4 * period_s;
    // The run ends 0.6 of a period after the last compared edge, so its fb edge is in even when fb is late.
    step.stop_s = step.compared_ref_s + (cycles - 0.4) * period_s;
    return step;
}

// Mean frequency offset over [from, to] of a phase in cycles, Hz
inline double phase_offset(const Table &table, const std::string &phase, double from, double to)
{
    covers(table, from, to);
    const auto &time = table.scale(), &cycles = table.column(phase);
    auto at = [&](double t) {
        size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        i = std::min(std::max<size_t>(i, 1), time.size() - 1);
        double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return cycles[i - 1] + share * (cycles[i] - cycles[i - 1]);
    };
    return (at(to) - at(from)) / (to - from);
}

// Time average of a column over [from, to]
inline double window_mean(const Table &table, const std::string &name, double from, double to)
{
    covers(table, from, to);
    const auto &time = table.scale(), &value = table.column(name);
    double area = 0, covered = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = std::max(time[i - 1], from), b = std::min(time[i], to);
        if (b <= a)
            continue;
        auto at = [&](double t) { return value[i - 1] + (t - time[i - 1]) / (time[i] - time[i - 1]) * (value[i] - value[i - 1]); };
        area += 0.5 * (at(a) + at(b)) * (b - a);
        covered += b - a;
    }
    if (!(covered > 0))
        throw Failure(table.source + ": no point inside the window");
    return area / covered;
}

// The pump's current at a level of its bias node as a share of its current at another, from a
// DC sweep of the sink's current against that node. A sagging bias lowers every source of the
// pump alike, since the up source follows the sink through the replica servo.
inline double bias_share(const Table &sweep, const std::string &volts, const std::string &current, double at, double settled)
{
    std::vector<std::pair<double, double>> points;
    const auto &v = sweep.column(volts), &i = sweep.column(current);
    for (size_t k = 0; k < v.size(); ++k)
        points.push_back({v[k], std::fabs(i[k])});
    std::sort(points.begin(), points.end());
    for (size_t k = 1; k < points.size(); ++k) {
        if (!(points[k].first > points[k - 1].first))
            throw Failure(sweep.source + ": the bias node does not move with the sweep");
        if (!(points[k].second > points[k - 1].second))
            throw Failure(sweep.source + ": the sink's current does not rise with its bias at " + std::to_string(points[k].first) + " V");
    }
    auto current_at = [&](double volts_at) {
        if (!(volts_at >= points.front().first && volts_at <= points.back().first))
            throw Failure(sweep.source + ": the bias level " + std::to_string(volts_at) + " V is outside the sweep, " +
                          std::to_string(points.front().first) + " to " + std::to_string(points.back().first) + " V");
        auto above = std::lower_bound(points.begin(), points.end(), std::make_pair(volts_at, -1.0));
        if (above == points.begin())
            return above->second;
        auto below = above - 1;
        return below->second + (volts_at - below->first) / (above->first - below->first) * (above->second - below->second);
    };
    double reference = current_at(settled);
    if (!(reference > 0))
        throw Failure(sweep.source + ": no sink current at the settled bias");
    return current_at(at) / reference;
}

// Tank cycles in each fb period: rising zero crossings of p - n from one rising fb edge up to
// the next, for the fb edges inside [from, to]
struct Count {
    int periods = 0, errors = 0, fewest = 0, most = 0;
};

inline Count count_cycles(const Table &table, const std::string &p, const std::string &n, const std::string &fb,
                          double vdd, double from, double to, int divide)
{
    covers(table, from, to);
    const auto &time = table.scale(), &plus = table.column(p), &minus = table.column(n);
    std::vector<double> difference(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        difference[i] = plus[i] - minus[i];
    auto tank = crossings(time, difference, 0, true);
    std::vector<double> edges;
    for (double t : crossings(time, table.column(fb), vdd / 2, true))
        if (t >= from && t <= to)
            edges.push_back(t);
    if (edges.size() < 2)
        throw Failure(table.source + ": fewer than two fb edges between " + std::to_string(from * 1e9) + " and " +
                      std::to_string(to * 1e9) + " ns");

    Count count;
    for (size_t k = 1; k < edges.size(); ++k) {
        auto first = std::lower_bound(tank.begin(), tank.end(), edges[k - 1]);
        auto last = std::lower_bound(tank.begin(), tank.end(), edges[k]);
        int cycles = int(last - first);
        count.fewest = k == 1 ? cycles : std::min(count.fewest, cycles);
        count.most = k == 1 ? cycles : std::max(count.most, cycles);
        count.errors += cycles != divide;
        ++count.periods;
    }
    return count;
}

// The divider's range from one sweep of its input frequency: the highest mean input frequency
// of an fb period that holds divide input cycles within a quarter cycle, up to the first period
// that does not. Each fb edge is set back by the divider's delay before the input's phase is
// read there, since a rising input adds cycles over that delay. A divider that stops is a miss
// once the input has run divide + 8 cycles past its last fb edge. top is set when no period
// missed before the run's end.
struct Range {
    double fmax_hz = 0;
    int periods = 0;
    bool top = false;
};

inline Range divider_range(const Table &table, const std::string &p, const std::string &n, const std::string &fb,
                           double vdd, double from, double delay, int divide)
{
    covers(table, from, table.scale().back());
    const auto &time = table.scale(), &plus = table.column(p), &minus = table.column(n);
    std::vector<double> difference(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        difference[i] = plus[i] - minus[i];
    auto input = crossings(time, difference, 0, true);
    if (input.size() < 2)
        throw Failure(table.source + ": the input makes no whole cycle");
    auto phase = [&](double t) {
        if (t < input.front() || t > input.back())
            throw Failure(table.source + ": an fb edge at " + std::to_string(t * 1e9) + " ns lies outside the input's cycles");
        size_t k = std::upper_bound(input.begin(), input.end(), t) - input.begin();
        k = std::min(std::max<size_t>(k, 1), input.size() - 1);
        return double(k - 1) + (t - input[k - 1]) / (input[k] - input[k - 1]);
    };
    std::vector<double> edges;
    for (double t : crossings(time, table.column(fb), vdd / 2, true))
        if (t >= from)
            edges.push_back(t - delay);
    if (edges.size() < 2)
        throw Failure(table.source + ": fewer than two fb edges after " + std::to_string(from * 1e9) + " ns");

    Range range;
    bool missed = false;
    for (size_t k = 1; k < edges.size() && !missed; ++k) {
        double cycles = phase(edges[k]) - phase(edges[k - 1]);
        if (std::fabs(cycles - divide) < 0.25) {
            range.fmax_hz = std::max(range.fmax_hz, cycles / (edges[k] - edges[k - 1]));
            ++range.periods;
        } else {
            missed = true;
        }
    }
    if (!missed && double(input.size() - 1) - phase(edges.back()) > divide + 8)
        missed = true;
    if (range.periods == 0)
        throw Failure(table.source + ": no fb period of " + std::to_string(divide) + " input cycles after " +
                      std::to_string(from * 1e9) + " ns");
    range.top = !missed;
    return range;
}

// The divider's delay from the same sweep: while the input's frequency rises, an fb period holds
// divide cycles of the input only when its edges are set back by the right delay (0.48 cycles a
// period for each ns of error at 0.12 GHz/ns and 8 GHz). The delay from lowest to highest, in
// 1 ps steps, under which the most periods in a row hold divide cycles within a quarter cycle,
// and among those the smallest mean square error. A divider that miscounts slips a whole cycle,
// which no change of delay takes out without spoiling the periods before it.
inline double divider_delay_fit(const Table &table, const std::string &p, const std::string &n, const std::string &fb,
                                double vdd, double from, int divide, double lowest, double highest)
{
    covers(table, from, table.scale().back());
    const auto &time = table.scale(), &plus = table.column(p), &minus = table.column(n);
    std::vector<double> difference(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        difference[i] = plus[i] - minus[i];
    auto input = crossings(time, difference, 0, true);
    if (input.size() < 2)
        throw Failure(table.source + ": the input makes no whole cycle");
    std::vector<double> edges;
    for (double t : crossings(time, table.column(fb), vdd / 2, true))
        if (t >= from)
            edges.push_back(t);
    if (edges.size() < 3)
        throw Failure(table.source + ": fewer than three fb edges after " + std::to_string(from * 1e9) + " ns");
    auto phase = [&](double t, bool &inside) {
        if (t < input.front() || t > input.back()) {
            inside = false;
            return 0.0;
        }
        size_t k = std::upper_bound(input.begin(), input.end(), t) - input.begin();
        k = std::min(std::max<size_t>(k, 1), input.size() - 1);
        return double(k - 1) + (t - input[k - 1]) / (input[k] - input[k - 1]);
    };

    int best_periods = -1, at_lowest = -1, at_highest = -1;
    double best_error = INFINITY, best_delay = NAN;
    for (int step = 0; lowest + step * 1e-12 <= highest + 1e-15; ++step) {
        double delay = lowest + step * 1e-12, error = 0;
        int periods = 0;
        bool inside = true;
        double last = phase(edges[0] - delay, inside);
        for (size_t k = 1; k < edges.size() && inside; ++k) {
            double now = phase(edges[k] - delay, inside);
            if (!inside)
                break;
            double residual = now - last - divide;
            last = now;
            if (std::fabs(residual) >= 0.25)
                break;
            error += residual * residual;
            ++periods;
        }
        if (step == 0)
            at_lowest = periods;
        at_highest = periods;
        if (periods == 0)
            continue;
        error /= periods;
        if (periods > best_periods || (periods == best_periods && error < best_error))
            best_periods = periods, best_error = error, best_delay = delay;
    }
    if (best_periods < 2)
        throw Failure(table.source + ": no delay from " + std::to_string(lowest * 1e9) + " to " + std::to_string(highest * 1e9) +
                      " ns gives two fb periods of " + std::to_string(divide) + " input cycles in a row");
    if (at_lowest == best_periods && at_highest == best_periods)
        throw Failure(table.source + ": every delay from " + std::to_string(lowest * 1e9) + " to " + std::to_string(highest * 1e9) +
                      " ns counts alike, so the sweep does not rise fast enough to set the delay");
    return best_delay;
}

}  // namespace loopparams
