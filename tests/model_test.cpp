// Known answers of the loop model
#include "check.hpp"
#include "linear.hpp"
#include "loop.hpp"

#include <complex>
#include <fstream>
#include <sstream>

using namespace model;

static const char *nominal_path = "tests/cases/model_nominal.params";

// Samples of C0 with one series R-C, 20 a decade
static std::vector<AdmittanceSample> textbook_samples(double r, double c1, double c2)
{
    NetworkValues values{c2, {{{2 * r, c1 / 2}, {2 * r, c1 / 2}}}};
    std::vector<AdmittanceSample> samples;
    for (int i = 0; i <= 100; ++i) {
        double f = 1e4 * std::pow(10, i / 20.0);
        auto y = values.admittance(f);
        samples.push_back({f, y.real(), y.imag()});
    }
    return samples;
}

static void linear_textbook()
{
    double r = 11e3, c1 = 12.5e-12, c2 = 1e-12, kvco = -300e6;
    int divide = 32;
    for (double unity : {2e6, 4e6}) {
        double w = 2 * M_PI * unity;
        std::complex<double> s(0, w);
        auto z = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * c1 * c2 / (c1 + c2)));
        LinearLoop loop{w * divide / (std::fabs(kvco) * std::abs(z)), kvco, divide, 0, textbook_samples(r, c1, c2)};
        auto figures = analyse_linear(loop);
        double margin = (std::atan(w * r * c1) - std::atan(w * r * c1 * c2 / (c1 + c2))) * 180 / M_PI;
        std::string name = "linear loop at " + std::to_string(int(unity / 1e6)) + " MHz: ";
        near(figures.bandwidth, unity, 0.01 * unity, name + "unity gain");
        near(figures.phase_margin, margin, 0.01 * margin, name + "margin");
    }

    // Delay lowers the margin by w * delay
    double w = 2 * M_PI * 4e6;
    std::complex<double> s(0, w);
    auto z = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * c1 * c2 / (c1 + c2)));
    LinearLoop plain{w * divide / (std::fabs(kvco) * std::abs(z)), kvco, divide, 0, textbook_samples(r, c1, c2)};
    LinearLoop delayed = plain;
    delayed.delay = 2e-9;
    double lost = analyse_linear(plain).phase_margin - analyse_linear(delayed).phase_margin;
    near(lost, w * 2e-9 * 180 / M_PI, 0.3, "linear loop: delay costs w times delay");

    LinearLoop weak = plain;
    weak.icp /= 1e6;
    throws<Failure>([&] { analyse_linear(weak); }, "linear loop: unity gain below the samples fails");
}

static void network_exact()
{
    // One branch: a step current into C0 with R-C behind it
    {
        double c0 = 1e-12, r = 10e3, c = 10e-12, current = 50e-6;
        Network single(NetworkValues{c0, {{r, c}}});
        double tau = r * c0 * c / (c0 + c), t = 15e-9;
        double want = current * t / (c0 + c) + current * r * c * c / ((c0 + c) * (c0 + c)) * (1 - std::exp(-t / tau));
        near(single.advance(Network::at_rest(0), t, current, 0, 0).vctrl(), want, 1e-6 * want, "network of one branch, step current");
    }

    // Two equal branches act as one of R/2 and 2C
    double c0 = 1e-12, r = 20e3, c = 5e-12, current = 100e-6;
    Network network(NetworkValues{c0, {{{r, c}, {r, c}}}});
    double req = r / 2, ceq = 2 * c, tau = req * c0 * ceq / (c0 + ceq);
    for (double t : {3e-9, 20e-9, 200e-9}) {
        auto state = network.advance(Network::at_rest(0), t, current, 0, 0);
        double want = current * t / (c0 + ceq) + current * req * ceq * ceq / ((c0 + ceq) * (c0 + ceq)) * (1 - std::exp(-t / tau));
        near(state.vctrl(), want, 1e-6 * want, "network step current at " + std::to_string(int(t * 1e9)) + " ns");
    }

    // Split steps give the same as one step
    auto whole = network.advance(Network::at_rest(0.2), 50e-9, current, 0, 0);
    auto half = network.advance(network.advance(Network::at_rest(0.2), 25e-9, current, 0, 0), 25e-9, current, 0, 0);
    near(half.vctrl(), whole.vctrl(), 1e-9, "network steps compose");

    // A source through a conductance settles at source + I/G
    auto settled = network.advance(Network::at_rest(0), 1e-3, -20e-6, 1 / 3000.0, 0.6);
    near(settled.vctrl(), 0.6 - 20e-6 * 3000, 1e-9, "network settles at the tap less I*R");
    near(settled.v[1], settled.vctrl(), 1e-9, "network branch capacitor settles with the node");
}

static void network_fit()
{
    auto p = read_parameters(nominal_path);
    auto fit = fit_network(p.admittance);
    check(fit.worst_error < 0.01, "fit of the nominal admittance within 1%");
    near(fit.values.branches[0].resistance, 11e3, 110, "fit finds the filter's 11k");
    near(fit.values.branches[0].capacitance, 12.5e-12, 0.125e-12, "fit finds the filter's 12.5p");
    near(fit.values.branches[1].resistance, 8e3, 80, "fit finds the gates' 8k feed");
    near(fit.values.c0, 1.15e-12, 0.02e-12, "fit finds 1.15 pF on the node");
}

static void fit_failure()
{
    auto p = read_parameters(nominal_path);
    for (auto &sample : p.admittance)
        sample.conductance = -sample.conductance;
    throws<Failure>([&] { make_plant(p); }, "fit fails on a node with a negative conductance");

    // A small fast branch on top of the nominal node needs the third branch
    p = read_parameters(nominal_path);
    NetworkValues extra{1e-13, {{300, 0.3e-12}}};
    for (auto &sample : p.admittance) {
        auto y = extra.admittance(sample.frequency);
        sample.conductance += y.real();
        sample.susceptance += y.imag();
    }
    check(fit_network(p.admittance, 2).worst_error > 0.02, "two branches miss a fast third one");
    auto plant = make_plant(p);
    check(plant.network.branches.size() == 3 && plant.fit_error < 0.01, "the plant takes a third branch when the node needs it");
    near(plant.network.branches[2].resistance, 300, 3, "third branch's resistance");
}

static void filter_branch_pick()
{
    // A leakage branch of huge C sorts first, but its corner lies far below the samples
    NetworkValues values{1.8e-12, {{{4.19e6, 0.479}, {3580, 78.75e-12}, {2183, 0.687e-12}}}};
    const auto &filter = filter_branch(values, 1e4);
    near(filter.resistance, 3580, 1e-6, "the filter is the R-C branch with its corner in the span, not the leakage");
    near(filter.capacitance, 78.75e-12, 1e-18, "the filter's C1");
    // in the other order too
    NetworkValues reversed{1.8e-12, {{{2183, 0.687e-12}, {3580, 78.75e-12}, {4.19e6, 0.479}}}};
    near(filter_branch(reversed, 1e4).resistance, 3580, 1e-6, "the filter found whatever the order");
    // a node with no branch whose corner is in the span fails
    NetworkValues leak_only{1.8e-12, {{{4.19e6, 0.479}}}};
    throws<Failure>([&] { filter_branch(leak_only, 1e4); }, "no filter branch fails");
}

static void tank_law()
{
    // x = 1/f^2 is 0.01 at 0.3 V and 0.016 at 0.9 V (GHz), linear between
    Curve code0{{0.3, 0.9}, {10e9, 1e9 / std::sqrt(0.016)}};
    std::array<double, 5> bits;
    for (int k = 0; k < 5; ++k)
        bits[k] = 1e9 / std::sqrt(0.013 + 0.0001 * (1 << k));
    Tank tank(code0, 0.6, bits);
    near(tank.frequency(0, 0.6), 1e9 / std::sqrt(0.013), 1e3, "tank code 0 at mid");
    near(tank.frequency(0, 0.45), 1e9 / std::sqrt(0.0115), 1e3, "tank code 0 between points");
    near(tank.frequency(6, 0.6), 1e9 / std::sqrt(0.0136), 1e3, "tank code 6 adds bits 1 and 2");
    near(tank.frequency(31, 0.9), 1e9 * (1 / std::sqrt(0.0161) + 1 / std::sqrt(0.016) - 1 / std::sqrt(0.013)), 1e3,
         "tank code 31 at the top adds code 0's shift in frequency");
    near(tank.frequency(0, 0.0), 1e9 / std::sqrt(0.007), 1e3, "tank extrapolates linearly below the table");
    double f = 1e9 / std::sqrt(0.013);
    near(tank.kvco(1, 0.6), -0.5 * f * f * f * 0.01e-18, 1e3, "tank Kvco is code 0's -f^3/2 dx/dv");
    near(tank.kvco(31, 0.6), tank.kvco(0, 0.6), 1e-3, "tank Kvco is the same at every code");
    near(tank.vctrl_for(5, tank.frequency(5, 0.7)), 0.7, 1e-9, "tank inverse");

    // One code moves vctrl by about 0.06 V here: the pick must take the nearer side either way
    for (int k = 0; k < 5; ++k)
        bits[k] = 1e9 / std::sqrt(0.013 + 0.001 * (1 << k));
    tank = Tank(code0, 0.6, bits);
    double step = tank.vctrl_for(6, tank.frequency(7, 0.6)) - 0.6;
    check(step > 0.05 && step < 0.07, "tank pick case: one code is about 0.06 V");
    auto above = tank.pick(tank.frequency(6, 0.6 + 0.4 * step), 0.6);
    check(above.band == 6 && std::fabs(above.vctrl - (0.6 + 0.4 * step)) < 1e-9, "tank pick nearest mid from above");
    auto below = tank.pick(tank.frequency(6, 0.6 - 0.4 * step), 0.6);
    check(below.band == 6 && std::fabs(below.vctrl - (0.6 - 0.4 * step)) < 1e-9, "tank pick nearest mid from below");
    auto flip = tank.pick(tank.frequency(6, 0.6 + 0.6 * step), 0.6);
    check(flip.band == 7 && std::fabs(flip.vctrl - (0.6 - 0.4 * step)) < 2e-3, "tank pick moves to the next code past half a step");
}

// Band 9 measured on its own: x is 0.0100 at 0.3 V, 0.0125 at 0.6 V and 0.0200 at 0.9 V, so
// its slope at mid is steeper than code 0's 0.01 per volt
static void tank_band_law()
{
    Curve code0{{0.3, 0.9}, {10e9, 1e9 / std::sqrt(0.016)}};
    std::array<double, 5> bits;
    for (int k = 0; k < 5; ++k)
        bits[k] = 1e9 / std::sqrt(0.013 + 0.0001 * (1 << k));
    Curve band9{{0.3, 0.6, 0.9}, {1e9 / std::sqrt(0.0100), 1e9 / std::sqrt(0.0125), 1e9 / std::sqrt(0.0200)}};
    Tank plain(code0, 0.6, bits);
    Tank tank(code0, 0.6, bits, 9, band9);
    check(tank.measured_band() == 9 && plain.measured_band() == -1, "tank band law: the measured band is known");
    near(tank.frequency(9, 0.3), 1e9 / std::sqrt(0.0100), 1e3, "tank band law at its first point");
    near(tank.frequency(9, 0.9), 1e9 / std::sqrt(0.0200), 1e3, "tank band law at its last point");
    near(tank.frequency(8, 0.45), plain.frequency(8, 0.45), 1e-3, "tank band law leaves the other bands");
    near(tank.kvco(8, 0.6), plain.kvco(0, 0.6), 1e-3, "tank band law leaves the other bands' Kvco");
    // the Hermite slope at an inner point is the mean of its secants when both rise
    double f = 1e9 / std::sqrt(0.0125), slope = (0.0025 / 0.3 + 0.0075 / 0.3) / 2 * 1e-18;
    near(tank.kvco(9, 0.6), -0.5 * f * f * f * slope, 1e3, "tank band law Kvco is the band's own -f^3/2 dx/dv");
    check(std::fabs(tank.kvco(9, 0.6)) > 1.5 * std::fabs(plain.kvco(9, 0.6)), "tank band law Kvco is steeper than code 0's shape there");
    near(tank.vctrl_for(9, tank.frequency(9, 0.75)), 0.75, 1e-9, "tank band law inverse");
    throws<Failure>([&] { Tank(code0, 0.6, bits, 32, band9); }, "tank band law rejects a code above 31");
}

static void reader()
{
    auto p = read_parameters(nominal_path);
    near(p.fref, 250e6, 1, "reader: fref");
    check(p.tank_code0.x.size() == 5 && p.admittance.size() == 41, "reader: table sizes");
    near(p.icp_sink.at(0.6), 235e-6, 1e-9, "reader: sink at mid in A");

    auto fails_with = [](const std::string &path, const std::string &words) {
        try {
            read_parameters(path);
        } catch (const Failure &failure) {
            std::string what = failure.what();
            return what.find(path) != std::string::npos && what.find(words) != std::string::npos;
        }
        return false;
    };
    check(fails_with("tests/cases/model_missing_key.params", "key 'reset_ns' is missing"), "reader fails on a missing key");
    check(fails_with("tests/cases/model_garbled.params", "key 'fbdiv_delay_ns' has '0.2x'"), "reader fails on a garbled number");
    check(fails_with("tests/cases/model_odd_table.params", "key 'icp_sink_ua' has an odd count"), "reader fails on an odd table");
    check(fails_with("tests/cases/model_unsorted.params", "key 'tank_code0' has vctrl that does not rise"), "reader fails on unsorted vctrl");
    check(fails_with("tests/cases/no_such_file.params", "cannot open"), "reader fails on a missing file");
    check(p.tank_band == -1, "reader: no measured band without tank_band");

    std::ifstream in(nominal_path);
    std::stringstream text;
    text << in.rdbuf();
    auto with = [&](const std::string &line) { return parse_parameters(text.str() + line + "\n", "case"); };
    auto measured = with("tank_band 14 0.35 8.10 0.6 8.00 0.85 7.85");
    check(measured.tank_band == 14 && measured.tank_band_curve.x.size() == 3, "reader: tank_band's code and points");
    near(measured.tank_band_curve.y[1], 8.00e9, 1, "reader: tank_band in Hz");
    auto band_fails = [&](const std::string &line, const std::string &words) {
        try {
            with(line);
        } catch (const Failure &failure) {
            return std::string(failure.what()).find(words) != std::string::npos;
        }
        return false;
    };
    check(band_fails("tank_band 14 0.35 8.10 0.6 8.00 0.85", "at least three pairs"), "reader fails on a tank_band with half a pair");
    check(band_fails("tank_band 14 0.35 8.10 0.6 8.00", "at least three pairs"), "reader fails on a tank_band of two points");
    check(band_fails("tank_band 14.5 0.35 8.10 0.6 8.00 0.85 7.85", "code from 0 to 31"), "reader fails on a tank_band without a code");
    check(band_fails("tank_band 14 0.35 8.10 0.85 8.00 0.6 7.85", "does not rise"), "reader fails on a tank_band out of order");
}

// The node alone holds the charge: the branches sit behind 1 Gohm
static Plant pump_plant(double icp, double share = 1)
{
    auto p = read_parameters(nominal_path);
    p.icp_source = Curve{{0.3, 0.9}, {icp, icp}};
    p.icp_sink = p.icp_source;
    p.charge_fraction = Curve{{0.3, 0.9}, {share, share}};
    return make_plant(p, NetworkValues{2e-12, {{{1e9, 1e-12}, {1e9, 1e-12}}}});
}

static void pump_sign()
{
    double icp = 235e-6, c0 = 2e-12;
    auto plant = pump_plant(icp);
    auto weak = pump_plant(icp, 0.8);
    for (double error : {200e-12, -300e-12}) {
        Scenario scenario;
        scenario.direct = DirectControls{15, false, false, false, true};
        InitialState initial;
        initial.vctrl = 0.6;
        initial.fb_error = error;
        Loop loop(weak, scenario, initial);
        loop.run_until(loop.first_reference() + loop.reference_period() / 2);
        near(std::fabs(loop.vctrl() - 0.6), 0.8 * icp * std::fabs(error) / c0, 0.002 * icp * std::fabs(error) / c0,
             std::string(error > 0 ? "late" : "early") + " fb: 80% of the charge of one pulse");
    }
    for (double error : {200e-12, -300e-12}) {
        Scenario scenario;
        scenario.direct = DirectControls{15, false, false, false, true};
        InitialState initial;
        initial.vctrl = 0.6;
        initial.fb_error = error;
        Loop loop(plant, scenario, initial);
        check(loop.phase_errors().empty(), "no edge before the start");
        loop.run_until(loop.first_reference() + loop.reference_period() / 2);

        std::string side = error > 0 ? "late fb" : "early fb";
        near(loop.phase_errors().at(0), error, 1e-15, side + ": first error placed");
        check(error > 0 ? loop.vctrl() < 0.6 : loop.vctrl() > 0.6, side + (error > 0 ? " sinks" : " sources"));
        near(std::fabs(loop.vctrl() - 0.6), icp * std::fabs(error) / c0, 0.01 * icp * std::fabs(error) / c0, side + ": charge of one pulse");
    }
}

// Continuous loop with R, C1 and C2: E(s) = e0 s (1 + s t2) / (t2 s^3 + s^2 + K t1 s + K)
static double analytic_error(double t, double e0, double k, double t1, double t2)
{
    using complex = std::complex<double>;
    double a[3] = {1 / t2, k * t1 / t2, k / t2};   // monic s^3 + a0 s^2 + a1 s + a2
    auto d = [&](complex s) { return ((s + a[0]) * s + a[1]) * s + a[2]; };
    complex roots[3] = {complex(0.4, 0.9), complex(0.4, 0.9) * complex(0.4, 0.9), complex(0.4, 0.9) * complex(0.4, 0.9) * complex(0.4, 0.9)};
    double scale = std::cbrt(k / t2);
    for (auto &root : roots)
        root *= scale;
    for (int iteration = 0; iteration < 500; ++iteration)
        for (int i = 0; i < 3; ++i) {
            complex denominator = 1;
            for (int j = 0; j < 3; ++j)
                if (j != i)
                    denominator *= roots[i] - roots[j];
            roots[i] -= d(roots[i]) / denominator;
        }
    complex sum = 0;
    for (auto p : roots) {
        complex derivative = 3.0 * t2 * p * p + 2.0 * p + k * t1;
        sum += p * (1.0 + p * t2) / derivative * std::exp(p * t);
    }
    return e0 * sum.real();
}

static void phase_step()
{
    // Slow loop (unity gain near 200 kHz) on two equal branches acting as R, C1
    double r = 2.4e3, c1 = 400e-12, c2 = 20e-12, e0 = 100e-12;
    auto p = read_parameters(nominal_path);
    NetworkValues values{c2, {{{2 * r, c1 / 2}, {2 * r, c1 / 2}}}};
    Tank tank(p);
    double vctrl = tank.vctrl_for(15, p.target());
    double kvco = std::fabs(tank.kvco(15, vctrl));
    double icp = 40e-6;
    p.icp_source = Curve{{0.3, 0.9}, {icp, icp}};
    p.icp_sink = p.icp_source;
    p.charge_fraction = Curve{{0.3, 0.9}, {1, 1}};
    auto plant = make_plant(p, values);
    plant.feed_tau = 0;

    Scenario scenario;
    scenario.direct = DirectControls{15, false, false, false, true};
    InitialState initial;
    initial.vctrl = vctrl;
    initial.fb_error = e0;
    Loop loop(plant, scenario, initial);
    loop.run_until(loop.first_reference() + 4000.5 * loop.reference_period());
    auto errors = loop.phase_errors();

    double k = icp * kvco / (p.divide * (c1 + c2)), t1 = r * c1, t2 = r * c1 * c2 / (c1 + c2);
    for (int cycle : {100, 250, 500, 1000, 2000}) {
        double t = cycle * loop.reference_period();
        double want = analytic_error(t, e0, k, t1, t2);
        std::printf("     cycle %d: model %.2f ps, continuous %.2f ps\n", cycle, errors.at(cycle) * 1e12, want * 1e12);
        near(errors.at(cycle), want, 0.01 * e0, "phase step at cycle " + std::to_string(cycle) + " against the continuous loop");
    }
}

// The logic runs its search, but the oscillator sits at a fixed band and vctrl
static void monitor_count()
{
    auto plant = make_plant(read_parameters(nominal_path));
    double vctrl = plant.parameters.tap_mid;
    for (int band : {15, 31}) {
        Scenario scenario;
        scenario.direct = DirectControls{band, true, false, false, false};
        Loop loop(plant, scenario, InitialState{vctrl, {}, 4});
        loop.run_until(70e-6);
        double count = loop.read_register(3) & 0xfff;
        double want = 1024 * plant.tank.frequency(band, vctrl) / plant.parameters.target();
        near(count, want, 2, "monitor count at band " + std::to_string(band));
    }
}

static void scenarios()
{
    auto plant = make_plant(read_parameters(nominal_path));
    Scenario held;
    held.direct = DirectControls{15, false, false, false, false};

    Scenario stopped = held;
    stopped.reference_stops.push_back({1e-6, 2e-6});
    Loop gap(plant, stopped, InitialState{0.6, {}, 4});
    gap.run_until(3e-6);
    long inside = 0, after = 0;
    for (double edge : gap.ref_edges()) {
        inside += edge >= 1e-6 && edge < 2e-6;
        after += edge >= 2e-6;
    }
    check(inside == 0 && after == 250, "reference stop drops its edges and only those");

    Scenario parked = held;
    parked.parked = ParkedOscillator{0.004 * plant.parameters.target()};
    Loop counted(plant, parked, InitialState{0.6, {}, 4});
    counted.run_until(25e-6);
    const auto &clk = counted.clk_rising_edges();
    near(counted.fb4_edges_between(clk.at(200), clk.at(1224)), 1024 * 1.004, 1, "true fb4 count of a 1024-cycle window");
    near(counted.frequency(), 1.004 * plant.parameters.target(), 1, "parked oscillator ignores vctrl");

    Loop port(plant, held, InitialState{0.6, {}, 4});
    port.run_until(1e-6);
    int reset_value = port.read_register(4) & 0x1f;
    port.write_register(4, 9);
    int written = port.read_register(4) & 0x1f;
    check(reset_value == 6 && written == 9, "register port reads REACH's reset value and then the value written");

    Scenario dead = held;
    dead.direct->cp_en = true;
    dead.dead_pump = true;
    Loop idle(plant, dead, InitialState{0.6, 300e-12, 4});
    idle.run_until(1e-6);
    near(idle.vctrl(), 0.6, 1e-12, "dead pump leaves vctrl alone");

    // A 1.5 ns late fb gives an up pulse of 1.85 ns with the reset
    for (double window : {1.7e-9, 2.0e-9}) {
        Scenario widened = held;
        widened.lock_window = window;
        Loop wide(plant, widened, InitialState{0.6, 1.5e-9, 4});
        wide.run_until(wide.first_reference() + wide.reference_period() / 2);
        check(wide.pulse_long() == (window < 1.85e-9), "lock_window of " + std::to_string(window * 1e9) + " ns");
    }
}

static void tank_edits()
{
    auto p = read_parameters(nominal_path);
    Tank plain(p);
    TankEdit faster;
    faster.frequency_scale = 1.1;
    Tank fast(edit_tank(p, faster));
    near(fast.frequency(21, 0.5), 1.1 * plain.frequency(21, 0.5), 1e3, "tank edit scales every band");

    TankEdit gap;
    gap.bit_scale[4] = 1.5;
    Tank wide(edit_tank(p, gap));
    near(1 / std::pow(wide.frequency(16, 0.6), 2) - 1 / std::pow(wide.frequency(0, 0.6), 2),
         1.5 * (1 / std::pow(plain.frequency(16, 0.6), 2) - 1 / std::pow(plain.frequency(0, 0.6), 2)), 1e-26, "tank edit widens bit 4");
    near(wide.frequency(15, 0.6), plain.frequency(15, 0.6), 1e3, "tank edit leaves the other bits");

    TankEdit crossed;
    crossed.bit_scale[3] = 0.8;
    Tank bent(edit_tank(p, crossed));
    check(bent.frequency(8, 0.6) > bent.frequency(7, 0.6) && plain.frequency(8, 0.6) < plain.frequency(7, 0.6), "tank edit makes code 8 faster than code 7");
}

static void divider_range()
{
    auto p = read_parameters(nominal_path);
    p.fbdiv_fmax = 8.5e9;
    auto plant = make_plant(p, fit_network(p.admittance).values);
    Scenario scenario;
    scenario.direct = DirectControls{0, false, false, false, false};
    Loop loop(plant, scenario, InitialState{0.6, {}, 4});
    loop.run_until(1e-6);
    check(loop.overrun().has_value(), "divider overrun is reported");
    check(loop.overrun() && loop.overrun()->frequency > 8.5e9, "divider overrun gives the frequency");

    scenario.direct->band = 15;
    Loop slow(plant, scenario, InitialState{0.6, {}, 4});
    slow.run_until(1e-6);
    check(!slow.overrun(), "no overrun below the range");
}

// Transfer samples of a single pole, 20 a decade
static std::vector<TransferSample> pole_samples(double pole)
{
    std::vector<TransferSample> samples;
    for (int i = 0; i <= 100; ++i) {
        double f = 1e4 * std::pow(10, i / 20.0);
        auto h = 1.0 / std::complex<double>(1, f / pole);
        samples.push_back({f, h.real(), h.imag()});
    }
    return samples;
}

static void feed_linear()
{
    double r = 11e3, c1 = 12.5e-12, c2 = 1e-12, kvco = -300e6, pole = 20e6;
    LinearLoop plain{100e-6, kvco, 32, 2e-9, textbook_samples(r, c1, c2)};
    LinearLoop fed = plain;
    fed.feed = pole_samples(pole);
    for (double f : {1e6, 3e6, 7e6, 15e6}) {
        double lost = std::arg(plain.open_loop(f) / fed.open_loop(f)) * 180 / M_PI;
        near(lost, std::atan(f / pole) * 180 / M_PI, 0.05, "feed costs atan(f/fp) at " + std::to_string(int(f / 1e6)) + " MHz");
    }

    // The nominal set's 40 MHz feed reaches the open loop through linear_at
    auto plant = make_plant(read_parameters(nominal_path));
    auto loop = linear_at(plant, 15, 0.6);
    auto bare = loop;
    bare.feed.clear();
    near(std::arg(bare.open_loop(4e6) / loop.open_loop(4e6)) * 180 / M_PI, std::atan(0.1) * 180 / M_PI, 0.05,
         "linear_at carries the measured feed");
    near(1 / (2 * M_PI * plant.feed_tau), 40e6, 0.04e6, "feed fit finds the nominal 40 MHz pole");

    auto fit = fit_feed(pole_samples(pole));
    near(fit.tau, 1 / (2 * M_PI * pole), 1e-3 / (2 * M_PI * pole), "feed fit of a 20 MHz pole");
    check(fit.worst_error < 1e-6, "feed fit of a single pole is exact");

    // Two poles close together are no single pole
    auto p = read_parameters(nominal_path);
    for (auto &sample : p.feed) {
        auto h = 1.0 / (std::complex<double>(1, sample.frequency / 20e6) * std::complex<double>(1, sample.frequency / 25e6));
        sample.real = h.real(), sample.imag = h.imag();
    }
    bool failed = false;
    try {
        make_plant(p);
    } catch (const Failure &failure) {
        failed = std::string(failure.what()).find("key 'vctrl_feed' fits a single pole") != std::string::npos;
    }
    check(failed, "a feed of two poles fails its fit");
}

// vctrl steps to the mid tap within picoseconds, and the gates follow with the feed's time constant
static void feed_step_response()
{
    auto p = read_parameters(nominal_path);
    p.vpreset_ohm = 1;
    double tap = p.tap_mid, start = 0.45;
    for (double tau : {2.5e-9, 5e-9}) {
        auto plant = make_plant(p, NetworkValues{1e-12, {{1e9, 1e-12}}});
        plant.feed_tau = tau;
        Scenario scenario;
        scenario.direct = DirectControls{15, true, false, false, false};
        Loop loop(plant, scenario, InitialState{start, {}, 4});
        double cycles = 0, previous = 0;
        auto gate = [&](double t) { return tap + (start - tap) * std::exp(-t / tau); };
        std::string name = "feed of " + std::to_string(tau * 1e9).substr(0, 3) + " ns: ";
        for (double t : {0.5 * tau, tau, 2 * tau, 4 * tau}) {
            // cycles by Simpson's rule on the expected gate
            const int parts = 2000;
            double h = (t - previous) / parts, sum = 0;
            for (int i = 0; i <= parts; ++i) {
                double weight = i == 0 || i == parts ? 1 : (i % 2 ? 4 : 2);
                sum += weight * plant.tank.frequency(15, gate(previous + i * h));
            }
            cycles += sum * h / 3;
            previous = t;
            loop.run_until(t);
            near(loop.vctrl(), tap, 1e-6, name + "vctrl is at the tap");
            near(loop.gate(), gate(t), 1e-3, name + "gate at " + std::to_string(t / tau).substr(0, 3) + " tau");
            near(loop.frequency(), plant.tank.frequency(15, gate(t)), 0.5e6, name + "oscillator follows the gate");
            near(loop.cycles(), cycles, 0.01, name + "oscillator phase follows the gate");
        }
    }
}

// 80% of the charge acts as a pump 0.8 times as strong
static void charge_share()
{
    auto p = read_parameters(nominal_path);
    auto full = p, share = p, scaled = p;
    full.charge_fraction = share.charge_fraction = scaled.charge_fraction = Curve{{0.3, 0.9}, {1, 1}};
    share.charge_fraction.y = {0.8, 0.8};
    for (auto *curve : {&scaled.icp_source, &scaled.icp_sink})
        for (auto &current : curve->y)
            current *= 0.8;
    auto network = fit_network(p.admittance).values;
    auto full_plant = make_plant(full, network), share_plant = make_plant(share, network), scaled_plant = make_plant(scaled, network);
    auto full_figures = analyse_linear(linear_at(full_plant, 15, 0.6));
    auto share_figures = analyse_linear(linear_at(share_plant, 15, 0.6));
    auto scaled_figures = analyse_linear(linear_at(scaled_plant, 15, 0.6));
    near(share_figures.bandwidth, scaled_figures.bandwidth, 1e-6 * scaled_figures.bandwidth, "80% charge: bandwidth of a pump 0.8 as strong");
    near(share_figures.phase_margin, scaled_figures.phase_margin, 1e-6, "80% charge: margin of a pump 0.8 as strong");
    check(share_figures.bandwidth < 0.9 * full_figures.bandwidth, "80% charge lowers the bandwidth");

    // The first cycle's correction of a phase step
    double vctrl = full_plant.tank.vctrl_for(15, p.target());
    double corrected[2];
    int i = 0;
    for (const auto *plant : {&full_plant, &share_plant}) {
        Scenario scenario;
        scenario.direct = DirectControls{15, false, false, false, true};
        Loop loop(*plant, scenario, InitialState{vctrl, 150e-12, 4});
        loop.run_until(loop.first_reference() + 1.5 * loop.reference_period());
        auto errors = loop.phase_errors();
        corrected[i++] = errors.at(0) - errors.at(1);
    }
    check(corrected[0] > 1e-12, "a late fb is corrected in the first cycle");
    near(corrected[1] / corrected[0], 0.8, 0.008, "80% charge: 0.8 of the first cycle's correction");
}

static void reference_step()
{
    auto plant = make_plant(read_parameters(nominal_path));
    Scenario scenario;
    scenario.direct = DirectControls{15, false, false, false, false};
    Loop loop(plant, scenario, InitialState{0.6, {}, 4});
    double period = loop.reference_period(), first = loop.first_reference();
    loop.scenario().reference_step = ReferenceStep{first + 7.5 * period, 150e-12};
    loop.run_until(first + 12 * period);
    const auto &edges = loop.ref_edges();
    near(edges.at(7) - edges.at(6), period, 1e-15, "reference before the step keeps its period");
    near(edges.at(8) - edges.at(7), period - 150e-12, 1e-15, "reference steps 150 ps earlier at the step");
    near(edges.at(11) - edges.at(8), 3 * period, 1e-15, "reference keeps its period after the step");
}

static void agreement()
{
    // a run that starts the step at 145.05 ps, and a model 33.9 ps off at its worst cycle
    std::vector<double> run = {3e-12, 2e-12, 145.05e-12, 100e-12, 50e-12, 10e-12};
    std::vector<double> first = run, last = run;
    first[3] += 33.9e-12;
    first[5] -= 20e-12;
    last[3] += 20e-12;
    last[5] -= 33.9e-12;
    near(agreement_pct(first, run, 2, 4), 100 * 33.9 / 145.05, 1e-9, "agreement: worst cycle first, of the run's own first error");
    near(agreement_pct(last, run, 2, 4), 100 * 33.9 / 145.05, 1e-9, "agreement: worst cycle last");
    near(agreement_pct(run, run, 2, 4), 0, 1e-12, "agreement: a model on the run agrees");

    // the cycles before the step are not compared
    std::vector<double> before = run;
    before[1] += 80e-12;
    near(agreement_pct(before, run, 2, 4), 0, 1e-12, "agreement: cycles before the step left out");

    throws<Failure>([&] { agreement_pct(run, run, 2, 5); }, "agreement: fewer cycles than asked fails");
    std::vector<double> early = run;
    early[2] = -145.05e-12;
    throws<Failure>([&] { agreement_pct(run, early, 2, 4); }, "agreement: an early fb at the step fails");
    throws<Failure>([&] { agreement_pct(run, run, -1, 4); }, "agreement: no step row fails");
}

int main()
{
    linear_textbook();
    network_exact();
    network_fit();
    filter_branch_pick();
    fit_failure();
    tank_law();
    tank_band_law();
    reader();
    pump_sign();
    phase_step();
    monitor_count();
    scenarios();
    tank_edits();
    divider_range();
    feed_linear();
    feed_step_response();
    charge_share();
    reference_step();
    agreement();
    std::printf("model tests: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
