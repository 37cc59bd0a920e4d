// bandmeas: band edges, overlap and order from the band bench's log
#include "bandmeas.hpp"

#include <cstdio>
#include <iostream>

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::cerr << "usage: bandmeas RUN_LOG\n";
        return 2;
    }
    try {
        auto result = bandmeas::measure(bandmeas::read_bands(argv[1]));
        std::printf("fmin_ghz = %.5f\n", result.fmin_ghz);
        std::printf("fmax_ghz = %.5f\n", result.fmax_ghz);
        std::printf("overlap_min_pct = %.3f\n", result.overlap_min_pct);
        std::printf("overlap_worst_code = %d\n", result.overlap_worst_code);
        std::printf("step_min_mhz = %.3f\n", result.step_min_mhz);
    } catch (const bandmeas::Failure &failure) {
        std::cerr << "bandmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
