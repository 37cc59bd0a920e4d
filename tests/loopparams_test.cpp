// Known-answer tests of the parameter extraction
#include "../tools/loopparams.hpp"
#include "check.hpp"

#include <complex>
#include <cstdio>
#include <functional>
#include <sstream>

using namespace loopparams;

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<Failure>(body, name);
}

static Table table(const std::string &text)
{
    std::istringstream in(text);
    return read_table(in, "test");
}

// A differential tank at a set frequency, common mode and swing, sampled every 2.5 ps
static Table tank(double hz, double common, double from, double to)
{
    std::ostringstream out;
    out.precision(12);
    out << "time v(outp) v(outn)\n";
    for (double t = from; t <= to + 1e-15; t += 2.5e-12) {
        double half = 0.4 * std::sin(2 * M_PI * hz * t + 0.3);
        out << t << " " << common + half << " " << common - half << "\n";
    }
    return table(out.str());
}

// A DC sweep with a set current law
static Table sweep(double from, double to, double step, const std::function<double(double)> &current)
{
    std::ostringstream out;
    out.precision(12);
    out << "v-sweep v(vctrl) iout\n";
    for (int k = 0; from + k * step <= to + 1e-9; ++k) {
        double v = from + k * step;
        out << v << " " << v << " " << current(v) << "\n";
    }
    return table(out.str());
}

// A tank at a set frequency beside a 250 MHz fb square wave with 40 ps edges, sampled every 2.5 ps
static Table divided(double hz, double stop)
{
    std::ostringstream out;
    out.precision(12);
    out << "time v(outp) v(outn) v(fb)\n";
    for (double t = 0; t <= stop + 1e-15; t += 2.5e-12) {
        double half = 0.4 * std::sin(2 * M_PI * hz * t + 0.3);
        double x = std::fmod(t + 1e-9, 4e-9), fb = x < 40e-12 ? 1.2 * x / 40e-12 : x < 2e-9 ? 1.2 : x < 2.04e-9 ? 1.2 * (2.04e-9 - x) / 40e-12 : 0;
        out << t << " " << 0.7 + half << " " << 0.7 - half << " " << fb << "\n";
    }
    return table(out.str());
}

// A divider input swept in frequency, f0 + rate t, and an fb that rises every 32 input cycles up
// to the edge at input cycle miss_after and then every 31 (or stays low after that edge), sampled
// every 2 ps. fb can lag the input by a divider's delay.
static Table swept(double f0, double rate, double stop, double miss_after, bool stops, double delay = 0)
{
    std::ostringstream out;
    out.precision(12);
    out << "time v(sp) v(sn) v(fb)\n";
    for (double t = 0; t <= stop + 1e-15; t += 2e-12) {
        double cycles = f0 * t + 0.5 * rate * t * t, half = 0.4 * std::sin(2 * M_PI * cycles);
        double late = std::max(0.0, t - delay), counted = f0 * late + 0.5 * rate * late * late;
        double divided = counted < miss_after ? counted / 32 : miss_after / 32 + (counted - miss_after) / 31;
        double fb = divided - std::floor(divided) < 0.5 ? 1.2 : 0;
        if (stops && counted >= miss_after + 16)
            fb = 0;
        out << t << " " << 0.72 + half << " " << 0.72 - half << " " << fb << "\n";
    }
    return table(out.str());
}

// Mean frequency of the input between cycles a and b of the sweep
static double mean_hz(double f0, double rate, double a, double b)
{
    auto at = [&](double cycles) { return rate == 0 ? cycles / f0 : (-f0 + std::sqrt(f0 * f0 + 2 * rate * cycles)) / rate; };
    return (b - a) / (at(b) - at(a));
}

int main()
{
    // tank frequency and common mode
    auto eight = tank(8e9, 0.71, 15e-9, 18e-9);
    near(tank_frequency(eight, "v(outp)", "v(outn)", 15e-9, 18e-9) / 1e9, 8.0, 1e-4, "8 GHz tank reads 8 GHz");
    near(tank_frequency(tank(7.3e9, 0.7, 15e-9, 18e-9), "v(outp)", "v(outn)", 15e-9, 18e-9) / 1e9, 7.3, 1e-4, "7.3 GHz tank reads 7.3 GHz");
    near(common_mode(eight, "v(outp)", "v(outn)", 15e-9, 18e-9), 0.71, 1e-6, "common mode of the tank");
    throws([&] { tank_frequency(eight, "v(outp)", "v(outn)", 15e-9, 20e-9); }, "a window past the run's end fails");
    throws([&] { tank_frequency(eight, "v(outp)", "v(outn)", 15e-9, 15.5e-9); }, "too few cycles fail");
    throws([&] { tank_frequency(eight, "v(outp)", "v(nope)", 15e-9, 18e-9); }, "a missing column fails");

    // pump currents keep their direction
    auto source = sweep(0.35, 0.85, 0.05, [](double v) { return 250e-6 - 20e-6 * v; });
    auto sink = sweep(0.35, 0.85, 0.05, [](double v) { return -(230e-6 + 10e-6 * v); });
    auto up = pump_current(source, "v(vctrl)", "iout", true);
    auto down = pump_current(sink, "v(vctrl)", "iout", false);
    near(up.microamps.front(), 243, 1e-6, "source current at 0.35 V");
    near(down.microamps.back(), 238.5, 1e-6, "sink current at 0.85 V, as a positive number");
    check(up.volts.size() == 11, "eleven pump points");
    throws([&] { pump_current(source, "v(vctrl)", "iout", false); }, "a sourcing pump read as a sink fails");
    throws([&] { pump_current(sweep(0.35, 0.8, 0.05, [](double) { return 1e-4; }), "v(vctrl)", "iout", true); }, "a short sweep fails");

    // preset tap: 0.6 V behind 520 ohm
    auto mid = thevenin(sweep(0.2, 1.0, 0.01, [](double v) { return (0.6 - v) / 520; }), "v(vctrl)", "iout");
    near(mid.volts, 0.6, 1e-6, "tap voltage");
    near(mid.ohms, 520, 1e-3, "tap resistance");
    throws([&] { thevenin(sweep(0.2, 1.0, 0.01, [](double v) { return (1.1 - v) / 520; }), "v(vctrl)", "iout"); },
           "a tap outside the sweep fails");

    near(preset_ohms({{0.35, 800}, {0.6, 1500}, {0.85, 700}}), 1500, 1e-9, "the preset takes the highest tap resistance");
    near(preset_ohms({{0.35, 1500}, {0.6, 800}, {0.85, 700}}), 1500, 1e-9, "the highest tap resistance, other order");
    throws([] { preset_ohms({{0.6, 800}, {0.35, 1500}, {0.85, 700}}); }, "taps out of order fail");

    // the varactor's feed: a 40 MHz pole, a table of vctrl itself, and a short table
    auto pole = [](double f) { return 1.0 / std::complex<double>(1, f / 40e6); };
    std::string text = "frequency feed_re feed_im\n", flat = text;
    for (int k = 0; k <= 10; ++k) {
        double f = 1e4 * std::pow(10, 0.5 * k);
        text += std::to_string(f) + " " + std::to_string(pole(f).real()) + " " + std::to_string(pole(f).imag()) + "\n";
        flat += std::to_string(f) + " 1 0\n";
    }
    auto feed = feed_samples(table(text));
    check(feed.size() == 33, "feed: a triple for each frequency");
    near(feed[3 * 6], 1e7, 1e-3, "feed: frequency first");
    near(feed[3 * 6 + 2], pole(1e7).imag(), 1e-6, "feed: imaginary part third");
    throws([&] { feed_samples(table(flat)); }, "a feed that never falls fails");
    throws([&] { feed_samples(table("frequency a b\n1e4 1 0\n1e5 1 0\n")); }, "a feed of two frequencies fails");

    // logs
    std::istringstream log("reset_ns_lag = 3.8e-01\nnoise line\nreset_ns_lead = 0.36\nreset_ns_lag = 0.38\n");
    auto values = read_values(log, "log");
    near(value(values, "reset_ns_lead", "log"), 0.36, 1e-12, "a value from a log");
    throws([&] { value(values, "delay_ns", "log"); }, "a missing value fails");
    std::istringstream garbled("delay_ns = 0.4x\n");
    throws([&] { read_values(garbled, "log"); }, "a garbled value fails");
    std::istringstream twice("delay_ns = 0.4\ndelay_ns = 0.5\nfmax_ghz = 11\n");
    auto repeated = read_values(twice, "log");
    near(value(repeated, "fmax_ghz", "log"), 11, 1e-12, "a value beside a repeated one");
    throws([&] { value(repeated, "delay_ns", "log"); }, "a value printed twice differently fails");

    // lock window: the shorter threshold, whichever side it is on
    auto window = [](const std::string &text) {
        std::istringstream in(text);
        return lock_window_ns(read_values(in, "log"), "log");
    };
    near(window("threshold_up_ns = 1.10\nthreshold_dn_ns = 0.93\n"), 0.93, 1e-12, "lock window from a shorter dn");
    near(window("threshold_up_ns = 0.93\nthreshold_dn_ns = 1.10\n"), 0.93, 1e-12, "lock window from a shorter up");
    throws([&] { window("threshold_up_ns = 1.10\n"); }, "a lock window without dn fails");
    throws([&] { window("threshold_dn_ns = 1.10\n"); }, "a lock window without up fails");
    throws([&] { window("threshold_up_ns = 1.1ns\nthreshold_dn_ns = 0.93\n"); }, "a garbled lock window threshold fails");
    throws([&] { window("threshold_up_ns = -1\nthreshold_dn_ns = 0.93\n"); }, "a negative lock window threshold fails");
    throws([&] { window("threshold_up_ns = 1.1\nthreshold_dn_ns = 0\n"); }, "a zero lock window threshold fails");

    // tank law: code 0 at 8 GHz, bit 0 alone at 7.9 GHz, both at mid; code 3 adds bits 0 and 1
    std::istringstream parameters("tank_code0 0.35 8.4 0.6 8.0 0.85 7.6 # GHz\ntank_bits 0.6 7.9 7.8 7.6 7.2 6.5\n");
    auto law = read_tank(parameters, "params");
    near(law.frequency_ghz(0, 0.6), 8.0, 1e-12, "code 0 at mid");
    near(law.frequency_ghz(1, 0.6), 7.9, 1e-12, "bit 0 at mid");
    double x = 1 / (7.9 * 7.9) + 1 / (7.8 * 7.8) - 1 / 64.0;
    near(law.frequency_ghz(3, 0.6), 1 / std::sqrt(x), 1e-12, "code 3 adds its bits' capacitance");
    check(law.slope_ghz_per_volt(16, 0.6) < 0, "frequency falls as vctrl rises");
    near(law.slope_ghz_per_volt(16, 0.5), law.slope_ghz_per_volt(0, 0.5), 1e-9, "the varactor's slope is the same at every code");
    near(law.frequency_ghz(16, 0.35) - law.frequency_ghz(16, 0.6), 8.4 - 8.0, 1e-9, "the varactor's shift adds in frequency");
    // band 5 measured on its own, twice code 0's slope over 0.35 to 0.6 V
    std::istringstream measured("tank_code0 0.35 8.4 0.6 8.0 0.85 7.6\ntank_bits 0.6 7.9 7.8 7.6 7.2 6.5\n"
                                "tank_band 5 0.35 8.5 0.6 7.7 0.85 7.5\n");
    auto banded = read_tank(measured, "params");
    near(banded.frequency_ghz(5, 0.35), 8.5, 1e-12, "a measured band at its own point");
    near(banded.frequency_ghz(5, 0.6), 7.7, 1e-12, "a measured band at mid");
    near(banded.frequency_ghz(3, 0.6), law.frequency_ghz(3, 0.6), 1e-12, "a measured band leaves the others");
    check(banded.slope_ghz_per_volt(5, 0.5) < 1.8 * law.slope_ghz_per_volt(5, 0.5), "a measured band takes its own slope");
    std::istringstream short_band("tank_code0 0.35 8.4 0.6 8.0\ntank_bits 0.6 7.9 7.8 7.6 7.2 6.5\ntank_band 5 0.35 8.5 0.6 7.7\n");
    throws([&] { read_tank(short_band, "params"); }, "a tank_band of two points fails");
    std::istringstream no_bits("tank_code0 0.35 8.4 0.6 8.0\n");
    throws([&] { read_tank(no_bits, "params"); }, "a parameter file without tank_bits fails");

    // trim: one pass along the law's slope, two along their own
    double slope = law.slope_ghz_per_volt(0, 0.6);
    near(trim(law, 0, 8.0, {{0.6, 8.02}}), 0.6 - 0.02 / slope, 1e-9, "one pass moves along the law's slope");
    near(trim(law, 0, 8.0, {{0.5, 8.1}, {0.6, 8.05}}), 0.7, 1e-9, "two passes move along their own slope");
    near(trim(law, 0, 8.0, {{0.5, 8.1}, {0.6, 8.15}}), 0.6 - 0.15 / slope, 1e-9, "a slope of the wrong sign is not taken");
    throws([&] { trim(law, 0, 9.5, {{0.6, 8.0}}); }, "a target out of reach fails");

    // start: fb edges every 4 ns from 1.3 ns, the pass's reference at 0.5 ns reaching the
    // detector 60 ps later; the first fb edge after 18 ns is at 21.3 ns
    std::vector<double> fb;
    for (int k = 0; k < 6; ++k)
        fb.push_back(1.3e-9 + 4e-9 * k);
    auto found = start({0.56e-9, 4.56e-9}, 0.5e-9, fb, 18e-9, 150e-12, 4e-9);
    near(found.compared_ref_s, 21.15e-9, 1e-15, "compared edge 150 ps ahead of fb");
    near(found.ref_delay_s + 0.06e-9 + found.preroll_cycles * 4e-9, 21.15e-9, 1e-15, "the delay puts a reference edge there");
    check(found.ref_delay_s >= 0 && found.ref_delay_s < 4e-9, "the delay lies inside one period");
    auto late = start({0.56e-9}, 0.5e-9, fb, 18e-9, -150e-12, 4e-9);
    near(late.compared_ref_s - late.fb_s, 150e-12, 1e-15, "a negative lead puts the reference after fb");
    throws([&] { start({0.56e-9}, 0.5e-9, fb, 30e-9, 150e-12, 4e-9); }, "no fb edge after the pre-roll fails");

    // phase step: aligned at 21.3 ns, 16 cycles in lock, then the reference 150 ps earlier
    auto aligned = start({0.56e-9}, 0.5e-9, fb, 18e-9, 0, 4e-9);
    near(aligned.compared_ref_s, 21.3e-9, 1e-15, "aligned with fb");
    auto step = phase_step(aligned, 16, 150e-12, 4e-9, 100);
    near(step.compared_ref_s, 21.3e-9 + 64e-9 - 150e-12, 1e-15, "the step's edge leads fb's 16 periods on by 150 ps");
    near(step.ref_lead_delay_s + 0.06e-9 + (aligned.preroll_cycles + 16 - 1) * 4e-9, step.compared_ref_s, 1e-15,
         "the leading source has an edge at the step");
    near(step.switch_s, aligned.ref_delay_s + (aligned.preroll_cycles + 16) * 4e-9 - 150e-12 - 1e-9, 1e-15,
         "the sources switch a quarter period before the leading edge");
    check(step.switch_s > step.ref_lead_delay_s, "the leading source has started before the switch");
    near(step.pump_on_s, 22.3e-9, 1e-15, "the pump comes on 1 ns after the aligned pair");
    near(step.first_from_s, 19.3e-9, 1e-15, "the whole run is compared from half a period before the aligned pair");
    near(step.compare_from_s, step.compared_ref_s - 2e-9, 1e-15, "comparison from half a period before the step");
    near(step.stop_s, step.compared_ref_s + 99.6e-9 * 4, 1e-15, "the run ends 0.6 period after its 100th edge");
    throws([&] { phase_step(aligned, 2, 150e-12, 4e-9, 100); }, "too few cycles in lock fails");
    throws([&] { phase_step(aligned, 16, -150e-12, 4e-9, 100); }, "a negative lead fails");
    throws([&] { phase_step(aligned, 16, 1.5e-9, 4e-9, 100); }, "a lead over a quarter period fails");

    // frequency offset from a phase in cycles: 2 MHz, then -3 MHz
    auto phase = table("time v(dphase)\n0 0\n1e-6 2\n2e-6 -1\n");
    near(phase_offset(phase, "v(dphase)", 0.25e-6, 0.75e-6) / 1e6, 2, 1e-9, "a phase that gains 2 cycles a microsecond is 2 MHz fast");
    near(phase_offset(phase, "v(dphase)", 1.25e-6, 1.75e-6) / 1e6, -3, 1e-9, "a phase that loses 3 cycles a microsecond is 3 MHz slow");
    throws([&] { phase_offset(phase, "v(dphase)", 1.5e-6, 2.5e-6); }, "an offset window past the run's end fails");
    throws([&] { phase_offset(phase, "v(nope)", 0.25e-6, 0.75e-6); }, "an offset of a missing column fails");

    // tank cycles in each fb period: 32 at 8 GHz, 31 at 7.75 GHz, 33 at 8.25 GHz
    auto right = count_cycles(divided(8e9, 41e-9), "v(outp)", "v(outn)", "v(fb)", 1.2, 0, 41e-9, 32);
    check(right.periods == 9 && right.errors == 0 && right.fewest == 32 && right.most == 32, "8 GHz counts 32 in each of 9 periods");
    auto slow = count_cycles(divided(7.75e9, 41e-9), "v(outp)", "v(outn)", "v(fb)", 1.2, 0, 41e-9, 32);
    check(slow.errors == 9 && slow.most == 31, "7.75 GHz counts 31, an error in every period");
    auto fast = count_cycles(divided(8.25e9, 41e-9), "v(outp)", "v(outn)", "v(fb)", 1.2, 0, 41e-9, 32);
    check(fast.errors == 9 && fast.fewest == 33, "8.25 GHz counts 33, an error in every period");
    throws([] { count_cycles(divided(8e9, 41e-9), "v(outp)", "v(outn)", "v(fb)", 1.2, 0, 4.5e-9, 32); }, "a window with one fb edge fails");
    throws([] { count_cycles(divided(8e9, 41e-9), "v(outp)", "v(outn)", "v(fb)", 1.2, 0, 60e-9, 32); }, "a count window past the run fails");

    // bias level in a window: 0.45 V, then a sag to 0.35 V that recovers linearly to 0.45 V
    auto bias = table("time v(ib)\n0 0.45\n10e-9 0.45\n10.1e-9 0.35\n30.1e-9 0.45\n40e-9 0.45\n");
    near(window_mean(bias, "v(ib)", 2e-9, 8e-9), 0.45, 1e-12, "a steady bias reads its level");
    near(window_mean(bias, "v(ib)", 15.1e-9, 25.1e-9), 0.40, 1e-12, "a recovering bias reads its mean over the window");
    throws([&] { window_mean(bias, "v(ib)", 35e-9, 45e-9); }, "a bias window past the run fails");

    // the sink's current against its bias: 100 uA per volt above 0.2 V, pulled by a probe current
    std::ostringstream sink_text;
    sink_text << "i(iprobe) v(ib) iout\n";
    for (int k = 0; k <= 20; ++k)
        sink_text << (-10 + k) * 1e-6 << " " << 0.3 + 0.01 * k << " " << -100e-6 * (0.1 + 0.01 * k) << "\n";
    auto sink_sweep = table(sink_text.str());
    near(bias_share(sink_sweep, "v(ib)", "iout", 0.4, 0.45), 0.2 / 0.25, 1e-9, "a bias 50 mV low gives 80% of the current");
    near(bias_share(sink_sweep, "v(ib)", "iout", 0.45, 0.4), 0.25 / 0.2, 1e-9, "the same levels the other way round give 125%");
    near(bias_share(sink_sweep, "v(ib)", "iout", 0.405, 0.405), 1, 1e-12, "a settled bias gives the whole current");
    throws([&] { bias_share(sink_sweep, "v(ib)", "iout", 0.25, 0.45); }, "a bias below the sweep fails");
    throws([&] { bias_share(sink_sweep, "v(ib)", "iout", 0.4, 0.55); }, "a settled bias above the sweep fails");
    auto unmoved = table("i(iprobe) v(ib) iout\n0 0.3 -1e-5\n1e-6 0.4 -1e-5\n2e-6 0.5 -2e-5\n");
    throws([&] { bias_share(unmoved, "v(ib)", "iout", 0.35, 0.45); }, "a sink current that does not rise with its bias fails");

    // divider range: fb miscounts from the period after input cycle 320, at about 11.9 GHz
    double f0 = 8e9, rate = 0.12e18;
    auto misses = divider_range(swept(f0, rate, 40e-9, 320, false), "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0, 32);
    near(misses.fmax_hz / 1e9, mean_hz(f0, rate, 288, 320) / 1e9, 0.005, "range: the last period of 32 cycles before the first miss");
    check(!misses.top && misses.periods == 8, "range: a miss ends the sweep short of its top");
    auto stops = divider_range(swept(f0, rate, 40e-9, 320, true), "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0, 32);
    near(stops.fmax_hz / 1e9, mean_hz(f0, rate, 288, 320) / 1e9, 0.005, "range: a divider that stops misses there too");
    check(!stops.top, "range: a stopped divider is not the sweep's top");
    auto whole = divider_range(swept(f0, rate, 30e-9, 1e9, false), "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0, 32);
    check(whole.top, "range: a divider that never misses reaches the sweep's top");
    near(whole.fmax_hz / 1e9, mean_hz(f0, rate, 32 * std::floor((f0 * 30e-9 + 0.5 * rate * 900e-18) / 32 - 1), 32 * std::floor((f0 * 30e-9 + 0.5 * rate * 900e-18) / 32)) / 1e9,
         0.005, "range: the top is the last whole period's frequency");
    auto falling = divider_range(swept(12e9, -0.12e18, 30e-9, 1e9, false), "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0, 32);
    near(falling.fmax_hz / 1e9, mean_hz(12e9, -0.12e18, 64, 96) / 1e9, 0.005, "range: a falling sweep takes its first whole period after the start");
    // fb 0.65 ns behind its input: set back by that delay it divides to the top, and read without
    // it (or with the delay's sign swapped) its first period holds about a third of a cycle more
    auto lagging = swept(f0, rate, 40e-9, 1e9, false, 0.65e-9);
    auto set_back = divider_range(lagging, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0.65e-9, 32);
    check(set_back.top && set_back.periods > 8, "range: an fb set back by its delay divides to the sweep's top");
    throws([&] { divider_range(lagging, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0, 32); }, "range: the same fb read without its delay misses at once");

    // delay from the sweep's own count: 0.65 ns, and 1.2 ns, found over 0 to 3 ns, also where the
    // divider miscounts later on; a sweep that does not rise leaves it open
    near(divider_delay_fit(lagging, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 32, 0, 3e-9), 0.65e-9, 10e-12, "delay fit: 0.65 ns");
    auto longer = swept(f0, rate, 40e-9, 1e9, false, 1.2e-9);
    near(divider_delay_fit(longer, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 32, 0, 3e-9), 1.2e-9, 10e-12, "delay fit: 1.2 ns");
    auto missing = swept(f0, rate, 40e-9, 320, false, 0.65e-9);
    near(divider_delay_fit(missing, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 32, 0, 3e-9), 0.65e-9, 10e-12, "delay fit: a later miss leaves it");
    auto steady = swept(f0, 0, 40e-9, 1e9, false, 0.65e-9);
    throws([&] { divider_delay_fit(steady, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 32, 0, 3e-9); }, "delay fit: a steady input fails");
    throws([&] { divider_range(lagging, "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, -0.65e-9, 32); }, "range: a delay of the wrong sign misses at once");

    throws([&] { divider_range(swept(f0, rate, 40e-9, 320, false), "v(sp)", "v(nope)", "v(fb)", 1.2, 5e-9, 0, 32); }, "range: a missing column fails");
    throws([&] { divider_range(swept(f0, rate, 40e-9, 320, false), "v(sp)", "v(sn)", "v(fb)", 1.2, 39e-9, 0, 32); }, "range: fewer than two fb edges fail");
    throws([&] { divider_range(swept(f0, rate, 40e-9, 40, false), "v(sp)", "v(sn)", "v(fb)", 1.2, 5e-9, 0, 32); }, "range: no good period fails");

    // tables
    throws([] { table("time v(a)\n0 1\n1e-9 x\n"); }, "a garbled table fails");
    throws([] { table("time v(a)\n0 1\n0 2\n"); }, "a scale that does not rise fails");
    throws([] { read_table("tests/cases/no_such_table.txt"); }, "a missing table fails");

    std::printf("loopparams: %d passed, %d failed\n", passed, failed);
    return failed != 0;
}
