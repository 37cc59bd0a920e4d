// Known-answer tests of the pump's small-signal charge share
#include "../tools/pumpmeas.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<pumpmeas::Failure>(body, name);
}

// A bench trace at 250 MHz with the first reference edge at 2 ns and 1 ps steps. Each copy's pump
// puts out, 300 ps after every reference edge, a net charge of `zero_c` minus `share` times
// `mean_a` times its fb error, plus a doublet of no net charge that stands for the tail nodes'
// charge sharing. The first 12 cycles carry an extra settling charge and the 16th a stray one,
// so reading the wrong cycles shows. vctrl ripples by a triangle that averages to nothing over a
// cycle, about the level given for each copy.
struct Pump {
    double share = 0.9, mean_a = 650e-6, zero_c = 0;
    double late_s = 30e-12, early_s = -30e-12;
    double vctrl_late = 0.6, vctrl_early = 0.6;
    double drift_c = 0;  // the late copy's charge grows by this in each cycle after the 12th
    double stop_s = 70e-9;
};

static pumpmeas::Table trace(const Pump &pump)
{
    pumpmeas::Table table;
    table.source = "trace";
    table.names = {"time", "clock", "fb_late", "fb_early", "vctrl_late", "current_late", "vctrl_early", "current_early"};
    table.columns.resize(table.names.size());
    const long period = 4000, first = 2000, ramp = 50;
    auto clock = [&](long k, long shift) {
        long since = k - first - shift, phase = since % period;
        if (since < 0 || phase >= period / 2 + ramp)
            return 0.0;
        if (phase < ramp)
            return 1.2 * phase / ramp;
        if (phase < period / 2)
            return 1.2;
        return 1.2 * (1 - double(phase - period / 2) / ramp);
    };
    auto current = [&](long k, double error) {
        long cycle = (k - first) / period, phase = (k - first) % period;
        if (k < first)
            return 0.0;
        double charge = pump.zero_c - pump.share * pump.mean_a * error;
        if (cycle < 12)
            charge += 40e-15;
        else if (error > 0)
            charge += (cycle - 11) * pump.drift_c;
        if (cycle == 15)
            charge -= 70e-15;
        if (phase >= 300 && phase < 400)
            return charge / 100e-12;
        if (phase >= 400 && phase < 450)
            return 200e-6;
        if (phase >= 450 && phase < 500)
            return -200e-6;
        return 0.0;
    };
    auto ripple = [&](long k) {
        long phase = ((k - first) % period + period) % period;
        return 2e-3 * (phase < period / 2 ? phase : period - phase) / (period / 2) - 1e-3;
    };
    long late = std::lround(pump.late_s / 1e-12), early = std::lround(pump.early_s / 1e-12);
    for (long k = 0; k * 1e-12 <= pump.stop_s + 0.5e-12; ++k) {
        std::vector<double> row = {k * 1e-12, clock(k, 0), clock(k, late), clock(k, early),
                                   pump.vctrl_late + ripple(k), current(k, pump.late_s),
                                   pump.vctrl_early + ripple(k), current(k, pump.early_s)};
        for (size_t i = 0; i < row.size(); ++i)
            table.columns[i].push_back(row[i]);
    }
    return table;
}

static pumpmeas::Point measure(const Pump &pump, double source_a = 600e-6, double sink_a = 700e-6)
{
    return pumpmeas::measure(trace(pump), 0.6, source_a, sink_a);
}

static pumpmeas::Table parsed(const std::string &text)
{
    std::istringstream in(text);
    return pumpmeas::read_table(in, "text");
}

static std::map<std::string, double> values(const std::string &text)
{
    std::istringstream in(text);
    return pumpmeas::read_values(in, "text");
}

static pumpmeas::Point point_of(double pct)
{
    pumpmeas::Point point{};
    point.pct = pct;
    return point;
}

int main()
{
    // a pump of 90% against the mean of 600 and 700 uA
    Pump pump;
    auto point = measure(pump);
    near(point.pct, 90, 0.05, "a 90% pump reads 90% against the mean of source and sink");
    near(point.late.error_s, 30e-12, 0.1e-12, "the late copy's error is +30 ps");
    near(point.early.error_s, -30e-12, 0.1e-12, "the early copy's error is -30 ps");
    near(point.late.charge_c, -0.9 * 650e-6 * 30e-12, 0.02e-15, "the late copy sinks 17.55 fC a cycle");
    near(point.early.charge_c, 0.9 * 650e-6 * 30e-12, 0.02e-15, "the early copy sources 17.55 fC a cycle");
    check(point.late.cycle_charge_c.size() == 3, "three cycles are read");
    near(point.slope_a, 0.9 * 650e-6, 0.1e-6, "the slope is 585 uA");
    near(point.late.vctrl_v, 0.6, 0.1e-3, "vctrl's mean over the cycles read leaves the ripple out");
    near(point.zero_error_charge_c, 0, 0.01e-15, "no charge at no error");

    // other shares, and an offset that moves both copies the same way
    near(measure(Pump{0.62}).pct, 62, 0.05, "a 62% pump reads 62%");
    pump = Pump{};
    pump.zero_c = 3e-15;
    point = measure(pump);
    near(point.pct, 90, 0.05, "a charge at no error leaves the share alone");
    near(point.zero_error_charge_c, 3e-15, 0.01e-15, "the charge at no error is read back");

    // unequal errors, as a deck's skew would give
    pump = Pump{};
    pump.late_s = 40e-12;
    pump.early_s = -20e-12;
    near(measure(pump).pct, 90, 0.05, "errors of +40 and -20 ps read the same share");

    // the mean current, not one side's
    near(measure(Pump{}, 700e-6, 600e-6).pct, 90, 0.05, "source and sink swapped read the same share");
    near(measure(Pump{}, 650e-6, 650e-6).pct, 90, 0.05, "equal sides read the same share");
    near(measure(Pump{}, 1300e-6, 1300e-6).pct, 45, 0.05, "twice the current halves the share");

    // a pump that sources for a late fb
    pump = Pump{};
    pump.share = -0.9;
    check(measure(pump).pct < -89, "a pump of the wrong sign reads a negative share");

    // vctrl away from its point, either copy and either way
    pump = Pump{};
    pump.vctrl_late = 0.604;
    pump.vctrl_early = 0.596;
    near(measure(pump).pct, 90, 0.05, "vctrl 4 mV off passes");
    pump.vctrl_late = 0.606;
    throws([&] { measure(pump); }, "the late copy's vctrl 6 mV high fails");
    pump.vctrl_late = 0.6;
    pump.vctrl_early = 0.594;
    throws([&] { measure(pump); }, "the early copy's vctrl 6 mV low fails");

    // charge per cycle still moving, against the 35.1 fC between the copies
    pump = Pump{};
    pump.drift_c = 0.15e-15;
    near(measure(pump).pct, 90 - 100 * 2 * 0.15e-15 / 60e-12 / 650e-6, 0.05, "a drift of 0.3 fC over the cycles read passes");
    pump.drift_c = 0.2e-15;
    throws([&] { measure(pump); }, "a drift of 0.4 fC over the cycles read fails");

    // bad input
    pump = Pump{};
    pump.early_s = 25e-12;
    throws([&] { measure(pump); }, "late and early fb 5 ps apart fail");
    pump = Pump{};
    pump.stop_s = 61e-9;
    throws([&] { measure(pump); }, "a trace with too few reference cycles fails");
    throws([] { measure(Pump{}, 0, 650e-6); }, "a source current of zero fails");
    throws([] { measure(Pump{}, 650e-6, -650e-6); }, "a negative sink current fails");
    auto table = trace(Pump{});
    table.names[4] = "vctrl_slow";
    throws([&] { pumpmeas::measure(table, 0.6, 650e-6, 650e-6); }, "a missing column fails");
    const std::string header = "time clock fb_late fb_early vctrl_late current_late vctrl_early current_early\n";
    throws([] { pumpmeas::read_table("tests/cases/no_such_file.txt"); }, "a missing file fails");
    throws([&] { parsed(header + "0 0 0 0 0.6 0 0.6 0\n1e-9 0 0 0 0.6x 0 0.6 0\n"); }, "a garbled number fails");
    throws([&] { parsed(header + "0 0 0 0 0.6 0 0.6 0\n1e-9 0 0 0 0.6 0 0.6\n"); }, "a short row fails");
    throws([&] { parsed(header + "0 0 0 0 0.6 0 0.6 0\n0 0 0 0 0.6 0 0.6 0\n"); }, "a time that does not rise fails");
    table = parsed(header + "0 0 0 0 0.6 0 0.6 0\n1e-9 0 0 0 0.6 0 0.6 0\n");
    throws([&] { pumpmeas::measure(table, 0.6, 650e-6, 650e-6); }, "a clock without edges fails");

    // DC currents
    auto dc = values("* DC current\nsink_ua_v035 = 644.642\n\nsource_ua_v035 = 644.751\n");
    near(dc.at("sink_ua_v035"), 644.642, 1e-9, "a value is read");
    check(dc.size() == 2, "comments and blank lines are skipped");
    throws([] { values("sink_ua_v035 = \n"); }, "a name without a value fails");
    throws([] { values("sink_ua_v035 = 6x\n"); }, "a garbled value fails");
    throws([] { values("sink_ua_v035 : 6\n"); }, "a line without '=' fails");
    throws([] { values("sink_ua_v035 = 6\nsink_ua_v035 = 7\n"); }, "a name given twice fails");
    throws([] { pumpmeas::read_values("tests/cases/no_such_file.txt"); }, "a missing file of values fails");

    // worst point, both orders
    std::map<std::string, pumpmeas::Point> found = {{"035", point_of(91)}, {"060", point_of(95)}, {"085", point_of(93)}};
    check(pumpmeas::worst(found) == "035", "the worst point when it is the first");
    found = {{"035", point_of(95)}, {"060", point_of(93)}, {"085", point_of(91)}};
    check(pumpmeas::worst(found) == "085", "the worst point when it is the last");

    std::printf("pumpmeas: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
