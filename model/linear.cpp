#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace model {

namespace {

// Log magnitude and phase interpolated in log frequency
std::complex<double> interpolate(const std::vector<double> &frequencies, const std::vector<std::complex<double>> &values,
                                 double frequency, const char *what)
{
    if (!(frequency >= frequencies.front() && frequency <= frequencies.back())) {
        std::ostringstream text;
        text << "no " << what << " sample brackets " << frequency / 1e6 << " MHz";
        throw Failure(text.str());
    }
    size_t i = 1;
    while (i + 1 < frequencies.size() && frequencies[i] < frequency)
        ++i;
    auto a = values[i - 1], b = values[i];
    double share = std::log(frequency / frequencies[i - 1]) / std::log(frequencies[i] / frequencies[i - 1]);
    double magnitude = std::exp(std::log(std::abs(a)) + share * (std::log(std::abs(b)) - std::log(std::abs(a))));
    double turn = std::remainder(std::arg(b) - std::arg(a), 2 * M_PI);
    return std::polar(magnitude, std::arg(a) + share * turn);
}

}

std::complex<double> LinearLoop::impedance(double frequency) const
{
    std::vector<double> frequencies;
    std::vector<std::complex<double>> values;
    for (const auto &sample : samples) {
        frequencies.push_back(sample.frequency);
        values.emplace_back(sample.conductance, sample.susceptance);
    }
    return 1.0 / interpolate(frequencies, values, frequency, "admittance");
}

std::complex<double> LinearLoop::feed_transfer(double frequency) const
{
    if (feed.empty())
        return 1;
    std::vector<double> frequencies;
    std::vector<std::complex<double>> values;
    for (const auto &sample : feed) {
        frequencies.push_back(sample.frequency);
        values.emplace_back(sample.real, sample.imag);
    }
    return interpolate(frequencies, values, frequency, "varactor feed");
}

// The half reference period stands for the detector's sampling: a sampled
// detector acts, to first order, like a hold of one period, whose delay is T/2.
std::complex<double> LinearLoop::open_loop(double frequency) const
{
    double w = 2 * M_PI * frequency;
    std::complex<double> j(0, 1);
    return icp / (2 * M_PI) * impedance(frequency) * feed_transfer(frequency) * (2 * M_PI * std::fabs(kvco)) / (j * w * double(divide))
           * std::exp(-j * w * delay);
}

LoopFigures analyse_linear(const LinearLoop &loop)
{
    if (loop.samples.size() < 2)
        throw Failure("the linear loop needs admittance samples");
    auto gain = [&](double f) { return std::abs(loop.open_loop(f)); };

    double low = loop.samples.front().frequency, high = loop.samples.back().frequency;
    if (gain(low) < 1)
        throw Failure("the open-loop gain is below 1 at the lowest admittance sample, so unity gain lies below the samples");
    if (gain(high) > 1)
        throw Failure("the open-loop gain is above 1 at the highest admittance sample, so unity gain lies above the samples");

    // First sample below unity, then bisect inside its interval
    size_t i = 1;
    while (gain(loop.samples[i].frequency) >= 1)
        ++i;
    double a = loop.samples[i - 1].frequency, b = loop.samples[i].frequency;
    for (int step = 0; step < 200 && b / a > 1 + 1e-12; ++step) {
        double middle = std::sqrt(a * b);
        (gain(middle) >= 1 ? a : b) = middle;
    }
    double unity = std::sqrt(a * b);
    double phase = std::arg(loop.open_loop(unity));
    if (phase > 0)
        phase -= 2 * M_PI;
    double margin = 180 + phase * 180 / M_PI;
    return {unity, margin};
}

}
