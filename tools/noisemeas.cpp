// noisemeas: impulse sensitivity, oscillator phase noise, device spectra and edge slopes
#include "noisemeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

using namespace noisemeas;

namespace {

[[noreturn]] void usage()
{
    std::cerr << "usage: noisemeas bias TABLE --before-s T --points M\n"
                 "       noisemeas isf TABLE --first-s T --spacing-s S --count N --charge-fc Q\n"
                 "       noisemeas oscillator TABLE --first-s T --spacing-s S --count N --charge-fc Q --points M NOISE_LOG [--params]\n"
                 "       noisemeas spectrum TABLE --column NAME --key KEY\n"
                 "       noisemeas trip TABLE --column NAME --level V\n"
                 "       noisemeas edge NAME NOISE_TABLE TRACE --column NAME --level V --from-s T (--rising | --falling)\n";
    std::exit(2);
}

struct Options {
    std::vector<std::string> files;
    std::map<std::string, std::string> values;
    bool params = false, rising = false, falling = false;

    double number(const std::string &name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            usage();
        return parse_number(found->second, "--" + name);
    }
    const std::string &word(const std::string &name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            usage();
        return found->second;
    }
};

Options parse(int argc, char **argv, int from)
{
    Options options;
    for (int i = from; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--params")
            options.params = true;
        else if (word == "--rising")
            options.rising = true;
        else if (word == "--falling")
            options.falling = true;
        else if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc)
                usage();
            options.values[word.substr(2)] = argv[++i];
        } else
            options.files.push_back(word);
    }
    return options;
}

std::vector<double> kick_times(const Options &options)
{
    double first = options.number("first-s"), spacing = options.number("spacing-s"), count = options.number("count");
    if (count != std::floor(count) || count < 4 || !(spacing > 0))
        throw Failure("--count takes a whole number of at least 4 and --spacing-s a positive time");
    std::vector<double> times;
    for (int k = 0; k < int(count); ++k)
        times.push_back(first + k * spacing);
    return times;
}

KickSettings settings_of(const Options &options)
{
    KickSettings settings;
    settings.charge = options.number("charge-fc") * 1e-15;
    if (options.values.count("settle-cycles"))
        settings.settle_cycles = options.number("settle-cycles");
    if (options.values.count("drift-order")) {
        double order = options.number("drift-order");
        if (order != std::floor(order) || order < 1 || order > 8)
            throw Failure("--drift-order takes 1 to 8");
        settings.drift_order = int(order);
    }
    return settings;
}

// options first, so a missing one reads as usage before any file is opened
IsfResult isf_of(const std::string &path, const Options &options)
{
    auto settings = settings_of(options);
    auto times = kick_times(options);
    return extract_isf(read_table(path), times, settings);
}

void print_isf(const IsfResult &isf, bool kicks)
{
    double squares = 0, mean = 0;
    for (const auto &kick : isf.kicks) {
        squares += kick.sensitivity * kick.sensitivity / isf.kicks.size();
        mean += kick.sensitivity / isf.kicks.size();
    }
    std::printf("isf_kicks = %zu\n", isf.kicks.size());
    std::printf("isf_period_ps = %.4f\n", isf.period * 1e12);
    std::printf("isf_swing_v = %.4f\n", isf.swing);
    std::printf("isf_swing_change_pct = %.3f\n", 100 * isf.swing_change);
    std::printf("isf_fit_residual_fs = %.3f\n", isf.residual * 1e15);
    std::printf("isf_rms_rad_per_fc = %.6f\n", std::sqrt(squares) * 1e-15);
    std::printf("isf_dc_rad_per_fc = %.6f\n", mean * 1e-15);
    if (!kicks)
        return;
    std::printf("phase_deg rad_per_fc\n");
    for (const auto &kick : isf.kicks)
        std::printf("%.2f %.6f\n", kick.phase * 180 / M_PI, kick.sensitivity * 1e-15);
}

int bias(const Options &options)
{
    if (options.files.size() != 1)
        usage();
    double points = options.number("points");
    if (points != std::floor(points))
        usage();
    auto table = read_table(options.files[0]);
    auto found = bias_points(table, options.number("before-s"), int(points));
    for (size_t k = 0; k < found.size(); ++k) {
        std::printf("bias %zu %.6f", k, found[k].phase);
        for (double value : found[k].values)
            std::printf(" %.9g", value);
        std::printf("\n");
    }
    return 0;
}

int isf(const Options &options)
{
    if (options.files.size() != 1)
        usage();
    print_isf(isf_of(options.files[0], options), true);
    return 0;
}

int oscillator(const Options &options)
{
    if (options.files.size() != 2)
        usage();
    double points = options.number("points");
    if (points != std::floor(points) || points < 4)
        usage();
    auto result = isf_of(options.files[0], options);
    check_spread(result);
    std::vector<double> phases;
    for (int k = 0; k < int(points); ++k)
        phases.push_back(2 * M_PI * k / points);
    auto noise = oscillator_noise(result, phases, read_noise_log(options.files[1]));
    if (options.params) {
        std::printf("oscillator_white %.6e\n", noise.white);
        std::printf("oscillator_flicker %.6e\n", noise.flicker);
        return 0;
    }
    print_isf(result, false);
    std::printf("osc_white_rad2hz = %.6e\n", noise.white);
    std::printf("osc_flicker_rad2hz2 = %.6e\n", noise.flicker);
    std::printf("osc_flicker_corner_khz = %.3f\n", noise.flicker / noise.white / 1e3);
    for (double f : {1e5, 1e6, 1e7})
        std::printf("osc_free_pn_%gmhz_dbc = %.2f\n", f / 1e6, 10 * std::log10(noise.phase_density(f) / 2));
    for (const auto &[name, share] : noise.white_share)
        std::printf("osc_white_share_pct_%s = %.2f\n", name.c_str(), 100 * share);
    for (const auto &[name, share] : noise.flicker_share)
        std::printf("osc_flicker_share_pct_%s = %.2f\n", name.c_str(), 100 * share);
    std::printf("note: the oscillator's phase noise is an estimate from its simulated impulse sensitivity and .noise at the cycle's bias points\n");
    return 0;
}

int spectrum(const Options &options)
{
    if (options.files.size() != 1)
        usage();
    auto pairs = noisemeas::spectrum(read_table(options.files[0]), options.word("column"));
    std::printf("%s", options.word("key").c_str());
    for (const auto &[f, density] : pairs)
        std::printf(" %.6e %.6e", f, density);
    std::printf("\n");
    return 0;
}

int trip(const Options &options)
{
    if (options.files.size() != 1)
        usage();
    std::printf("%.6f\n", crossing_of(read_table(options.files[0]), options.word("column"), options.number("level")));
    return 0;
}

int edge(const Options &options)
{
    if (options.files.size() != 3 || options.rising == options.falling)
        usage();
    auto pairs = noisemeas::spectrum(read_table(options.files[1]), "onoise_spectrum");
    auto trace = read_table(options.files[2]);
    double slope = edge_slope(trace, options.word("column"), options.number("level"), options.rising, options.number("from-s"));
    std::printf("edge_%s %.6e", options.files[0].c_str(), std::fabs(slope) * 1e-9);
    for (const auto &[f, density] : pairs)
        std::printf(" %.6e %.6e", f, density);
    std::printf("\n");
    return 0;
}

}

int main(int argc, char **argv)
{
    if (argc < 3)
        usage();
    std::string command = argv[1];
    try {
        auto options = parse(argc, argv, 2);
        if (command == "bias")
            return bias(options);
        if (command == "isf")
            return isf(options);
        if (command == "oscillator")
            return oscillator(options);
        if (command == "spectrum")
            return spectrum(options);
        if (command == "trip")
            return trip(options);
        if (command == "edge")
            return edge(options);
    } catch (const Failure &failure) {
        std::cerr << "noisemeas: " << failure.what() << "\n";
        return 1;
    }
    usage();
}
