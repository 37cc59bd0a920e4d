// model: cold start, band pick and phase step of the loop model
#include "linear.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

using namespace model;

namespace {

// Cold start limit as a count: 200 us at 250 MHz
constexpr long cold_start_cycles = 50000;
constexpr double middle_vctrl = 0.6;

[[noreturn]] void usage()
{
    std::cerr << "usage: model analyse PARAMS\n"
                 "       model pick PARAMS\n"
                 "       model law PARAMS --band B\n"
                 "       model step PARAMS --band B --vctrl V --start-error-ps E --start-offset-mhz F --cycles N --trace FILE [--out FILE]\n";
    std::exit(2);
}

double number(const std::string &text, const std::string &option)
{
    size_t used = 0;
    double value = NAN;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw Failure(option + " takes a number, not '" + text + "'");
    return value;
}

void print_overrun(const Loop &loop, const Plant &plant)
{
    const auto &overrun = *loop.overrun();
    std::fprintf(stderr, "model: the oscillator reached %.3f GHz at %.3f us, above the divider's range of %.3f GHz\n",
                 overrun.frequency / 1e9, overrun.time * 1e6, plant.parameters.fbdiv_fmax / 1e9);
}

LinearLoop linear_at(const Plant &plant, int band, double vctrl)
{
    const auto &p = plant.parameters;
    LinearLoop loop;
    loop.icp = (p.icp_source.at(vctrl) + p.icp_sink.at(vctrl)) / 2;
    loop.kvco = plant.tank.kvco(band, vctrl);
    loop.divide = p.divide;
    loop.delay = 0.5 / p.fref + p.fbdiv_delay;
    loop.samples = p.admittance;
    return loop;
}

int analyse(const std::string &path)
{
    auto plant = make_plant(read_parameters(path));
    std::printf("vctrl_fit_error_pct = %.3f\n", 100 * plant.fit_error);
    std::printf("vctrl_fit_branches = %zu\n", plant.network.branches.size());

    Loop loop(plant);
    double end = loop.first_reference() + cold_start_cycles * loop.reference_period();
    int band = 0;
    double vctrl = 0;
    loop.run_until(end, [&](const Loop &running) {
        if (!running.lock())
            return false;
        band = running.band();
        vctrl = running.vctrl();
        return true;
    });
    if (loop.overrun()) {
        print_overrun(loop, plant);
        return 1;
    }

    double lock_time;
    if (loop.lock_time()) {
        lock_time = *loop.lock_time() - loop.reset_release_time();
    } else {
        lock_time = loop.time() - loop.reset_release_time();
        band = loop.band();
        vctrl = loop.vctrl();
        std::fprintf(stderr, "model: no lock within %ld reference cycles; lock_time_us is the simulated span, and the linear loop is taken at the last band and vctrl\n",
                     cold_start_cycles);
    }
    std::printf("lock_time_us = %.3f\n", lock_time * 1e6);
    std::printf("lock_band = %d\n", band);
    std::printf("lock_vctrl_v = %.4f\n", vctrl);

    auto linear = linear_at(plant, band, vctrl);
    auto figures = analyse_linear(linear);
    std::printf("bandwidth_mhz = %.4f\n", figures.bandwidth / 1e6);
    std::printf("phase_margin_deg = %.3f\n", figures.phase_margin);
    std::printf("kvco_mhz_per_v = %.2f\n", linear.kvco / 1e6);
    std::printf("icp_ua = %.2f\n", linear.icp * 1e6);
    return 0;
}

int pick(const std::string &path)
{
    auto parameters = read_tank_parameters(path);
    auto best = Tank(parameters).pick(parameters.target(), middle_vctrl);
    std::printf("pick_band = %d\n", best.band);
    std::printf("pick_vctrl_v = %.4f\n", best.vctrl);
    return 0;
}

// The oscillator's law at one band as a table, for the settling run's behavioural oscillator:
// its offset from the target, f(band, vctrl) - N fref, from 0.25 to 0.95 V in 10 mV steps
int law(const std::string &path, const std::string &option, const std::string &text)
{
    if (option != "--band")
        usage();
    double band = number(text, option);
    if (band != std::floor(band) || band < 0 || band > 31)
        throw Failure("--band takes a code from 0 to 31");
    auto parameters = read_tank_parameters(path);
    Tank tank(parameters);
    std::printf("vctrl_v offset_hz\n");
    for (int k = 25; k <= 95; ++k) {
        double vctrl = k / 100.0;
        std::printf("%.2f %.1f\n", vctrl, tank.frequency(int(band), vctrl) - parameters.target());
    }
    return 0;
}

struct TraceRow {
    double ref_edge, error;   // s
};

std::vector<TraceRow> read_trace(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    std::string line;
    if (!std::getline(in, line) || line.find_first_not_of(" \t\r") == std::string::npos)
        throw Failure(path + ": empty file");
    std::istringstream header(line);
    std::string a, b, c, extra;
    if (!(header >> a >> b >> c) || a != "cycle" || b != "ref_edge_ns" || c != "error_ps" || (header >> extra))
        throw Failure(path + ": the first line must be 'cycle ref_edge_ns error_ps'");

    std::vector<TraceRow> rows;
    for (int number = 2; std::getline(in, line); ++number) {
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        std::string words[3];
        if (!(row >> words[0] >> words[1] >> words[2]) || (row >> extra))
            throw Failure(path + ":" + std::to_string(number) + ": a row needs exactly three values");
        double values[3];
        for (int i = 0; i < 3; ++i)
            values[i] = ::number(words[i], path + ":" + std::to_string(number));
        if (values[0] != double(rows.size()))
            throw Failure(path + ":" + std::to_string(number) + ": cycle " + words[0] + " out of order");
        rows.push_back({values[1] * 1e-9, values[2] * 1e-12});
    }
    return rows;
}

int step(int argc, char **argv)
{
    std::string path = argv[2], trace, out;
    double band = NAN, vctrl = NAN, error = NAN, offset = NAN, cycles = NAN;
    for (int i = 3; i < argc; ++i) {
        std::string word = argv[i];
        if (i + 1 >= argc)
            usage();
        std::string value = argv[++i];
        if (word == "--band")
            band = number(value, word);
        else if (word == "--vctrl")
            vctrl = number(value, word);
        else if (word == "--start-error-ps")
            error = number(value, word) * 1e-12;
        else if (word == "--start-offset-mhz")
            offset = number(value, word) * 1e6;
        else if (word == "--cycles")
            cycles = number(value, word);
        else if (word == "--trace")
            trace = value;
        else if (word == "--out")
            out = value;
        else
            usage();
    }
    if (std::isnan(band) || std::isnan(vctrl) || std::isnan(error) || std::isnan(offset) || std::isnan(cycles) || trace.empty())
        usage();
    if (band != std::floor(band) || band < 0 || band > 31)
        throw Failure("--band takes a code from 0 to 31");
    if (cycles != std::floor(cycles) || cycles < 2)
        throw Failure("--cycles takes a whole number of at least 2");
    if (error == 0)
        throw Failure("--start-error-ps must not be zero, since the result is a share of it");
    int count = int(cycles);

    auto rows = read_trace(trace);
    if (int(rows.size()) < count)
        throw Failure(trace + ": has " + std::to_string(rows.size()) + " cycles, fewer than " + std::to_string(count));

    auto plant = make_plant(read_parameters(path));
    std::printf("vctrl_fit_error_pct = %.3f\n", 100 * plant.fit_error);
    std::printf("vctrl_fit_branches = %zu\n", plant.network.branches.size());
    double start = plant.tank.vctrl_for(int(band), plant.parameters.target() + offset);
    std::printf("model_start_vctrl_v = %.4f\n", start);
    if (std::fabs(start - vctrl) > 0.05)
        std::fprintf(stderr, "model: the model starts at %.4f V, %.0f mV from the given %.4f V\n", start, 1e3 * (start - vctrl), vctrl);

    // The logic is out of the way: pump on, presets off
    Scenario scenario;
    scenario.direct = DirectControls{int(band), false, false, false, true};
    InitialState initial;
    initial.vctrl = start;
    initial.fb_error = error;
    Loop loop(plant, scenario, initial);
    loop.run_until(loop.first_reference() + (count - 0.5) * loop.reference_period());
    if (loop.overrun()) {
        print_overrun(loop, plant);
        return 1;
    }

    auto errors = loop.phase_errors();
    if (int(errors.size()) < count)
        throw Failure("the model compared fewer reference edges than asked");
    double worst = 0;
    for (int k = 0; k < count; ++k)
        worst = std::max(worst, std::fabs(errors[k] - rows[k].error));
    std::printf("model_error_pct = %.3f\n", 100 * worst / std::fabs(error));
    std::printf("compared_cycles = %d\n", count);

    if (!out.empty()) {
        std::ofstream file(out);
        file << "cycle ref_edge_ns error_ps\n";
        for (int k = 0; k < count; ++k)
            file << k << " " << loop.ref_edges()[k] * 1e9 << " " << errors[k] * 1e12 << "\n";
        if (!file)
            throw Failure(out + ": cannot write");
    }
    return 0;
}

}

int main(int argc, char **argv)
{
    if (argc < 3)
        usage();
    std::string command = argv[1];
    try {
        if (command == "analyse" && argc == 3)
            return analyse(argv[2]);
        if (command == "pick" && argc == 3)
            return pick(argv[2]);
        if (command == "law" && argc == 5)
            return law(argv[2], argv[3], argv[4]);
        if (command == "step")
            return step(argc, argv);
    } catch (const Failure &failure) {
        std::cerr << "model: " << failure.what() << "\n";
        return 1;
    }
    usage();
}
