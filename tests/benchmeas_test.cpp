// Known-answer tests of the detector and pump figures
#include "../tools/benchmeas.hpp"
#include "check.hpp"

#include <cstdio>
#include <functional>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<benchmeas::Failure>(body, name);
}

static benchmeas::Log log_of(const std::string &text)
{
    std::istringstream in(text);
    return benchmeas::read_log(in, "log");
}

static std::string replaced(std::string text, const std::string &from, const std::string &to)
{
    size_t place = text.find(from);
    if (place == std::string::npos)
        throw std::logic_error("no text " + from);
    return text.replace(place, from.size(), to);
}

// Pump currents of 230 uA both ways, with extra current on one side at one point
static std::string pump_log(int odd_millivolts, double extra_up, double extra_down)
{
    std::ostringstream out;
    out.precision(10);
    out << "supply_idle_ua = 40.2\n";
    for (int millivolts = 350; millivolts <= 850; millivolts += 50) {
        bool odd = millivolts == odd_millivolts;
        std::string tag = benchmeas::pump_tag(millivolts);
        out << "icp_up_ua_v" << tag << " = " << 230 + 0.01 * millivolts / 50 + (odd ? extra_up : 0) << "\n"
            << "icp_dn_ua_v" << tag << " = " << 230 + 0.01 * millivolts / 50 + (odd ? extra_down : 0) << "\n"
            << "mismatch_pct_v" << tag << " = 0\n";
    }
    return out.str();
}

// One cycle of the detector with its edges in ns, as the deck prints them in seconds
struct Edges {
    double up_rise, up_fall, dn_rise, dn_fall, upb_fall, upb_rise, dnb_fall, dnb_rise;

    std::string text(const std::string &name) const
    {
        std::ostringstream out;
        out.precision(12);
        const std::pair<const char *, double> values[] = {
            {"up_rise", up_rise}, {"up_fall", up_fall}, {"dn_rise", dn_rise}, {"dn_fall", dn_fall},
            {"upb_fall", upb_fall}, {"upb_rise", upb_rise}, {"dnb_fall", dnb_fall}, {"dnb_rise", dnb_rise}};
        for (auto [edge, ns] : values)
            out << edge << "_s_" << name << " = " << ns * 1e-9 << "\n";
        return out.str();
    }
};

// Codes whose mid frequency falls 50 MHz a code from 8.512 GHz, each on the parabola
// f = mid + slope (v - 0.6) + curve (v - 0.6)^2, so 8.0 GHz keeps code 10 and 7.75 GHz code 15
struct Tuning {
    std::map<int, double> mid;
    double slope = -0.3, curve = 0.2;
    std::vector<int> measured = {0, 1, 2, 4, 8, 9, 10, 11, 14, 15, 16, 30, 31};
    std::vector<double> targets = {8.0, 7.75};

    Tuning()
    {
        for (int code = 0; code < 32; ++code)
            mid[code] = 8.512 - 0.05 * code;
    }

    std::string text() const
    {
        std::ostringstream out;
        out.precision(12);
        for (int code : measured)
            for (auto [tag, volts] : {std::pair{"035", 0.35}, {"060", 0.6}, {"085", 0.85}})
                out << "f_c" << code << "_v" << tag << "_ghz = "
                    << mid.at(code) + slope * (volts - 0.6) + curve * (volts - 0.6) * (volts - 0.6) << "\n";
        for (double target : targets)
            out << "target_ghz = " << target << "\n";
        return out.str();
    }

    // the root nearest 0.6 V by the textbook formula
    double vctrl(int code, double target) const
    {
        double c = mid.at(code) - target;
        return 0.6 + (-slope - std::sqrt(slope * slope - 4 * curve * c)) / (2 * curve);
    }
};

int main()
{
    // Pump: 1% mismatch at one point, on either side and at either end
    {
        auto result = benchmeas::pump(log_of(pump_log(600, 2.3, 0)));
        // 2.3 uA over a mean of 231.27 uA
        near(result.mismatch_max_pct, 200 * 2.3 / (2 * 230.12 + 2.3), 1e-9, "up above dn by 1%");
        near(result.worst_v, 0.6, 1e-12, "worst point named");
        near(benchmeas::pump(log_of(pump_log(600, 0, 2.3))).mismatch_max_pct, 200 * 2.3 / (2 * 230.12 + 2.3), 1e-9,
             "dn above up counts the same");
        near(benchmeas::pump(log_of(pump_log(350, -4.6, 0))).worst_v, 0.35, 1e-12, "worst at the low end");
        near(benchmeas::pump(log_of(pump_log(850, 0, 4.6))).worst_v, 0.85, 1e-12, "worst at the high end");
        near(result.icp_max_ua, 230.12 + 2.3, 1e-9, "largest current");
        near(result.icp_min_ua, 230.07, 1e-9, "smallest current");
    }

    // The larger of two unequal mismatches, in both orders
    {
        auto text = pump_log(450, 1.0, 0);
        auto first = replaced(text, "icp_dn_ua_v075 = 230.15", "icp_dn_ua_v075 = 233.15");
        auto second = replaced(pump_log(750, 1.0, 0), "icp_dn_ua_v045 = 230.09", "icp_dn_ua_v045 = 233.09");
        near(benchmeas::pump(log_of(first)).worst_v, 0.75, 1e-12, "larger mismatch later wins");
        near(benchmeas::pump(log_of(second)).worst_v, 0.45, 1e-12, "larger mismatch earlier wins");
    }

    // Detector: fb lagging, up rises first; fb leading, dn rises first
    {
        Edges lag{21.00, 21.50, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        Edges lead{21.10, 21.53, 21.00, 21.50, 21.12, 21.56, 20.99, 21.49};
        auto log = log_of(lag.text("lag") + lead.text("lead"));
        auto late = benchmeas::detector(log, "lag");
        auto early = benchmeas::detector(log, "lead");
        near(late.reset_ns, 0.40, 1e-9, "reset pulse from the later rise to the earlier fall, fb lagging");
        near(early.reset_ns, 0.40, 1e-9, "reset pulse from the later rise to the earlier fall, fb leading");
        near(late.up_width_ns, 0.50, 1e-9, "up width, fb lagging");
        near(late.dn_width_ns, 0.42, 1e-9, "dn width, fb lagging");
        near(early.dn_width_ns, 0.50, 1e-9, "dn width, fb leading");
        near(late.skew_up_on_ps, 10, 1e-6, "complement late by 10 ps");
        near(late.skew_dn_off_ps, 20, 1e-6, "complement off late by 20 ps");
        near(early.skew_dn_on_ps, -10, 1e-6, "complement early keeps its sign");
    }

    // Tuning: lock codes, the lock point on the parabola, slopes, step and span
    {
        Tuning bench;
        auto result = benchmeas::tuning(log_of(bench.text()));
        check(result.size() == 2, "two targets");
        check(result[0].tag == 8000 && result[0].code == 10, "8.0 GHz keeps code 10");
        check(result[1].tag == 7750 && result[1].code == 15, "7.75 GHz keeps code 15");
        near(result[0].vctrl_v, bench.vctrl(10, 8.0), 1e-9, "lock point of 8.0 GHz");
        near(result[0].vctrl_v, 0.641127, 1e-6, "lock point 41 mV above mid");
        near(result[0].kvco_mhz_per_v, -300, 1e-6, "Kvco over the whole range");
        near(result[0].kvco_low_mhz_per_v, -350, 1e-6, "Kvco of the lower half");
        near(result[0].kvco_high_mhz_per_v, -250, 1e-6, "Kvco of the upper half");
        near(result[0].bank_step_mhz, 50, 1e-6, "bank step");
        near(result[0].span_lsb, 3.0, 1e-9, "span of 150 MHz over 50 MHz steps");
    }
    {
        Tuning bench;
        bench.mid[9] += 0.02;
        near(benchmeas::tuning(log_of(bench.text()))[0].bank_step_mhz, 60, 1e-6, "step over both neighbours");
    }
    {
        // 4 MHz on one side of the target against 10 MHz on the other
        Tuning above, below;
        above.mid[10] = 8.004;
        above.mid[11] = 7.990;
        below.mid[10] = 8.010;
        below.mid[11] = 7.996;
        below.measured.push_back(12);
        check(benchmeas::tuning(log_of(above.text()))[0].code == 10, "nearer code above the target wins");
        check(benchmeas::tuning(log_of(below.text()))[0].code == 11, "nearer code below the target wins");
    }
    {
        Tuning bench;
        bench.targets = {8.6};
        auto result = benchmeas::tuning(log_of(bench.text()));
        check(result[0].code == 0, "code 0 at the top");
        near(result[0].bank_step_mhz, 50, 1e-6, "one-sided step at code 0");
    }

    // Pump enable: the move keeps its sign, and the judged size is the same either way
    {
        near(benchmeas::enable_step_mv(log_of("enable_vctrl_before_v = 0.6\nenable_vctrl_after_v = 0.4812\n")), -118.8, 1e-9,
             "a fall of 118.8 mV");
        near(benchmeas::enable_step_mv(log_of("enable_vctrl_before_v = 0.5990\nenable_vctrl_after_v = 0.6011\n")), 2.1, 1e-9,
             "a rise of 2.1 mV");
    }

    // Inputs that must fail
    throws([] { benchmeas::read_log("tests/cases/no_such_file.txt"); }, "missing file fails");
    throws([] { benchmeas::pump(log_of(replaced(pump_log(0, 0, 0), "icp_up_ua_v085", "icp_up_ua_v090"))); }, "a pump point missing fails");
    throws([] { benchmeas::pump(log_of(replaced(pump_log(0, 0, 0), "icp_dn_ua_v055 = 230.11", "icp_dn_ua_v055 = 2x0.11"))); },
           "a garbled current fails");
    throws([] { benchmeas::pump(log_of(pump_log(0, 0, 0) + "icp_up_ua_v060 = 231\n")); }, "a current printed twice fails");
    throws([] { benchmeas::pump(log_of(pump_log(600, -230.12, 0))); }, "a dead up switch fails");
    throws([] { benchmeas::enable_step_mv(log_of("enable_vctrl_before_v = 0.6\n")); }, "a missing enable point fails");
    throws([] { benchmeas::enable_step_mv(log_of("enable_vctrl_before_v = 0.6\nenable_vctrl_after_v = -1\n")); },
           "a failed enable measure, printed as -1, fails");
    throws([] {
        Edges lag{21.00, 21.50, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        benchmeas::detector(log_of(lag.text("lag")), "lead");
    }, "a missing case fails");
    throws([] {
        Edges lag{-1e9, 21.50, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        benchmeas::detector(log_of(lag.text("lag")), "lag");
    }, "a failed crossing, printed as -1, fails");
    throws([] {
        Edges lag{21.00, 20.90, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        benchmeas::detector(log_of(lag.text("lag")), "lag");
    }, "up falling before it rises fails");

    throws([] {
        Tuning bench;
        benchmeas::tuning(log_of(replaced(bench.text(), "f_c10_v085", "f_c10_v090")));
    }, "a lock code without its 0.85 V point fails");
    throws([] {
        Tuning bench;
        bench.measured = {0, 1, 2, 4, 8, 10, 11, 14, 15, 16};
        benchmeas::tuning(log_of(bench.text()));
    }, "a lock code without a measured neighbour fails");
    throws([] {
        Tuning bench;
        bench.targets.clear();
        benchmeas::tuning(log_of(bench.text()));
    }, "no target fails");
    throws([] {
        Tuning bench;
        benchmeas::tuning(log_of(bench.text() + "f_c32_v060_ghz = 6.9\n"));
    }, "a code beyond 31 fails");
    throws([] {
        Tuning bench;
        benchmeas::tuning(log_of(replaced(bench.text(), "f_c31_v060_ghz = ", "f_c31_v060_ghz = -1\nx = ")));
    }, "a failed run's -1 fails");
    throws([] {
        Tuning bench;
        bench.targets = {5.0};
        benchmeas::tuning(log_of(bench.text()));
    }, "a target the parabola never reaches fails");

    // Ripple: 3 uA peak at 250 MHz on 2 uA of DC, sampled every 5 ps from 0 to 40 ns
    {
        std::vector<double> time, current;
        for (int k = 0; k <= 8000; ++k) {
            time.push_back(k * 5e-12);
            current.push_back(2e-6 + 3e-6 * std::sin(2 * M_PI * 250e6 * k * 5e-12 + 0.7));
        }
        auto found = benchmeas::ripple(time, current, 250e6, 28e-9, 40e-9, "sine");
        near(found.fref_amplitude_a, 3e-6, 1e-9, "a 3 uA sine at fref reads 3 uA");
        near(found.charge_per_cycle_c, 2e-6 * 4e-9, 1e-18, "2 uA of DC gives 8 fC a cycle");
        std::vector<double> steady(current.size(), 2e-6);
        near(benchmeas::ripple(time, steady, 250e6, 28e-9, 40e-9, "dc").fref_amplitude_a, 0, 1e-12,
             "DC alone has no fref component");
        // at half the frequency the window holds the same whole periods of the wrong tone
        near(benchmeas::ripple(time, current, 125e6, 24e-9, 40e-9, "half").fref_amplitude_a, 0, 0.05e-6,
             "a sine at fref reads nothing at fref/2");
        throws([&] { benchmeas::ripple(time, current, 250e6, 28e-9, 39e-9, "part"); },
               "a window of part of a period fails");
        throws([&] { benchmeas::ripple(time, current, 242.1875e6, 28e-9, 40e-9, "wrong"); },
               "a window that is not whole periods of fref fails");
        throws([&] { benchmeas::ripple(time, current, 250e6, 32e-9, 44e-9, "long"); },
               "a window past the trace fails");
    }
    // Pump current after enable: 664 uA pulses of 200 ps at every reference edge (1 ns + k 4 ns),
    // en rising at 4 ns, the late copies scaled cycle by cycle after it
    {
        struct Enable {
            std::function<double(int)> sink = [](int) { return 1.0; }, source = [](int) { return 1.0; };
            double stop = 45e-9, sink_ref_sign = -1;

            benchmeas::Table table() const
            {
                benchmeas::Table result;
                result.source = "enable";
                result.names = {"time", "i_sink", "i_sink_ref", "i_source", "i_source_ref", "ib_sink", "ib_sink_ref"};
                result.columns.resize(result.names.size());
                for (int k = 0; k * 5e-12 <= stop + 1e-15; ++k) {
                    double t = k * 5e-12;
                    int edge = int(std::floor((t - 1e-9) / 4e-9 + 1e-9));
                    double since = t - 1e-9 - edge * 4e-9;
                    bool on = edge >= 0 && since >= 0 && since < 200e-12;
                    int cycle = edge;   // the edge at 5 ns is the first after en rises
                    double pulse = on ? 664e-6 : 0;
                    double late_sink = edge >= 1 ? sink(cycle) : 0, late_source = edge >= 1 ? source(cycle) : 0;
                    double ib = t < 4.1e-9 ? 0.452 : 0.452 - 0.114 * std::exp(-(t - 4.1e-9) / 75e-9);
                    double row[] = {t, -pulse * late_sink, sink_ref_sign * pulse, pulse * late_source, pulse, ib, 0.452};
                    for (size_t i = 0; i < result.columns.size(); ++i)
                        result.columns[i].push_back(row[i]);
                }
                return result;
            }
        };
        Enable bench;
        bench.sink = [](int cycle) { return cycle == 10 ? 0.95 : 0.5; };
        bench.source = [](int) { return 1.01; };
        auto found = benchmeas::enable_current(bench.table(), 250e6, 4e-9);
        near(found.sink_pct, 95, 0.01, "the sink's tenth cycle at 95% reads 95, not its ninth's 50");
        near(found.source_pct, 101, 0.01, "the source at 101% reads 101");
        near(found.worst_pct, 95, 1e-9, "the worst is the sink's, further from 100");
        near(found.ib_before_v, 0.452, 1e-6, "ib before enable");
        near(found.ib_least_v, 0.338, 1e-4, "ib's least after enable");
        near(found.ib_tenth_v, 0.452 - 0.114 * std::exp(-39.9 / 75), 1e-4, "ib at the tenth cycle's end");
        near(found.ib_settled_v, 0.452, 1e-9, "ib of the copy enabled from the start");

        bench.sink = [](int) { return 1.01; };
        bench.source = [](int cycle) { return cycle == 10 ? 0.95 : 0.5; };
        near(benchmeas::enable_current(bench.table(), 250e6, 4e-9).worst_pct, 95, 0.01, "the worst is the source's, in the other order");
        bench.sink = [](int) { return 1.03; };
        bench.source = [](int) { return 0.985; };
        near(benchmeas::enable_current(bench.table(), 250e6, 4e-9).worst_pct, 103, 0.01, "a worst above 100");
        bench.sink = [](int) { return 0.985; };
        bench.source = [](int) { return 1.03; };
        near(benchmeas::enable_current(bench.table(), 250e6, 4e-9).worst_pct, 103, 0.01, "a worst above 100, in the other order");

        throws([] {
            Enable bad;
            bad.sink_ref_sign = 1;
            benchmeas::enable_current(bad.table(), 250e6, 4e-9);
        }, "a reference copy that sources under a late fb fails");
        throws([] {
            Enable bad;
            bad.stop = 43e-9;
            benchmeas::enable_current(bad.table(), 250e6, 4e-9);
        }, "a trace that ends before the tenth cycle does fails");
        throws([] {
            Enable bad;
            auto table = bad.table();
            table.names[4] = "i_source_held";
            benchmeas::enable_current(table, 250e6, 4e-9);
        }, "a missing reference column fails");
        throws([] {
            Enable bad;
            auto table = bad.table();
            for (auto &volts : table.columns[5])
                volts = -1;
            benchmeas::enable_current(table, 250e6, 4e-9);
        }, "a bias node outside the supply fails");
        throws([] { benchmeas::enable_current(Enable().table(), 250e6, -1); }, "a failed enable time fails");
    }
    throws([] {
        std::istringstream in("time i_035\n0 1e-6\n5e-12 1e-6x\n");
        benchmeas::read_table(in, "garbled");
    }, "a garbled table fails");
    throws([] {
        std::istringstream in("time i_035\n0 1e-6\n5e-12 1e-6\n");
        benchmeas::read_table(in, "table").column("i_060");
    }, "a missing column fails");
    throws([] { benchmeas::read_table("tests/cases/no_such_file.txt"); }, "a missing table fails");

    std::printf("benchmeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
