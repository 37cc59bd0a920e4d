// Oscillator frequency against band code and vctrl
#pragma once

#include "parameters.hpp"

#include <array>
#include <vector>

namespace model {

// x = 1/f^2 is additive in capacitance, so each bit adds a fixed step in x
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
    double frequency(int band, double vctrl) const;
    double kvco(int band, double vctrl) const;   // Hz/V, negative
    double vctrl_for(int band, double frequency) const;   // inverse, on the extrapolated law
    BandPick pick(double frequency, double middle) const;   // the band whose vctrl lies nearest middle

    std::array<double, 5> bit_step{};   // added x of each bit

private:
    double band_x(int band) const;

    std::vector<double> v_, x_, slope_;
};

}
