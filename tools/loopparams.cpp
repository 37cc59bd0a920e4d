// loopparams: model parameter lines and loop start settings from the bench's own runs
#include "loopparams.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>

using namespace loopparams;

static const double divide = 32;

static void usage()
{
    std::cerr << "usage: loopparams cm TABLE --tank P N --from S --to S\n"
                 "       loopparams frequency TABLE --tank P N --from S --to S [--fref-mhz F]\n"
                 "       loopparams tank --tank P N --from S --to S --point CODE VCTRL TABLE ...\n"
                 "       loopparams band --tank P N --from S --to S --point CODE VCTRL TABLE ...\n"
                 "       loopparams mid --tank P N --from S --to S --point CODE VCTRL TABLE ...\n"
                 "       loopparams pump SOURCE_TABLE SINK_TABLE --volts NAME --current NAME\n"
                 "       loopparams vpreset LO_TABLE MID_TABLE HI_TABLE --volts NAME --current NAME\n"
                 "       loopparams reset LOG | fbdiv LOG | window LOG\n"
                 "       loopparams admittance TABLE | feed TABLE\n"
                 "       loopparams trim PARAMS --band B --fref-mhz F --pass VCTRL GHZ [--pass VCTRL GHZ]\n"
                 "       loopparams offset TABLE --phase NAME --from S --to S\n"
                 "       loopparams count TABLE --tank P N --fb NAME --vdd V --from S --to S\n"
                 "       loopparams divider LOG TABLE --tank P N --fb NAME --vdd V --from S\n"
                 "       loopparams bias TABLE SWEEP --node NAME --volts NAME --current NAME --before S S --step S S\n"
                 "       loopparams start TABLE --ref NAME --fb NAME --vdd V --ref-delay S --after S --lead-ps P --step-cycles K --fref-mhz F --cycles N\n";
    std::exit(2);
}

struct Arguments {
    std::vector<std::string> files;
    std::map<std::string, std::vector<std::string>> options;

    bool has(const std::string &name) const { return options.count(name) != 0; }

    std::string text(const std::string &name, size_t index = 0) const
    {
        auto found = options.find(name);
        if (found == options.end() || found->second.size() <= index)
            throw Failure("missing " + name);
        return found->second[index];
    }

    double number(const std::string &name, size_t index = 0) const { return parse_number(text(name, index), name); }
};

// Options and how many values each takes; --point and --pass may repeat
static Arguments parse(int argc, char **argv)
{
    static const std::map<std::string, int> counts = {
        {"--tank", 2}, {"--from", 1}, {"--to", 1}, {"--point", 3}, {"--volts", 1},
        {"--current", 1}, {"--band", 1}, {"--pass", 2}, {"--ref", 1}, {"--fb", 1}, {"--vdd", 1},
        {"--ref-delay", 1}, {"--after", 1}, {"--lead-ps", 1}, {"--step-cycles", 1}, {"--phase", 1}, {"--fref-mhz", 1}, {"--cycles", 1},
        {"--node", 1}, {"--before", 2}, {"--step", 2}};
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            arguments.files.push_back(word);
            continue;
        }
        auto count = counts.find(word);
        if (count == counts.end())
            throw Failure("unknown option " + word);
        if (i + count->second >= argc)
            throw Failure(word + " takes " + std::to_string(count->second) + " values");
        bool repeats = word == "--point" || word == "--pass";
        if (arguments.has(word) && !repeats)
            throw Failure(word + " is given twice");
        for (int k = 0; k < count->second; ++k)
            arguments.options[word].push_back(argv[++i]);
    }
    return arguments;
}

static void one_file(const Arguments &arguments, size_t count)
{
    if (arguments.files.size() != count)
        throw Failure("expected " + std::to_string(count) + " files, got " + std::to_string(arguments.files.size()));
}

static void print_line(const std::string &key, const std::vector<double> &numbers)
{
    std::printf("%s", key.c_str());
    for (double number : numbers)
        std::printf(" %.9g", number);
    std::printf("\n");
}

static int run(const std::string &command, const Arguments &arguments)
{
    if (command == "cm" || command == "frequency") {
        one_file(arguments, 1);
        auto table = read_table(arguments.files[0]);
        std::string p = arguments.text("--tank", 0), n = arguments.text("--tank", 1);
        double from = arguments.number("--from"), to = arguments.number("--to");
        if (command == "cm") {
            std::printf("tank_cm = %.6f\n", common_mode(table, p, n, from, to));
            return 0;
        }
        double ghz = tank_frequency(table, p, n, from, to) / 1e9;
        std::printf("tank_ghz = %.9f\n", ghz);
        if (arguments.has("--fref-mhz"))
            std::printf("offset_mhz = %.3f\n", ghz * 1e3 - divide * arguments.number("--fref-mhz"));
        return 0;
    }

    if (command == "tank") {
        one_file(arguments, 0);
        std::string p = arguments.text("--tank", 0), n = arguments.text("--tank", 1);
        double from = arguments.number("--from"), to = arguments.number("--to");
        const auto &points = arguments.options.count("--point") ? arguments.options.at("--point") : std::vector<std::string>{};
        std::map<double, double> code0;
        std::map<int, std::pair<double, double>> bits;
        for (size_t k = 0; k < points.size(); k += 3) {
            double code = parse_number(points[k], "--point code"), volts = parse_number(points[k + 1], "--point vctrl");
            double ghz = tank_frequency(read_table(points[k + 2]), p, n, from, to) / 1e9;
            int whole = int(code);
            if (whole != code || (whole != 0 && (whole & (whole - 1))) || whole > 16 || whole < 0)
                throw Failure("--point: code " + points[k] + " is neither 0 nor a single bit");
            if (whole == 0 ? code0.count(volts) != 0 : bits.count(whole) != 0)
                throw Failure("--point: code " + points[k] + " at " + points[k + 1] + " V is given twice");
            if (whole == 0)
                code0[volts] = ghz;
            else
                bits[whole] = {volts, ghz};
        }
        if (code0.size() < 2)
            throw Failure("code 0 needs at least two vctrl points");
        if (bits.size() != 5)
            throw Failure("every single-bit code (1, 2, 4, 8, 16) needs a point");
        double mid = bits.begin()->second.first;
        std::vector<double> line;
        for (auto [volts, ghz] : code0)
            line.insert(line.end(), {volts, ghz});
        print_line("tank_code0", line);
        line = {mid};
        for (auto [code, point] : bits) {
            if (point.first != mid)
                throw Failure("the single-bit codes must share one vctrl");
            line.push_back(point.second);
        }
        print_line("tank_bits", line);
        return 0;
    }

    // One code at several vctrl, its own curve for the model's lock band
    if (command == "band") {
        one_file(arguments, 0);
        std::string p = arguments.text("--tank", 0), n = arguments.text("--tank", 1);
        double from = arguments.number("--from"), to = arguments.number("--to");
        const auto &points = arguments.options.count("--point") ? arguments.options.at("--point") : std::vector<std::string>{};
        std::map<double, double> curve;
        int band = -1;
        for (size_t k = 0; k < points.size(); k += 3) {
            double code = parse_number(points[k], "--point code"), volts = parse_number(points[k + 1], "--point vctrl");
            int whole = int(code);
            if (whole != code || whole < 0 || whole > 31)
                throw Failure("--point: code " + points[k] + " is not a 5-bit code");
            if (band >= 0 && whole != band)
                throw Failure("--point: codes " + std::to_string(band) + " and " + points[k] + " in one band curve");
            band = whole;
            if (curve.count(volts))
                throw Failure("--point: " + points[k + 1] + " V is given twice");
            curve[volts] = tank_frequency(read_table(points[k + 2]), p, n, from, to) / 1e9;
        }
        if (curve.size() < 3)
            throw Failure("a band curve needs at least three vctrl points");
        std::vector<double> line = {double(band)};
        for (auto [volts, ghz] : curve)
            line.insert(line.end(), {volts, ghz});
        print_line("tank_band", line);
        return 0;
    }

    // Several codes at one vctrl, the mid frequencies that the band search compares
    if (command == "mid") {
        one_file(arguments, 0);
        std::string p = arguments.text("--tank", 0), n = arguments.text("--tank", 1);
        double from = arguments.number("--from"), to = arguments.number("--to");
        const auto &points = arguments.options.count("--point") ? arguments.options.at("--point") : std::vector<std::string>{};
        std::map<int, double> codes;
        double mid = NAN;
        for (size_t k = 0; k < points.size(); k += 3) {
            double code = parse_number(points[k], "--point code"), volts = parse_number(points[k + 1], "--point vctrl");
            int whole = int(code);
            if (whole != code || whole < 0 || whole > 31)
                throw Failure("--point: code " + points[k] + " is not a 5-bit code");
            if (!std::isnan(mid) && volts != mid)
                throw Failure("--point: the mid codes must share one vctrl");
            mid = volts;
            if (codes.count(whole))
                throw Failure("--point: code " + points[k] + " is given twice");
            codes[whole] = tank_frequency(read_table(points[k + 2]), p, n, from, to) / 1e9;
        }
        if (codes.empty())
            throw Failure("mid takes at least one --point");
        std::vector<double> line = {mid};
        for (auto [code, ghz] : codes)
            line.insert(line.end(), {double(code), ghz});
        print_line("tank_mid", line);
        return 0;
    }

    if (command == "pump") {
        one_file(arguments, 2);
        std::string volts = arguments.text("--volts"), current = arguments.text("--current");
        auto source = pump_current(read_table(arguments.files[0]), volts, current, true);
        auto sink = pump_current(read_table(arguments.files[1]), volts, current, false);
        std::vector<double> line;
        for (size_t k = 0; k < source.volts.size(); ++k)
            line.insert(line.end(), {source.volts[k], source.microamps[k]});
        print_line("icp_source_ua", line);
        line.clear();
        for (size_t k = 0; k < sink.volts.size(); ++k)
            line.insert(line.end(), {sink.volts[k], sink.microamps[k]});
        print_line("icp_sink_ua", line);
        return 0;
    }

    if (command == "vpreset") {
        one_file(arguments, 3);
        std::string volts = arguments.text("--volts"), current = arguments.text("--current");
        std::vector<Thevenin> taps;
        for (const auto &file : arguments.files)
            taps.push_back(thevenin(read_table(file), volts, current));
        double ohms = preset_ohms(taps);
        print_line("vpreset_taps", {taps[0].volts, taps[1].volts, taps[2].volts});
        print_line("vpreset_ohm", {ohms});
        return 0;
    }

    if (command == "reset" || command == "fbdiv" || command == "window") {
        one_file(arguments, 1);
        const auto &log = arguments.files[0];
        auto values = read_values(log);
        if (command == "reset") {
            double lag = value(values, "reset_ns_lag", log), lead = value(values, "reset_ns_lead", log);
            print_line("reset_ns", {(lag + lead) / 2});
        } else if (command == "fbdiv") {
            print_line("fbdiv_delay_ns", {value(values, "delay_ns", log)});
            print_line("fbdiv_fmax_ghz", {value(values, "fmax_ghz", log)});
        } else {
            print_line("lock_window_ns", {lock_window_ns(values, log)});
        }
        return 0;
    }

    if (command == "admittance") {
        one_file(arguments, 1);
        auto table = read_table(arguments.files[0]);
        if (table.names.size() != 3)
            throw Failure(table.source + ": expected three columns, frequency, G and B");
        if (!(table.scale().front() > 0))
            throw Failure(table.source + ": frequencies must be positive");
        std::vector<double> line;
        for (size_t k = 0; k < table.scale().size(); ++k) {
            if (!(table.columns[2][k] > 0))
                throw Failure(table.source + ": B is not capacitive at " + std::to_string(table.scale()[k]) + " Hz");
            line.insert(line.end(), {table.scale()[k], table.columns[1][k], table.columns[2][k]});
        }
        print_line("vctrl_admittance", line);
        return 0;
    }

    if (command == "feed") {
        one_file(arguments, 1);
        print_line("vctrl_feed", feed_samples(read_table(arguments.files[0])));
        return 0;
    }

    if (command == "trim") {
        one_file(arguments, 1);
        std::ifstream in(arguments.files[0]);
        if (!in)
            throw Failure(arguments.files[0] + ": cannot open");
        auto tank = read_tank(in, arguments.files[0]);
        double band = arguments.number("--band");
        if (band != std::floor(band))
            throw Failure("--band takes a whole number");
        std::vector<std::pair<double, double>> passes;
        const auto &words = arguments.options.count("--pass") ? arguments.options.at("--pass") : std::vector<std::string>{};
        for (size_t k = 0; k < words.size(); k += 2)
            passes.push_back({parse_number(words[k], "--pass vctrl"), parse_number(words[k + 1], "--pass GHz")});
        std::printf("vctrl = %.5f\n", trim(tank, int(band), divide * arguments.number("--fref-mhz") / 1e3, passes));
        return 0;
    }

    if (command == "offset") {
        one_file(arguments, 1);
        auto table = read_table(arguments.files[0]);
        double hz = phase_offset(table, arguments.text("--phase"), arguments.number("--from"), arguments.number("--to"));
        std::printf("offset_mhz = %.3f\n", hz / 1e6);
        return 0;
    }

    if (command == "count") {
        one_file(arguments, 1);
        auto table = read_table(arguments.files[0]);
        auto count = count_cycles(table, arguments.text("--tank", 0), arguments.text("--tank", 1), arguments.text("--fb"),
                                  arguments.number("--vdd"), arguments.number("--from"), arguments.number("--to"), divide);
        std::printf("count_periods = %d\n", count.periods);
        std::printf("count_errors = %d\n", count.errors);
        std::printf("count_fewest = %d\n", count.fewest);
        std::printf("count_most = %d\n", count.most);
        return 0;
    }

    if (command == "divider") {
        one_file(arguments, 2);
        auto values = read_values(arguments.files[0]);
        auto table = read_table(arguments.files[1]);
        double delay_ns = value(values, "delay_ns", arguments.files[0]);
        if (!(delay_ns > 0 && delay_ns < 4))
            throw Failure(arguments.files[0] + ": the divider's delay of " + std::to_string(delay_ns) + " ns is not inside one fb period");
        // The deck times fb from the input cycle that its start state should make the cause, so a
        // start that slips the TSPC stages by a CML cycle reads the delay two input cycles long or
        // short (0.753 against 0.500 ns at fast, 1.181 against 0.681 ns at ss, 1.26 V and -40 C).
        // The sweep's own count, which reads 30 to 90 ps short of the deck, settles the whole
        // cycles, and the deck's finer figure is kept. A deck figure near half a CML cycle from
        // the count's is taken as no answer.
        std::string p = arguments.text("--tank", 0), n = arguments.text("--tank", 1), fb = arguments.text("--fb");
        double vdd = arguments.number("--vdd"), from = arguments.number("--from");
        double fitted_ns = 1e9 * divider_delay_fit(table, p, n, fb, vdd, from, int(divide), 0, 3e-9);
        const double cml_cycle_ns = 2 / 8.0;
        double slipped = std::round((delay_ns - fitted_ns) / cml_cycle_ns);
        double kept_ns = delay_ns - slipped * cml_cycle_ns;
        if (!(std::fabs(kept_ns - fitted_ns) < 0.11))
            throw Failure(arguments.files[0] + ": the deck's delay of " + std::to_string(delay_ns) + " ns is no whole number of CML cycles from the " +
                          std::to_string(fitted_ns) + " ns that the sweep's count gives");
        auto range = divider_range(table, p, n, fb, vdd, from, kept_ns * 1e-9, int(divide));
        std::printf("# the deck's delay %.4f ns, the sweep's count %.4f ns, %g CML cycles apart\n", delay_ns, fitted_ns, slipped);
        print_line("fbdiv_delay_ns", {kept_ns});
        print_line("fbdiv_fmax_ghz", {range.fmax_hz / 1e9});
        if (range.top)
            std::printf("# the divider divided to the sweep's top\n");
        return 0;
    }

    if (command == "bias") {
        one_file(arguments, 2);
        auto run = read_table(arguments.files[0]);
        auto sweep = read_table(arguments.files[1]);
        std::string node = arguments.text("--node");
        double before = window_mean(run, node, arguments.number("--before", 0), arguments.number("--before", 1));
        double step = window_mean(run, node, arguments.number("--step", 0), arguments.number("--step", 1));
        double share = bias_share(sweep, arguments.text("--volts"), arguments.text("--current"), step, before);
        std::printf("bias_before_v = %.5f\n", before);
        std::printf("bias_step_v = %.5f\n", step);
        std::printf("pump_share_pct = %.2f\n", 100 * share);
        return 0;
    }

    if (command == "start") {
        one_file(arguments, 1);
        auto table = read_table(arguments.files[0]);
        double vdd = arguments.number("--vdd"), period = 1e-6 / arguments.number("--fref-mhz");
        auto ref = crossings(table.scale(), table.column(arguments.text("--ref")), vdd / 2, true);
        auto fb = crossings(table.scale(), table.column(arguments.text("--fb")), vdd / 2, true);
        auto aligned = start(ref, arguments.number("--ref-delay"), fb, arguments.number("--after"), 0, period);
        double cycles = arguments.number("--cycles"), step_cycles = arguments.number("--step-cycles");
        if (cycles != std::floor(cycles) || step_cycles != std::floor(step_cycles))
            throw Failure("--cycles and --step-cycles take whole numbers");
        auto step = phase_step(aligned, int(step_cycles), arguments.number("--lead-ps") * 1e-12, period, int(cycles));
        std::printf("ref_delay_s = %.15g\n", aligned.ref_delay_s);
        std::printf("ref_lead_delay_s = %.15g\n", step.ref_lead_delay_s);
        std::printf("switch_s = %.15g\n", step.switch_s);
        std::printf("preroll_cycles = %d\n", aligned.preroll_cycles);
        std::printf("step_cycles = %d\n", int(step_cycles));
        std::printf("pump_on_s = %.15g\n", step.pump_on_s);
        std::printf("first_from_s = %.15g\n", step.first_from_s);
        std::printf("compared_ref_s = %.15g\n", step.compared_ref_s);
        std::printf("compare_from_s = %.15g\n", step.compare_from_s);
        std::printf("offset_from_s = %.15g\n", step.offset_from_s);
        std::printf("stop_s = %.15g\n", step.stop_s);
        return 0;
    }
    usage();
    return 2;
}

int main(int argc, char **argv)
{
    if (argc < 2)
        usage();
    try {
        return run(argv[1], parse(argc, argv));
    } catch (const Failure &failure) {
        std::cerr << "loopparams " << argv[1] << ": " << failure.what() << "\n";
        return 1;
    }
}
