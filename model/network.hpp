// The vctrl node: C0 plus series R-C branches, fitted to its measured admittance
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
    std::vector<Branch> branches;   // the larger capacitance first

    std::complex<double> admittance(double frequency) const;
};

struct NetworkFit {
    NetworkValues values;
    double worst_error;   // largest |Y_fit - Y| / |Y| over the samples
};

constexpr int most_branches = 3;

// The varactor's gate feed as one pole, 1 / (1 + s tau), fitted to its measured transfer
struct FeedFit {
    double tau;   // s
    double worst_error;   // largest |H_fit - H| over the samples
};

FeedFit fit_feed(const std::vector<TransferSample> &samples);

// Gate voltage after dt from gate, with vctrl moving linearly from start to end over dt
double feed_step(double tau, double gate, double start, double end, double dt);

NetworkFit fit_network(const std::vector<AdmittanceSample> &samples, int branch_count = 2);

// The loop filter's zero resistor and C1: the branch of largest capacitance whose corner,
// 1/(2 pi R C), lies at or above the lowest measured frequency. A branch whose corner lies below
// it acts over the measured span as a bare conductance (the node's leakage), however large its C.
const Branch &filter_branch(const NetworkValues &values, double lowest_frequency);

// Node voltage and each branch capacitor's voltage
struct NetworkState {
    std::array<double, 1 + most_branches> v{};
    double vctrl() const { return v[0]; }
};

class Network {
public:
    Network() = default;
    explicit Network(const NetworkValues &values);

    const NetworkValues &values() const { return values_; }
    static NetworkState at_rest(double vctrl);

    // Exact solution over dt for a constant current into the node and a
    // constant conductance to a source voltage (the preset tap)
    NetworkState advance(const NetworkState &state, double dt, double current, double conductance, double source) const;

private:
    using Matrix = std::array<std::array<double, 1 + most_branches>, 1 + most_branches>;
    struct Modes {
        Matrix q;   // eigenvectors in columns
        std::array<double, 1 + most_branches> rate;
    };
    // x(t) = transition x(0) + drive (I + G Vs), for one step length
    struct Step {
        double conductance, dt;
        Matrix transition;
        std::array<double, 1 + most_branches> drive;
    };
    const Modes &modes(double conductance) const;
    const Step &step(double conductance, double dt) const;

    NetworkValues values_{};
    int size_ = 0;
    std::array<double, 1 + most_branches> root_{};   // square roots of the capacitances
    mutable std::map<double, Modes> cache_;
    mutable std::array<Step, 8> steps_{};
    mutable size_t next_step_ = 0;
};

}
