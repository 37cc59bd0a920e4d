// pumpmeas: charge per pulse into the real vctrl network from the pump bench's tables
#include "pumpmeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: pumpmeas RUN_FOLDER [--params]\n";
    std::exit(2);
}

int main(int argc, char **argv)
{
    if (argc < 2 || argc > 3)
        usage();
    std::string folder = argv[1];
    bool params = false;
    if (argc == 3) {
        if (std::string(argv[2]) != "--params")
            usage();
        params = true;
    }

    try {
        std::map<std::string, pumpmeas::Point> found;
        for (const auto &[tag, volts] : pumpmeas::points())
            found[tag] = pumpmeas::measure(pumpmeas::read_table(folder + "/pump_v" + tag + ".txt"));

        if (params) {
            std::printf("pump_charge_pct");
            for (const auto &[tag, volts] : pumpmeas::points())
                std::printf(" %g %.2f", volts, found.at(tag).pct);
            std::printf("\n");
            return 0;
        }
        for (const auto &[tag, volts] : pumpmeas::points()) {
            const auto &point = found.at(tag);
            const char *name = tag.c_str();
            std::printf("charge_fc_v%s = %.5g\n", name, point.charge_c * 1e15);
            std::printf("charge_ideal_fc_v%s = %.5g\n", name, point.charge_ideal_c * 1e15);
            std::printf("area_vns_v%s = %.5g\n", name, point.area_vs * 1e9);
            std::printf("area_ideal_vns_v%s = %.5g\n", name, point.area_ideal_vs * 1e9);
            std::printf("charge_pct_v%s = %.2f\n", name, point.pct);
        }
        std::printf("charge_pct = %.2f\n", found.at(pumpmeas::worst(found)).pct);
    } catch (const pumpmeas::Failure &failure) {
        std::cerr << "pumpmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
