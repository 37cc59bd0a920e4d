// Loop parameters measured by the block benches at one corner
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Pairs (x, y) with x strictly rising
struct Curve {
    std::vector<double> x, y;
    double at(double where) const;   // linear, held flat outside
};

struct AdmittanceSample {
    double frequency;   // Hz
    double conductance, susceptance;   // S
};

// v(gate)/v(vctrl) of the varactor's gate feed
struct TransferSample {
    double frequency;   // Hz
    double real, imag;
};

struct Parameters {
    std::string source;
    std::string corner;
    double vdd = 0;
    double fref = 0;   // Hz
    int divide = 0;
    Curve tank_code0;   // V against Hz
    double tank_vmid = 0;
    std::array<double, 5> tank_bits{};   // Hz at codes 1, 2, 4, 8, 16
    std::map<int, double> tank_mid;   // Hz of the codes measured at tank_vmid, beside the bits' law
    int tank_band = -1;   // the code whose own curve was measured, -1 for none
    Curve tank_band_curve;   // V against Hz at that code
    Curve icp_source, icp_sink;   // V against A
    Curve charge_fraction;   // V against the share of Icp times the pulse delivered into vctrl
    double reset = 0, fbdiv_delay = 0;   // s
    double fbdiv_fmax = 0;   // Hz
    double lock_window = 0;   // s
    std::vector<AdmittanceSample> admittance;
    std::vector<TransferSample> feed;
    double tap_lo = 0, tap_mid = 0, tap_hi = 0;
    double vpreset_ohm = 0;

    double target() const { return divide * fref; }
};

Parameters read_parameters(const std::string &path);
Parameters parse_parameters(const std::string &text, const std::string &source);

// The frequency plan and tank keys alone, for a band pick before the blocks are measured.
// Other keys are not read.
Parameters read_tank_parameters(const std::string &path);
Parameters parse_tank_parameters(const std::string &text, const std::string &source);

}
