// benchmeas: figures of the detector, pump and tuning benches from their logs
#include "benchmeas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: benchmeas pfd|cp|vco_tune RUN_LOG\n";
    std::exit(2);
}

int main(int argc, char **argv)
{
    if (argc != 3)
        usage();
    std::string bench = argv[1];
    if (bench != "pfd" && bench != "cp" && bench != "vco_tune")
        usage();

    try {
        auto log = benchmeas::read_log(argv[2]);
        if (bench == "cp") {
            auto pump = benchmeas::pump(log);
            std::printf("mismatch_max_pct = %.6g\n", pump.mismatch_max_pct);
            std::printf("mismatch_worst_v = %.2f\n", pump.worst_v);
            std::printf("icp_min_ua = %.6g\n", pump.icp_min_ua);
            std::printf("icp_max_ua = %.6g\n", pump.icp_max_ua);
            double step = benchmeas::enable_step_mv(log);
            std::printf("enable_step_mv = %.4g\n", step);
            std::printf("enable_step_abs_mv = %.4g\n", std::fabs(step));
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
