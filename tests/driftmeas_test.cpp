// Known-answer tests of the drift measurement
#include "../tools/driftmeas.hpp"
#include "check.hpp"

#include <cstdio>
#include <functional>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<driftmeas::Failure>(body, name);
}

// Mid-tap frequencies fall 40 MHz a code from 8.488 GHz, so 8.0 GHz keeps code 12 (8.008)
// and 7.75 GHz keeps code 18 (7.768). The kept codes' sweeps at the other temperature are
// straight lines of -0.4 GHz/V through the kept frequency plus a drift at 0.6 V.
struct Bench {
    std::map<int, double> mid;
    double drift_cold_hot = 0.02, drift_hot_cold = -0.01;
    double slope = -0.4;
    std::vector<int> measured = {0, 11, 12, 13, 17, 18, 19, 31};
    std::map<int, int> kept = {{8000, 12}, {7750, 18}};

    Bench()
    {
        for (int code = 0; code < 32; ++code)
            mid[code] = 8.488 - 0.04 * code;
    }

    double sweep(int code, double drift, double volts) const
    {
        return mid.at(code) + drift + slope * (volts - 0.6);
    }

    // where the straight sweep reaches a frequency
    double vctrl(int code, double drift, double ghz) const
    {
        return 0.6 + (ghz - mid.at(code) - drift) / slope;
    }

    std::string text() const
    {
        std::ostringstream out;
        out.precision(12);
        out << "Note: a line that is no figure\n";
        for (std::string temperature : {"m40", "125"}) {
            for (int code : measured)
                out << "f_mid_c" << code << "_at_" << temperature << "_ghz = " << mid.at(code) << "\n";
            // sweeps at this temperature belong to codes kept at the other one
            double drift = temperature == "125" ? drift_cold_hot : drift_hot_cold;
            for (auto [tag, code] : kept)
                for (int millivolts : driftmeas::sweep_mv)
                    out << "f_c" << code << "_at_" << temperature << "_v" << millivolts << "_ghz = "
                        << sweep(code, drift, millivolts / 1000.0) << "\n";
            for (auto [tag, code] : kept)
                out << "code_" << tag << "_at_" << temperature << " = " << code << "\n";
        }
        out << "target_ghz = 8\ntarget_ghz = 7.75\nvmid_v = 0.6\n";
        return out.str();
    }
};

static driftmeas::Result from_log(const std::string &text, int counts = 2)
{
    std::istringstream in(text);
    return driftmeas::measure(driftmeas::read_log(in, "log"), counts);
}

static const driftmeas::Case &case_of(const driftmeas::Result &result, int tag, const std::string &path)
{
    for (const auto &item : result.cases)
        if (item.tag == tag && item.path == path)
            return item;
    throw driftmeas::Failure("no case " + std::to_string(tag) + " " + path);
}

static std::string without(std::string text, const std::string &start)
{
    size_t place = text.find(start);
    if (place == std::string::npos)
        throw std::logic_error("no line " + start);
    return text.erase(place, text.find('\n', place) + 1 - place);
}

static std::string replaced(std::string text, const std::string &from, const std::string &to)
{
    size_t place = text.find(from);
    if (place == std::string::npos)
        throw std::logic_error("no text " + from);
    return text.replace(place, from.size(), to);
}

int main()
{
    // Straight sweeps: kept codes, offsets and solutions
    {
        Bench bench;
        auto result = from_log(bench.text());
        check(result.cases.size() == 4, "two targets at two calibration temperatures");
        const auto &cold = case_of(result, 8000, "cold_hot");
        check(cold.code == 12, "8.0 GHz keeps code 12");
        check(case_of(result, 7750, "hot_cold").code == 18, "7.75 GHz keeps code 18");

        // half of 40 MHz plus two counts of 8000/1024 MHz
        near(cold.above_mhz, 20 + 2 * 8000 / 1024.0, 1e-9, "offset above is half a step plus two counts");
        near(case_of(result, 7750, "cold_hot").below_mhz, 20 + 2 * 7750 / 1024.0, 1e-9, "a count scales with the target");

        near(cold.vctrl_target_v, bench.vctrl(12, 0.02, 8.0), 1e-9, "vctrl for the target, cold to hot");
        near(cold.vctrl_target_v, 0.67, 1e-9, "the frequency rose 20 MHz, so vctrl rises 50 mV above 0.62");
        near(cold.vctrl_above_v, bench.vctrl(12, 0.02, 8.008 + cold.above_mhz / 1000), 1e-9, "vctrl for a target above the kept code");
        near(cold.vctrl_below_v, bench.vctrl(12, 0.02, 8.008 - cold.below_mhz / 1000), 1e-9, "vctrl for a target below the kept code");
        near(cold.shift_mv, 50, 1e-6, "temperature alone moves vctrl by 50 mV");
        near(case_of(result, 8000, "hot_cold").shift_mv, -25, 1e-6, "and back by -25 mV");

        // worst: 8.0 GHz cold to hot, below, at 0.6 + (0.035625 + 0.02)/0.4
        double worst = 1000 * (0.85 - (0.6 + (0.02 + 2 * 8 / 1024.0 + 0.02) / 0.4));
        near(result.margin_mv, worst, 1e-6, "judged margin is the worst case");
        near(result.margin_target_mv, 1000 * (0.85 - 0.695), 1e-6, "target margin, 7.75 GHz cold to hot at 0.695 V");
    }

    // The count error and the half step each count once
    {
        Bench bench;
        near(case_of(from_log(bench.text(), 1), 8000, "cold_hot").above_mhz, 20 + 8000 / 1024.0, 1e-9, "one count");
        near(case_of(from_log(bench.text(), 0), 8000, "cold_hot").above_mhz, 20, 1e-9, "no count, half the step");
    }

    // Unequal steps on the two sides of the kept code go to their own side
    {
        Bench bench;
        bench.mid[11] = 8.008 + 0.05;
        bench.mid[13] = 8.008 - 0.03;
        const auto &cold = case_of(from_log(bench.text(), 0), 8000, "cold_hot");
        near(cold.above_mhz, 25, 1e-9, "above takes half the step to the faster code");
        near(cold.below_mhz, 15, 1e-9, "below takes half the step to the slower code");
    }

    // The worst case wins in both orders
    {
        Bench hot_worse, cold_worse;
        hot_worse.drift_cold_hot = 0.0;
        hot_worse.drift_hot_cold = -0.07;
        cold_worse.drift_cold_hot = 0.07;
        cold_worse.drift_hot_cold = 0.0;
        double shifted = 1000 * (0.6 - (0.07 + 0.02 + 2 * 8 / 1024.0) / 0.4 - 0.35);
        auto first = from_log(hot_worse.text());
        auto second = from_log(cold_worse.text());
        near(first.margin_mv, shifted, 1e-6, "hot to cold worse, judged");
        near(second.margin_mv, 1000 * (0.85 - (0.6 + (0.07 + 0.02 + 2 * 8 / 1024.0) / 0.4)), 1e-6, "cold to hot worse, judged");
        check(case_of(first, 8000, "hot_cold").margin_mv == first.margin_mv, "hot to cold named worst");
        check(case_of(second, 8000, "cold_hot").margin_mv == second.margin_mv, "cold to hot named worst");
    }

    // Beyond the sweep the end segments extend, and the margin goes negative
    {
        Bench bench;
        bench.drift_cold_hot = 0.2;
        auto result = from_log(bench.text());
        near(case_of(result, 8000, "cold_hot").vctrl_target_v, 0.6 + 0.208 / 0.4, 1e-9, "vctrl past 0.95 V by extension");
        check(result.margin_mv < -300, "a drift of 200 MHz leaves the range");
    }

    // Bent sweep: segment choice and both extensions
    {
        std::map<int, double> sweep;
        const double ghz[] = {8.10, 8.08, 8.05, 8.01, 7.96, 7.92, 7.90, 7.89};
        for (size_t point = 0; point < 8; ++point)
            sweep[driftmeas::sweep_mv[point]] = ghz[point];
        near(driftmeas::solve_vctrl(sweep, 8.03), 0.50, 1e-9, "inside the third segment");
        near(driftmeas::solve_vctrl(sweep, 7.93), 0.725, 1e-9, "inside the sixth segment");
        near(driftmeas::solve_vctrl(sweep, 8.20), -0.25, 1e-9, "above the sweep, first segment extended");
        near(driftmeas::solve_vctrl(sweep, 7.80), 1.85, 1e-9, "below the sweep, last segment extended");
    }

    // Inputs that must fail
    Bench bench;
    const std::string good = bench.text();
    throws([] { driftmeas::read_log("tests/cases/no_such_file.txt"); }, "missing file fails");
    throws([&] { from_log(without(without(good, "target_ghz = 8\n"), "target_ghz")); }, "no target fails");
    throws([&] { from_log(without(good, "vmid_v")); }, "no vmid fails");
    throws([&] { from_log(replaced(good, "f_mid_c13_at_m40_ghz = 7.968", "f_mid_c13_at_m40_ghz = 7.9x8")); }, "a garbled frequency fails");
    throws([&] { from_log(replaced(good, "f_mid_c13_at_m40_ghz = 7.968", "f_mid_c13_at_m40_ghz = -1")); }, "a failed run's -1 fails");
    throws([&] { from_log(without(good, "f_c12_at_125_v650_ghz")); }, "a sweep without a point fails");
    throws([&] { from_log(without(good, "f_mid_c13_at_125_ghz")); }, "an unmeasured neighbour fails");
    throws([&] { from_log(replaced(good, "code_8000_at_m40 = 12", "code_8000_at_m40 = 13")); }, "a deck code other than the nearest fails");
    throws([&] { from_log(without(good, "code_7750_at_125")); }, "a missing deck code fails");
    throws([&] { from_log(replaced(good, "f_c18_at_m40_v850_ghz = ", "f_c18_at_m40_v850_ghz = 9")); }, "a sweep that rises fails");
    throws([&] { from_log(good + "f_mid_c12_at_m40_ghz = 8.008\n"); }, "a frequency given twice fails");
    throws([&] { from_log(good + "f_mid_c32_at_m40_ghz = 7.2\n"); }, "a code beyond 31 fails");
    throws([&] { from_log(good + "f_c12_at_125_v600_ghz = 8.0\n"); }, "a point off the sweep fails");

    std::printf("driftmeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
