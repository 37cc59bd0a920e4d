// pumpmeas: the pump's small-signal charge share at each vctrl point from the pump bench's tables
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

static double value(const std::map<std::string, double> &values, const std::string &name, const std::string &source)
{
    auto found = values.find(name);
    if (found == values.end())
        throw pumpmeas::Failure(source + ": no line '" + name + " = ...'");
    return found->second;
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
        std::string dc_path = folder + "/pump_dc.txt";
        auto dc = pumpmeas::read_values(dc_path);
        std::map<std::string, pumpmeas::Point> found;
        for (const auto &[tag, volts] : pumpmeas::points()) {
            double source = value(dc, "source_ua_v" + tag, dc_path) * 1e-6;
            double sink = value(dc, "sink_ua_v" + tag, dc_path) * 1e-6;
            found[tag] = pumpmeas::measure(pumpmeas::read_table(folder + "/pump_v" + tag + ".txt"), volts, source, sink);
        }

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
            for (const auto &[side, copy] : {std::pair{"late", point.late}, std::pair{"early", point.early}}) {
                std::printf("vctrl_v_v%s_%s = %.4f\n", name, side, copy.vctrl_v);
                std::printf("error_ps_v%s_%s = %.2f\n", name, side, copy.error_s * 1e12);
                std::printf("charge_fc_v%s_%s = %.4f\n", name, side, copy.charge_c * 1e15);
                for (size_t k = 0; k < copy.cycle_charge_c.size(); ++k)
                    std::printf("cycle%zu_charge_fc_v%s_%s = %.4f\n", k + 1, name, side, copy.cycle_charge_c[k] * 1e15);
            }
            std::printf("source_ua_v%s = %.2f\n", name, point.source_a * 1e6);
            std::printf("sink_ua_v%s = %.2f\n", name, point.sink_a * 1e6);
            std::printf("slope_ua_v%s = %.2f\n", name, point.slope_a * 1e6);
            std::printf("zero_error_charge_fc_v%s = %.4f\n", name, point.zero_error_charge_c * 1e15);
            std::printf("charge_pct_v%s = %.2f\n", name, point.pct);
        }
        std::printf("charge_pct = %.2f\n", found.at(pumpmeas::worst(found)).pct);
    } catch (const pumpmeas::Failure &failure) {
        std::cerr << "pumpmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
