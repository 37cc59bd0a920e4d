// Known-answer tests of the bank's step measurement
#include "../tools/bankstep.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<bankstep::Failure>(body, name);
}

struct Drive {
    double capacitance_f = 100e-15;
    double conductance_s = 2e-3;
    double swing_v = 0.42;  // a side
    double frequency_hz = 8e9;
    double periods = 8;
    int points_per_period = 100;
    double third = 0.05;  // third harmonic against the fundamental
};

// A capacitor in parallel with a conductance between outp and outn, driven about 0.75 V with a
// little third harmonic; i_outp flows into outp and i_outn into outn.
static bankstep::Table table(const Drive &drive)
{
    bankstep::Table table;
    table.source = "trace";
    table.names = {"time", "v_outp", "v_outn", "i_outp", "i_outn"};
    table.columns.resize(5);
    const double omega = 2 * bankstep::pi * drive.frequency_hz, start = 0.5e-9, phase = 0.3;
    long points = std::lround(drive.periods * drive.points_per_period);
    for (long k = 0; k <= points; ++k) {
        double time = start + k / (drive.points_per_period * drive.frequency_hz);
        double angle = omega * time + phase;
        double a = 2 * drive.swing_v, b = a * drive.third;
        double voltage = a * std::sin(angle) + b * std::sin(3 * angle);
        double slope = omega * (a * std::cos(angle) + 3 * b * std::cos(3 * angle));
        double current = drive.capacitance_f * slope + drive.conductance_s * voltage;
        table.columns[0].push_back(time);
        table.columns[1].push_back(0.75 + voltage / 2);
        table.columns[2].push_back(0.75 - voltage / 2);
        table.columns[3].push_back(current + 1e-6);
        table.columns[4].push_back(-current + 1e-6);
    }
    return table;
}

static double capacitance(const Drive &drive)
{
    return bankstep::measure(table(drive)).capacitance_f;
}

static bankstep::Table parsed(const std::string &text)
{
    std::istringstream in(text);
    return bankstep::read_table(in, "text");
}

// Codes of 37 fF plus code times 6.25 fF, each step from `from` scaled by `scale`
static std::vector<double> binary(std::vector<std::pair<int, double>> scaled = {})
{
    std::vector<double> steps(bankstep::codes - 1, 6.25e-15);
    for (auto [from, scale] : scaled)
        steps[from] *= scale;
    std::vector<double> bank = {37e-15};
    for (double step : steps)
        bank.push_back(bank.back() + step);
    return bank;
}

int main()
{
    // one code
    near(capacitance({}), 100e-15, 0.01e-15, "100 fF with 500 ohm across reads 100 fF");
    Drive drive;
    drive.capacitance_f = 231e-15;
    near(capacitance(drive), 231e-15, 0.02e-15, "231 fF reads 231 fF");
    near(bankstep::measure(table(drive)).swing_v, 0.42, 1e-6, "the swing is a side's peak, not the differential");
    drive.frequency_hz = 4e9;
    drive.periods = 16;
    throws([&] { capacitance(drive); }, "a drive at 4 GHz fails");
    drive.frequency_hz = 16e9;
    throws([&] { capacitance(drive); }, "a drive at 16 GHz fails");
    drive = Drive{};
    drive.third = 0.5;
    throws([&] { capacitance(drive); }, "a drive far from a sine fails");

    // swapped sides and signs
    auto swapped = table({});
    std::swap(swapped.columns[3], swapped.columns[4]);
    check(bankstep::measure(swapped).capacitance_f < 0, "currents of swapped sides read negative");
    auto reversed = table({});
    std::swap(reversed.columns[1], reversed.columns[2]);
    check(bankstep::measure(reversed).capacitance_f < 0, "voltages of swapped sides read negative");
    auto negative = binary();
    negative[4] = -negative[4];
    throws([&] { bankstep::judge(negative); }, "a negative capacitance fails");

    // ideal binary
    auto ideal = bankstep::judge(binary());
    near(ideal.carry_error_lsb, 0, 1e-9, "ideal binary steps give 0");
    near(ideal.lsb_f, 6.25e-15, 1e-21, "the LSB is a 31st of code 31 over code 0");

    // one step of 1.3: the LSB becomes 31.3/31 of a unit step, which makes it 1.2875 LSB
    auto one = bankstep::judge(binary({{15, 1.3}}));
    near(one.carry_error_lsb, 1.3 * 31 / 31.3 - 1, 1e-9, "a step made 1.3 units deviates by 0.2875 LSB");
    check(one.worst == 15, "the worst step is 15 to 16");
    near(one.step_lsb[3], 31 / 31.3, 1e-9, "the other steps shrink with the LSB");

    // a factor of 2 in every capacitance leaves the steps binary but not the capacitance
    auto doubled = binary();
    for (auto &value : doubled)
        value *= 2;
    near(bankstep::judge(doubled).carry_error_lsb, 0, 1e-9, "a factor of 2 everywhere keeps binary steps");
    near(bankstep::judge(doubled).lsb_f, 12.5e-15, 1e-21, "and doubles the LSB");
    auto bit4 = binary({{15, 2}});
    near(bankstep::judge(bit4).carry_error_lsb, 2 * 31 / 32.0 - 1, 1e-9, "a step of two units deviates by 0.9375 LSB");

    // worst of two, both orders
    auto early = bankstep::judge(binary({{3, 0.75}, {20, 1.2}}));
    check(early.worst == 3, "the worst step when it comes first");
    near(early.carry_error_lsb, 1 - 0.75 * 31 / 30.95, 1e-9, "and its deviation");
    auto late = bankstep::judge(binary({{3, 1.2}, {20, 0.75}}));
    check(late.worst == 20, "the worst step when it comes last");
    near(late.carry_error_lsb, 1 - 0.75 * 31 / 30.95, 1e-9, "and its deviation");
    check(bankstep::smallest({0.41, 0.40}) == 1 && bankstep::smallest({0.40, 0.41}) == 0, "the smallest, both orders");
    check(bankstep::largest({0.41, 0.40}) == 0 && bankstep::largest({0.40, 0.41}) == 1, "the largest, both orders");

    // a step that falls is judged, not refused
    auto falling = bankstep::judge(binary({{10, -1}}));
    near(falling.carry_error_lsb, 31 / 29.0 + 1, 1e-9, "a step of minus one unit deviates by 2.07 LSB");
    check(falling.worst == 10, "the falling step is the worst");

    // no LSB
    auto flat = binary();
    flat[31] = flat[0];
    throws([&] { bankstep::judge(flat); }, "code 31 equal to code 0 fails");
    auto rising = binary();
    std::vector<double> falling_bank(rising.rbegin(), rising.rend());
    throws([&] { bankstep::judge(falling_bank); }, "a bank that falls from code 0 to 31 fails");
    throws([] { bankstep::judge(std::vector<double>(31, 1e-15)); }, "31 codes fail");

    // short or thin traces
    drive = Drive{};
    drive.periods = 7;
    throws([&] { capacitance(drive); }, "seven periods fail");
    drive.periods = 8.5;
    throws([&] { capacitance(drive); }, "eight and a half periods fail");
    drive = Drive{};
    drive.points_per_period = 16;
    throws([&] { capacitance(drive); }, "16 points a period fail");
    drive = Drive{};
    drive.swing_v = 0;
    throws([&] { capacitance(drive); }, "no drive fails");

    // bad input
    const std::string header = "time v_outp v_outn i_outp i_outn\n";
    throws([] { bankstep::read_table("tests/cases/no_such_file.txt"); }, "a missing file fails");
    throws([&] { parsed(""); }, "an empty file fails");
    throws([&] { bankstep::measure(parsed("time v_outp v_outn i_outp\n0 1 1 0\n1e-9 1 1 0\n")); },
           "a missing column fails");
    throws([&] { parsed(header + "0 1 1 0 0\n1e-9 1 1 0.1x 0\n"); }, "a garbled number fails");
    throws([&] { parsed(header + "0 1 1 0 0\n1e-9 1 1 0\n"); }, "a short row fails");
    throws([&] { parsed(header + "0 1 1 0 0\n1e-9 1 1 0 0 0\n"); }, "a long row fails");
    throws([&] { parsed(header + "0 1 1 0 0\n0 1 1 0 0\n"); }, "a time that does not rise fails");

    std::printf("bankstep: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
