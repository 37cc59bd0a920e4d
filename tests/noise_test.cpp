// Known answers of the jitter estimate
#include "check.hpp"
#include "noise.hpp"

#include <cmath>

using namespace model;

static const double fout = 8e9;
static const int divide = 32;

// First-order loop G = fc / (j f), a known transfer to every entry
static LoopResponse first_order(double fc, double gain_per_amp = 0)
{
    LoopResponse loop;
    loop.divide = divide;
    loop.output_frequency = fout;
    loop.open_loop = [fc](double f) { return std::complex<double>(0, -fc / f); };
    loop.vctrl_to_phase = [gain_per_amp](double f) { return std::complex<double>(0, -gain_per_amp / f); };
    loop.gate_to_phase = loop.vctrl_to_phase;
    return loop;
}

static void spectra()
{
    Spectrum falling{{1e4, 1e6}, {1e-8, 1e-12}};
    near(falling.at(1e5), 1e-10, 1e-16, "spectrum: 1/f^2 interpolates in log-log");
    near(falling.at(1e4), 1e-8, 1e-20, "spectrum: at its first sample");
    throws<Failure>([&] { falling.at(2e6); }, "spectrum: above the samples fails");
    throws<Failure>([&] { falling.at(5e3); }, "spectrum: below the samples fails");
    Spectrum unsorted{{1e6, 1e4}, {1e-12, 1e-8}};
    throws<Failure>([&] { unsorted.at(1e5); }, "spectrum: falling frequencies fail");
    Spectrum zero{{1e4, 1e6}, {1e-8, 0}};
    throws<Failure>([&] { zero.at(1e5); }, "spectrum: a zero density fails");
    Spectrum garbled{{1e4, 1e6}, {1e-8, NAN}};
    throws<Failure>([&] { garbled.at(1e5); }, "spectrum: a density that is not a number fails");
    Spectrum single{{1e4}, {1e-8}};
    throws<Failure>([&] { single.at(1e4); }, "spectrum: one sample fails");

    near(integrate([](double f) { return 1e4 / (f * f); }, 1e4, 1e8, 10), 1e4 * (1 / 1e4 - 1 / 1e8), 1e-9,
         "integral of 1/f^2 is exact on a coarse grid");
    near(integrate([](double f) { return 1 / f; }, 1e4, 1e8, 3), std::log(1e4), 1e-9, "integral of 1/f is exact");
    throws<Failure>([] { integrate([](double) { return 1.0; }, 1e8, 1e4, 10); }, "integral over a falling band fails");
    throws<Failure>([] { integrate([](double) { return -1.0; }, 1e4, 1e8, 10); }, "integral of a negative density fails");
}

static void white_closed_form()
{
    // L = -100 dBc/Hz white at the output, no loop: sqrt(2e-10 (1e8 - 1e4)) / (2 pi 8 GHz)
    near(phase_density(-100), 2e-10, 1e-22, "phase density of -100 dBc/Hz is 2e-10 rad^2/Hz");
    near(dbc_per_hz(2e-10), -100, 1e-9, "-100 dBc/Hz from 2e-10 rad^2/Hz");
    auto open = first_order(0);
    NoiseSource white{"white", Entry::oscillator, Spectrum::flat(phase_density(-100), 1e3, 1e9)};
    auto estimate = estimate_jitter(open, {white});
    double want = std::sqrt(2e-10 * (1e8 - 1e4)) / (2 * M_PI * fout);
    near(estimate.jitter, want, 1e-6 * want, "white -100 dBc/Hz integrates to 2.8135 ps");
    near(estimate.jitter * 1e12, 2.8135, 1e-3, "white -100 dBc/Hz is 2.8135 ps rms at 8 GHz");
    near(estimate.phase_noise_dbc[2], -100, 1e-9, "white -100 dBc/Hz reads -100 at 1 MHz");

    // two equal sources give sqrt(2) of one, each half the variance
    NoiseSource twin = white;
    twin.name = "twin";
    auto both = estimate_jitter(open, {white, twin});
    near(both.jitter, std::sqrt(2) * want, 1e-6 * want, "two equal sources add in power");
    near(both.sources[1].variance / both.variance, 0.5, 1e-9, "each of two equal sources holds half");
    near(both.phase_noise_dbc[0], -100 + 10 * std::log10(2.0), 1e-9, "two equal sources read 3 dB up");

    throws<Failure>([&] { estimate_jitter(open, {}); }, "an estimate without sources fails");
    NoiseSource narrow{"narrow", Entry::oscillator, Spectrum::flat(2e-10, 1e5, 1e9)};
    throws<Failure>([&] { estimate_jitter(open, {narrow}); }, "a source that does not reach 10 kHz fails");
}

static void first_order_closed_form()
{
    double fc = 4e6, s0 = 1e-12, f1 = 1e4, f2 = 1e8;
    auto loop = first_order(fc);
    double turned = std::atan(f2 / fc) - std::atan(f1 / fc);

    // oscillator through 1/(1+G): high pass, f^2 / (f^2 + fc^2)
    NoiseSource oscillator{"oscillator", Entry::oscillator, Spectrum::flat(s0, 1e3, 1e9)};
    double want = s0 * ((f2 - f1) - fc * turned);
    double got = estimate_jitter(loop, {oscillator}).variance;
    near(got, want, 1e-4 * want, "white oscillator noise through 1/(1+G) of a first-order loop");

    // reference through N G/(1+G): low pass, N^2 fc^2 / (f^2 + fc^2)
    NoiseSource reference{"reference", Entry::reference, Spectrum::flat(s0, 1e3, 1e9)};
    want = s0 * divide * divide * fc * turned;
    got = estimate_jitter(loop, {reference}).variance;
    near(got, want, 1e-4 * want, "white reference noise through N G/(1+G) of a first-order loop");

    // closed-loop phase noise at 4 MHz: half the source on either path
    auto offsets = estimate_jitter(loop, {oscillator}).phase_noise_dbc;
    near(offsets[2] - dbc_per_hz(s0), 10 * std::log10(1.0 / (1 + 16)), 1e-6, "oscillator noise at 1 MHz, 12.3 dB down");
    auto reference_offsets = estimate_jitter(loop, {reference}).phase_noise_dbc;
    near(reference_offsets[3] - dbc_per_hz(s0), 10 * std::log10(divide * divide * 16.0 / (100 + 16)), 1e-6,
         "reference noise at 10 MHz, N^2 fc^2 / (f^2 + fc^2)");
}

// A vctrl node of R alone, no feed and no delay: G = Icp R |K| / (j w N) is first order
static void vctrl_through_linear_loop()
{
    double r = 5e3, kvco = -400e6, icp = 600e-6;
    LinearLoop linear;
    linear.icp = icp;
    linear.kvco = kvco;
    linear.divide = divide;
    linear.delay = 0;
    for (int k = 0; k <= 60; ++k)
        linear.samples.push_back({1e3 * std::pow(10, k / 10.0), 1 / r, 0});
    auto loop = response_of(linear, 250e6);
    double fc = icp * r * std::fabs(kvco) / (2 * M_PI * divide);
    near(std::abs(loop.open_loop(fc)), 1, 1e-9, "linear loop of R alone has unity gain at Icp R |K| / (2 pi N)");
    near(loop.output_frequency, 8e9, 1e-3, "output frequency is N fref");

    double si = 1e-22, f1 = 1e4, f2 = 1e8, turned = std::atan(f2 / fc) - std::atan(f1 / fc);
    NoiseSource current{"current", Entry::vctrl, Spectrum::flat(si, 1e3, 1e9)};
    double want = si * r * r * kvco * kvco / fc * turned;
    double got = estimate_jitter(loop, {current}).variance;
    near(got, want, 1e-4 * want, "white vctrl current through R, the oscillator and 1/(1+G)");

    double sv = 1e-16;
    NoiseSource gate{"gate", Entry::gate, Spectrum::flat(sv, 1e3, 1e9)};
    want = sv * kvco * kvco / fc * turned;
    got = estimate_jitter(loop, {gate}).variance;
    near(got, want, 1e-4 * want, "white gate voltage through the oscillator and 1/(1+G)");
}

static void edges_pump_and_resistor()
{
    // white to 10 GHz, sampled at 250 MHz: 2 B / fs = 80 bands fold onto every offset
    Spectrum voltage{{1e3, 1e10, 1.00000001e10, 2e10}, {1e-16, 1e-16, 1e-28, 1e-28}};
    double slope = 1e10, fs = 250e6;
    auto time = edge_time_density(voltage, slope, fs, {1e4, 1e6, 1e8});
    for (size_t k = 0; k < 3; ++k)
        near(time.density[k] / (1e-16 / (slope * slope)), 80, 1e-3, "edge noise folds 2 B / fs bands at " + std::to_string(k));
    double variance = integrate([&](double f) { return time.at(f); }, 1e4, 1e8, 20);
    near(variance, 80 * 1e-16 / (slope * slope) * (1e8 - 1e4), 1e-3 * variance, "edge time density integrates flat");
    auto steeper = edge_time_density(voltage, 2 * slope, fs, {1e6, 1e7});
    near(steeper.density[0] / time.density[1], 0.25, 1e-9, "twice the slope, a quarter of the edge noise");

    Spectrum open_top{{1e3, 1e10}, {1e-16, 1e-16}};
    throws<Failure>([&] { edge_time_density(open_top, slope, fs, {1e6}); }, "edge noise that has not rolled off fails");
    throws<Failure>([&] { edge_time_density(voltage, 0, fs, {1e6}); }, "an edge without a slope fails");
    throws<Failure>([&] { edge_time_density(voltage, slope, fs, {2e8}); }, "edge noise above half the rate fails");

    auto pump = gated(Spectrum::flat(1e-22, 1e3, 1e9), 0.33e-9, 4e-9);
    near(pump.at(1e6), 1e-22 * 0.0825, 1e-30, "pump noise weighted by 0.33 ns of 4 ns");
    throws<Failure>([] { gated(Spectrum::flat(1e-22, 1e3, 1e9), 5e-9, 4e-9); }, "an on-time past the period fails");

    double r = 4.3e3, c = 65e-12, corner = 1 / (2 * M_PI * r * c);
    auto resistor = resistor_current(r, c, 300, {corner / 1e3, corner, corner * 1e3});
    near(resistor.density[1], 2 * 1.380649e-23 * 300 / r, 1e-30, "R-C branch at its corner: 2kT/R into the node");
    near(resistor.density[2], 4 * 1.380649e-23 * 300 / r, 1e-3 * resistor.density[2], "R-C branch well above its corner: 4kT/R");
    throws<Failure>([] { resistor_current(0, 65e-12, 300, {1e6}); }, "a resistor of 0 ohm fails");
}

static void measured_sources()
{
    const char *text = "temperature_c 27\n"
                       "oscillator_white 25\n"
                       "oscillator_flicker 0\n"
                       "pump_current 1e3 1e-21 1e9 1e-21\n"
                       "gate_voltage 1e3 1e-16 1e9 1e-16\n"
                       "edge_fb 20 1e3 1e-16 1e10 1e-16 1.00000001e10 1e-28 2e10 1e-28\n";
    auto noise = parse_noise_parameters(text, "text");
    near(noise.temperature, 300.15, 1e-9, "noise parameters: 27 C is 300.15 K");
    check(noise.edges.size() == 1 && noise.edges[0].name == "fb", "noise parameters: one edge, named fb");
    near(noise.edges[0].slope, 20e9, 1, "noise parameters: slope in V/ns");

    double fref = 250e6, reset = 0.33e-9;
    auto sources = loop_sources(noise, fref, reset, 4.3e3, 65e-12);
    check(sources.size() == 5, "loop sources: oscillator, pump, filter R, gates and one edge");
    near(sources[0].density.at(1e6), 25e-12, 1e-15, "loop sources: oscillator of 25 rad^2 Hz over f^2");
    near(sources[1].density.at(1e6), 1e-21 * reset * fref, 1e-27, "loop sources: pump on for the reset pulse of each period");
    near(sources[2].density.at(1e8), 4 * 1.380649e-23 * 300.15 / 4.3e3, 1e-3 * 4 * 1.380649e-23 * 300.15 / 4.3e3,
         "loop sources: filter R at its thermal noise above its corner");
    double edge = std::pow(2 * M_PI * fref, 2) * 80 * 1e-16 / (20e9 * 20e9);
    near(sources[4].density.at(1e6), edge, 1e-3 * edge, "loop sources: edge noise as reference phase, (2 pi fref)^2 times its time density");
    check(sources[4].entry == Entry::reference && sources[1].entry == Entry::vctrl && sources[3].entry == Entry::gate,
          "loop sources: each at its own entry");

    std::string cold = text;
    cold.replace(cold.find("27"), 2, "-40");
    near(parse_noise_parameters(cold, "cold").temperature, 233.15, 1e-9, "noise parameters: -40 C is 233.15 K");
    std::string colder = text;
    colder.replace(colder.find("27"), 2, "-300");
    throws<Failure>([&] { parse_noise_parameters(colder, "colder"); }, "noise parameters: below absolute zero fails");
    throws<Failure>([&] { parse_noise_parameters(std::string(text) + "extra 1\n", "text"); }, "noise parameters: an unknown key fails");
    throws<Failure>([&] { parse_noise_parameters(std::string(text) + "temperature_c 30\n", "text"); }, "noise parameters: a key twice fails");
    throws<Failure>([&] { parse_noise_parameters("temperature_c 27\n", "text"); }, "noise parameters: missing keys fail");
    throws<Failure>([] { parse_noise_parameters("temperature_c 27\noscillator_white 25\noscillator_flicker 0\n"
                                                "pump_current 1e3 1e-21 1e9 1e-21\ngate_voltage 1e3 1e-16 1e9 1e-16\n", "text"); },
                    "noise parameters: no edge fails");
}

int main()
{
    spectra();
    white_closed_form();
    first_order_closed_form();
    vctrl_through_linear_loop();
    edges_pump_and_resistor();
    measured_sources();
    std::printf("noise: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
