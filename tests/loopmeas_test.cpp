// Known-answer tests of the loop measurement
#include "../tools/loopmeas.hpp"
#include "check.hpp"

#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<loopmeas::Failure>(body, name);
}

// A reference clock with 30% duty, so a falling edge is 1.2 ns from a rising one,
// and a feedback clock whose k-th rising edge is late by error(k).
struct Signals {
    double period = 4e-9, step = 2e-12, vdd = 1.2, edge = 40e-12;
    int cycles = 30;
    std::function<double(int)> error = [](int) { return 0.0; };
    std::function<double(double)> current = [](double) { return -10e-3; };
    int skipped_fb_cycle = -1;

    static double square(double t, double rise, double high, double edge, double vdd)
    {
        double x = t - rise;
        if (x < 0 || x > high + edge)
            return 0;
        if (x < edge)
            return vdd * x / edge;
        if (x < high)
            return vdd;
        return vdd * (1 - (x - high) / edge);
    }

    std::string text() const
    {
        std::ostringstream out;
        out.precision(12);
        out << " time v(ref) v(fb) i(vdd)\n";
        double stop = (cycles + 1) * period;
        for (double t = 0; t <= stop; t += step) {
            double ref = 0, fb = 0;
            for (int k = 0; k <= cycles; ++k) {
                // Edges are centred on their 50% crossing
                double start = k * period + period / 4 - edge / 2;
                ref += square(t, start, 0.3 * period, edge, vdd);
                if (k != skipped_fb_cycle)
                    fb += square(t, start + error(k), 0.5 * period, edge, vdd);
            }
            out << t << " " << ref << " " << fb << " " << current(t) << "\n";
        }
        return out.str();
    }

    loopmeas::Result measure(int last = 10, int compared = 0, double from = 0, double to = HUGE_VAL) const
    {
        std::istringstream in(text());
        auto table = loopmeas::read_table(in, "signals");
        loopmeas::Settings settings;
        settings.vdd = vdd;
        settings.fref_hz = 1 / period;
        settings.last = last;
        settings.cycles = compared;
        settings.from = from;
        settings.to = to;
        return loopmeas::measure(table, "v(ref)", "v(fb)", "i(vdd)", settings);
    }
};

// A short open run: ref rises first at 2.1 ns (30% duty), fb at 0.55 ns, and the tank
// swings differentially at the given frequency
static std::string open_run(double tank_hz, double stop, bool with_fb = true)
{
    std::ostringstream out;
    out.precision(12);
    out << " time v(ref) v(fb) v(outp) v(outn)\n";
    const double period = 4e-9, edge = 40e-12, step = 1e-12;
    for (double t = 0; t <= stop; t += step) {
        double ref = 0, fb = 0;
        for (int k = 0; k < 3; ++k) {
            ref += Signals::square(t, 2.1e-9 - edge / 2 + k * period, 0.3 * period, edge, 1.2);
            if (with_fb)
                fb += Signals::square(t, 0.55e-9 - edge / 2 + k * period, 0.5 * period, edge, 1.2);
        }
        double swing = 0.4 * std::sin(2 * M_PI * tank_hz * t);
        out << t << " " << ref << " " << fb << " " << 0.75 + swing << " " << 0.75 - swing << "\n";
    }
    return out.str();
}

static loopmeas::Alignment align_run(const std::string &text)
{
    std::istringstream in(text);
    auto table = loopmeas::read_table(in, "open run");
    return loopmeas::align(table, "v(ref)", "v(fb)", "v(outp)", "v(outn)", 1.2, 2e-9);
}

int main()
{
    // First edges and tank frequency of a short open run
    {
        auto found = align_run(open_run(7.95e9, 8.8e-9));
        near(found.first_ref_s * 1e12, 2100, 0.5, "first ref edge, rising not falling");
        near(found.first_fb_s * 1e12, 550, 0.5, "first fb edge");
        near(found.tank_hz / 1e6, 7950, 0.5, "tank frequency");
        auto lower = align_run(open_run(7.75e9, 8.8e-9));
        near(lower.tank_hz / 1e6, 7750, 0.5, "tank frequency, a second value");
    }
    throws([] { align_run(open_run(7.95e9, 3e-9)); }, "a tank with too few cycles after the start fails");
    throws([] { align_run(open_run(7.95e9, 8.8e-9, false)); }, "an open run with no fb edge fails");

    // Settling error, fb late
    {
        Signals signals;
        signals.error = [](int k) { return 150e-12 * std::exp(-k / 8.0); };
        auto result = signals.measure();
        near(result.start_error_ps, 150, 0.5, "start error of a late fb, positive");
        // last 10 of edges 0..30 start at edge 21
        near(result.lock_error_ps, 150 * std::exp(-21 / 8.0), 0.5, "lock error is the largest of the last 10");
        check(result.final_error_ps > 0, "late fb gives a positive error");
        near(result.power_mw, 12.0, 0.01, "power of 10 mA at 1.2 V");
        check(result.compared_edges == 31, "every reference edge compared");
    }

    // fb early, with the opposite sign
    {
        Signals signals;
        signals.error = [](int k) { return -120e-12 * std::exp(-k / 8.0); };
        auto result = signals.measure();
        near(result.start_error_ps, -120, 0.5, "start error of an early fb, negative");
        check(result.final_error_ps < 0, "early fb gives a negative error");
    }

    // The start is the first compared edge, not the largest, and keeps its sign
    {
        Signals signals;
        signals.error = [](int k) { return k < 5 ? 0.0 : k == 5 ? -60e-12 : k == 6 ? 140e-12 : 0.0; };
        near(signals.measure(10, 0, 5 * signals.period).start_error_ps, -60, 0.5, "start error at the first edge after --from");
        near(signals.measure(10, 0, 6 * signals.period).start_error_ps, 140, 0.5, "start error one edge later");
    }

    // Correction: the share of the first error removed by the last compared edge, with its sign
    {
        Signals late, early, growing, overshoot, tiny;
        late.error = [](int k) { return 150e-12 * std::exp(-k / 8.0); };
        near(late.measure().correction_pct, 100 * (1 - std::exp(-30 / 8.0)), 0.5, "a late fb that decays is corrected");
        early.error = [](int k) { return -120e-12 * std::exp(-k / 16.0); };
        near(early.measure().correction_pct, 100 * (1 - std::exp(-30 / 16.0)), 0.5, "an early fb that decays is corrected");
        growing.error = [](int k) { return 10e-12 * (1 + k / 10.0); };
        near(growing.measure().correction_pct, -300, 1, "an error that grows gives a negative correction");
        overshoot.error = [](int k) { return k == 30 ? -50e-12 : 100e-12; };
        near(overshoot.measure().correction_pct, 150, 1, "an error that crosses zero is corrected by more than it was");
        tiny.error = [](int) { return 0.4e-12; };
        check(std::isnan(tiny.measure().correction_pct), "a first error under 1 ps reads no correction");
    }

    // Trace keeps signs
    {
        Signals signals;
        signals.error = [](int k) { return k % 2 ? 30e-12 : -45e-12; };
        auto result = signals.measure();
        near(result.errors[0] * 1e12, -45, 0.5, "trace error of an early edge");
        near(result.errors[1] * 1e12, 30, 0.5, "trace error of a late edge");
    }

    // Cycle count: 31 edges compared, or 26 after --from
    {
        Signals signals;
        check(signals.measure(10, 31).compared_edges == 31, "31 compared edges meet --cycles 31");
        throws([&] { signals.measure(10, 32); }, "31 compared edges fail --cycles 32");
        check(signals.measure(10, 26, 5 * signals.period).compared_edges == 26, "--from 5 periods leaves 26 edges");
        throws([&] { signals.measure(10, 27, 5 * signals.period); }, "26 compared edges fail --cycles 27");
        auto window = signals.measure(4, 10, 5 * signals.period, 14.5 * signals.period);
        check(window.compared_edges == 10, "--from 5 and --to 14.5 periods leave 10 edges");
        throws([&] { signals.measure(4, 11, 5 * signals.period, 14.5 * signals.period); }, "10 compared edges fail --cycles 11");
    }

    // --to ends the judged window: a 50 ps error at edge 12 is in the last 4 up to edge 14, not up to 30
    {
        Signals signals;
        signals.error = [](int k) { return k == 12 ? 50e-12 : 2e-12; };
        near(signals.measure(4, 0, 0, 14.5 * signals.period).lock_error_ps, 50, 0.5, "the last 4 edges up to --to");
        near(signals.measure(4).lock_error_ps, 2, 0.5, "the last 4 edges of the run");
    }

    // The worst of two unequal errors, in both orders
    {
        Signals first, second;
        first.error = [](int k) { return k == 25 ? 8e-12 : k == 27 ? -12e-12 : 0.0; };
        second.error = [](int k) { return k == 25 ? -12e-12 : k == 27 ? 8e-12 : 0.0; };
        near(first.measure().lock_error_ps, 12, 0.3, "worst error, small one first");
        near(second.measure().lock_error_ps, 12, 0.3, "worst error, large one first");
    }

    // Power over the judged cycles only: 20 mA before 21 periods, 5 mA after
    {
        Signals signals;
        signals.current = [&](double t) { return t < 21 * signals.period + signals.period / 4 - 1e-10 ? -20e-3 : -5e-3; };
        near(signals.measure().power_mw, 6.0, 0.05, "power counts only the last cycles");
    }

    // A skipped feedback edge in the judged window
    {
        Signals signals;
        signals.skipped_fb_cycle = 26;
        check(signals.measure().lock_error_ps >= 2000, "a cycle slip reads as half a period");
    }

    // Inputs that must fail
    throws([] { loopmeas::read_table("tests/cases/no_such_file.txt"); }, "missing file fails");
    throws([] { loopmeas::read_table("tests/cases/loopmeas_garbled.txt"); }, "garbled number fails");
    throws([] { loopmeas::read_table("tests/cases/loopmeas_short_row.txt"); }, "short row fails");
    throws([] { loopmeas::read_table("tests/cases/loopmeas_no_header.txt"); }, "missing header fails");
    throws([] { loopmeas::read_table("tests/cases/loopmeas_time_falls.txt"); }, "falling time fails");
    throws([] {
        std::istringstream in(" time v(ref) v(fb) i(vdd)\n0 0 0 0\n1e-9 0 0 0\n");
        auto table = loopmeas::read_table(in, "flat");
        loopmeas::measure(table, "v(ref)", "v(fb)", "i(vdd)", loopmeas::Settings{});
    }, "a run with no edges fails");
    throws([] {
        Signals signals;
        std::istringstream in(signals.text());
        auto table = loopmeas::read_table(in, "signals");
        loopmeas::measure(table, "v(ref)", "v(xpll.fb)", "i(vdd)", loopmeas::Settings{});
    }, "an unknown column fails");
    throws([] {
        Signals signals;
        signals.cycles = 8;
        signals.measure();
    }, "too few reference edges fails");
    throws([] {
        Signals signals;
        std::istringstream in(signals.text());
        auto table = loopmeas::read_table(in, "signals");
        loopmeas::Settings settings;
        settings.fref_hz = 125e6;
        loopmeas::measure(table, "v(ref)", "v(fb)", "i(vdd)", settings);
    }, "a reference at the wrong frequency fails");

    std::printf("loopmeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
