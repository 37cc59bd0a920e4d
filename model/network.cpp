#include "network.hpp"

#include <algorithm>
#include <cmath>

namespace model {

std::complex<double> NetworkValues::admittance(double frequency) const
{
    std::complex<double> s(0, 2 * M_PI * frequency);
    std::complex<double> y = s * c0;
    for (const auto &branch : branches)
        y += s * branch.capacitance / (1.0 + s * branch.resistance * branch.capacitance);
    return y;
}

namespace {

using Vector5 = std::array<double, 5>;

NetworkValues unpack(const Vector5 &logs)
{
    NetworkValues values{std::exp(logs[0]), {{{std::exp(logs[1]), std::exp(logs[2])}, {std::exp(logs[3]), std::exp(logs[4])}}}};
    return values;
}

std::vector<double> residuals(const Vector5 &logs, const std::vector<AdmittanceSample> &samples)
{
    auto values = unpack(logs);
    std::vector<double> r;
    for (const auto &sample : samples) {
        std::complex<double> measured(sample.conductance, sample.susceptance);
        auto error = (values.admittance(sample.frequency) - measured) / std::abs(measured);
        r.push_back(error.real());
        r.push_back(error.imag());
    }
    return r;
}

double cost(const std::vector<double> &r)
{
    double sum = 0;
    for (double value : r)
        sum += value * value;
    return sum;
}

// Solve a small dense system by Gaussian elimination with pivoting
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b)
{
    size_t n = b.size();
    for (size_t col = 0; col < n; ++col) {
        size_t pivot = col;
        for (size_t row = col + 1; row < n; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                pivot = row;
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (size_t row = col + 1; row < n; ++row) {
            double factor = a[row][col] / a[col][col];
            for (size_t k = col; k < n; ++k)
                a[row][k] -= factor * a[col][k];
            b[row] -= factor * b[col];
        }
    }
    std::vector<double> x(n);
    for (size_t i = n; i-- > 0;) {
        double sum = b[i];
        for (size_t k = i + 1; k < n; ++k)
            sum -= a[i][k] * x[k];
        x[i] = sum / a[i][i];
    }
    return x;
}

// Levenberg-Marquardt on the log parameters
Vector5 refine(Vector5 logs, const std::vector<AdmittanceSample> &samples)
{
    auto r = residuals(logs, samples);
    double current = cost(r), damping = 1e-3;
    for (int iteration = 0; iteration < 200; ++iteration) {
        std::vector<std::vector<double>> jacobian(5);
        for (int k = 0; k < 5; ++k) {
            auto moved = logs;
            moved[k] += 1e-6;
            auto rk = residuals(moved, samples);
            jacobian[k].resize(r.size());
            for (size_t i = 0; i < r.size(); ++i)
                jacobian[k][i] = (rk[i] - r[i]) / 1e-6;
        }
        std::vector<std::vector<double>> normal(5, std::vector<double>(5));
        std::vector<double> gradient(5);
        for (int a = 0; a < 5; ++a) {
            for (int b = 0; b < 5; ++b)
                for (size_t i = 0; i < r.size(); ++i)
                    normal[a][b] += jacobian[a][i] * jacobian[b][i];
            for (size_t i = 0; i < r.size(); ++i)
                gradient[a] -= jacobian[a][i] * r[i];
        }

        bool improved = false;
        while (damping < 1e8) {
            auto damped = normal;
            for (int a = 0; a < 5; ++a)
                damped[a][a] *= 1 + damping;
            auto step = solve(damped, gradient);
            Vector5 trial = logs;
            for (int a = 0; a < 5; ++a)
                trial[a] += std::clamp(step[a], -2.0, 2.0);
            auto rt = residuals(trial, samples);
            double trial_cost = cost(rt);
            if (trial_cost < current) {
                bool small = current - trial_cost < 1e-14 * (1 + current);
                logs = trial, r = rt, current = trial_cost;
                damping = std::max(damping / 10, 1e-12);
                improved = !small;
                break;
            }
            damping *= 10;
        }
        if (!improved)
            break;
    }
    return logs;
}

double worst_error(const NetworkValues &values, const std::vector<AdmittanceSample> &samples)
{
    double worst = 0;
    for (const auto &sample : samples) {
        std::complex<double> measured(sample.conductance, sample.susceptance);
        worst = std::max(worst, std::abs(values.admittance(sample.frequency) - measured) / std::abs(measured));
    }
    return worst;
}

}

NetworkFit fit_network(const std::vector<AdmittanceSample> &samples)
{
    if (samples.size() < 6)
        throw Failure("the vctrl admittance needs at least six samples to fit");

    // Total capacitance from the lowest sample, C0 from the highest
    const auto &low = samples.front(), &high = samples.back();
    double total = low.susceptance / (2 * M_PI * low.frequency);
    double c0 = high.susceptance / (2 * M_PI * high.frequency);
    if (!(total > 0) || !(c0 > 0))
        throw Failure("the vctrl admittance is not capacitive at its ends");
    c0 = std::min(c0, 0.5 * total);
    double rest = total - c0;

    NetworkFit best{};
    double best_cost = INFINITY;
    for (double r1 : {1e3, 3e3, 1e4, 3e4, 1e5})
        for (double r2 : {1e3, 3e3, 1e4, 3e4, 1e5})
            for (double share : {0.95, 0.7}) {
                Vector5 start{std::log(c0), std::log(r1), std::log(share * rest), std::log(r2), std::log((1 - share) * rest)};
                auto logs = refine(start, samples);
                double value = cost(residuals(logs, samples));
                if (value < best_cost) {
                    best_cost = value;
                    best.values = unpack(logs);
                }
            }
    auto &branches = best.values.branches;
    if (branches[1].capacitance > branches[0].capacitance)
        std::swap(branches[0], branches[1]);
    best.worst_error = worst_error(best.values, samples);
    return best;
}

// Cyclic Jacobi rotations on the symmetric matrix C^-1/2 G C^-1/2
const Network::Modes &Network::modes(double conductance) const
{
    auto found = cache_.find(conductance);
    if (found != cache_.end())
        return found->second;

    double g1 = 1 / values_.branches[0].resistance, g2 = 1 / values_.branches[1].resistance;
    std::array<double, 3> c{values_.c0, values_.branches[0].capacitance, values_.branches[1].capacitance};
    double g[3][3] = {{g1 + g2 + conductance, -g1, -g2}, {-g1, g1, 0}, {-g2, 0, g2}};
    double s[3][3], q[3][3] = {{1, 0, 0}, {0, 1, 0}, {0, 0, 1}};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            s[i][j] = g[i][j] / std::sqrt(c[i] * c[j]);

    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = std::fabs(s[0][1]) + std::fabs(s[0][2]) + std::fabs(s[1][2]);
        double scale = std::fabs(s[0][0]) + std::fabs(s[1][1]) + std::fabs(s[2][2]);
        if (off <= 1e-15 * scale)
            break;
        for (int p = 0; p < 2; ++p)
            for (int r = p + 1; r < 3; ++r) {
                if (s[p][r] == 0)
                    continue;
                double theta = (s[r][r] - s[p][p]) / (2 * s[p][r]);
                double t = (theta >= 0 ? 1 : -1) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                double cs = 1 / std::sqrt(t * t + 1), sn = t * cs;
                for (int k = 0; k < 3; ++k) {
                    double a = s[k][p], b = s[k][r];
                    s[k][p] = cs * a - sn * b;
                    s[k][r] = sn * a + cs * b;
                }
                for (int k = 0; k < 3; ++k) {
                    double a = s[p][k], b = s[r][k];
                    s[p][k] = cs * a - sn * b;
                    s[r][k] = sn * a + cs * b;
                }
                for (int k = 0; k < 3; ++k) {
                    double a = q[k][p], b = q[k][r];
                    q[k][p] = cs * a - sn * b;
                    q[k][r] = sn * a + cs * b;
                }
            }
    }

    Modes modes;
    for (int i = 0; i < 3; ++i) {
        modes.rate[i] = s[i][i];
        for (int j = 0; j < 3; ++j)
            modes.q[i][j] = q[i][j];
    }
    return cache_[conductance] = modes;
}

// Most sub-steps share a few lengths, so their matrices are kept
const Network::Step &Network::step(double conductance, double dt) const
{
    for (const auto &kept : steps_)
        if (kept.dt == dt && kept.conductance == conductance)
            return kept;

    const auto &m = modes(conductance);
    std::array<double, 3> root{std::sqrt(values_.c0), std::sqrt(values_.branches[0].capacitance), std::sqrt(values_.branches[1].capacitance)};
    std::array<double, 3> decay, gain;
    for (int j = 0; j < 3; ++j) {
        double rate = m.rate[j];
        decay[j] = std::exp(-rate * dt);
        gain[j] = std::fabs(rate * dt) < 1e-9 ? dt : -std::expm1(-rate * dt) / rate;
    }

    Step &made = steps_[next_step_];
    next_step_ = (next_step_ + 1) % steps_.size();
    made.conductance = conductance;
    made.dt = dt;
    for (int i = 0; i < 3; ++i) {
        for (int k = 0; k < 3; ++k) {
            double sum = 0;
            for (int j = 0; j < 3; ++j)
                sum += m.q[i][j] * decay[j] * m.q[k][j];
            made.transition[i][k] = sum * root[k] / root[i];
        }
        double sum = 0;
        for (int j = 0; j < 3; ++j)
            sum += m.q[i][j] * gain[j] * m.q[0][j];
        made.drive[i] = sum / (root[i] * root[0]);
    }
    return made;
}

NetworkState Network::advance(const NetworkState &state, double dt, double current, double conductance, double source) const
{
    const auto &s = step(conductance, dt);
    double input = current + conductance * source;
    NetworkState next;
    for (int i = 0; i < 3; ++i)
        next.v[i] = s.transition[i][0] * state.v[0] + s.transition[i][1] * state.v[1] + s.transition[i][2] * state.v[2] + s.drive[i] * input;
    return next;
}

}
