// Linear loop at a lock point, on the measured vctrl admittance
#pragma once

#include "parameters.hpp"

#include <complex>
#include <vector>

namespace model {

struct LinearLoop {
    double icp;   // A, mean of source and sink
    double kvco;   // Hz/V
    int divide;
    double delay;   // s
    std::vector<AdmittanceSample> samples;
    std::vector<TransferSample> feed;   // v(gate)/v(vctrl), none for an oscillator on vctrl itself

    std::complex<double> impedance(double frequency) const;
    std::complex<double> feed_transfer(double frequency) const;
    std::complex<double> open_loop(double frequency) const;
};

struct LoopFigures {
    double bandwidth;   // Hz, unity gain of the open loop
    double phase_margin;   // degrees
};

LoopFigures analyse_linear(const LinearLoop &loop);

}
