// Noise measurements for the jitter estimate
#pragma once

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace noisemeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline double parse_number(const std::string &word, const std::string &where)
{
    size_t used = 0;
    double value = NAN;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    return value;
}

// ngspice's wrdata with wr_vecnames and wr_singlescale
struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &column(const std::string &name) const
    {
        for (size_t k = 0; k < names.size(); ++k)
            if (names[k] == name)
                return columns[k];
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
    if (table.names.size() < 2)
        throw Failure(source + ": the first line must name a scale and at least one vector");
    table.columns.resize(table.names.size());
    for (size_t number = 2; std::getline(in, line); ++number) {
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        std::string where = source + ":" + std::to_string(number);
        std::vector<std::string> words;
        for (std::string word; row >> word;)
            words.push_back(word);
        if (words.size() != table.names.size())
            throw Failure(where + ": " + std::to_string(words.size()) + " values, not " + std::to_string(table.names.size()));
        for (size_t k = 0; k < words.size(); ++k)
            table.columns[k].push_back(parse_number(words[k], where));
        auto &scale = table.columns[0];
        if (scale.size() > 1 && !(scale.back() > scale[scale.size() - 2]))
            throw Failure(where + ": the scale does not rise");
    }
    if (table.columns[0].size() < 2)
        throw Failure(source + ": fewer than two rows");
    return table;
}

inline Table read_table(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path);
}

// Impulse sensitivity

struct Crossing {
    double time;
    bool rising;
};

inline std::vector<Crossing> crossings(const std::vector<double> &time, const std::vector<double> &signal)
{
    std::vector<Crossing> found;
    for (size_t i = 1; i < time.size(); ++i) {
        bool below = signal[i - 1] < 0, now = signal[i] < 0;
        if (below == now)
            continue;
        double share = signal[i - 1] / (signal[i - 1] - signal[i]);
        found.push_back({time[i - 1] + share * (time[i] - time[i - 1]), below});
    }
    return found;
}

// Least squares by Householder QR; rows of a, right side b
inline std::vector<double> least_squares(std::vector<std::vector<double>> a, std::vector<double> b)
{
    size_t m = a.size(), n = a.empty() ? 0 : a[0].size();
    if (m < n || n == 0)
        throw Failure("too few crossings for the fit");
    for (size_t k = 0; k < n; ++k) {
        double norm = 0;
        for (size_t i = k; i < m; ++i)
            norm += a[i][k] * a[i][k];
        norm = std::sqrt(norm);
        if (norm == 0)
            throw Failure("the fit is singular: a kick has no crossings after it");
        double alpha = a[k][k] > 0 ? -norm : norm;
        std::vector<double> v(m, 0);
        v[k] = a[k][k] - alpha;
        for (size_t i = k + 1; i < m; ++i)
            v[i] = a[i][k];
        double vv = 0;
        for (size_t i = k; i < m; ++i)
            vv += v[i] * v[i];
        if (vv == 0)
            continue;
        for (size_t j = k; j < n; ++j) {
            double dot = 0;
            for (size_t i = k; i < m; ++i)
                dot += v[i] * a[i][j];
            for (size_t i = k; i < m; ++i)
                a[i][j] -= 2 * dot / vv * v[i];
        }
        double dot = 0;
        for (size_t i = k; i < m; ++i)
            dot += v[i] * b[i];
        for (size_t i = k; i < m; ++i)
            b[i] -= 2 * dot / vv * v[i];
    }
    std::vector<double> x(n, 0);
    for (size_t k = n; k-- > 0;) {
        double sum = b[k];
        for (size_t j = k + 1; j < n; ++j)
            sum -= a[k][j] * x[j];
        if (std::fabs(a[k][k]) < 1e-12 * std::fabs(a[0][0]))
            throw Failure("the fit is singular: a kick has no crossings after it");
        x[k] = sum / a[k][k];
    }
    return x;
}

struct KickSettings {
    double charge = 0;   // C, pushed into outp and drawn from outn
    double settle_cycles = 3;   // crossings this long after a kick are left out
    double fit_cycles = 4;   // cycles before the first kick that the fit takes
    double swing_settle = 0.01;   // largest change of the peak swing over the fit
    int drift_order = 6;   // polynomial of the unkicked oscillator's slow drift
};

struct Kick {
    double time;   // s
    double phase;   // rad, 0 at the rising zero crossing of v(outp) - v(outn)
    double shift;   // rad, positive when the crossings come earlier
    double sensitivity;   // rad/C
};

struct IsfResult {
    std::vector<Kick> kicks;   // in phase order
    double period = 0;   // s
    double swing = 0;   // V, mean peak of v(outp) - v(outn)
    double swing_change = 0;   // share, last cycles against the first of the fit
    double residual = 0;   // s, rms of the fit
};

// Every crossing from the fit's start is fitted at once as a slow polynomial drift, a
// rising-falling offset and, at each kick, a step of the phase and a step of that offset, so
// neither the drift of the unkicked oscillator nor a change of its duty reads as a shift. A
// differential kick leaves the common mode and the gates' mean alone, which would otherwise
// take the varactor feed's 4 ns to settle; it still moves the duty, which settles as slowly.
inline IsfResult extract_isf(const Table &table, const std::vector<double> &kick_times, const KickSettings &settings)
{
    const auto &time = table.column("time");
    const auto &outp = table.column("v(outp)");
    const auto &outn = table.column("v(outn)");
    if (kick_times.size() < 4)
        throw Failure(table.source + ": fewer than four kicks");
    if (!(settings.charge > 0))
        throw Failure("the kick charge must be positive");
    for (size_t k = 1; k < kick_times.size(); ++k)
        if (!(kick_times[k] > kick_times[k - 1]))
            throw Failure("kick times must rise");

    std::vector<double> diff(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        diff[i] = outp[i] - outn[i];
    auto all = crossings(time, diff);
    if (all.size() < 16)
        throw Failure(table.source + ": " + std::to_string(all.size()) + " crossings, too few to call an oscillation");

    // period from the crossings just before the first kick
    size_t first_after = 0;
    while (first_after < all.size() && all[first_after].time < kick_times.front())
        ++first_after;
    if (first_after < 8)
        throw Failure(table.source + ": fewer than four cycles before the first kick");
    double half = (all[first_after - 1].time - all[first_after - 8].time) / 7;
    double period = 2 * half;
    double start = kick_times.front() - settings.fit_cycles * period;
    if (all.front().time > start)
        throw Failure(table.source + ": the run starts less than " + std::to_string(settings.fit_cycles) + " cycles before the first kick");
    double last_kick = kick_times.back();
    if (time.back() < last_kick + (settings.settle_cycles + 2) * period)
        throw Failure(table.source + ": the run ends less than " + std::to_string(settings.settle_cycles + 2)
                      + " cycles after the last kick");

    // swing over the fit, from its first and last four cycles
    auto peak_between = [&](double from, double to) {
        double peak = 0;
        for (size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && time[i] < to)
                peak = std::max(peak, std::fabs(diff[i]));
        return peak;
    };
    double early = peak_between(start, start + 4 * period), late = peak_between(time.back() - 4 * period, time.back());
    IsfResult result;
    result.period = period;
    result.swing = (early + late) / 2;
    result.swing_change = (late - early) / result.swing;
    if (!(result.swing > 0) || std::fabs(result.swing_change) > settings.swing_settle)
        throw Failure(table.source + ": the swing moves by " + std::to_string(100 * result.swing_change)
                      + "% over the kicked run, so it has not settled");

    // design matrix
    std::vector<const Crossing *> used;
    std::vector<double> index;
    for (size_t i = 0; i < all.size(); ++i) {
        if (all[i].time < start)
            continue;
        bool settling = false;
        for (double kick : kick_times)
            if (all[i].time > kick - 0.05 * period && all[i].time < kick + settings.settle_cycles * period)
                settling = true;
        if (settling)
            continue;
        used.push_back(&all[i]);
        index.push_back(double(i));
    }
    double middle = (index.front() + index.back()) / 2, span = std::max(1.0, (index.back() - index.front()) / 2);
    size_t order = size_t(settings.drift_order);
    size_t kicks = kick_times.size();
    size_t columns = order + 1 + 2 + 2 * kicks;
    std::vector<std::vector<double>> a;
    std::vector<double> b;
    double origin = used.front()->time;
    for (size_t r = 0; r < used.size(); ++r) {
        double x = (index[r] - middle) / span;
        std::vector<double> row(columns, 0);
        double power = 1;
        for (size_t p = 0; p <= order; ++p, power *= x)
            row[p] = power * half * span;
        double sign = used[r]->rising ? 1 : -1;
        row[order + 1] = sign * 1e-12;
        row[order + 2] = sign * x * 1e-12;
        for (size_t k = 0; k < kicks; ++k) {
            double after = used[r]->time > kick_times[k] ? 1e-12 : 0;
            row[order + 3 + k] = after;
            row[order + 3 + kicks + k] = sign * after;
        }
        a.push_back(row);
        b.push_back(used[r]->time - origin);
    }
    auto x = least_squares(a, b);
    double squares = 0;
    for (size_t r = 0; r < a.size(); ++r) {
        double fitted = 0;
        for (size_t c = 0; c < columns; ++c)
            fitted += a[r][c] * x[c];
        squares += (fitted - b[r]) * (fitted - b[r]);
    }
    result.residual = std::sqrt(squares / a.size());

    for (size_t k = 0; k < kick_times.size(); ++k) {
        // the last crossing before the kick gives its phase
        const Crossing *before = nullptr;
        for (const auto &crossing : all)
            if (crossing.time <= kick_times[k])
                before = &crossing;
        if (!before)
            throw Failure(table.source + ": no crossing before a kick");
        double phase = (before->rising ? 0 : M_PI) + M_PI * (kick_times[k] - before->time) / half;
        phase = std::fmod(phase, 2 * M_PI);
        double delay = x[order + 3 + k] * 1e-12;
        double shift = -2 * M_PI * delay / period;
        result.kicks.push_back({kick_times[k], phase, shift, shift / settings.charge});
    }
    std::sort(result.kicks.begin(), result.kicks.end(), [](const Kick &l, const Kick &r) { return l.phase < r.phase; });
    return result;
}

// A periodic function of phase from samples in rising phase order, linear between them
inline double periodic_at(const std::vector<double> &phases, const std::vector<double> &values, double phase)
{
    size_t n = phases.size();
    if (n < 2 || values.size() != n)
        throw Failure("a periodic table needs at least two samples");
    phase = std::fmod(std::fmod(phase, 2 * M_PI) + 2 * M_PI, 2 * M_PI);
    for (size_t k = 0; k < n; ++k) {
        double from = phases[k], to = k + 1 < n ? phases[k + 1] : phases[0] + 2 * M_PI;
        double at = phase < from ? phase + 2 * M_PI : phase;
        if (at >= from && at <= to)
            return values[k] + (values[(k + 1) % n] - values[k]) * (at - from) / (to - from);
    }
    return values[0];
}

inline void check_spread(const IsfResult &isf)
{
    double widest = 0;
    size_t n = isf.kicks.size();
    for (size_t k = 0; k < n; ++k) {
        double next = k + 1 < n ? isf.kicks[k + 1].phase : isf.kicks[0].phase + 2 * M_PI;
        widest = std::max(widest, next - isf.kicks[k].phase);
    }
    if (widest > 3 * 2 * M_PI / n)
        throw Failure("the kicks leave a gap of " + std::to_string(widest * 180 / M_PI) + " deg in the cycle, over three times their spacing");
}

// The oscillator's voltages at even phases over the last whole cycle before a time

struct BiasPoint {
    double phase;
    std::vector<double> values;   // every column but the scale, in the table's order
};

inline std::vector<BiasPoint> bias_points(const Table &table, double before, int count)
{
    const auto &time = table.column("time");
    const auto &outp = table.column("v(outp)");
    const auto &outn = table.column("v(outn)");
    if (count < 4)
        throw Failure("at least four bias points");
    std::vector<double> diff(time.size());
    for (size_t i = 0; i < time.size(); ++i)
        diff[i] = outp[i] - outn[i];
    std::vector<double> rises;
    for (const auto &crossing : crossings(time, diff))
        if (crossing.rising && crossing.time < before)
            rises.push_back(crossing.time);
    if (rises.size() < 2)
        throw Failure(table.source + ": no whole cycle before " + std::to_string(before * 1e9) + " ns");
    double from = rises[rises.size() - 2], to = rises.back();
    std::vector<BiasPoint> points;
    for (int k = 0; k < count; ++k) {
        double at = from + (to - from) * k / count;
        size_t i = std::upper_bound(time.begin(), time.end(), at) - time.begin();
        double share = (at - time[i - 1]) / (time[i] - time[i - 1]);
        BiasPoint point{2 * M_PI * k / count, {}};
        for (size_t c = 1; c < table.columns.size(); ++c)
            point.values.push_back(table.columns[c][i - 1] + share * (table.columns[c][i] - table.columns[c][i - 1]));
        points.push_back(point);
    }
    return points;
}

// .noise blocks, each after a line "noise_point INDEX SENSE FREQUENCY" and holding
// "onoise_NAME = VALUE" lines in V/sqrt(Hz) of a 1 V/A current sense

struct NoiseBlock {
    int point = -1;
    std::string sense;
    double frequency = 0;
    double total = 0;   // A^2/Hz
    std::map<std::string, double> generators;   // A^2/Hz, repeated names added
};

inline std::vector<NoiseBlock> read_noise_log(std::istream &in, const std::string &source)
{
    std::vector<NoiseBlock> blocks;
    std::string line;
    bool have_total = false;
    auto close = [&] {
        if (!blocks.empty() && !have_total)
            throw Failure(source + ": noise point " + std::to_string(blocks.back().point) + " " + blocks.back().sense
                          + " has no onoise_spectrum, so its analysis failed");
    };
    for (size_t number = 1; std::getline(in, line); ++number) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;
        std::string where = source + ":" + std::to_string(number);
        if (first == "noise_point") {
            close();
            NoiseBlock block;
            std::string point, frequency, extra;
            if (!(words >> point >> block.sense >> frequency) || (words >> extra))
                throw Failure(where + ": want 'noise_point INDEX SENSE FREQUENCY'");
            block.point = int(parse_number(point, where));
            block.frequency = parse_number(frequency, where);
            blocks.push_back(block);
            have_total = false;
            continue;
        }
        if (first.rfind("onoise_", 0) != 0 || blocks.empty())
            continue;
        // Some of the kit's generators carry spaces in their names ("nr1_body 1/f noise").
        auto equals = line.rfind(" = ");
        if (equals == std::string::npos)
            throw Failure(where + ": want 'onoise_NAME = VALUE'");
        std::string name = line.substr(0, equals), value;
        std::istringstream rest(line.substr(equals + 3));
        std::string extra;
        if (!(rest >> value) || (rest >> extra))
            throw Failure(where + ": want 'onoise_NAME = VALUE'");
        name = name.substr(name.find("onoise_") + 7);
        while (!name.empty() && std::isspace((unsigned char)name.back()))
            name.pop_back();
        std::replace(name.begin(), name.end(), ' ', '_');
        double density = parse_number(value, where);
        if (density < 0)
            throw Failure(where + ": a noise density is negative");
        if (name == "spectrum") {
            blocks.back().total = density * density;
            have_total = true;
        } else {
            blocks.back().generators[name] += density * density;
        }
    }
    close();
    if (blocks.empty())
        throw Failure(source + ": no noise_point blocks");
    return blocks;
}

inline std::vector<NoiseBlock> read_noise_log(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_noise_log(in, path);
}

// The oscillator's phase noise from the differential sensitivity g(phase) and the noise at each
// bias point: sense d is (i_p - i_n) / 2 at the tank's nodes, p and n each node alone.
// White: S(f) = mean(g^2 S_d) / (2 pi f)^2 = white / f^2.
// Flicker: every generator whose name ends in "_flicker" is taken as one real current that
// keeps its sign at its larger node over the cycle; its differential part, signed from the
// p-n correlation, is weighted by g and averaged, and S(f) = sum(c^2) (f1 / f) / (2 pi f)^2 =
// flicker / f^3, 1/f from the analysis at f1.
struct OscillatorNoise {
    double white = 0;   // rad^2 Hz
    double flicker = 0;   // rad^2 Hz^2
    double white_frequency = 0, flicker_frequency = 0;   // Hz
    std::map<std::string, double> white_share;   // of white, by block
    std::map<std::string, double> flicker_share;   // of flicker, by block

    double phase_density(double f) const { return white / (f * f) + flicker / (f * f * f); }
};

inline std::string block_of(const std::string &generator)
{
    // names as ngspice prints them, KIND.XTOP.XCHILD...DEVICE, grouped by the top instance and,
    // inside the oscillator, by its part
    std::vector<std::string> levels;
    std::istringstream parts(generator);
    for (std::string part; std::getline(parts, part, '.');)
        levels.push_back(part);
    if (levels.size() < 3)
        return generator;
    if (levels[1] == "xvco" && levels.size() >= 4)
        return levels[1] + "." + levels[2];
    return levels[1];
}

// A device total is a name that no other name extends by "_SUFFIX"
inline bool is_total(const std::map<std::string, double> &generators, const std::string &name)
{
    for (size_t cut = name.rfind('_'); cut != std::string::npos && cut > 0; cut = name.rfind('_', cut - 1))
        if (generators.count(name.substr(0, cut)))
            return false;
    return true;
}

inline OscillatorNoise oscillator_noise(const IsfResult &isf, const std::vector<double> &bias_phases,
                                        const std::vector<NoiseBlock> &blocks)
{
    check_spread(isf);
    std::vector<double> phases, sensitivity;
    for (const auto &kick : isf.kicks) {
        phases.push_back(kick.phase);
        sensitivity.push_back(kick.sensitivity);
    }
    size_t m = bias_phases.size();
    if (m < 4)
        throw Failure("at least four bias points");

    // blocks by point and sense, each at one frequency
    auto find = [&](size_t point, const std::string &sense, bool white) -> const NoiseBlock & {
        const NoiseBlock *found = nullptr;
        for (const auto &block : blocks)
            if (block.point == int(point) && block.sense == sense && (block.frequency > 1e8) == white) {
                if (found)
                    throw Failure("noise point " + std::to_string(point) + " " + sense + " appears twice");
                found = &block;
            }
        if (!found)
            throw Failure("noise point " + std::to_string(point) + " lacks sense " + sense + (white ? " at the oscillation" : " at low frequency"));
        return *found;
    };

    OscillatorNoise noise;
    std::map<std::string, double> by_block;
    for (size_t j = 0; j < m; ++j) {
        double g = periodic_at(phases, sensitivity, bias_phases[j]);
        const auto &d = find(j, "d", true);
        noise.white_frequency = d.frequency;
        noise.white += g * g * d.total / m;
        for (const auto &[name, density] : d.generators)
            if (is_total(d.generators, name))
                by_block[block_of(name)] += g * g * density / m;
    }
    noise.white /= 4 * M_PI * M_PI;
    double blocks_sum = 0;
    for (const auto &[name, value] : by_block)
        blocks_sum += value;
    for (const auto &[name, value] : by_block)
        noise.white_share[name] = blocks_sum > 0 ? value / blocks_sum : 0;

    // flicker generators, from the low-frequency blocks of point 0
    std::vector<std::string> names;
    for (const auto &[name, density] : find(0, "d", false).generators)
        if (name.size() > 8 && name.compare(name.size() - 8, 8, "_flicker") == 0)
            names.push_back(name);
    for (const auto &name : names) {
        std::vector<double> p(m), n(m), d(m);
        double mean_p = 0, mean_n = 0;
        for (size_t j = 0; j < m; ++j) {
            auto get = [&](const std::string &sense) {
                const auto &block = find(j, sense, false);
                noise.flicker_frequency = block.frequency;
                auto it = block.generators.find(name);
                if (it == block.generators.end())
                    throw Failure("noise point " + std::to_string(j) + " " + sense + " lacks generator " + name);
                return it->second;
            };
            p[j] = get("p");
            n[j] = get("n");
            d[j] = get("d");
            mean_p += p[j] / m;
            mean_n += n[j] / m;
        }
        if (mean_p == 0 && mean_n == 0)
            continue;
        double c = 0;
        for (size_t j = 0; j < m; ++j) {
            double cross = (p[j] + n[j] - 4 * d[j]) / 2;   // h_p h_n
            double hp, hn;
            if (mean_p >= mean_n) {
                hp = std::sqrt(p[j]);
                hn = (cross >= 0 ? 1 : -1) * std::sqrt(n[j]);
            } else {
                hn = std::sqrt(n[j]);
                hp = (cross >= 0 ? 1 : -1) * std::sqrt(p[j]);
            }
            double sign = hp - hn >= 0 ? 1 : -1;
            c += periodic_at(phases, sensitivity, bias_phases[j]) * sign * std::sqrt(d[j]) / m;
        }
        double part = c * c * noise.flicker_frequency / (4 * M_PI * M_PI);
        noise.flicker += part;
        noise.flicker_share[block_of(name)] += part;
    }
    for (auto &[block, part] : noise.flicker_share)
        part = noise.flicker > 0 ? part / noise.flicker : 0;
    return noise;
}

// Edges

// Mean slope of a column through a level on its rising (or falling) crossings after a time,
// from the samples either side of each crossing
inline double edge_slope(const Table &table, const std::string &column, double level, bool rising, double from)
{
    const auto &time = table.column("time");
    const auto &value = table.column(column);
    double sum = 0;
    int count = 0;
    for (size_t i = 2; i + 1 < time.size(); ++i) {
        if (time[i] < from)
            continue;
        bool up = value[i - 1] < level && value[i] >= level, down = value[i - 1] >= level && value[i] < level;
        if ((rising && !up) || (!rising && !down))
            continue;
        sum += (value[i + 1] - value[i - 2]) / (time[i + 1] - time[i - 2]);
        ++count;
    }
    if (count == 0)
        throw Failure(table.source + ": " + column + " has no " + (rising ? "rising" : "falling") + " crossing of "
                      + std::to_string(level) + " V after " + std::to_string(from * 1e9) + " ns");
    return sum / count;
}

// The sweep value where a DC transfer first crosses a level, linear between samples
inline double crossing_of(const Table &table, const std::string &column, double level)
{
    const auto &sweep = table.columns[0];
    const auto &value = table.column(column);
    for (size_t i = 1; i < sweep.size(); ++i) {
        double a = value[i - 1] - level, b = value[i] - level;
        if (a == 0)
            return sweep[i - 1];
        if ((a < 0) != (b < 0) || b == 0)
            return sweep[i - 1] + (sweep[i] - sweep[i - 1]) * a / (a - b);
    }
    throw Failure(table.source + ": " + column + " does not cross " + std::to_string(level) + " V over the sweep");
}

// A spectrum from a wrdata table of frequency and a noise density in units a sqrt(Hz), squared
inline std::vector<std::pair<double, double>> spectrum(const Table &table, const std::string &column)
{
    const auto &frequency = table.column("frequency");
    const auto &density = table.column(column);
    std::vector<std::pair<double, double>> pairs;
    for (size_t i = 0; i < frequency.size(); ++i) {
        if (!(frequency[i] > 0) || !(density[i] > 0))
            throw Failure(table.source + ": the noise density at " + std::to_string(frequency[i]) + " Hz is not positive");
        pairs.push_back({frequency[i], density[i] * density[i]});
    }
    return pairs;
}

}
