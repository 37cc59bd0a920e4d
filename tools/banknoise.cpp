// banknoise: estimated phase noise of the bank's switch-in codes from the bank noise bench's tables
#include "banknoise.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

static void usage()
{
    std::cerr << "usage: banknoise RUN_FOLDER\n";
    std::exit(2);
}

int main(int argc, char **argv)
{
    if (argc != 2 || std::string(argv[1]).rfind("-", 0) == 0)
        usage();
    std::string folder = argv[1];

    try {
        using namespace banknoise;
        Table bits = read_table(folder + "/bits.txt", "frequency");

        std::map<std::string, Measured> found;
        for (const auto &point : points()) {
            Measured measured;
            measured.swing = swing(read_table(folder + "/swing_" + point.tag + ".txt", "time"));
            measured.tank = resonance(read_table(folder + "/tank_" + point.tag + ".txt", "frequency"),
                                      measured.swing.f_hz);
            int bit = switch_in_bit(point.code);
            if (bit >= 0)
                measured.switch_q = branch_q(bits, bit, measured.swing.f_hz);
            measured.noise_db = noise_db(measured.swing.f_hz, measured.tank.q, measured.swing.amplitude_v);
            found[point.tag] = measured;
        }

        std::string worst = noisiest(found, {"c31_v035", "c31_v085"});
        const Measured &reference = found.at(worst), &top = found.at("c0_v035");
        std::vector<std::string> switch_in;
        for (const auto &point : points()) {
            const Measured &measured = found.at(point.tag);
            const char *tag = point.tag.c_str();
            std::printf("f_%s_ghz = %.4f\n", tag, measured.swing.f_hz * 1e-9);
            std::printf("tank_f_%s_ghz = %.4f\n", tag, measured.tank.f_hz * 1e-9);
            std::printf("tank_q_%s = %.2f\n", tag, measured.tank.q);
            std::printf("tank_rp_%s_ohm = %.1f\n", tag, 1 / measured.tank.g_s);
            std::printf("tank_l_%s_nh = %.4f\n", tag, measured.tank.l_h * 1e9);
            std::printf("swing_%s_v = %.4f\n", tag, measured.swing.amplitude_v);
            std::printf("swing_change_%s_pct = %.3f\n", tag, measured.swing.change_pct);
            if (switch_in_bit(point.code) >= 0) {
                std::printf("switch_q_%s = %.2f\n", tag, measured.switch_q);
                switch_in.push_back(point.tag);
            }
            std::printf("pn_%s_vs_c31_db = %.2f\n", tag, measured.noise_db - reference.noise_db);
            std::printf("pn_%s_vs_c0_db = %.2f\n", tag, measured.noise_db - top.noise_db);
        }
        std::printf("pn_c31_worst_vctrl_v = %.2f\n", worst == "c31_v085" ? 0.85 : 0.35);
        std::string closest = noisiest(found, switch_in);
        std::printf("pn_switch_in_max_vs_c31_db = %.2f\n", found.at(closest).noise_db - reference.noise_db);

        OffCapacitance off = off_capacitance(bits, 8e9);
        std::printf("coff_bank_ff = %.1f\n", off.bank_f * 1e15);
        std::printf("coff_proportional_ff = %.1f\n", off.proportional_f * 1e15);
        std::printf("coff_saved_ff = %.1f\n", off.saved_f() * 1e15);
        std::printf("coff_saved_pct = %.1f\n", off.saved_pct());
        std::printf("note: pn_* are Leeson estimates from the measured frequency, tank Q and swing, with the noise "
                    "factor taken equal at every code; they stand until the oscillator's simulated phase noise "
                    "replaces them\n");
    } catch (const banknoise::Failure &failure) {
        std::cerr << "banknoise: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
