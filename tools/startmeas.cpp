// startmeas: start-up time and final swing from the startup bench's tank trace
#include "startmeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: startmeas TRACE --stop-ns NS [--window-ns NS]\n";
    std::exit(2);
}

static double number(const char *text)
{
    char *end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !(value > 0))
        usage();
    return value;
}

int main(int argc, char **argv)
{
    if (argc < 2)
        usage();
    std::string path = argv[1];
    startmeas::Settings settings;
    for (int i = 2; i < argc; i += 2) {
        std::string option = argv[i];
        if (i + 1 >= argc)
            usage();
        if (option == "--stop-ns")
            settings.stop_s = number(argv[i + 1]) * 1e-9;
        else if (option == "--window-ns")
            settings.window_s = number(argv[i + 1]) * 1e-9;
        else
            usage();
    }
    if (settings.stop_s == 0)
        usage();

    try {
        auto result = startmeas::measure(startmeas::read_trace(path), settings);
        std::printf("t90_ns = %.4g\n", result.t90_s * 1e9);
        std::printf("final_diff_v = %.4g\n", result.final_v);
        std::printf("first_diff_mv = %.4g\n", result.first_v * 1e3);
        std::printf("swing_side_p_v = %.4g\n", result.side_p_v);
        std::printf("swing_side_n_v = %.4g\n", result.side_n_v);
        std::printf("swing_side_min_v = %.4g\n", result.side_min_v);
        std::printf("final_drift_pct = %.3g\n", result.drift_pct);
        std::printf("tank_cycles_final = %zu\n", result.tank_cycles);
        std::printf("divider_cycles_final = %zu\n", result.divider_cycles);
        std::printf("divider_ratio = %.5g\n", result.divider_ratio);
    } catch (const startmeas::Failure &failure) {
        std::cerr << "startmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
