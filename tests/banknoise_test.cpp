// Known-answer tests of the bank's phase noise estimate
#include "../tools/banknoise.hpp"
#include "check.hpp"

#include <sstream>

using banknoise::pi;

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<banknoise::Failure>(body, name);
}

// Parallel R, L and C, swept 5 to 12 GHz in 10 MHz steps
static banknoise::Table parallel_tank(double r, double l, double c)
{
    banknoise::Table table;
    table.source = "parallel";
    table.names = {"frequency", "g", "b"};
    table.columns.resize(3);
    for (int k = 0; k <= 700; ++k) {
        double f = 5e9 + k * 10e6, omega = 2 * pi * f;
        table.columns[0].push_back(f);
        table.columns[1].push_back(1 / r);
        table.columns[2].push_back(omega * c - 1 / (omega * l));
    }
    return table;
}

// A coil of series loss with C across it
static banknoise::Table coil_tank(double r_series, double l, double c)
{
    banknoise::Table table;
    table.source = "coil";
    table.names = {"frequency", "g", "b"};
    table.columns.resize(3);
    for (int k = 0; k <= 700; ++k) {
        double f = 5e9 + k * 10e6, omega = 2 * pi * f;
        double denominator = r_series * r_series + omega * omega * l * l;
        table.columns[0].push_back(f);
        table.columns[1].push_back(r_series / denominator);
        table.columns[2].push_back(omega * c - omega * l / denominator);
    }
    return table;
}

// amplitude * (1 + growth * t / 1 ns) * sin(2 pi f t) + third * sin(6 pi f t), 2.2 ps steps
static banknoise::Table sine(double amplitude, double f, double third = 0, double growth = 0, double stop = 10e-9,
                             double start = 3e-9)
{
    banknoise::Table table;
    table.source = "sine";
    table.names = {"time", "vd"};
    table.columns.resize(2);
    std::vector<double> times;
    for (long k = 0; start + k * 2.2e-12 < stop - 1e-15; ++k)
        times.push_back(start + k * 2.2e-12);
    times.push_back(stop);
    for (double t : times) {
        double envelope = amplitude * (1 + growth * (t - start) / 1e-9);
        table.columns[0].push_back(t);
        table.columns[1].push_back(envelope * std::sin(2 * pi * f * t + 0.3) + third * std::sin(6 * pi * f * t + 0.3));
    }
    return table;
}

static banknoise::Table parsed(const std::string &text, const std::string &scale)
{
    std::istringstream in(text);
    return banknoise::read_table(in, "text", scale);
}

static banknoise::Measured noise_of(double db)
{
    banknoise::Measured measured{};
    measured.noise_db = db;
    return measured;
}

int main()
{
    // Leeson between codes: Rp = 2 pi f0 L Q, so Q enters once and f0 three times
    double base = banknoise::noise_db(8e9, 10, 0.8);
    near(banknoise::noise_db(8e9, 5, 0.8) - base, 3.0103, 1e-4,
         "half the Q at the same frequency and swing gives +3.01 dB, since Rp halves as well");
    near(banknoise::noise_db(8e9, 10, 1.6) - base, -6.0206, 1e-4, "twice the swing gives -6.02 dB");
    near(banknoise::noise_db(16e9, 10, 0.8) - base, 9.0309, 1e-4, "twice the frequency gives +9.03 dB");
    throws([] { banknoise::noise_db(8e9, 0, 0.8); }, "a Q of zero fails");
    throws([] { banknoise::noise_db(8e9, 10, -0.8); }, "a negative swing fails");

    // parallel tank at 8.0 GHz with Q 10, then with half the Rp
    const double l = 0.9e-9, c = 1 / (std::pow(2 * pi * 8e9, 2) * l), omega = 2 * pi * 8e9;
    auto tank = banknoise::resonance(parallel_tank(10 / (omega * c), l, c), 8e9);
    near(tank.f_hz, 8e9, 1e6, "the parallel tank resonates at 8.0 GHz");
    near(tank.q, 10, 0.02, "the parallel tank's Q is 10");
    near(1 / tank.g_s, 10 / (omega * c), 0.5, "its Rp is Q / omega C");
    near(tank.c_f, c, 0.002 * c, "its capacitance comes from the slope of B");
    near(tank.l_h, l, 0.002 * l, "its inductance is 1 / omega^2 C");
    near(banknoise::resonance(parallel_tank(5 / (omega * c), l, c), 8e9).q, 5, 0.01, "half the Rp gives a Q of 5");

    // Series coil loss at Q 10: from the slope of B, Q comes out 1.4% under omega L / R
    double r_series = omega * l / 10;
    auto coil = banknoise::resonance(coil_tank(r_series, l, c), 8e9);
    near(coil.q, 10, 0.2, "a coil of Q 10 with C across it gives a tank Q near 10");
    near(coil.f_hz, 8e9 / std::sqrt(1 + 0.01), 2e6, "and resonates a little below 1 / 2 pi sqrt(LC)");

    // two rising crossings: the one nearer the oscillation, in both orders
    banknoise::Table two = parallel_tank(400, l, c);
    for (size_t i = 0; i < two.columns[0].size(); ++i)
        if (two.columns[0][i] > 10e9)
            two.columns[2][i] -= 0.012;
    near(banknoise::resonance(two, 7.9e9).f_hz, 8e9, 1e6, "the first crossing when the oscillation is near it");
    check(banknoise::resonance(two, 11e9).f_hz > 10e9, "the second crossing when the oscillation is near it");
    throws([&] { banknoise::resonance(parallel_tank(400, 0.1e-9, c), 8e9); }, "a sweep without a resonance fails");

    // swing: the fundamental over whole cycles, and its settling
    auto plain = banknoise::swing(sine(0.8, 8e9));
    near(plain.amplitude_v, 0.8, 0.8e-3, "a 0.8 V sine gives 0.8 V");
    near(plain.f_hz, 8e9, 1e6, "at 8 GHz");
    near(plain.change_pct, 0, 0.05, "and does not move");
    near(banknoise::swing(sine(0.4, 7.1e9)).amplitude_v, 0.4, 0.4e-3, "a 0.4 V sine at 7.1 GHz gives 0.4 V");
    near(banknoise::swing(sine(0.8, 8e9, 0.25)).amplitude_v, 0.8, 0.8e-3, "a third harmonic leaves the fundamental");
    auto rising = banknoise::swing(sine(0.8, 8e9, 0, 0.001));
    check(rising.change_pct > 0.2 && rising.change_pct < 0.4, "a swing growing 0.1% a ns moves +0.3% half to half");
    auto falling = banknoise::swing(sine(0.8, 8e9, 0, -0.001));
    check(falling.change_pct < -0.2 && falling.change_pct > -0.4, "a falling swing moves by a negative share");
    throws([] { banknoise::swing(sine(0.8, 8e9, 0, 0.01)); }, "a swing growing 1% a ns has not settled and fails");
    throws([] { banknoise::swing(sine(0.8, 8e9, 0, 0, 6e-9)); }, "a run that stops at 6 ns fails");
    throws([] { banknoise::swing(sine(0.8, 8e9, 0, 0, 10e-9, 5e-9)); }, "a table that starts after the window fails");
    throws([] { banknoise::swing(sine(0, 8e9)); }, "a tank that does not oscillate fails");

    // the noisiest point, both orders
    std::map<std::string, banknoise::Measured> found = {{"c31_v035", noise_of(-1.5)}, {"c31_v085", noise_of(0.2)}};
    check(banknoise::noisiest(found, {"c31_v035", "c31_v085"}) == "c31_v085", "the noisier point when it is last");
    found = {{"c31_v035", noise_of(0.2)}, {"c31_v085", noise_of(-1.5)}};
    check(banknoise::noisiest(found, {"c31_v035", "c31_v085"}) == "c31_v035", "the noisier point when it is first");
    throws([&] { banknoise::noisiest(found, {"c16_v035"}); }, "a point not measured fails");

    check(banknoise::switch_in_bit(8) == 3 && banknoise::switch_in_bit(1) == 0, "codes 8 and 1 switch in bits 3 and 0");
    check(banknoise::switch_in_bit(0) == -1 && banknoise::switch_in_bit(31) == -1, "codes 0 and 31 switch in no bit");

    // bits: Q of 5 at 7 GHz and 10 at 9 GHz on bit 2, and off capacitance of 2 against 3 fF a bit
    std::string head = "frequency bit0_r bit0_x bit1_r bit1_x bit2_r bit2_x bit3_r bit3_x bit4_r bit4_x "
                       "off0_f off1_f off2_f off3_f off4_f prop0_f prop1_f prop2_f prop3_f prop4_f\n";
    std::string offs = " 2e-15 2e-15 2e-15 2e-15 2e-15 3e-15 3e-15 3e-15 3e-15 3e-15\n";
    auto bits = parsed(head + "7e9 1 -1 1 -1 20 -100" + " 1 -1 1 -1" + offs + "9e9 1 -1 1 -1 10 -100 1 -1 1 -1" + offs +
                           "11e9 1 -1 1 -1 10 -100 1 -1 1 -1" + offs,
                       "frequency");
    near(banknoise::branch_q(bits, 2, 7e9), 5, 1e-9, "bit 2's Q at 7 GHz");
    near(banknoise::branch_q(bits, 2, 9e9), 10, 1e-9, "bit 2's Q at 9 GHz");
    auto off = banknoise::off_capacitance(bits, 8e9);
    near(off.bank_f, 10e-15, 1e-20, "five switches of 2 fF hold 10 fF");
    near(off.saved_pct(), 100.0 / 3, 1e-9, "against 15 fF a third is saved");
    throws([&] { banknoise::branch_q(bits, 2, 12e9); }, "a frequency outside the bits' sweep fails");
    throws([&] { banknoise::branch_q(bits, 5, 8e9); }, "a bit the table lacks fails");

    // bad input
    throws([] { banknoise::read_table("tests/cases/no_such_file.txt", "time"); }, "a missing file fails");
    throws([] { parsed("time vd\n0 0.1\n1e-12 0.2x\n2e-12 0.3\n", "time"); }, "a garbled number fails");
    throws([] { parsed("time vd\n0 0.1\n1e-12\n2e-12 0.3\n", "time"); }, "a short row fails");
    throws([] { parsed("frequency g b\n1 0 0\n2 0 0\n3 0 0\n", "time"); }, "a table of another kind fails");
    throws([] { parsed("time vd\n0 0.1\n0 0.2\n2e-12 0.3\n", "time"); }, "a scale that does not rise fails");
    throws([] { banknoise::swing(parsed("time v\n0 0.1\n1e-12 0.2\n2e-12 0.3\n", "time")); }, "a missing column fails");

    std::printf("banknoise: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
