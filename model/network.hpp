// The vctrl node: C0 plus two series R-C branches, fitted to its measured admittance
#pragma once

#include "parameters.hpp"

#include <array>
#include <complex>
#include <map>
#include <vector>

namespace model {

struct Branch {
    double resistance, capacitance;
};

struct NetworkValues {
    double c0;
    std::array<Branch, 2> branches;   // the larger capacitance first

    std::complex<double> admittance(double frequency) const;
};

struct NetworkFit {
    NetworkValues values;
    double worst_error;   // largest |Y_fit - Y| / |Y| over the samples
};

NetworkFit fit_network(const std::vector<AdmittanceSample> &samples);

// Node voltage and each branch capacitor's voltage
struct NetworkState {
    std::array<double, 3> v{};
    double vctrl() const { return v[0]; }
};

class Network {
public:
    Network() = default;
    explicit Network(const NetworkValues &values) : values_(values) {}

    const NetworkValues &values() const { return values_; }
    static NetworkState at_rest(double vctrl) { return {{vctrl, vctrl, vctrl}}; }

    // Exact solution over dt for a constant current into the node and a
    // constant conductance to a source voltage (the preset tap)
    NetworkState advance(const NetworkState &state, double dt, double current, double conductance, double source) const;

private:
    struct Modes {
        std::array<std::array<double, 3>, 3> q;   // eigenvectors in columns
        std::array<double, 3> rate;
    };
    // x(t) = transition x(0) + drive (I + G Vs), for one step length
    struct Step {
        double conductance, dt;
        std::array<std::array<double, 3>, 3> transition;
        std::array<double, 3> drive;
    };
    const Modes &modes(double conductance) const;
    const Step &step(double conductance, double dt) const;

    NetworkValues values_{};
    mutable std::map<double, Modes> cache_;
    mutable std::array<Step, 8> steps_{};
    mutable size_t next_step_ = 0;
};

}
