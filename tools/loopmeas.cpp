// loopmeas: start and lock phase error and supply power of a loop run
#include "loopmeas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>

static void usage()
{
    std::cerr << "usage: loopmeas TABLE --ref NAME --fb NAME --supply NAME --vdd V --fref-mhz F [--from S] [--to S] [--last N] [--cycles N] [--trace FILE] [--correction]\n"
                 "       loopmeas TABLE --align --ref NAME --fb NAME --tank NAME NAME --vdd V [--from S]\n";
    std::exit(2);
}

static double number(const char *text, const char *option)
{
    char *end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) {
        std::cerr << "loopmeas: " << option << " takes a number, not '" << text << "'\n";
        std::exit(2);
    }
    return value;
}

static int whole(const char *text, const char *option)
{
    double value = number(text, option);
    if (value != std::floor(value) || value < 1 || value > 1e6) {
        std::cerr << "loopmeas: " << option << " takes a whole number from 1, not '" << text << "'\n";
        std::exit(2);
    }
    return int(value);
}

int main(int argc, char **argv)
{
    std::string path, ref, fb, supply, trace, tank_p, tank_n;
    bool alignment = false, correction = false;
    loopmeas::Settings settings;
    bool have_vdd = false, have_fref = false, have_cycles = false;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        bool more = i + 1 < argc;
        if (word == "--ref" && more)
            ref = argv[++i];
        else if (word == "--fb" && more)
            fb = argv[++i];
        else if (word == "--supply" && more)
            supply = argv[++i];
        else if (word == "--vdd" && more)
            settings.vdd = number(argv[++i], "--vdd"), have_vdd = true;
        else if (word == "--fref-mhz" && more)
            settings.fref_hz = number(argv[++i], "--fref-mhz") * 1e6, have_fref = true;
        else if (word == "--from" && more)
            settings.from = number(argv[++i], "--from");
        else if (word == "--to" && more)
            settings.to = number(argv[++i], "--to");
        else if (word == "--align")
            alignment = true;
        else if (word == "--correction")
            correction = true;
        else if (word == "--tank" && i + 2 < argc)
            tank_p = argv[++i], tank_n = argv[++i];
        else if (word == "--trace" && more)
            trace = argv[++i];
        else if (word == "--last" && more)
            settings.last = whole(argv[++i], "--last");
        else if (word == "--cycles" && more)
            settings.cycles = whole(argv[++i], "--cycles"), have_cycles = true;
        else if (word[0] != '-' && path.empty())
            path = word;
        else
            usage();
    }
    if (alignment ? tank_p.empty() : supply.empty() || !have_fref || settings.last < 1)
        usage();
    if (have_cycles && alignment)
        usage();
    if (path.empty() || ref.empty() || fb.empty() || !have_vdd)
        usage();

    try {
        auto table = loopmeas::read_table(path);
        if (alignment) {
            auto found = loopmeas::align(table, ref, fb, tank_p, tank_n, settings.vdd, settings.from);
            std::printf("first_ref_s = %.15g\n", found.first_ref_s);
            std::printf("first_fb_s = %.15g\n", found.first_fb_s);
            std::printf("tank_ghz = %.9f\n", found.tank_hz / 1e9);
            std::printf("tank_cycles = %d\n", found.tank_cycles);
            return 0;
        }
        auto result = loopmeas::measure(table, ref, fb, supply, settings);
        std::printf("start_error_ps = %.3f\n", result.start_error_ps);
        std::printf("lock_error_ps = %.3f\n", result.lock_error_ps);
        std::printf("final_error_ps = %.3f\n", result.final_error_ps);
        std::printf("power_mw = %.4f\n", result.power_mw);
        std::printf("compared_edges = %d\n", result.compared_edges);
        if (correction) {
            if (std::isnan(result.correction_pct))
                throw loopmeas::Failure("the first compared error is under 1 ps, so no correction can be read");
            std::printf("correction_pct = %.2f\n", result.correction_pct);
        }
        if (!trace.empty()) {
            std::ofstream out(trace);
            out << "cycle ref_edge_ns error_ps\n";
            for (size_t i = 0; i < result.errors.size(); ++i)
                out << i << " " << result.edges[i] * 1e9 << " " << result.errors[i] * 1e12 << "\n";
            if (!out)
                throw loopmeas::Failure(trace + ": cannot write");
        }
    } catch (const loopmeas::Failure &failure) {
        std::cerr << "loopmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
