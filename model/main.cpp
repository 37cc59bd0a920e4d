// model: cold start, band pick and phase step of the loop model
#include "linear.hpp"
#include "loop.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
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
                 "       model point PARAMS --band B\n"
                 "       model search PARAMS\n"
                 "       model jitter PARAMS NOISE --band B --vctrl V\n"
                 "       model step PARAMS --band B (--vctrl V | --start-offset-mhz F) --pump-on-s T --step-ref-s T --lead-ps L --cycles N --trace FILE [--out FILE]\n";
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

void print_plant(const Plant &plant)
{
    std::printf("vctrl_fit_error_pct = %.3f\n", 100 * plant.fit_error);
    std::printf("vctrl_fit_branches = %zu\n", plant.network.branches.size());
    std::printf("feed_pole_mhz = %.3f\n", 1e-6 / (2 * M_PI * plant.feed_tau));
    std::printf("feed_fit_error_pct = %.3f\n", 100 * plant.feed_fit_error);
}

void print_overrun(const Loop &loop, const Plant &plant)
{
    const auto &overrun = *loop.overrun();
    std::fprintf(stderr, "model: the oscillator reached %.3f GHz at %.3f us, above the divider's range of %.3f GHz\n",
                 overrun.frequency / 1e9, overrun.time * 1e6, plant.parameters.fbdiv_fmax / 1e9);
}

int analyse(const std::string &path)
{
    auto plant = make_plant(read_parameters(path));
    if (plant.tank.measured_band() < 0)
        throw Failure(path + ": key 'tank_band' is missing, and the loop's gain must come from the lock band's own curve");
    print_plant(plant);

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
    std::printf("law_band = %d\n", plant.tank.measured_band());
    if (band != plant.tank.measured_band()) {
        std::fprintf(stderr, "model: the cold start locked at band %d, but the tank's own curve is of band %d; measure band %d\n",
                     band, plant.tank.measured_band(), band);
        return 1;
    }

    auto linear = linear_at(plant, band, vctrl);
    auto figures = analyse_linear(linear);
    std::printf("bandwidth_mhz = %.4f\n", figures.bandwidth / 1e6);
    std::printf("phase_margin_deg = %.3f\n", figures.phase_margin);
    std::printf("kvco_mhz_per_v = %.2f\n", linear.kvco / 1e6);
    std::printf("kvco_code0_shape_mhz_per_v = %.2f\n", -0.5 * std::pow(plant.tank.x0(vctrl), -1.5) * plant.tank.x0_slope(vctrl) / 1e6);
    std::printf("pump_charge_pct = %.2f\n", 100 * plant.parameters.charge_fraction.at(vctrl));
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

// The band search's rule on the tank alone: from the top bit down, a bit is kept while the code
// runs faster than the target at mid vctrl, and the nearer of the code found and the next is
// kept. The codes that decide it must be measured at mid, since the bits' law can be a step off.
int search(const std::string &path)
{
    auto parameters = read_tank_parameters(path);
    Tank tank(parameters);
    const double target = parameters.target();
    std::vector<int> tried;
    int code = 0;
    for (int bit = 4; bit >= 0; --bit) {
        int next = code | 1 << bit;
        tried.push_back(next);
        if (tank.band_frequency(next) > target)
            code = next;
    }
    int lock = code;
    if (code < 31 && std::fabs(tank.band_frequency(code + 1) - target) < std::fabs(tank.band_frequency(code) - target))
        lock = code + 1;

    // the last two codes tried, the code found and the next one decide the lock band
    std::vector<int> deciding = {tried[3], tried[4], code};
    if (code < 31)
        deciding.push_back(code + 1);
    std::sort(deciding.begin(), deciding.end());
    deciding.erase(std::unique(deciding.begin(), deciding.end()), deciding.end());
    std::string missing;
    for (int k : deciding)
        if (!parameters.tank_mid.count(k))
            missing += " " + std::to_string(k);
    std::printf("search_band = %d\n", code);
    std::printf("lock_band = %d\n", lock);
    std::printf("lock_vctrl_v = %.4f\n", tank.vctrl_for(lock, target));
    std::printf("unmeasured_codes =%s\n", missing.empty() ? " none" : missing.c_str());
    return 0;
}

// Where the law at one band meets the target, and its slope there
int point(const std::string &path, const std::string &option, const std::string &text)
{
    if (option != "--band")
        usage();
    double band = number(text, option);
    if (band != std::floor(band) || band < 0 || band > 31)
        throw Failure("--band takes a code from 0 to 31");
    auto parameters = read_tank_parameters(path);
    Tank tank(parameters);
    double vctrl = tank.vctrl_for(int(band), parameters.target());
    std::printf("point_vctrl_v = %.4f\n", vctrl);
    std::printf("point_kvco_mhz_per_v = %.2f\n", tank.kvco(int(band), vctrl) / 1e6);
    std::printf("point_measured = %d\n", tank.measured_band() == int(band) ? 1 : 0);
    return 0;
}

// Random jitter at a lock point from the measured noise of the blocks. The reference source is
// noiseless, and the second figure adds a reference floor for the datasheet.
int jitter(int argc, char **argv)
{
    if (argc != 8)
        usage();
    std::string path = argv[2], noise_path = argv[3];
    double band = NAN, vctrl = NAN;
    for (int i = 4; i + 1 < argc; i += 2) {
        std::string word = argv[i];
        if (word == "--band")
            band = number(argv[i + 1], word);
        else if (word == "--vctrl")
            vctrl = number(argv[i + 1], word);
        else
            usage();
    }
    if (std::isnan(band) || std::isnan(vctrl))
        usage();
    if (band != std::floor(band) || band < 0 || band > 31)
        throw Failure("--band takes a code from 0 to 31");

    auto plant = make_plant(read_parameters(path));
    auto noise = read_noise_parameters(noise_path);
    const auto &p = plant.parameters;
    if (p.admittance.empty())
        throw Failure("no vctrl admittance samples, so no filter resistor");
    double lowest = p.admittance.front().frequency;
    for (const auto &sample : p.admittance)
        lowest = std::min(lowest, sample.frequency);
    const auto &filter = filter_branch(plant.network, lowest);
    auto loop = response_of(linear_at(plant, int(band), vctrl), p.fref);
    auto sources = loop_sources(noise, p.fref, p.reset, filter.resistance, filter.capacitance);
    auto estimate = estimate_jitter(loop, sources);
    auto with_floor = sources;
    with_floor.push_back(reference_floor(-150));
    auto floored = estimate_jitter(loop, with_floor);

    std::printf("jitter_ps = %.4f\n", estimate.jitter * 1e12);
    std::printf("jitter_floor_ps = %.4f\n", floored.jitter * 1e12);
    std::printf("jitter_band = %d\n", int(band));
    std::printf("jitter_vctrl_v = %.4f\n", vctrl);
    std::printf("filter_r_kohm = %.3f\n", filter.resistance / 1e3);
    std::printf("filter_c_pf = %.3f\n", filter.capacitance * 1e12);
    const char *offsets[] = {"10khz", "100khz", "1mhz", "10mhz", "100mhz"};
    auto print_source = [&](const std::string &name, double variance, const std::vector<double> &dbc, double total) {
        std::printf("jitter_%s_ps = %.4f\n", name.c_str(), std::sqrt(variance) / (2 * M_PI * loop.output_frequency) * 1e12);
        std::printf("jitter_%s_share_pct = %.2f\n", name.c_str(), 100 * variance / total);
        for (size_t k = 0; k < dbc.size() && k < 5; ++k)
            std::printf("pn_%s_%s_dbc = %.2f\n", name.c_str(), offsets[k], dbc[k]);
    };
    for (const auto &share : estimate.sources)
        print_source(share.name, share.variance, share.phase_noise_dbc, estimate.variance);

    // edge stages by block, the word after "edge_"
    std::map<std::string, double> blocks;
    for (const auto &share : estimate.sources)
        if (share.name.rfind("edge_", 0) == 0)
            blocks[share.name.substr(5, share.name.find('_', 5) - 5)] += share.variance;
    for (const auto &[block, variance] : blocks) {
        std::printf("jitter_block_%s_ps = %.4f\n", block.c_str(), std::sqrt(variance) / (2 * M_PI * loop.output_frequency) * 1e12);
        std::printf("jitter_block_%s_share_pct = %.2f\n", block.c_str(), 100 * variance / estimate.variance);
    }
    print_source("total", estimate.variance, estimate.phase_noise_dbc, estimate.variance);
    const auto &added = floored.sources.back();
    print_source(added.name, added.variance, added.phase_noise_dbc, floored.variance);
    std::printf("note: jitter_ps is an estimate from simulated sensitivities and device noise, with a noiseless reference; "
                "jitter_floor_ps adds a -150 dBc/Hz reference floor, whose share is of that figure\n");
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
    double band = NAN, vctrl = NAN, start_offset = NAN, pump_on = NAN, step_ref = NAN, lead = NAN, cycles = NAN;
    for (int i = 3; i < argc; ++i) {
        std::string word = argv[i];
        if (i + 1 >= argc)
            usage();
        std::string value = argv[++i];
        if (word == "--band")
            band = number(value, word);
        else if (word == "--vctrl")
            vctrl = number(value, word);
        else if (word == "--start-offset-mhz")
            start_offset = number(value, word) * 1e6;
        else if (word == "--pump-on-s")
            pump_on = number(value, word);
        else if (word == "--step-ref-s")
            step_ref = number(value, word);
        else if (word == "--lead-ps")
            lead = number(value, word) * 1e-12;
        else if (word == "--cycles")
            cycles = number(value, word);
        else if (word == "--trace")
            trace = value;
        else if (word == "--out")
            out = value;
        else
            usage();
    }
    if (std::isnan(vctrl) == std::isnan(start_offset))
        usage();
    if (std::isnan(band) || std::isnan(pump_on) || std::isnan(step_ref) || std::isnan(lead) || std::isnan(cycles)
        || trace.empty())
        usage();
    if (band != std::floor(band) || band < 0 || band > 31)
        throw Failure("--band takes a code from 0 to 31");
    if (cycles != std::floor(cycles) || cycles < 2)
        throw Failure("--cycles takes a whole number of at least 2");
    int count = int(cycles);

    auto plant = make_plant(read_parameters(path));
    const double period = 1 / plant.parameters.fref;
    if (!(lead > 0 && lead < period / 4))
        throw Failure("--lead-ps must be positive and under a quarter period, since the result is a share of it");

    // The trace's first row is the first compared pair, and every time is taken from its edge
    auto rows = read_trace(trace);
    if (rows.size() < 2)
        throw Failure(trace + ": has fewer than two cycles");
    double origin = rows[0].ref_edge;
    int step_row = -1;
    for (size_t k = 0; k < rows.size(); ++k)
        if (std::fabs(rows[k].ref_edge - step_ref) < period / 4)
            step_row = int(k);
    std::ostringstream at;
    at << step_ref * 1e9 << " ns";
    if (step_row < 0)
        throw Failure(trace + ": has no row at the step's reference edge, " + at.str());
    if (step_row < 5)
        throw Failure(trace + ": the step at " + at.str() + " comes before the fifth cycle, so no offset can be read before it");
    double spacing = rows[step_row].ref_edge - rows[step_row - 1].ref_edge;
    if (std::fabs(spacing - (period - lead)) > 20e-12)
        throw Failure(trace + ": the reference does not step " + std::to_string(lead * 1e12) + " ps earlier at " + at.str());
    if (int(rows.size()) < step_row + count)
        throw Failure(trace + ": has " + std::to_string(rows.size() - step_row) + " cycles from the step, fewer than " + std::to_string(count));
    double pump_delay = pump_on - origin;
    double step_delay = step_row * period - lead;
    if (!(pump_delay > 0 && pump_delay < step_delay - 4.5 * period))
        throw Failure("--pump-on-s must lie after the first compared edge and before the four cycles ahead of the step");

    // A transistor run starts at its own trimmed vctrl, where the tank law can be several MHz off
    // the real oscillator, so the model starts there at the run's measured frequency instead.
    if (!std::isnan(start_offset))
        vctrl = plant.tank.vctrl_for(int(band), plant.parameters.target() + start_offset);

    print_plant(plant);
    std::printf("model_start_vctrl_v = %.4f\n", vctrl);
    std::printf("model_first_error_ps = %.3f\n", rows[0].error * 1e12);
    std::printf("model_step_row = %d\n", step_row);

    // The logic is out of the way: presets off, the pump held off until the run's turn-on
    Scenario scenario;
    scenario.direct = DirectControls{int(band), false, false, false, false};
    InitialState initial;
    initial.vctrl = vctrl;
    initial.fb_error = rows[0].error;
    Loop loop(plant, scenario, initial);
    double first = loop.first_reference();
    loop.scenario().reference_step = ReferenceStep{first + (step_row - 0.5) * period, lead};

    auto run = [&](double until) {
        loop.run_until(until);
        if (loop.overrun()) {
            print_overrun(loop, plant);
            std::exit(1);
        }
    };
    run(first + pump_delay);
    loop.scenario().direct->cp_en = true;

    // Mean offset over the four cycles before the step, as the run's is read
    double compare_from = first + step_delay - period / 2;
    run(compare_from - 4 * period);
    double before = loop.cycles();
    run(compare_from);
    double offset = (loop.cycles() - before) / (4 * period) - plant.parameters.target();
    std::printf("model_start_offset_mhz = %.3f\n", offset / 1e6);

    run(first + step_delay + (count - 0.5) * period);
    auto errors = loop.phase_errors();
    const auto &edges = loop.ref_edges();
    int compared = step_row + count;
    if (int(errors.size()) < compared)
        throw Failure("the model compared fewer reference edges than asked");
    for (int k = 0; k < compared; ++k)
        if (std::fabs(edges[k] - first - (rows[k].ref_edge - origin)) > 20e-12)
            throw Failure(trace + ": cycle " + std::to_string(k) + "'s reference edge is off the reference period, so it is not one run's trace");

    std::vector<double> run_errors;
    for (int k = 0; k < compared; ++k)
        run_errors.push_back(rows[k].error);
    double agreement = agreement_pct(errors, run_errors, step_row, count);
    std::printf("model_step_error_ps = %.3f\n", errors[step_row] * 1e12);
    std::printf("run_step_error_ps = %.3f\n", rows[step_row].error * 1e12);
    std::printf("model_error_pct = %.3f\n", agreement);
    std::printf("compared_cycles = %d\n", count);

    if (!out.empty()) {
        std::ofstream file(out);
        file << "cycle ref_edge_ns error_ps\n";
        file.precision(12);
        for (int k = 0; k < compared; ++k)
            file << k << " " << (edges[k] - first + origin) * 1e9 << " " << errors[k] * 1e12 << "\n";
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
        if (command == "search" && argc == 3)
            return search(argv[2]);
        if (command == "point" && argc == 5)
            return point(argv[2], argv[3], argv[4]);
        if (command == "step")
            return step(argc, argv);
        if (command == "jitter")
            return jitter(argc, argv);
    } catch (const Failure &failure) {
        std::cerr << "model: " << failure.what() << "\n";
        return 1;
    }
    usage();
}
