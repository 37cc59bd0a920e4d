// spurmeas: oscillator gain, lock offset and reference spur from the pump bench's tables
#include "spurmeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

static void usage()
{
    std::cerr << "usage: spurmeas gain --fref-mhz F --from S --point VCTRL TABLE [--point VCTRL TABLE]...\n"
                 "       spurmeas offset --fref-mhz F --periods N --point PS TABLE COLUMN [--point PS TABLE COLUMN]...\n"
                 "       spurmeas spur TABLE --fref-mhz F --periods N --kvco-mhz-per-v K --vdd V\n";
    std::exit(2);
}

struct Point {
    double at;
    std::string table, column;
};

struct Options {
    std::map<std::string, double> values;
    std::vector<Point> points;
    std::vector<std::string> tables;

    double need(const std::string &name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw spurmeas::Failure("--" + name + " is missing");
        return found->second;
    }
};

// --point takes two words (gain) or three (offset)
static Options parse(int argc, char **argv, int point_words)
{
    Options options;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--point") {
            if (i + point_words >= argc)
                usage();
            Point point{pumpmeas::parse_number(argv[i + 1], "--point"), argv[i + 2], point_words == 3 ? argv[i + 3] : "tank"};
            options.points.push_back(point);
            i += point_words;
        } else if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc)
                usage();
            std::string name = word.substr(2);
            if (name != "fref-mhz" && name != "from" && name != "periods" && name != "kvco-mhz-per-v" && name != "vdd")
                usage();
            options.values[name] = pumpmeas::parse_number(argv[++i], word);
        } else {
            options.tables.push_back(word);
        }
    }
    return options;
}

static int periods_of(const Options &options)
{
    double periods = options.need("periods");
    if (periods < 2 || periods != std::floor(periods))
        throw spurmeas::Failure("--periods must be a whole number of at least 2");
    return int(periods);
}

static void gain(const Options &options)
{
    if (!options.tables.empty() || options.points.size() < 2)
        usage();
    double fref = options.need("fref-mhz") * 1e6, from = options.need("from");
    std::vector<std::pair<double, double>> points;
    for (const auto &point : options.points) {
        double hz = spurmeas::frequency(spurmeas::read_table(point.table), point.column, from);
        std::printf("freq_v%.3f_ghz = %.6f\n", point.at, hz * 1e-9);
        points.push_back({point.at, hz});
    }
    auto tuning = spurmeas::lock_point(points, 32 * fref);
    std::printf("target_ghz = %.6f\n", 32 * fref * 1e-9);
    std::printf("vctrl_lock_v = %.4f\n", tuning.vctrl_v);
    std::printf("kvco_mhz_per_v = %.2f\n", tuning.kvco_hz_per_v * 1e-6);
    std::printf("kvco_from_v = %.3f\n", tuning.low_v);
    std::printf("kvco_to_v = %.3f\n", tuning.high_v);
}

static void offset(const Options &options)
{
    if (!options.tables.empty() || options.points.size() < 2)
        usage();
    double fref = options.need("fref-mhz") * 1e6;
    int periods = periods_of(options);
    std::vector<std::pair<double, double>> points;
    for (const auto &point : options.points) {
        auto table = spurmeas::read_table(point.table);
        double drift = spurmeas::trend(spurmeas::window(table, point.column, fref, periods)).per_period;
        std::printf("drift_uv_at_%.2f_ps = %.3f\n", point.at, drift * 1e6);
        points.push_back({point.at, drift});
    }
    std::printf("last_drift_uv = %.3f\n", points.back().second * 1e6);
    std::printf("lock_source_offset_ps = %.3f\n", spurmeas::lock_offset(points));
}

static void spur(const Options &options)
{
    if (options.tables.size() != 1 || !options.points.empty())
        usage();
    double fref = options.need("fref-mhz") * 1e6, kvco = options.need("kvco-mhz-per-v") * 1e6;
    double vdd = options.need("vdd");
    int periods = periods_of(options);
    auto table = spurmeas::read_table(options.tables[0]);

    auto vctrl = spurmeas::window(table, "vctrl", fref, periods);
    auto gate = spurmeas::window(table, "gate", fref, periods);
    auto at_vctrl = spurmeas::ripple(vctrl), at_gate = spurmeas::ripple(gate);
    double skew = spurmeas::skew(table, "ref", "fb", vdd / 2, vctrl.time.front());

    std::printf("lock_offset_ps = %.3f\n", skew * 1e12);
    std::printf("vctrl_mean_v = %.5f\n", spurmeas::trend(vctrl).middle);
    std::printf("drift_uv_per_cycle = %.3f\n", at_vctrl.drift_per_period * 1e6);
    std::printf("ripple_mv = %.5f\n", at_vctrl.amplitude * 1e3);
    std::printf("gate_ripple_mv = %.5f\n", at_gate.amplitude * 1e3);
    std::printf("kvco_mhz_per_v = %.2f\n", kvco * 1e-6);
    std::printf("gate_spur_dbc = %.2f\n", spurmeas::spur_dbc(kvco, at_gate.amplitude, fref));
    std::printf("spur_dbc = %.2f\n", spurmeas::spur_dbc(kvco, at_vctrl.amplitude, fref));
}

int main(int argc, char **argv)
{
    if (argc < 2)
        usage();
    std::string mode = argv[1];
    try {
        if (mode == "gain")
            gain(parse(argc, argv, 2));
        else if (mode == "offset")
            offset(parse(argc, argv, 3));
        else if (mode == "spur")
            spur(parse(argc, argv, 3));
        else
            usage();
    } catch (const spurmeas::Failure &failure) {
        std::cerr << "spurmeas: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
