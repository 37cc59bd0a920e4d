// bankstep: carry error of the bank's binary steps from bench bank_steps
#include "bankstep.hpp"

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <string>

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::cerr << "usage: bankstep RUN_FOLDER\n";
        return 2;
    }
    std::string folder = argv[1];

    try {
        if (!std::filesystem::is_directory(folder))
            throw bankstep::Failure(folder + ": cannot open the run folder");

        // every missing code at once
        std::string missing;
        for (int code = 0; code < bankstep::codes; ++code)
            if (!std::filesystem::exists(folder + "/" + bankstep::table_name(code)))
                missing += (missing.empty() ? "" : ", ") + std::to_string(code);
        if (!missing.empty())
            throw bankstep::Failure(folder + ": no table for code " + missing);

        std::vector<double> capacitance, swing;
        for (int code = 0; code < bankstep::codes; ++code) {
            auto measured = bankstep::measure(bankstep::read_table(folder + "/" + bankstep::table_name(code)));
            capacitance.push_back(measured.capacitance_f);
            swing.push_back(measured.swing_v);
        }
        auto steps = bankstep::judge(capacitance);

        for (int code = 0; code < bankstep::codes; ++code)
            std::printf("cap_ff_c%d = %.4f\n", code, capacitance[code] * 1e15);
        std::printf("lsb_ff = %.4f\n", steps.lsb_f * 1e15);
        std::printf("swing_min_v = %.4f\n", swing[bankstep::smallest(swing)]);
        std::printf("swing_max_v = %.4f\n", swing[bankstep::largest(swing)]);
        std::printf("worst_step_from_code = %zu\n", steps.worst);
        std::printf("worst_step_lsb = %.4f\n", steps.step_lsb[steps.worst]);
        std::printf("carry_error_lsb = %.4f\n", steps.carry_error_lsb);
    } catch (const bankstep::Failure &failure) {
        std::cerr << "bankstep: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
