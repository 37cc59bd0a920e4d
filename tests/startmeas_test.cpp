// Known-answer tests of the start-up measurement
#include "../tools/startmeas.hpp"
#include "check.hpp"

#include <cstdio>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<startmeas::Failure>(body, name);
}

// 8 GHz about 0.7 V with a logistic envelope from `first` to `final`, time constant `tau`.
// Side p carries `share_p` of the differential signal and side n the rest. The divider output
// swings 0 to 1.2 V at the tank's frequency over `ratio`, or sits near 50 mV when `ratio` is 0.
static startmeas::Trace growing(double first, double final, double tau, double stop_s, double share_p = 0.5,
                                double ratio = 2)
{
    startmeas::Trace trace;
    trace.source = "growing";
    const double step = 2.5e-12, f = 8e9, k = final / first - 1;
    for (long i = 0; i * step <= stop_s + step / 2; ++i) {
        double time = i * step;
        double amplitude = final / (1 + k * std::exp(-time / tau));
        double diff = amplitude * std::cos(2 * M_PI * f * time);
        trace.time.push_back(time);
        trace.outp.push_back(0.7 + share_p * diff);
        trace.outn.push_back(0.7 - (1 - share_p) * diff);
        if (ratio > 0)
            trace.divided.push_back(std::sin(2 * M_PI * f / ratio * time + 0.1) > 0 ? 1.2 : 0);
        else
            trace.divided.push_back(0.05 + 0.01 * std::cos(2 * M_PI * f * time));
    }
    return trace;
}

static startmeas::Trace decaying(double first, double tau, double stop_s)
{
    startmeas::Trace trace = growing(first, first * 1.0000001, 1e-9, stop_s);
    for (size_t i = 0; i < trace.time.size(); ++i) {
        double scale = std::exp(-trace.time[i] / tau);
        trace.outp[i] = 0.7 + (trace.outp[i] - 0.7) * scale;
        trace.outn[i] = 0.7 + (trace.outn[i] - 0.7) * scale;
    }
    return trace;
}

static startmeas::Settings settings(double stop_s)
{
    startmeas::Settings result;
    result.stop_s = stop_s;
    return result;
}

static startmeas::Trace parsed(const std::string &text)
{
    std::istringstream in(text);
    return startmeas::read_trace(in, "text");
}

int main()
{
    // 1 mV to 0.6 V with tau 2 ns: 90% at tau ln(9 (600 - 1)) = 17.185 ns
    auto result = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9), settings(60e-9));
    near(result.t90_s * 1e9, 2 * std::log(9.0 * 599), 0.02, "t90 of a 1 mV start");
    near(result.final_v, 0.6, 1e-3, "final differential peak");
    near(result.first_v * 1e3, 1.0, 0.1, "first envelope sample");
    check(result.drift_pct < 0.1 && result.drift_pct > -0.1, "settled envelope drifts under 0.1%");

    // 80 tank cycles in the last 10 ns, and the divider's 40, 80 or none
    near(result.tank_cycles, 80, 1, "tank cycles in the final window");
    near(result.divider_cycles, 40, 1, "divider cycles, divide by 2");
    auto undivided = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9, 0.5, 1), settings(60e-9));
    near(undivided.divider_cycles, 80, 1, "divider cycles, divide by 1");
    auto stuck = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9, 0.5, 0), settings(60e-9));
    check(stuck.divider_cycles == 0, "a divider output stuck near 50 mV has no cycles");
    near(result.divider_ratio, 2, 1e-3, "divider ratio, divide by 2");
    near(undivided.divider_ratio, 1, 1e-3, "divider ratio, divide by 1");
    check(stuck.divider_ratio == 0, "a divider output stuck near 50 mV has ratio 0");
    auto free_running = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9, 0.5, 2.4), settings(60e-9));
    near(free_running.divider_ratio, 2.4, 2e-3, "divider ratio of a divider running free at 8 GHz / 2.4");
    auto slow_divider = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9, 0.5, 4), settings(60e-9));
    near(slow_divider.divider_ratio, 4, 2e-3, "divider ratio, divide by 4");

    // ten times smaller start: ln(10) tau later
    auto later = startmeas::measure(growing(0.1e-3, 0.6, 2e-9, 60e-9), settings(60e-9));
    near(later.t90_s * 1e9, 2 * std::log(9.0 * 5999), 0.02, "t90 of a 0.1 mV start");

    // unequal sides, in both orders
    auto p_large = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9, 0.55), settings(60e-9));
    near(p_large.side_p_v, 0.33, 1e-3, "side p swing, p larger");
    near(p_large.side_n_v, 0.27, 1e-3, "side n swing, p larger");
    near(p_large.side_min_v, 0.27, 1e-3, "smaller side, p larger");
    auto n_large = startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9, 0.45), settings(60e-9));
    near(n_large.side_p_v, 0.27, 1e-3, "side p swing, n larger");
    near(n_large.side_min_v, 0.27, 1e-3, "smaller side, n larger");

    // signals that must not pass
    throws([] { startmeas::measure(decaying(1e-3, 5e-9, 60e-9), settings(60e-9)); }, "a decaying ring fails");
    throws([] { startmeas::measure(growing(1e-3, 1.0000001e-3, 1e-9, 60e-9), settings(60e-9)); },
           "a swing that stays at 1 mV fails");
    throws([] { startmeas::measure(growing(1e-3, 0.6, 20e-9, 60e-9), settings(60e-9)); },
           "a swing still growing at the end fails");
    throws([] { startmeas::measure(growing(1e-3, 0.6, 2e-9, 60e-9), settings(80e-9)); },
           "a trace that stops before the run's end fails");

    // garbled or missing input
    throws([] { parsed(""); }, "empty file");
    throws([] { parsed("time v(outp) v(outn)\n0 0.7 0.7\n1e-12 0.7 0.7\n"); }, "a missing column");
    throws([] { parsed("time v(outn) v(outp) v(div_out)\n0 0.7 0.7 0\n1e-12 0.7 0.7 0\n"); }, "swapped columns");
    throws([] { parsed("time v(outp) v(outn) v(div_out)\n0 0.7 0.7 0\n1e-12 0.7 x 0\n"); },
           "a word in place of a number");
    throws([] { parsed("time v(outp) v(outn) v(div_out)\n0 0.7 0.7 0\n0 0.7 0.7 0\n"); }, "time that does not rise");
    throws([] { parsed("time v(outp) v(outn) v(div_out)\n0 0.7 0.7 0 0.1\n1e-12 0.7 0.7 0\n"); }, "an extra value");
    throws([] { parsed("time v(outp) v(outn) v(div_out)\n0 0.7 0.7 0\n1e-12 0.7 0.7\n"); }, "a short row");
    throws([] { startmeas::read_trace("tests/cases/no_such_file.txt"); }, "a missing file");

    // a trace on disk for the command-line checks in tests/run
    auto trace = growing(1e-3, 0.6, 2e-9, 60e-9);
    FILE *file = std::fopen("build/startmeas_growing.txt", "w");
    check(file != nullptr, "write the growing trace");
    if (file) {
        std::fprintf(file, "time v(outp) v(outn) v(div_out)\n");
        for (size_t i = 0; i < trace.time.size(); ++i)
            std::fprintf(file, "%.6e %.9f %.9f %.3f\n", trace.time[i], trace.outp[i], trace.outn[i], trace.divided[i]);
        std::fclose(file);
        auto reread = startmeas::measure(startmeas::read_trace("build/startmeas_growing.txt"), settings(60e-9));
        near(reread.t90_s * 1e9, 2 * std::log(9.0 * 599), 0.02, "t90 read back from the file");
    }

    std::printf("startmeas: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
