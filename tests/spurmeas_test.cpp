// Known-answer tests of the spur arithmetic
#include "../tools/spurmeas.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<spurmeas::Failure>(body, name);
}

const double fref = 250e6, period = 1 / fref;

// vctrl with a ripple of `amplitude` at fref, a second harmonic of half that, and a drift of
// `drift` a period, on an uneven time grid from 0 to `periods` periods
static spurmeas::Table ripple_trace(double amplitude, double drift, int periods, double phase = 0.7)
{
    spurmeas::Table table;
    table.source = "trace";
    table.names = {"time", "vctrl", "gate", "ref", "fb"};
    table.columns.resize(5);
    double time = 0;
    for (long k = 0; time <= periods * period; ++k) {
        double angle = 2 * M_PI * time / period;
        double value = 0.6 + drift * time / period + amplitude * std::sin(angle + phase) +
                       0.5 * amplitude * std::sin(2 * angle + 0.3);
        table.columns[0].push_back(time);
        table.columns[1].push_back(value);
        table.columns[2].push_back(0.6 + 0.1 * amplitude * std::sin(angle));
        table.columns[3].push_back(0);
        table.columns[4].push_back(0);
        time += (k % 3 == 0 ? 3e-12 : 7e-12);
    }
    return table;
}

// ref rising at 1 ns and every period after, fb `lag` later, both 50 ps edges to 1.2 V
static spurmeas::Table clock_trace(double lag, int periods)
{
    spurmeas::Table table = ripple_trace(1e-3, 0, periods);
    auto edge = [](double time, double start) {
        double since = std::fmod(time - start + 10 * period, period);
        if (since < 50e-12)
            return 1.2 * since / 50e-12;
        if (since < period / 2)
            return 1.2;
        if (since < period / 2 + 50e-12)
            return 1.2 * (1 - (since - period / 2) / 50e-12);
        return 0.0;
    };
    for (size_t k = 0; k < table.columns[0].size(); ++k) {
        table.columns[3][k] = edge(table.columns[0][k], 1e-9);
        table.columns[4][k] = edge(table.columns[0][k], 1e-9 + lag);
    }
    return table;
}

static spurmeas::Table tank_trace(double hz)
{
    spurmeas::Table table;
    table.source = "tank";
    table.names = {"time", "tank"};
    table.columns.resize(2);
    for (long k = 0; k <= 4000; ++k) {
        double time = k * 1e-12;
        table.columns[0].push_back(time);
        table.columns[1].push_back(0.4 * std::sin(2 * M_PI * hz * time + 0.2));
    }
    return table;
}

int main()
{
    // ripple and spur
    auto sine = spurmeas::ripple(spurmeas::window(ripple_trace(1e-3, 0, 10), "vctrl", fref, 8));
    near(sine.amplitude, 1e-3, 2e-6, "a 1 mV ripple reads 1 mV peak, its harmonic left out");
    near(sine.drift_per_period, 0, 1e-9, "a periodic ripple has no drift");
    near(spurmeas::spur_dbc(-400e6, 1e-3, fref), 20 * std::log10(0.8e-3), 1e-9, "1 mV on 400 MHz/V at 250 MHz is -61.94 dBc");
    near(spurmeas::spur_dbc(-400e6, 1e-3, fref), -61.938, 1e-3, "the narrowband FM sideband is K A / (2 fref)");
    near(spurmeas::spur_dbc(400e6, 2e-3, fref) - spurmeas::spur_dbc(400e6, 1e-3, fref), 6.0206, 1e-3,
         "twice the ripple is 6 dB more");
    near(spurmeas::spur_dbc(400e6, 1e-3, 2 * fref) - spurmeas::spur_dbc(400e6, 1e-3, fref), -6.0206, 1e-3,
         "twice the reference is 6 dB less");
    throws([] { spurmeas::spur_dbc(400e6, 0, fref); }, "no ripple gives no spur");

    auto drifting = spurmeas::ripple(spurmeas::window(ripple_trace(1e-3, 50e-6, 12), "vctrl", fref, 8));
    near(drifting.amplitude, 1e-3, 2e-6, "a ripple on a drift of 50 uV a period still reads 1 mV");
    near(drifting.drift_per_period, 50e-6, 0.1e-6, "the drift reads 50 uV a period");
    auto falling = spurmeas::ripple(spurmeas::window(ripple_trace(0.5e-3, -2e-3, 12), "vctrl", fref, 4));
    near(falling.amplitude, 0.5e-3, 2e-6, "a 0.5 mV ripple on a fall of 2 mV a period reads 0.5 mV");
    near(falling.drift_per_period, -2e-3, 1e-6, "the fall reads -2 mV a period");

    auto window = spurmeas::window(ripple_trace(1e-3, 0, 10), "vctrl", fref, 8);
    near(window.time.back() + 0.5 * period / 1024, ripple_trace(1e-3, 0, 10).columns[0].back(), 1e-15,
         "the window ends at the trace's end");
    throws([] { spurmeas::window(ripple_trace(1e-3, 0, 6), "vctrl", fref, 8); }, "a trace shorter than the window fails");
    throws([] { spurmeas::window(ripple_trace(1e-3, 0, 6), "vtune", fref, 4); }, "a missing column fails");

    // oscillator gain and lock point
    near(spurmeas::frequency(tank_trace(8.0e9), "tank", 1e-9), 8.0e9, 1e5, "an 8 GHz sine reads 8 GHz");
    near(spurmeas::frequency(tank_trace(7.75e9), "tank", 1e-9), 7.75e9, 1e5, "a 7.75 GHz sine reads 7.75 GHz");
    throws([] { spurmeas::frequency(tank_trace(8e9), "tank", 3.8e-9); }, "too few cycles fail");

    std::vector<std::pair<double, double>> tuning = {{0.5, 8.05e9}, {0.6, 8.01e9}, {0.7, 7.97e9}};
    auto rising = spurmeas::lock_point(tuning, 8.0e9);
    near(rising.vctrl_v, 0.625, 1e-9, "8.0 GHz between 0.6 and 0.7 V is at 0.625 V");
    near(rising.kvco_hz_per_v, -400e6, 1, "Kvco from the pair either side is -400 MHz/V");
    near(rising.low_v, 0.6, 1e-12, "the pair starts at 0.6 V");
    std::vector<std::pair<double, double>> backwards = {{0.7, 7.97e9}, {0.5, 8.05e9}, {0.6, 8.01e9}};
    auto reordered = spurmeas::lock_point(backwards, 8.0e9);
    near(reordered.vctrl_v, 0.625, 1e-9, "the same lock point with the points in another order");
    near(reordered.kvco_hz_per_v, -400e6, 1, "the same gain in another order");
    std::vector<std::pair<double, double>> uneven = {{0.4, 8.2e9}, {0.5, 8.1e9}, {0.6, 8.05e9}};
    near(spurmeas::lock_point(uneven, 8.08e9).kvco_hz_per_v, -500e6, 1, "the steeper pair's gain where the target sits there");
    near(spurmeas::lock_point(uneven, 8.15e9).kvco_hz_per_v, -1000e6, 1, "and the other pair's where it sits there");
    throws([&] { spurmeas::lock_point(tuning, 7.9e9); }, "a target below every point fails");
    throws([&] { spurmeas::lock_point(tuning, 8.1e9); }, "a target above every point fails");

    // lock offset
    near(spurmeas::lock_offset({{-20, 300e-6}, {20, -500e-6}}), -5, 1e-9, "zero drift between -20 and 20 ps is at -5 ps");
    near(spurmeas::lock_offset({{20, -500e-6}, {-20, 300e-6}}), -5, 1e-9, "the same in the other order");
    near(spurmeas::lock_offset({{-20, -300e-6}, {20, 500e-6}}), -5, 1e-9, "the same for a drift of the other sign");
    near(spurmeas::lock_offset({{-20, 300e-6}, {0, 100e-6}, {20, -300e-6}}), 5, 1e-9, "three offsets use the pair either side");
    near(spurmeas::lock_offset({{20, -300e-6}, {-20, 300e-6}, {0, 100e-6}}), 5, 1e-9, "three offsets in another order");
    near(spurmeas::lock_offset({{10, 100e-6}, {20, 50e-6}}), 30, 1e-9, "no crossing extends the line to 30 ps");
    near(spurmeas::lock_offset({{20, 50e-6}, {10, 100e-6}, {-20, 400e-6}}), 30, 1e-9,
         "no crossing extends the two smallest drifts");
    throws([] { spurmeas::lock_offset({{10, 100e-6}, {20, 100e-6}}); }, "a flat drift fails");
    throws([] { spurmeas::lock_offset({{10, 100e-6}}); }, "one offset fails");

    // skew at the detector inputs, fb late positive
    near(spurmeas::skew(clock_trace(7e-12, 10), "ref", "fb", 0.6, 5e-9), 7e-12, 0.05e-12, "fb 7 ps late reads +7 ps");
    near(spurmeas::skew(clock_trace(-5e-12, 10), "ref", "fb", 0.6, 5e-9), -5e-12, 0.05e-12, "fb 5 ps early reads -5 ps");
    near(spurmeas::skew(clock_trace(-5e-12, 10), "fb", "ref", 0.6, 5e-9), 5e-12, 0.05e-12, "ref and fb swapped read +5 ps");
    // the trace ends 0.2 ns before a ref rise, so fb 0.38 ns early rises once more without its ref
    auto early = clock_trace(-380e-12, 10);
    for (auto &column : early.columns)
        column.resize(std::upper_bound(early.columns[0].begin(), early.columns[0].end(), 36.8e-9) - early.columns[0].begin());
    near(spurmeas::skew(early, "ref", "fb", 0.6, 5e-9), -380e-12, 0.05e-12, "fb 380 ps early reads -380 ps with a lone fb rise at the end");
    auto late = clock_trace(380e-12, 10);
    near(spurmeas::skew(late, "ref", "fb", 0.6, 0.5e-9), 380e-12, 0.05e-12, "fb 380 ps late reads +380 ps");

    // garbled tables
    std::istringstream garbled("time vctrl\n0 0.6\n1e-12 0.6x\n");
    throws([&] { spurmeas::read_table(garbled, "garbled"); }, "a garbled number fails");
    std::istringstream headless("0 0.6\n1e-12 0.6\n");
    throws([&] { spurmeas::read_table(headless, "headless"); }, "a table without names fails");

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
