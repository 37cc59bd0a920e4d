#include "tank.hpp"

#include <algorithm>
#include <cmath>

namespace model {

SquareLaw::SquareLaw(const Curve &frequency)
{
    v_ = frequency.x;
    for (double f : frequency.y)
        x_.push_back(1 / (f * f));
    size_t n = v_.size();
    if (n < 2)
        throw Failure("a tank curve needs at least two points");

    // Fritsch-Carlson slopes, one-sided at the ends
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (x_[i + 1] - x_[i]) / (v_[i + 1] - v_[i]);
    slope_.assign(n, 0);
    slope_[0] = secant[0];
    slope_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        slope_[i] = secant[i - 1] * secant[i] <= 0 ? 0 : (secant[i - 1] + secant[i]) / 2;
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            slope_[i] = slope_[i + 1] = 0;
            continue;
        }
        double a = slope_[i] / secant[i], b = slope_[i + 1] / secant[i];
        double radius = std::hypot(a, b);
        if (radius > 3) {
            slope_[i] = 3 * a / radius * secant[i];
            slope_[i + 1] = 3 * b / radius * secant[i];
        }
    }
}

double SquareLaw::x(double vctrl) const
{
    if (vctrl <= v_.front())
        return x_.front() + slope_.front() * (vctrl - v_.front());
    if (vctrl >= v_.back())
        return x_.back() + slope_.back() * (vctrl - v_.back());
    size_t i = std::upper_bound(v_.begin(), v_.end(), vctrl) - v_.begin() - 1;
    double h = v_[i + 1] - v_[i], s = (vctrl - v_[i]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * x_[i] + h10 * h * slope_[i] + h01 * x_[i + 1] + h11 * h * slope_[i + 1];
}

double SquareLaw::slope(double vctrl) const
{
    if (vctrl <= v_.front())
        return slope_.front();
    if (vctrl >= v_.back())
        return slope_.back();
    size_t i = std::upper_bound(v_.begin(), v_.end(), vctrl) - v_.begin() - 1;
    double h = v_[i + 1] - v_[i], s = (vctrl - v_[i]) / h;
    double d00 = 6 * s * s - 6 * s, d10 = 3 * s * s - 4 * s + 1;
    double d01 = -6 * s * s + 6 * s, d11 = 3 * s * s - 2 * s;
    return (d00 * x_[i] + d01 * x_[i + 1]) / h + d10 * slope_[i] + d11 * slope_[i + 1];
}

double SquareLaw::frequency(double vctrl) const
{
    double value = x(vctrl);
    if (!(value > 0))
        throw Failure("tank law gives no frequency at vctrl " + std::to_string(vctrl) + " V");
    return 1 / std::sqrt(value);
}

double SquareLaw::kvco(double vctrl) const
{
    double f = frequency(vctrl);
    return -0.5 * f * f * f * slope(vctrl);
}

double SquareLaw::vctrl_for(double frequency) const
{
    // x rises with vctrl, so bisect on it over a wide span
    double low = -2, high = 4;
    double want = frequency > 0 ? 1 / (frequency * frequency) : -1;
    if (!(x(low) < want && want < x(high)))
        throw Failure("no vctrl gives " + std::to_string(frequency / 1e9) + " GHz");
    for (int i = 0; i < 100; ++i) {
        double middle = (low + high) / 2;
        (x(middle) < want ? low : high) = middle;
    }
    return (low + high) / 2;
}

Tank::Tank(const Parameters &parameters)
    : Tank(parameters.tank_code0, parameters.tank_vmid, parameters.tank_bits, parameters.tank_band, parameters.tank_band_curve,
           parameters.tank_mid)
{
}

Tank::Tank(const Curve &code0, double vmid, const std::array<double, 5> &bits, int band, const Curve &band_curve,
           const std::map<int, double> &mid)
    : code0_(code0), mid_(mid)
{
    double xmid = code0_.x(vmid);
    vmid_ = vmid;
    f0_mid_ = 1 / std::sqrt(xmid);
    for (int k = 0; k < 5; ++k)
        bit_step[k] = 1 / (bits[k] * bits[k]) - xmid;
    if (band >= 0) {
        if (band > 31)
            throw Failure("a measured tank band must be a code from 0 to 31");
        band_law_ = SquareLaw(band_curve);
        measured_band_ = band;
    }
}

double Tank::band_x(int band) const
{
    double x = 0;
    for (int k = 0; k < 5; ++k)
        if (band >> k & 1)
            x += bit_step[k];
    return x;
}

double Tank::band_frequency(int band) const
{
    auto measured = mid_.find(band);
    if (measured != mid_.end())
        return measured->second;
    double x = 1 / (f0_mid_ * f0_mid_) + band_x(band);
    if (!(x > 0))
        throw Failure("tank law gives no frequency at band " + std::to_string(band));
    return 1 / std::sqrt(x);
}

double Tank::frequency(int band, double vctrl) const
{
    if (band == measured_band_)
        return band_law_.frequency(vctrl);
    return band_frequency(band) + code0_.frequency(vctrl) - f0_mid_;
}

double Tank::kvco(int band, double vctrl) const
{
    if (band == measured_band_)
        return band_law_.kvco(vctrl);
    return code0_.kvco(vctrl);
}

double Tank::vctrl_for(int band, double frequency) const
{
    try {
        if (band == measured_band_)
            return band_law_.vctrl_for(frequency);
        // code 0's own frequency for the same shift
        return code0_.vctrl_for(frequency - band_frequency(band) + f0_mid_);
    } catch (const Failure &) {
        throw Failure("no vctrl gives " + std::to_string(frequency / 1e9) + " GHz at band " + std::to_string(band));
    }
}

BandPick Tank::pick(double frequency, double middle) const
{
    BandPick best{-1, 0};
    for (int band = 0; band < 32; ++band) {
        double vctrl;
        try {
            vctrl = vctrl_for(band, frequency);
        } catch (const Failure &) {
            continue;
        }
        if (best.band < 0 || std::fabs(vctrl - middle) < std::fabs(best.vctrl - middle))
            best = {band, vctrl};
    }
    if (best.band < 0)
        throw Failure("no band reaches " + std::to_string(frequency / 1e9) + " GHz");
    return best;
}

}
