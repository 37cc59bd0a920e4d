// Known-answer tests of the duty meter
#include "../tools/dutymeas.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<dutymeas::Failure>(body, name);
}

// Trapezoid clock of +-0.4 V with 10 ps edges, high for `duty` of each period, sampled every
// 2.5 ps from `start_s`. Its zero crossings sit mid-edge, so the answer is `duty` exactly.
static dutymeas::Trace pulse(double duty, double frequency_hz, double stop_s, double start_s = 0, double sign = 1)
{
    dutymeas::Trace trace;
    trace.source = "pulse";
    trace.name = "vd";
    const double period = 1 / frequency_hz, edge = 10e-12, step = 2.5e-12;
    const double high = duty * period - edge;
    for (long k = 0; k * step <= stop_s - start_s + step / 2; ++k) {
        double time = start_s + k * step;
        double phase = std::fmod(time, period), level;
        if (phase < edge)
            level = -1 + 2 * phase / edge;
        else if (phase < edge + high)
            level = 1;
        else if (phase < 2 * edge + high)
            level = 1 - 2 * (phase - edge - high) / edge;
        else
            level = -1;
        trace.time.push_back(time);
        trace.value.push_back(sign * 0.4 * level);
    }
    return trace;
}

// Sine of 0.5 V at 8 GHz about `offset`, 50 points a cycle
static dutymeas::Trace sine(double offset, double stop_s)
{
    dutymeas::Trace trace;
    trace.source = "sine";
    trace.name = "vd";
    const double step = 2.5e-12, omega = 2 * M_PI * 8e9;
    for (long k = 0; k * step <= stop_s + step / 2; ++k) {
        trace.time.push_back(k * step);
        trace.value.push_back(offset + 0.5 * std::sin(omega * k * step + 0.3));
    }
    return trace;
}

static dutymeas::Trace parsed(const std::string &text)
{
    std::istringstream in(text);
    return dutymeas::read_trace(in, "text");
}

int main()
{
    // pulses at 8 GHz over 2 ns
    auto narrow = dutymeas::measure(pulse(0.45, 8e9, 2e-9));
    near(narrow.duty_pct, 45, 0.01, "a 45% pulse reads 45%");
    near(narrow.frequency_hz, 8e9, 1e6, "its frequency is 8 GHz");
    check(narrow.cycles == 15, "2 ns from a rising edge hold 15 whole cycles");
    near(narrow.duty_spread_pct, 0, 0.01, "a steady pulse has no spread");
    near(dutymeas::measure(pulse(0.55, 8e9, 2e-9)).duty_pct, 55, 0.01, "a 55% pulse reads 55%");
    near(dutymeas::measure(pulse(0.45, 8e9, 2e-9, 0, -1)).duty_pct, 55, 0.01, "the 45% pulse inverted reads 55%");
    near(dutymeas::measure(pulse(0.45, 4e9, 4e-9)).frequency_hz, 4e9, 1e6, "a 4 GHz pulse reads 4 GHz");

    // part cycles at both ends are dropped
    auto part = dutymeas::measure(pulse(0.45, 8e9, 2.06e-9, 0.02e-9));
    near(part.duty_pct, 45, 0.01, "a trace that starts and ends mid-cycle reads 45%");
    check(part.cycles == 15, "and counts only its whole cycles");
    near(part.first_rise_s, 0.13e-9, 0.1e-12, "its first whole cycle starts at the second rising edge");

    // sine about an offset: high for 0.5 + asin(offset / 0.5) / pi
    near(dutymeas::measure(sine(0.1, 2e-9)).duty_pct, 50 + 100 * std::asin(0.2) / M_PI, 0.02,
         "a sine 0.1 V up reads 56.41%");
    near(dutymeas::measure(sine(-0.1, 2e-9)).duty_pct, 50 - 100 * std::asin(0.2) / M_PI, 0.02,
         "a sine 0.1 V down reads 43.59%");
    near(dutymeas::measure(sine(0, 2e-9)).duty_pct, 50, 0.02, "a sine about zero reads 50%");

    // too few cycles
    throws([] { dutymeas::measure(pulse(0.45, 8e9, 0.9e-9)); }, "7 whole cycles fail against 8");
    dutymeas::Settings four;
    four.min_cycles = 4;
    check(dutymeas::measure(pulse(0.45, 8e9, 0.9e-9), four).cycles == 7, "7 whole cycles pass against 4");
    throws([] { dutymeas::measure(sine(0.6, 2e-9)); }, "a trace that never crosses zero fails");

    // a glitch in the low half splits a cycle
    auto glitched = pulse(0.45, 8e9, 2e-9);
    for (size_t i = 0; i < glitched.time.size(); ++i)
        if (glitched.time[i] > 1.08e-9 && glitched.time[i] < 1.09e-9)
            glitched.value[i] = 0.4;
    throws([&] { dutymeas::measure(glitched); }, "a glitch that splits a cycle fails");

    // bad input
    throws([] { dutymeas::read_trace("tests/cases/no_such_file.txt"); }, "a missing file fails");
    throws([] { parsed(""); }, "an empty file fails");
    throws([] { parsed("time vd other\n0 0 0\n1e-12 0 0\n"); }, "a third column fails");
    throws([] { parsed("vd\n0\n1\n"); }, "a file without time fails");
    throws([] { parsed("time vd\n0 0.1\n1e-12 0.1x\n"); }, "a garbled number fails");
    throws([] { parsed("time vd\n0 0.1\n1e-12\n"); }, "a short row fails");
    throws([] { parsed("time vd\n0 0.1\n1e-12 0.2 0.3\n"); }, "a long row fails");
    throws([] { parsed("time vd\n0 0.1\n0 0.2\n"); }, "a time that does not rise fails");
    throws([] { parsed("time vd\n0 nan\n1e-12 0.2\n"); }, "a nan fails");
    auto read = parsed("time vd\n0 -0.1\n\n1e-12 0.2\n");
    check(read.time.size() == 2 && read.value[1] == 0.2 && read.name == "vd", "a good file is read, blank lines skipped");

    std::printf("dutymeas: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
