// driftmeas: drift bench margins from the frequencies in its log
#include "driftmeas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: driftmeas RUN_LOG --counts N\n";
    std::exit(2);
}

int main(int argc, char **argv)
{
    std::string path;
    int counts = -1;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--counts" && i + 1 < argc) {
            char *end = nullptr;
            long value = std::strtol(argv[++i], &end, 10);
            if (end == argv[i] || *end != '\0' || value < 0 || value > 64) {
                std::cerr << "driftmeas: --counts takes a whole number from 0 to 64, not '" << argv[i] << "'\n";
                return 2;
            }
            counts = int(value);
        } else if (word[0] != '-' && path.empty()) {
            path = word;
        } else {
            usage();
        }
    }
    if (path.empty() || counts < 0)
        usage();

    try {
        auto result = driftmeas::measure(driftmeas::read_log(path), counts);
        for (const auto &item : result.cases) {
            std::string name = std::to_string(item.tag) + "_" + item.path;
            std::printf("kept_code_%s = %d\n", name.c_str(), item.code);
            std::printf("offset_above_%s_mhz = %.3f\n", name.c_str(), item.above_mhz);
            std::printf("offset_below_%s_mhz = %.3f\n", name.c_str(), item.below_mhz);
            std::printf("vctrl_%s_v = %.5f\n", name.c_str(), item.vctrl_target_v);
            std::printf("vctrl_above_%s_v = %.5f\n", name.c_str(), item.vctrl_above_v);
            std::printf("vctrl_below_%s_v = %.5f\n", name.c_str(), item.vctrl_below_v);
            std::printf("shift_%s_mv = %.2f\n", name.c_str(), item.shift_mv);
            std::printf("margin_%s_mv = %.2f\n", name.c_str(), item.margin_mv);
        }
        std::printf("drift_margin_target_mv = %.2f\n", result.margin_target_mv);
        std::printf("drift_margin_mv = %.2f\n", result.margin_mv);
    } catch (const driftmeas::Failure &failure) {
        std::cerr << "driftmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
