// Estimated phase noise of the bank's switch-in codes against code 31, from tank Q, swing and frequency
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace banknoise {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double pi = 3.14159265358979323846;

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &scale() const { return columns[0]; }

    const std::vector<double> &column(const std::string &name) const
    {
        for (size_t i = 1; i < names.size(); ++i)
            if (names[i] == name)
                return columns[i];
        throw Failure(source + ": no column '" + name + "'");
    }
};

// ngspice's wrdata with wr_vecnames and wr_singlescale: a line of names, then one row a point
inline Table read_table(std::istream &in, const std::string &source, const std::string &scale)
{
    Table table;
    table.source = source;
    std::string line;
    if (!std::getline(in, line))
        throw Failure(source + ": empty file");
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    if (table.names.size() < 2 || table.names[0] != scale)
        throw Failure(source + ": the first line must name the columns, starting with '" + scale + "'");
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
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw Failure(where + ": '" + word + "' is not a number");
            table.columns[i].push_back(value);
        }
        std::string extra;
        if (row >> extra)
            throw Failure(where + ": more values than names");
    }

    const auto &axis = table.columns[0];
    if (axis.size() < 3)
        throw Failure(source + ": fewer than three points");
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1]))
            throw Failure(source + ":" + std::to_string(i + 2) + ": " + scale + " does not rise");
    return table;
}

inline Table read_table(const std::string &path, const std::string &scale)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path, scale);
}

inline double interpolate(const std::vector<double> &axis, const std::vector<double> &value, double where,
                          const std::string &source)
{
    if (where < axis.front() || where > axis.back())
        throw Failure(source + ": " + std::to_string(where) + " is outside the table");
    size_t i = std::upper_bound(axis.begin(), axis.end(), where) - axis.begin();
    if (i == axis.size())
        return value.back();
    double share = (where - axis[i - 1]) / (axis[i] - axis[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

// Parallel resonance of the tank, from its admittance G + jB against frequency
struct Resonance {
    double f_hz;     // where B crosses zero rising
    double g_s;      // G there, 1/Rp
    double c_f;      // half of dB/domega, the tank's capacitance
    double q;        // omega C / G
    double l_h;      // 1 / (omega^2 C), the inductance the estimate takes as equal at every code
};

// The rising zero crossing of B nearest `near_hz`, since a higher mode can cross as well
inline Resonance resonance(const Table &table, double near_hz)
{
    const auto &f = table.scale(), &g = table.column("g"), &b = table.column("b");
    long best = -1;
    for (size_t i = 1; i < f.size(); ++i)
        if (b[i - 1] < 0 && b[i] >= 0) {
            if (best < 0 || std::fabs(f[i] - near_hz) < std::fabs(f[best] - near_hz))
                best = long(i);
        }
    if (best < 0)
        throw Failure(table.source + ": B does not cross zero rising, so the sweep holds no resonance");
    size_t i = size_t(best);
    double share = -b[i - 1] / (b[i] - b[i - 1]);

    Resonance tank;
    tank.f_hz = f[i - 1] + share * (f[i] - f[i - 1]);
    tank.g_s = g[i - 1] + share * (g[i] - g[i - 1]);
    if (!(tank.g_s > 0))
        throw Failure(table.source + ": the tank has no loss at its resonance");
    tank.c_f = (b[i] - b[i - 1]) / (2 * pi * (f[i] - f[i - 1])) / 2;
    double omega = 2 * pi * tank.f_hz;
    tank.q = omega * tank.c_f / tank.g_s;
    tank.l_h = 1 / (omega * omega * tank.c_f);
    return tank;
}

struct Window {
    double from_s = 4e-9;
    double to_s = 10e-9;
    double settle_pct = 1;   // largest change of the swing from the window's first half to its second
};

struct Swing {
    double f_hz;
    double amplitude_v;    // fundamental of the differential voltage, peak
    double change_pct;     // second half against first half
};

// Frequency and fundamental over the whole cycles between the first and last rising crossing
inline void fundamental(const std::vector<double> &time, const std::vector<double> &value, double from, double to,
                        const std::string &source, double &f_hz, double &amplitude)
{
    std::vector<double> crossings;
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= from || time[i - 1] >= to)
            continue;
        if (value[i - 1] < 0 && value[i] >= 0) {
            double when = time[i - 1] + (time[i] - time[i - 1]) * -value[i - 1] / (value[i] - value[i - 1]);
            if (when >= from && when <= to)
                crossings.push_back(when);
        }
    }
    if (crossings.size() < 4)
        throw Failure(source + ": fewer than three whole cycles between " + std::to_string(from * 1e9) + " and " +
                      std::to_string(to * 1e9) + " ns, so the tank does not oscillate");
    double start = crossings.front(), end = crossings.back();
    double cycles = double(crossings.size() - 1);
    f_hz = cycles / (end - start);

    // trapezoids on the table's own points, from start to end
    double omega = 2 * pi * f_hz, in_phase = 0, quadrature = 0;
    double last_time = start, last_value = interpolate(time, value, start, source);
    auto add = [&](double now_time, double now_value) {
        double dt = now_time - last_time;
        in_phase += 0.5 * dt * (now_value * std::cos(omega * now_time) + last_value * std::cos(omega * last_time));
        quadrature += 0.5 * dt * (now_value * std::sin(omega * now_time) + last_value * std::sin(omega * last_time));
        last_time = now_time, last_value = now_value;
    };
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > start && time[i] < end)
            add(time[i], value[i]);
    add(end, interpolate(time, value, end, source));
    amplitude = 2 / (end - start) * std::hypot(in_phase, quadrature);
}

// Columns: time and vd, the tank's differential voltage
inline Swing swing(const Table &table, const Window &window = {})
{
    const auto &time = table.scale(), &vd = table.column("vd");
    if (time.back() < window.to_s - 1e-12)
        throw Failure(table.source + ": the run ends at " + std::to_string(time.back() * 1e9) + " ns, before " +
                      std::to_string(window.to_s * 1e9) + " ns");
    if (time.front() > window.from_s)
        throw Failure(table.source + ": the table starts after the window");

    Swing result;
    fundamental(time, vd, window.from_s, window.to_s, table.source, result.f_hz, result.amplitude_v);
    double middle = 0.5 * (window.from_s + window.to_s), f_first, f_second, first, second;
    fundamental(time, vd, window.from_s, middle, table.source, f_first, first);
    fundamental(time, vd, middle, window.to_s, table.source, f_second, second);
    result.change_pct = 100 * (second - first) / first;
    if (std::fabs(result.change_pct) > window.settle_pct)
        throw Failure(table.source + ": the swing moves " + std::to_string(result.change_pct) +
                      "% from the window's first half to its second, so it has not settled");
    return result;
}

// Leeson, L = 10 log10(2 F k T / Psig (f0 / (2 Q df))^2), with Psig = Vrms^2 / Rp and
// Rp = 2 pi f0 Ltank Q. Between codes F, k, T, df and Ltank cancel, which leaves
// 30 log10 f0 - 10 log10 Q - 20 log10 V, in dB against 1 Hz, 1 and 1 V.
inline double noise_db(double f_hz, double q, double amplitude_v)
{
    if (!(f_hz > 0) || !(q > 0) || !(amplitude_v > 0))
        throw Failure("frequency, Q and swing must all be positive");
    return 30 * std::log10(f_hz) - 10 * std::log10(q) - 20 * std::log10(amplitude_v);
}

// Switch-in codes 2^k and code 31 at both ends of the control range, as tag, code and vctrl
struct Point {
    std::string tag;
    int code;
    double vctrl;
};

inline const std::vector<Point> &points()
{
    static const std::vector<Point> list = {{"c0_v035", 0, 0.35},  {"c1_v035", 1, 0.35},   {"c2_v035", 2, 0.35},
                                            {"c4_v035", 4, 0.35},  {"c8_v035", 8, 0.35},   {"c16_v035", 16, 0.35},
                                            {"c31_v035", 31, 0.35}, {"c31_v085", 31, 0.85}};
    return list;
}

// the bit that switches in at a code, or -1
inline int switch_in_bit(int code)
{
    for (int bit = 0; bit < 5; ++bit)
        if (code == 1 << bit)
            return bit;
    return -1;
}

struct Measured {
    Swing swing;
    Resonance tank;
    double switch_q = 0;   // the switching-in bit's on branch at the oscillation frequency
    double noise_db = 0;
};

// The tag with the highest estimated phase noise among those given
inline std::string noisiest(const std::map<std::string, Measured> &found, const std::vector<std::string> &tags)
{
    std::string worst;
    for (const auto &tag : tags) {
        auto entry = found.find(tag);
        if (entry == found.end())
            throw Failure("no point " + tag);
        if (worst.empty() || entry->second.noise_db > found.at(worst).noise_db)
            worst = tag;
    }
    if (worst.empty())
        throw Failure("no points to compare");
    return worst;
}

// Q of bit k's on branch, |X| / R, at a frequency
inline double branch_q(const Table &bits, int bit, double f_hz)
{
    std::string k = std::to_string(bit);
    double r = interpolate(bits.scale(), bits.column("bit" + k + "_r"), f_hz, bits.source);
    double x = interpolate(bits.scale(), bits.column("bit" + k + "_x"), f_hz, bits.source);
    if (!(r > 0))
        throw Failure(bits.source + ": bit " + k + " has no loss");
    return std::fabs(x) / r;
}

struct OffCapacitance {
    double bank_f = 0, proportional_f = 0;
    double saved_f() const { return proportional_f - bank_f; }
    double saved_pct() const { return 100 * saved_f() / proportional_f; }
};

// Sum of the switches' off capacitance a side, the bank's and proportional, at a frequency
inline OffCapacitance off_capacitance(const Table &bits, double f_hz)
{
    OffCapacitance sum;
    for (int bit = 0; bit < 5; ++bit) {
        std::string k = std::to_string(bit);
        sum.bank_f += interpolate(bits.scale(), bits.column("off" + k + "_f"), f_hz, bits.source);
        sum.proportional_f += interpolate(bits.scale(), bits.column("prop" + k + "_f"), f_hz, bits.source);
    }
    if (!(sum.bank_f > 0) || !(sum.proportional_f > 0))
        throw Failure(bits.source + ": the off capacitance is not positive");
    return sum;
}

}  // namespace banknoise
