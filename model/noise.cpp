#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace model {

namespace {

constexpr double boltzmann = 1.380649e-23;

std::string hertz(double f)
{
    std::ostringstream text;
    text << f << " Hz";
    return text.str();
}

void check_spectrum(const Spectrum &spectrum)
{
    if (spectrum.frequency.size() < 2 || spectrum.frequency.size() != spectrum.density.size())
        throw Failure("a spectrum needs at least two samples, each with a density");
    for (size_t k = 0; k < spectrum.frequency.size(); ++k) {
        if (!(spectrum.frequency[k] > 0) || !std::isfinite(spectrum.frequency[k]))
            throw Failure("a spectrum's frequencies must be positive");
        if (k > 0 && !(spectrum.frequency[k] > spectrum.frequency[k - 1]))
            throw Failure("a spectrum's frequencies must rise");
        if (!(spectrum.density[k] > 0) || !std::isfinite(spectrum.density[k]))
            throw Failure("a spectrum's density must be positive at " + hertz(spectrum.frequency[k]));
    }
}

}

double Spectrum::at(double f) const
{
    check_spectrum(*this);
    const double slack = 1e-9;
    if (!(f >= frequency.front() * (1 - slack) && f <= frequency.back() * (1 + slack)))
        throw Failure("no spectrum sample brackets " + hertz(f));
    size_t k = 1;
    while (k + 1 < frequency.size() && frequency[k] < f)
        ++k;
    double share = std::log(f / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
    share = std::clamp(share, 0.0, 1.0);
    return std::exp(std::log(density[k - 1]) + share * (std::log(density[k]) - std::log(density[k - 1])));
}

Spectrum Spectrum::flat(double density, double from, double to)
{
    return Spectrum{{from, to}, {density, density}};
}

LoopResponse response_of(const LinearLoop &loop, double fref)
{
    LoopResponse response;
    response.divide = loop.divide;
    response.output_frequency = loop.divide * fref;
    response.open_loop = [loop](double f) { return loop.open_loop(f); };
    response.vctrl_to_phase = [loop](double f) {
        std::complex<double> jw(0, 2 * M_PI * f);
        return loop.impedance(f) * loop.feed_transfer(f) * (2 * M_PI * std::fabs(loop.kvco)) / jw;
    };
    response.gate_to_phase = [loop](double f) {
        std::complex<double> jw(0, 2 * M_PI * f);
        return (2 * M_PI * std::fabs(loop.kvco)) / jw;
    };
    return response;
}

double output_density(const LoopResponse &loop, const NoiseSource &source, double f)
{
    auto g = loop.open_loop(f);
    auto error = 1.0 / (1.0 + g);
    std::complex<double> transfer;
    switch (source.entry) {
    case Entry::reference:
        transfer = double(loop.divide) * g * error;
        break;
    case Entry::vctrl:
        transfer = loop.vctrl_to_phase(f) * error;
        break;
    case Entry::gate:
        transfer = loop.gate_to_phase(f) * error;
        break;
    case Entry::oscillator:
        transfer = error;
        break;
    }
    return source.density.at(f) * std::norm(transfer);
}

double integrate(const std::function<double(double)> &density, double from, double to, int per_decade)
{
    if (!(from > 0 && to > from))
        throw Failure("the integration band must be positive and rising");
    if (per_decade < 1)
        throw Failure("the integration grid needs at least one point a decade");
    int steps = std::max(1, int(std::ceil(per_decade * std::log10(to / from))));
    double ratio = std::pow(to / from, 1.0 / steps);
    double sum = 0, fa = from, sa = density(from);
    for (int k = 1; k <= steps; ++k) {
        double fb = k == steps ? to : from * std::pow(ratio, k);
        double sb = density(fb);
        if (!(sa >= 0 && sb >= 0) || !std::isfinite(sa) || !std::isfinite(sb))
            throw Failure("a density to integrate is negative or not finite near " + hertz(fb));
        if (sa == 0 || sb == 0) {
            sum += (sa + sb) / 2 * (fb - fa);
        } else {
            double span = std::log(fb / fa), slope = std::log(sb / sa) / span;
            if (std::fabs(slope + 1) < 1e-9)
                sum += sa * fa * span;
            else
                sum += sa * fa / (slope + 1) * (std::exp((slope + 1) * span) - 1);
        }
        fa = fb;
        sa = sb;
    }
    return sum;
}

double dbc_per_hz(double phase_density)
{
    return 10 * std::log10(phase_density / 2);
}

double phase_density(double dbc_per_hz)
{
    return 2 * std::pow(10, dbc_per_hz / 10);
}

JitterEstimate estimate_jitter(const LoopResponse &loop, const std::vector<NoiseSource> &sources, double from, double to,
                               const std::vector<double> &offsets, int per_decade)
{
    if (sources.empty())
        throw Failure("the jitter estimate has no noise sources");
    if (loop.divide < 1 || !(loop.output_frequency > 0))
        throw Failure("the jitter estimate needs the divide ratio and the output frequency");
    JitterEstimate estimate;
    estimate.from = from;
    estimate.to = to;
    estimate.offsets = offsets;
    estimate.phase_noise_dbc.assign(offsets.size(), 0);
    std::vector<double> total(offsets.size(), 0);
    for (const auto &source : sources) {
        SourceShare share;
        share.name = source.name;
        share.variance = integrate([&](double f) { return output_density(loop, source, f); }, from, to, per_decade);
        for (size_t k = 0; k < offsets.size(); ++k) {
            double density = output_density(loop, source, offsets[k]);
            total[k] += density;
            share.phase_noise_dbc.push_back(dbc_per_hz(density));
        }
        estimate.variance += share.variance;
        estimate.sources.push_back(share);
    }
    for (size_t k = 0; k < offsets.size(); ++k)
        estimate.phase_noise_dbc[k] = dbc_per_hz(total[k]);
    estimate.jitter = std::sqrt(estimate.variance) / (2 * M_PI * loop.output_frequency);
    return estimate;
}

Spectrum edge_time_density(const Spectrum &voltage, double slope, double sample_rate, const std::vector<double> &at)
{
    check_spectrum(voltage);
    if (!(std::fabs(slope) > 0) || !std::isfinite(slope))
        throw Failure("an edge needs a slope");
    if (!(sample_rate > 0))
        throw Failure("an edge needs its rate");
    double peak = *std::max_element(voltage.density.begin(), voltage.density.end());
    double top = voltage.frequency.back();
    if (voltage.density.back() > 0.01 * peak)
        throw Failure("the voltage noise has not rolled off by the sweep's end at " + hertz(top)
                      + ", so the folded edge noise would be cut short");

    Spectrum time;
    for (double f : at) {
        if (!(f > 0 && f <= sample_rate / 2 * (1 + 1e-9)))
            throw Failure("an edge's time density is defined from 0 to half its rate, not at " + hertz(f));
        double sum = voltage.at(f);
        for (int m = 1; m * sample_rate - f <= top; ++m) {
            sum += voltage.at(m * sample_rate - f);
            if (m * sample_rate + f <= top)
                sum += voltage.at(m * sample_rate + f);
        }
        time.frequency.push_back(f);
        time.density.push_back(sum / (slope * slope));
    }
    check_spectrum(time);
    return time;
}

Spectrum gated(const Spectrum &current, double on_time, double period)
{
    check_spectrum(current);
    if (!(on_time > 0 && period > 0 && on_time <= period))
        throw Failure("the pump's on-time must be positive and within its period");
    Spectrum out = current;
    for (auto &density : out.density)
        density *= on_time / period;
    return out;
}

Spectrum resistor_current(double resistance, double capacitance, double temperature, const std::vector<double> &at)
{
    if (!(resistance > 0 && capacitance > 0 && temperature > 0))
        throw Failure("a resistor's noise needs its resistance, capacitance and temperature");
    Spectrum out;
    for (double f : at) {
        double reactance = 1 / (2 * M_PI * f * capacitance);
        out.frequency.push_back(f);
        out.density.push_back(4 * boltzmann * temperature * resistance / (resistance * resistance + reactance * reactance));
    }
    check_spectrum(out);
    return out;
}

}
