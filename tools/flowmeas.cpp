// flowmeas: slack, derate, routing violations and power of the logic flow's run folder
#include "flowmeas.hpp"

#include <cstdio>
#include <iostream>

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::cerr << "usage: flowmeas RUN_FOLDER\n";
        return 2;
    }

    try {
        auto result = flowmeas::measure(argv[1]);
        std::printf("setup_slack_ns = %.4f\n", result.setup_ns);
        std::printf("hold_slack_ns = %.4f\n", result.hold_ns);
        for (const auto &corner : result.corners) {
            std::printf("setup_slack_%s_ns = %.4f\n", corner.name.c_str(), corner.setup_ns);
            std::printf("hold_slack_%s_ns = %.4f\n", corner.name.c_str(), corner.hold_ns);
        }
        std::printf("derate_pct = %.2f\n", result.derate_pct);
        std::printf("route_violations = %d\n", result.route_violations);
        std::printf("router_drc_violations = %d\n", result.router_drc);
        std::printf("final_drc_violations = %d\n", result.final_drc);
        std::printf("antenna_nets = %d\n", result.antenna_nets);
        std::printf("antenna_pins = %d\n", result.antenna_pins);
        std::printf("power_mw = %.4f\n", result.power.total_w * 1e3);
        std::printf("note: worst setup at the %s corner and worst hold at the %s corner\n",
                    result.setup_corner.c_str(), result.hold_corner.c_str());
    } catch (const flowmeas::Failure &failure) {
        std::cerr << "flowmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
