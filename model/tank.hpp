// Oscillator frequency against band code and vctrl
#pragma once

#include "parameters.hpp"

#include <array>
#include <vector>

namespace model {

// The bank's bits add capacitance, so each adds a fixed step in x = 1/f^2 at mid vctrl. The
// varactor's shift is added in frequency instead: the band bench shows nearly the same MHz/V at
// every code (221, 227 and 204 MHz over 0.35 to 0.85 V at codes 0, 16 and 31 at slow), because
// the tank's swing falls at the higher codes and the varactor's capacitance swing grows with it.
struct BandPick {
    int band;
    double vctrl;
};

class Tank {
public:
    Tank() = default;
    explicit Tank(const Parameters &parameters);
    Tank(const Curve &code0, double vmid, const std::array<double, 5> &bits);

    double x0(double vctrl) const;
    double x0_slope(double vctrl) const;
    double band_frequency(int band) const;   // at mid vctrl
    double frequency(int band, double vctrl) const;
    double kvco(int band, double vctrl) const;   // Hz/V, negative
    double vctrl_for(int band, double frequency) const;   // inverse, on the extrapolated law
    BandPick pick(double frequency, double middle) const;   // the band whose vctrl lies nearest middle

    std::array<double, 5> bit_step{};   // added x of each bit

private:
    double band_x(int band) const;

    double vmid_ = 0, f0_mid_ = 0;
    std::vector<double> v_, x_, slope_;
};

}
