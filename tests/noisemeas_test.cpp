// Known answers of the noise measurements
#include "../tools/noisemeas.hpp"
#include "check.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>

using namespace noisemeas;

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<Failure>(body, name);
}

static const double f0 = 8e9, period = 1 / f0, step = 0.625e-12, charge = 4e-15;

// A differential oscillator about 0.7 V whose phase drifts as the unkicked one does and jumps by
// shift(phase) at each kick. The swing grows by `growth` over the run.
static std::vector<double> kicked_phases;

static Table kicked(const std::vector<double> &kicks, const std::function<double(double)> &shift, double stop,
                    double growth = 0, double drift = 3.8e14)
{
    kicked_phases.clear();
    Table table;
    table.source = "kicked";
    table.names = {"time", "v(outp)", "v(outn)"};
    table.columns.resize(3);
    double jumped = 0;
    size_t next = 0;
    for (long i = 0; i * step <= stop; ++i) {
        double t = i * step;
        double phase = 2 * M_PI * f0 * t + drift * t * t;
        while (next < kicks.size() && kicks[next] <= t) {
            double at = std::fmod(2 * M_PI * f0 * kicks[next] + drift * kicks[next] * kicks[next] + jumped, 2 * M_PI);
            kicked_phases.push_back(at);
            jumped += shift(at);
            ++next;
        }
        double diff = 0.8 * (1 + growth * t / stop) * std::sin(phase + jumped);
        table.columns[0].push_back(t);
        table.columns[1].push_back(0.7 + diff / 2);
        table.columns[2].push_back(0.7 - diff / 2);
    }
    return table;
}

static std::vector<double> schedule(int count, double first)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(first + k * (6 + 1.0 / count) * period);
    return times;
}

static void impulse_sensitivity()
{
    auto shape = [](double phase) { return 0.01 * std::cos(phase) + 0.002; };
    auto kicks = schedule(20, 3e-9);
    auto table = kicked(kicks, shape, kicks.back() + 8 * period);
    KickSettings settings;
    settings.charge = charge;
    auto isf = extract_isf(table, kicks, settings);
    check(isf.kicks.size() == 20, "isf: one sample a kick");
    double worst = 0, worst_phase = 0;
    for (const auto &kick : isf.kicks) {
        worst = std::max(worst, std::fabs(kick.shift - shape(kick.phase)));
        size_t k = std::find(kicks.begin(), kicks.end(), kick.time) - kicks.begin();
        worst_phase = std::max(worst_phase, std::fabs(std::remainder(kick.phase - kicked_phases.at(k), 2 * M_PI)));
    }
    near(worst, 0, 2e-4, "isf: every shift within 2% of the largest, under a drifting frequency");
    near(worst_phase * 180 / M_PI, 0, 0.5, "isf: every kick's phase within 0.5 deg");
    near(isf.kicks[0].sensitivity * charge, isf.kicks[0].shift, 1e-15, "isf: sensitivity is shift over charge");
    near(isf.period, period, 1e-3 * period, "isf: period from the crossings before the first kick");
    check(isf.kicks[0].phase < isf.kicks[1].phase, "isf: samples in phase order");

    // a lone advance gives a positive sensitivity, a lone delay a negative one
    auto single = [&](double value) {
        auto times = schedule(4, 3e-9);
        auto run = kicked(times, [&](double) { return value; }, times.back() + 8 * period);
        return extract_isf(run, times, settings).kicks[2].sensitivity;
    };
    check(single(0.01) > 0 && single(-0.01) < 0, "isf: an advance is positive and a delay negative");
    near(single(0.01) * charge, 0.01, 2e-4, "isf: a 10 mrad advance reads 10 mrad");

    throws([&] { extract_isf(kicked(kicks, shape, kicks.back() + 8 * period, 0.05), kicks, settings); },
           "isf: a swing growing 5% over the run fails");
    throws([&] { extract_isf(table, {kicks[0], kicks[1], kicks[2]}, settings); }, "isf: three kicks fail");
    throws([&] { extract_isf(kicked(kicks, shape, kicks.back() + 2 * period), kicks, settings); },
           "isf: a run ending two cycles after the last kick fails");
    throws([&] { extract_isf(table, schedule(20, 0.2e-9), settings); }, "isf: a first kick in the first cycles fails");
    KickSettings no_charge;
    throws([&] { extract_isf(table, kicks, no_charge); }, "isf: a kick without charge fails");

    // the kicks of a 20-kick schedule on a period 5% off leave a gap
    std::vector<double> bunched;
    for (int k = 0; k < 20; ++k)
        bunched.push_back(3e-9 + k * 6 * period);
    auto clumped = extract_isf(kicked(bunched, shape, bunched.back() + 8 * period), bunched, settings);
    throws([&] { check_spread(clumped); }, "isf: kicks all at one phase fail the spread check");

    // the bench's schedule made for a period 0.3% short of the oscillator's, as the tank law gave at slow
    std::vector<double> off;
    for (int k = 0; k < 20; ++k)
        off.push_back(3e-9 + k * (6 + 1.0 / 20) * period * 0.997);
    auto slipped = extract_isf(kicked(off, shape, off.back() + 8 * period), off, settings);
    throws([&] { check_spread(slipped); }, "isf: kicks scheduled on a period 0.3% off leave a gap");
}

static void tables_and_bias()
{
    std::istringstream garbled("time v(outp) v(outn)\n0 0.7 0.7\n1e-12 0.7x 0.7\n");
    throws([&] { read_table(garbled, "garbled"); }, "table: a garbled number fails");
    std::istringstream short_row("time v(outp) v(outn)\n0 0.7 0.7\n1e-12 0.7\n");
    throws([&] { read_table(short_row, "short"); }, "table: a short row fails");
    std::istringstream falling("time v(outp)\n1e-12 0.7\n0 0.7\n");
    throws([&] { read_table(falling, "falling"); }, "table: a scale that falls fails");
    throws([] { read_table("tests/cases/no_such_file.txt"); }, "table: a missing file fails");

    auto table = kicked({}, [](double) { return 0.0; }, 3e-9, 0, 0);
    auto points = bias_points(table, 2e-9, 8);
    check(points.size() == 8, "bias: eight points");
    near(points[0].values[0], 0.7, 2e-3, "bias: outp at the common mode at phase 0");
    near(points[2].values[0], 1.1, 2e-3, "bias: outp at its peak at phase 90 deg");
    near(points[6].values[1], 1.1, 2e-3, "bias: outn at its peak at phase 270 deg");
    throws([&] { bias_points(table, 0.1e-9, 8); }, "bias: no whole cycle before the time fails");

    near(periodic_at({0, M_PI}, {1, 3}, M_PI / 2), 2, 1e-12, "periodic table: between samples");
    near(periodic_at({0, M_PI}, {1, 3}, 1.5 * M_PI), 2, 1e-12, "periodic table: across the wrap");
    near(periodic_at({0, M_PI}, {1, 3}, -M_PI / 2), 2, 1e-12, "periodic table: a negative phase");
}

// A noise log of m points: white d at density sd, and flicker generators given their p, n, d
struct Generator {
    std::string name;
    std::function<double(double)> p, n, d;   // A^2/Hz against phase
};

static std::string noise_log(int m, double sd, const std::vector<Generator> &generators)
{
    std::ostringstream log;
    log.precision(12);
    for (int j = 0; j < m; ++j) {
        double phase = 2 * M_PI * j / m;
        log << "noise_point " << j << " d 8e9\nonoise_spectrum = " << std::sqrt(sd) << "\n";
        log << "onoise_n.xvco.xcore.xn_outp.nsg13_lv_nmos = " << std::sqrt(sd * 0.75) << "\n";
        log << "onoise_r.xvco.xcoil.r_outp = " << std::sqrt(sd * 0.25) << "\n";
        for (const std::string sense : {"p", "n", "d"}) {
            log << "noise_point " << j << " " << sense << " 1e4\nonoise_spectrum = 1e-10\n";
            for (const auto &g : generators) {
                double value = sense == "p" ? g.p(phase) : sense == "n" ? g.n(phase) : g.d(phase);
                log << "onoise_" << g.name << " = " << std::sqrt(value) << "\n";
                log << "onoise_" << g.name << " = 0\n";
            }
        }
    }
    return log.str();
}

static IsfResult sensitivity_of(int m, const std::function<double(double)> &g)
{
    IsfResult isf;
    for (int k = 0; k < m; ++k) {
        double phase = 2 * M_PI * k / m;
        isf.kicks.push_back({0, phase, g(phase) * charge, g(phase)});
    }
    return isf;
}

static void phase_noise()
{
    const int m = 24;
    const double g0 = 2.5e12, sd = 1e-22, h = 1e-11;
    std::vector<double> phases;
    for (int j = 0; j < m; ++j)
        phases.push_back(2 * M_PI * j / m);
    auto cosine = sensitivity_of(m, [&](double phase) { return g0 * std::cos(phase); });

    std::istringstream plain(noise_log(m, sd, {}));
    auto noise = oscillator_noise(cosine, phases, read_noise_log(plain, "plain"));
    double want = g0 * g0 * sd / 2 / (4 * M_PI * M_PI);
    near(noise.white, want, 1e-9 * want, "oscillator: white noise of g0 cos through a flat density");
    near(noise.flicker, 0, 1e-30, "oscillator: no flicker generators, no flicker");
    near(noise.white_share["xvco.xcore"], 0.75, 1e-9, "oscillator: the core's share of white noise");
    near(noise.phase_density(1e6), want / 1e12, 1e-9 * want / 1e12, "oscillator: white noise falls as 1/f^2");

    // a generator at outp alone, under g0 (cos + 0.2): c = 0.1 g0 h
    Generator node{"n.xvco.xcore.xp_outp.nsg13_lv_pmos_flicker", [&](double) { return h * h; }, [](double) { return 0.0; },
                   [&](double) { return h * h / 4; }};
    auto offset = sensitivity_of(m, [&](double phase) { return g0 * (std::cos(phase) + 0.2); });
    std::istringstream one(noise_log(m, sd, {node}));
    noise = oscillator_noise(offset, phases, read_noise_log(one, "one"));
    want = std::pow(0.1 * g0 * h, 2) * 1e4 / (4 * M_PI * M_PI);
    near(noise.flicker, want, 1e-6 * want, "oscillator: flicker at one node through the sensitivity's mean");

    // a tail-like generator split between the nodes as (1 + cos) / 2: its differential part
    // flips sign over the cycle, so under g0 cos it adds, and under g0 sin it cancels
    auto share = [](double phase) { return (1 + std::cos(phase)) / 2; };
    Generator tail{"n.xvco.xcore.xn_tail.nsg13_lv_nmos_flicker", [&](double phase) { return std::pow(share(phase) * h, 2); },
                   [&](double phase) { return std::pow((1 - share(phase)) * h, 2); },
                   [&](double phase) { return std::pow(std::cos(phase) * h / 2, 2); }};
    std::istringstream commuted(noise_log(m, sd, {tail}));
    auto blocks = read_noise_log(commuted, "commuted");
    noise = oscillator_noise(cosine, phases, blocks);
    want = std::pow(g0 * h / 4, 2) * 1e4 / (4 * M_PI * M_PI);
    near(noise.flicker, want, 1e-6 * want, "oscillator: commuted flicker under g0 cos adds");
    auto sine = sensitivity_of(m, [&](double phase) { return g0 * std::sin(phase); });
    noise = oscillator_noise(sine, phases, blocks);
    near(noise.flicker / want, 0, 1e-6, "oscillator: commuted flicker under g0 sin cancels");

    std::istringstream missing("noise_point 0 d 8e9\nonoise_n.x.y.z = 1e-12\n");
    throws([&] { read_noise_log(missing, "missing"); }, "noise log: a point without onoise_spectrum fails");
    std::istringstream garbled("noise_point 0 d 8e9\nonoise_spectrum = 1e-1x\n");
    throws([&] { read_noise_log(garbled, "garbled"); }, "noise log: a garbled density fails");
    std::istringstream empty("nothing here\n");
    throws([&] { read_noise_log(empty, "empty"); }, "noise log: no blocks fails");
    std::istringstream short_log(noise_log(m / 2, sd, {}));
    auto half = read_noise_log(short_log, "short");
    throws([&] { oscillator_noise(cosine, phases, half); }, "oscillator: a bias point without its noise fails");
}

static void spectra_and_edges()
{
    Table noise;
    noise.source = "noise";
    noise.names = {"frequency", "onoise_spectrum"};
    noise.columns = {{1e3, 1e6}, {2e-9, 1e-9}};
    auto pairs = spectrum(noise, "onoise_spectrum");
    near(pairs[0].second, 4e-18, 1e-30, "spectrum: a density in V/sqrt(Hz) is squared");
    noise.columns[1][1] = 0;
    throws([&] { spectrum(noise, "onoise_spectrum"); }, "spectrum: a zero density fails");
    throws([&] { spectrum(noise, "v(out)"); }, "spectrum: a missing column fails");

    // a triangle wave of 20 V/ns up and 10 V/ns down between 0 and 1.2 V
    Table ramp;
    ramp.source = "ramp";
    ramp.names = {"time", "v(out)"};
    ramp.columns.resize(2);
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-12, cycle = std::fmod(t, 180e-12);
        ramp.columns[0].push_back(t);
        ramp.columns[1].push_back(cycle < 60e-12 ? cycle * 2e10 : 1.2 - (cycle - 60e-12) * 1e10);
    }
    near(edge_slope(ramp, "v(out)", 0.6, true, 0), 2e10, 1e6, "edge: rising slope of 20 V/ns");
    near(edge_slope(ramp, "v(out)", 0.6, false, 0), -1e10, 1e6, "edge: falling slope of 10 V/ns");
    throws([&] { edge_slope(ramp, "v(out)", 1.5, true, 0); }, "edge: no crossing of the level fails");

    // an inverter-like transfer falling from 1.2 V to 0 between 0.5 and 0.7 V
    Table transfer;
    transfer.source = "transfer";
    transfer.names = {"v-sweep", "v(out)"};
    transfer.columns.resize(2);
    for (int i = 0; i <= 130; ++i) {
        double v = i * 0.01;
        transfer.columns[0].push_back(v);
        transfer.columns[1].push_back(std::clamp(1.2 - (v - 0.5) * 6, 0.0, 1.2));
    }
    near(crossing_of(transfer, "v(out)", 0.6), 0.6, 1e-9, "trip: a falling transfer crosses mid-rail at 0.6 V");
    near(crossing_of(transfer, "v(out)", 0.9), 0.55, 1e-9, "trip: and 0.9 V at 0.55 V");
    throws([&] { crossing_of(transfer, "v(out)", 1.5); }, "trip: a level the transfer never reaches fails");
}

int main()
{
    impulse_sensitivity();
    tables_and_bias();
    phase_noise();
    spectra_and_edges();
    std::printf("noisemeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
