// Binary steps of the capacitor bank from its 8 GHz drive tables, one a code
#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace bankstep {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double pi = 3.14159265358979323846;
constexpr int codes = 32;

struct Settings {
    double frequency_hz = 8e9;
    int min_periods = 8;
    int min_points_per_period = 32;
    double min_fundamental_share = 0.9;  // of the differential voltage's power
    double min_drive_v = 1e-3;           // differential, peak
};

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &column(const std::string &name) const
    {
        for (size_t i = 1; i < names.size(); ++i)
            if (names[i] == name)
                return columns[i];
        throw Failure(source + ": no column '" + name + "'");
    }
};

// ngspice's wrdata with wr_vecnames and wr_singlescale: a line of names, then one row a time point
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
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw Failure(source + ":" + std::to_string(number) + ": '" + word + "' is not a number");
            table.columns[i].push_back(value);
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

// Fourier coefficient of `value` at `omega` from the trace's first point to `to`, trapezoidal on
// the trace's own points
inline std::complex<double> fundamental(const std::vector<double> &time, const std::vector<double> &value,
                                        double omega, double to)
{
    auto sample = [&](size_t i) { return value[i] * std::polar(1.0, -omega * time[i]); };

    std::complex<double> sum = 0;
    for (size_t i = 1; i < time.size() && time[i - 1] < to; ++i) {
        if (time[i] <= to) {
            sum += 0.5 * (sample(i - 1) + sample(i)) * (time[i] - time[i - 1]);
            continue;
        }
        double share = (to - time[i - 1]) / (time[i] - time[i - 1]);
        double end = value[i - 1] + share * (value[i] - value[i - 1]);
        sum += 0.5 * (sample(i - 1) + end * std::polar(1.0, -omega * to)) * (to - time[i - 1]);
    }
    return 2.0 * sum / (to - time.front());
}

struct Code {
    double capacitance_f;  // differential, outp to outn
    double swing_v;        // a side, peak of the fundamental
};

// Columns: v_outp, v_outn, and i_outp, i_outn into the bank's terminals
inline Code measure(const Table &table, const Settings &settings = {})
{
    const auto &time = table.columns[0];
    const auto &v_outp = table.column("v_outp"), &v_outn = table.column("v_outn");
    const auto &i_outp = table.column("i_outp"), &i_outn = table.column("i_outn");

    double period = 1 / settings.frequency_hz;
    double span = (time.back() - time.front()) / period;
    long periods = std::lround(span);
    if (std::fabs(span - periods) > 1e-3)
        throw Failure(table.source + ": spans " + std::to_string(span) + " periods of the drive, not a whole number");
    if (periods < settings.min_periods)
        throw Failure(table.source + ": spans " + std::to_string(periods) + " periods of the drive, fewer than " +
                      std::to_string(settings.min_periods));
    if (double(time.size() - 1) / span < settings.min_points_per_period)
        throw Failure(table.source + ": fewer than " + std::to_string(settings.min_points_per_period) +
                      " points a period");

    std::vector<double> voltage(time.size()), current(time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        voltage[i] = v_outp[i] - v_outn[i];
        current[i] = 0.5 * (i_outp[i] - i_outn[i]);
    }

    double omega = 2 * pi * settings.frequency_hz;
    double to = std::min(time.front() + periods * period, time.back());
    auto v1 = fundamental(time, voltage, omega, to);
    auto i1 = fundamental(time, current, omega, to);
    if (std::abs(v1) < settings.min_drive_v)
        throw Failure(table.source + ": no differential drive at the drive's frequency");

    double power = 0;
    for (size_t i = 1; i < time.size(); ++i)
        power += 0.5 * (voltage[i] * voltage[i] + voltage[i - 1] * voltage[i - 1]) * (time[i] - time[i - 1]);
    power /= time.back() - time.front();
    double share = 0.5 * std::norm(v1) / power;
    if (share < settings.min_fundamental_share)
        throw Failure(table.source + ": the drive's fundamental holds only " + std::to_string(100 * share) +
                      "% of the differential voltage's power");

    Code code;
    code.capacitance_f = std::imag(i1 / v1) / omega;
    code.swing_v = 0.5 * std::abs(v1);
    return code;
}

// Index of the largest value; the first of equal ones
inline size_t largest(const std::vector<double> &values)
{
    if (values.empty())
        throw Failure("no values to compare");
    return std::max_element(values.begin(), values.end()) - values.begin();
}

inline size_t smallest(const std::vector<double> &values)
{
    if (values.empty())
        throw Failure("no values to compare");
    return std::min_element(values.begin(), values.end()) - values.begin();
}

struct Steps {
    double lsb_f;
    std::vector<double> step_lsb;   // code k to k + 1, in LSB
    std::vector<double> deviation;  // |step - 1|
    size_t worst;
    double carry_error_lsb;
};

// A step that falls is judged like any other (a step of -1 LSB deviates by 2). Only a bank whose
// code 31 holds no more than code 0 has no LSB to judge against.
inline Steps judge(const std::vector<double> &capacitance_f)
{
    if (capacitance_f.size() != size_t(codes))
        throw Failure("need " + std::to_string(codes) + " codes, got " + std::to_string(capacitance_f.size()));
    for (int k = 0; k < codes; ++k)
        if (!(capacitance_f[k] > 0))
            throw Failure("code " + std::to_string(k) + " reads " + std::to_string(capacitance_f[k] * 1e15) +
                          " fF, not a positive capacitance (a current or a side the wrong way round?)");

    Steps steps;
    steps.lsb_f = (capacitance_f[codes - 1] - capacitance_f[0]) / (codes - 1);
    if (!(steps.lsb_f > 0))
        throw Failure("code 31 holds " + std::to_string(capacitance_f[codes - 1] * 1e15) + " fF against code 0's " +
                      std::to_string(capacitance_f[0] * 1e15) + " fF, so there is no positive LSB to judge against");
    for (int k = 0; k + 1 < codes; ++k) {
        double step = (capacitance_f[k + 1] - capacitance_f[k]) / steps.lsb_f;
        steps.step_lsb.push_back(step);
        steps.deviation.push_back(std::fabs(step - 1));
    }
    steps.worst = largest(steps.deviation);
    steps.carry_error_lsb = steps.deviation[steps.worst];
    return steps;
}

inline std::string table_name(int code)
{
    return "bank_c" + std::to_string(code) + ".txt";
}

}  // namespace bankstep
