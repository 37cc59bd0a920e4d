// Random jitter of the locked loop from noise sources shaped by the linear loop
#pragma once

#include "linear.hpp"

#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace model {

// One-sided density against frequency, interpolated in log-log between the samples
struct Spectrum {
    std::vector<double> frequency, density;

    double at(double f) const;   // fails outside the samples
    static Spectrum flat(double density, double from, double to);
};

// Where a source enters the loop, and the unit of its density
enum class Entry {
    reference,   // phase at the detector's inputs, rad^2/Hz at fref
    vctrl,   // current into the vctrl node, A^2/Hz
    gate,   // voltage at the varactor's gates behind their feed, the mean of both, V^2/Hz
    oscillator,   // free-running phase of the oscillator, rad^2/Hz at N fref
};

struct NoiseSource {
    std::string name;
    Entry entry;
    Spectrum density;
};

// What the sources see: the open-loop gain G, and the oscillator's phase per ampere into
// vctrl and per volt on the gates with the loop open, Z H 2 pi Kvco / (j w) and 2 pi Kvco / (j w)
struct LoopResponse {
    int divide = 0;
    double output_frequency = 0;   // Hz
    std::function<std::complex<double>(double)> open_loop;
    std::function<std::complex<double>(double)> vctrl_to_phase;
    std::function<std::complex<double>(double)> gate_to_phase;
};

LoopResponse response_of(const LinearLoop &loop, double fref);

// Closed-loop output phase density of one source at f, rad^2/Hz
double output_density(const LoopResponse &loop, const NoiseSource &source, double f);

struct SourceShare {
    std::string name;
    double variance;   // rad^2 at the output over the band
    std::vector<double> phase_noise_dbc;   // L(f) at the estimate's offsets, closed loop
};

struct JitterEstimate {
    double from = 0, to = 0;   // Hz
    std::vector<double> offsets;   // Hz
    std::vector<SourceShare> sources;
    double variance = 0;   // rad^2, every source
    double jitter = 0;   // s rms at the output
    std::vector<double> phase_noise_dbc;   // every source
};

// Integral of a density over [from, to], exact for a power law between grid points
double integrate(const std::function<double(double)> &density, double from, double to, int per_decade);

JitterEstimate estimate_jitter(const LoopResponse &loop, const std::vector<NoiseSource> &sources, double from = 1e4,
                               double to = 1e8, const std::vector<double> &offsets = {1e4, 1e5, 1e6, 1e7, 1e8},
                               int per_decade = 100);

// SSB phase noise from a one-sided phase density, and back
double dbc_per_hz(double phase_density);
double phase_density(double dbc_per_hz);

// Sampled edge noise: a node's voltage density over the sweep, read once a period by an edge
// of the given slope, as the one-sided density of the edge time on [0, fs/2], s^2/Hz. Every
// band of the voltage noise folds in, so the sweep must reach past the node's roll-off.
Spectrum edge_time_density(const Spectrum &voltage, double slope, double sample_rate, const std::vector<double> &at);

// A current noise that reaches vctrl only while the pump conducts, on for on_time a period
Spectrum gated(const Spectrum &current, double on_time, double period);

// Thermal noise of a series R-C branch from vctrl to ground, as a current into the node
Spectrum resistor_current(double resistance, double capacitance, double temperature, const std::vector<double> &at);

// Measured noise of the blocks at one corner

struct EdgeNoise {
    std::string name;
    double slope = 0;   // V/s at the crossing
    Spectrum voltage;   // V^2/Hz at the output, biased at the crossing
};

struct NoiseParameters {
    std::string source;
    double temperature = 0;   // K
    double oscillator_white = 0;   // rad^2 Hz, S = white / f^2
    double oscillator_flicker = 0;   // rad^2 Hz^2, S = flicker / f^3
    Spectrum pump_current;   // A^2/Hz into vctrl, both switches on
    Spectrum gate_voltage;   // V^2/Hz, the gates' mean against the varactors' channel
    std::vector<EdgeNoise> edges;
};

NoiseParameters parse_noise_parameters(const std::string &text, const std::string &source);
NoiseParameters read_noise_parameters(const std::string &path);

// The loop's sources from the measured noise: the oscillator, the pump on for the detector's
// reset pulse every reference period, the filter's R in series with its C, the gates, and every
// edge sampled once a reference period
std::vector<NoiseSource> loop_sources(const NoiseParameters &noise, double fref, double pump_on_time, double filter_resistance,
                                      double filter_capacitance);

// A reference phase floor in dBc/Hz, for the datasheet's second figure
NoiseSource reference_floor(double dbc_per_hz);

}
