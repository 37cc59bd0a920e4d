#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace model {

// Log magnitude and phase of Y are interpolated in log frequency
std::complex<double> LinearLoop::impedance(double frequency) const
{
    if (!(frequency >= samples.front().frequency && frequency <= samples.back().frequency)) {
        std::ostringstream what;
        what << "no admittance sample brackets " << frequency / 1e6 << " MHz";
        throw Failure(what.str());
    }
    size_t i = 1;
    while (i + 1 < samples.size() && samples[i].frequency < frequency)
        ++i;
    const auto &a = samples[i - 1], &b = samples[i];
    std::complex<double> ya(a.conductance, a.susceptance), yb(b.conductance, b.susceptance);
    double share = std::log(frequency / a.frequency) / std::log(b.frequency / a.frequency);
    double magnitude = std::exp(std::log(std::abs(ya)) + share * (std::log(std::abs(yb)) - std::log(std::abs(ya))));
    double turn = std::remainder(std::arg(yb) - std::arg(ya), 2 * M_PI);
    double angle = std::arg(ya) + share * turn;
    return 1.0 / std::polar(magnitude, angle);
}

// The half reference period stands for the detector's sampling: a sampled
// detector acts, to first order, like a hold of one period, whose delay is T/2.
std::complex<double> LinearLoop::open_loop(double frequency) const
{
    double w = 2 * M_PI * frequency;
    std::complex<double> j(0, 1);
    return icp / (2 * M_PI) * impedance(frequency) * (2 * M_PI * std::fabs(kvco)) / (j * w * double(divide)) * std::exp(-j * w * delay);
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
