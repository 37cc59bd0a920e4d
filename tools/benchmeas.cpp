// benchmeas: figures of the detector, pump and tuning benches from their logs
#include "benchmeas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: benchmeas pfd|cp|cp_lock|vco_tune RUN_LOG\n";
    std::exit(2);
}

int main(int argc, char **argv)
{
    if (argc != 3)
        usage();
    std::string bench = argv[1];
    if (bench != "pfd" && bench != "cp" && bench != "cp_lock" && bench != "vco_tune")
        usage();

    try {
        auto log = benchmeas::read_log(argv[2]);
        if (bench == "cp") {
            auto pump = benchmeas::pump(log);
            std::printf("mismatch_max_pct = %.6g\n", pump.mismatch_max_pct);
            std::printf("mismatch_worst_v = %.2f\n", pump.worst_v);
            std::printf("icp_min_ua = %.6g\n", pump.icp_min_ua);
            std::printf("icp_max_ua = %.6g\n", pump.icp_max_ua);
            return 0;
        }
        if (bench == "cp_lock") {
            double step = benchmeas::enable_step_mv(log);
            std::printf("enable_step_mv = %.4g\n", step);
            std::printf("enable_step_abs_mv = %.4g\n", std::fabs(step));

            double icp_mid = 0.5 * (log.number("icp_up_ua_v060") + log.number("icp_dn_ua_v060")) * 1e-6;
            if (!(icp_mid > 0))
                throw benchmeas::Failure(log.source + ": the static pump gives no current at 0.6 V");

            // pulsed pumps in lock, from the table beside the log
            std::string log_path = argv[2];
            size_t slash = log_path.find_last_of('/');
            std::string table_path = (slash == std::string::npos ? std::string() : log_path.substr(0, slash + 1)) + "cp_lock.txt";
            auto table = benchmeas::read_table(table_path);
            double fref_hz = log.number("fref_mhz") * 1e6;
            double from = log.number("lock_from_s"), to = log.number("lock_to_s");
            for (std::string tag : {"035", "060", "085"}) {
                auto found = benchmeas::ripple(table.columns[0], table.column("i_" + tag), fref_hz, from, to, table.source);
                std::printf("q_net_fc_v%s = %.4g\n", tag.c_str(), found.charge_per_cycle_c * 1e15);
                std::printf("q_net_offset_ps_v%s = %.4g\n", tag.c_str(), found.charge_per_cycle_c / icp_mid * 1e12);
                std::printf("i_fref_ua_v%s = %.4g\n", tag.c_str(), found.fref_amplitude_a * 1e6);
            }

            auto enable = benchmeas::enable_current(table, fref_hz, log.number("enable_at_s"));
            std::printf("enable_current_sink_pct = %.4g\n", enable.sink_pct);
            std::printf("enable_current_source_pct = %.4g\n", enable.source_pct);
            std::printf("enable_current_pct = %.4g\n", enable.worst_pct);
            std::printf("ib_before_enable_v = %.4g\n", enable.ib_before_v);
            std::printf("ib_least_after_enable_v = %.4g\n", enable.ib_least_v);
            std::printf("ib_tenth_cycle_v = %.4g\n", enable.ib_tenth_v);
            std::printf("ib_settled_v = %.4g\n", enable.ib_settled_v);
            return 0;
        }
        if (bench == "vco_tune") {
            for (const auto &item : benchmeas::tuning(log)) {
                int tag = item.tag;
                std::printf("code_%d = %d\n", tag, item.code);
                std::printf("vctrl_%d_v = %.5f\n", tag, item.vctrl_v);
                std::printf("kvco_%d_mhz_per_v = %.2f\n", tag, item.kvco_mhz_per_v);
                std::printf("kvco_low_%d_mhz_per_v = %.2f\n", tag, item.kvco_low_mhz_per_v);
                std::printf("kvco_high_%d_mhz_per_v = %.2f\n", tag, item.kvco_high_mhz_per_v);
                std::printf("bank_step_%d_mhz = %.3f\n", tag, item.bank_step_mhz);
                std::printf("span_lsb_%d = %.4f\n", tag, item.span_lsb);
            }
            return 0;
        }
        for (std::string name : {"lag", "lead"}) {
            auto found = benchmeas::detector(log, name);
            const char *tag = name.c_str();
            std::printf("reset_ns_%s = %.6g\n", tag, found.reset_ns);
            std::printf("up_width_ns_%s = %.6g\n", tag, found.up_width_ns);
            std::printf("dn_width_ns_%s = %.6g\n", tag, found.dn_width_ns);
            std::printf("skew_up_on_ps_%s = %.6g\n", tag, found.skew_up_on_ps);
            std::printf("skew_up_off_ps_%s = %.6g\n", tag, found.skew_up_off_ps);
            std::printf("skew_dn_on_ps_%s = %.6g\n", tag, found.skew_dn_on_ps);
            std::printf("skew_dn_off_ps_%s = %.6g\n", tag, found.skew_dn_off_ps);
        }
    } catch (const benchmeas::Failure &failure) {
        std::cerr << "benchmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
