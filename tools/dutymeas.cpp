// dutymeas: duty cycle, frequency and cycle count of the buffer bench's differential output
#include "dutymeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: dutymeas TRACE [--min-cycles N]\n";
    std::exit(2);
}

int main(int argc, char **argv)
{
    if (argc != 2 && argc != 4)
        usage();
    dutymeas::Settings settings;
    if (argc == 4) {
        std::string option = argv[2], count = argv[3];
        if (option != "--min-cycles" || count.empty() || count.size() > 6 || count.find_first_not_of("0123456789") != std::string::npos)
            usage();
        settings.min_cycles = std::stoi(count);
        if (settings.min_cycles < 1)
            usage();
    }

    try {
        auto result = dutymeas::measure(dutymeas::read_trace(argv[1]), settings);
        std::printf("duty_pct = %.4f\n", result.duty_pct);
        std::printf("duty_spread_pct = %.4f\n", result.duty_spread_pct);
        std::printf("freq_ghz = %.5f\n", result.frequency_hz * 1e-9);
        std::printf("cycles = %d\n", result.cycles);
    } catch (const dutymeas::Failure &failure) {
        std::cerr << "dutymeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
