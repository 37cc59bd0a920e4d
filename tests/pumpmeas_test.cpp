// Known-answer tests of the pump's charge per pulse
#include "../tools/pumpmeas.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<pumpmeas::Failure>(body, name);
}

// Three sink pulses of 330 uA and 150 ps at 6.4, 10.4 and 14.4 ns into 0.6 pF, with 22 pF behind
// 8.5 kohm, from 0.6 V. The real pump delivers `charge_share` of the current and its vctrl moves
// `area_share` of the ideal move.
static pumpmeas::Table trace(double charge_share, double area_share, double stop_s = 40e-9)
{
    pumpmeas::Table table;
    table.source = "trace";
    table.names = {"time", "vctrl", "current", "vctrl_ideal", "current_ideal"};
    table.columns.resize(5);
    const double step = 1e-12, c2 = 0.6e-12, c1 = 22e-12, r = 8.5e3;
    double node = 0.6, mid = 0.6;
    for (long k = 0; k * step <= stop_s + step / 2; ++k) {
        double time = k * step, pulse = 0;
        for (long edge : {6400, 10400, 14400})
            if (k >= edge && k < edge + 150)
                pulse = -330e-6;
        table.columns[0].push_back(time);
        table.columns[1].push_back(0.6 + area_share * (node - 0.6));
        table.columns[2].push_back(charge_share * pulse);
        table.columns[3].push_back(node);
        table.columns[4].push_back(pulse);
        double through = (node - mid) / r;
        node += step * (pulse - through) / c2;
        mid += step * through / c1;
    }
    return table;
}

static pumpmeas::Table parsed(const std::string &text)
{
    std::istringstream in(text);
    return pumpmeas::read_table(in, "text");
}

static pumpmeas::Point point_of(double pct)
{
    pumpmeas::Point point{};
    point.pct = pct;
    return point;
}

int main()
{
    // ideal against itself
    auto same = pumpmeas::measure(trace(1, 1));
    near(same.pct, 100, 1e-9, "an ideal pulse against itself gives 100%");
    near(same.charge_ideal_c, -3 * 330e-6 * 150e-12, 0.2e-15, "the ideal charge is three 330 uA, 150 ps sink pulses");
    check(same.area_ideal_vs < 0, "a sink pulse gives vctrl a negative area");
    near(same.start_s, 5.9e-9, 2e-12, "the window opens 0.5 ns ahead of the first pulse");

    // a real pulse at 0.8 of the ideal
    auto scaled = pumpmeas::measure(trace(0.8, 0.8));
    near(scaled.pct, 80, 1e-6, "a trace at 0.8 of the ideal gives 80%");
    near(scaled.charge_c, 0.8 * same.charge_ideal_c, 0.1e-15, "its charge is 0.8 of the ideal");

    // the smaller of charge and area, both orders
    near(pumpmeas::measure(trace(0.9, 0.85)).pct, 85, 1e-6, "the area's share when it is the smaller");
    near(pumpmeas::measure(trace(0.85, 0.9)).pct, 85, 1e-6, "the charge's share when it is the smaller");

    // a pump that sources instead of sinking
    check(pumpmeas::measure(trace(-1, -1)).pct < 0, "a pulse of the wrong sign gives a negative share");

    // worst point, both orders
    std::map<std::string, pumpmeas::Point> found = {{"035", point_of(91)}, {"060", point_of(95)}, {"085", point_of(93)}};
    check(pumpmeas::worst(found) == "035", "the worst point when it is the first");
    found = {{"035", point_of(95)}, {"060", point_of(93)}, {"085", point_of(91)}};
    check(pumpmeas::worst(found) == "085", "the worst point when it is the last");

    // bad input
    const std::string header = "time vctrl current vctrl_ideal current_ideal\n";
    throws([] { pumpmeas::read_table("tests/cases/no_such_file.txt"); }, "a missing file fails");
    throws([&] { pumpmeas::measure(parsed("time vctrl current vctrl_ideal\n0 0.6 0 0.6\n1e-9 0.6 0 0.6\n")); },
           "a missing column fails");
    throws([&] { parsed(header + "0 0.6 0 0.6 0\n1e-9 0.6 0 0.6x 0\n"); }, "a garbled number fails");
    throws([&] { parsed(header + "0 0.6 0 0.6 0\n1e-9 0.6 0 0.6\n"); }, "a short row fails");
    throws([&] { parsed(header + "0 0.6 0 0.6 0\n0 0.6 0 0.6 0\n"); }, "a time that does not rise fails");
    throws([] { pumpmeas::measure(trace(1, 1, 30e-9)); }, "a trace shorter than the window fails");
    throws([] { pumpmeas::measure(trace(1, 1, 5e-9)); }, "a trace that ends before the pulse fails");

    std::printf("pumpmeas: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
