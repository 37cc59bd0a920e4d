// Oscillator frequency against band code and vctrl
#pragma once

#include "parameters.hpp"

#include <array>
#include <map>
#include <vector>

namespace model {

// x = 1/f^2 against vctrl on monotone cubic Hermite pieces, linear beyond the table
class SquareLaw {
public:
    SquareLaw() = default;
    explicit SquareLaw(const Curve &frequency);

    bool empty() const { return v_.empty(); }
    double x(double vctrl) const;
    double slope(double vctrl) const;   // dx/dvctrl
    double frequency(double vctrl) const;
    double kvco(double vctrl) const;   // Hz/V
    double vctrl_for(double frequency) const;   // on the extrapolated law

private:
    std::vector<double> v_, x_, slope_;
};

// The bank's bits add capacitance, so each adds a fixed step in x = 1/f^2 at mid vctrl. The
// varactor's shift is added in frequency instead: the band bench shows nearly the same MHz/V
// over 0.35 to 0.85 V at every code (221, 227 and 204 MHz at codes 0, 16 and 31 at slow). The
// span is alike but the curve's shape is not, so the slope at a lock point can be well off code
// 0's (24 to 38% steeper at slow), and the band measured on its own follows its own curve.
struct BandPick {
    int band;
    double vctrl;
};

class Tank {
public:
    Tank() = default;
    explicit Tank(const Parameters &parameters);
    Tank(const Curve &code0, double vmid, const std::array<double, 5> &bits, int band = -1, const Curve &band_curve = {},
         const std::map<int, double> &mid = {});

    double x0(double vctrl) const { return code0_.x(vctrl); }
    double x0_slope(double vctrl) const { return code0_.slope(vctrl); }
    double band_frequency(int band) const;   // at mid vctrl, measured or from the bits
    double frequency(int band, double vctrl) const;
    double kvco(int band, double vctrl) const;   // Hz/V, negative
    double vctrl_for(int band, double frequency) const;   // inverse, on the extrapolated law
    BandPick pick(double frequency, double middle) const;   // the band whose vctrl lies nearest middle
    int measured_band() const { return measured_band_; }   // -1 when every band takes code 0's shape

    std::array<double, 5> bit_step{};   // added x of each bit

private:
    double band_x(int band) const;

    double vmid_ = 0, f0_mid_ = 0;
    SquareLaw code0_, band_law_;
    int measured_band_ = -1;
    std::map<int, double> mid_;
};

}
