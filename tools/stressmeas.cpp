// stressmeas: largest device voltage of the stress bench's two conditions
#include "stressmeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: stressmeas MANIFEST RUN_FOLDER --until SECONDS [--settle PERCENT]\n";
    std::exit(2);
}

static double number(const std::string &text)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used != text.size() || !(value > 0))
        usage();
    return value;
}

int main(int argc, char **argv)
{
    if (argc != 5 && argc != 7)
        usage();
    std::string manifest = argv[1], folder = argv[2];
    double until_s = -1, settle_pct = 1;
    for (int i = 3; i < argc; i += 2) {
        std::string option = argv[i];
        if (option == "--until")
            until_s = number(argv[i + 1]);
        else if (option == "--settle")
            settle_pct = number(argv[i + 1]);
        else
            usage();
    }
    if (until_s < 0)
        usage();

    try {
        using namespace stressmeas;
        auto devices = read_manifest(manifest);
        const std::pair<const char *, const char *> conditions[] = {{"code0", "code 0 at vctrl 0.35 V"},
                                                                    {"lock", "the lock code at vctrl 0.6 V"}};
        double worst = 0;
        for (const auto &[tag, words] : conditions) {
            Table table = read_table(folder + "/stress_" + tag + ".txt");
            Result result = measure(table, devices, until_s, settle_pct);
            std::printf("f_%s_ghz = %.4f\n", tag, frequency(table, "outp", "outn") * 1e-9);
            std::printf("vmax_%s_v = %.4f\n", tag, result.peak.volts);
            std::printf("settle_%s_pct = %.3f\n", tag, result.change_pct);
            std::printf("note: %s peaks at %.4f V across %s of %s at %.4f ns\n", words, result.peak.volts,
                        result.peak.pair.c_str(), result.peak.device.c_str(), result.peak.time_s * 1e9);
            worst = std::max(worst, result.peak.volts);
        }
        std::printf("vmax_v = %.4f\n", worst);
    } catch (const stressmeas::Failure &failure) {
        std::cerr << "stressmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
