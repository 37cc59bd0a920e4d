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

using Vector = std::vector<double>;

// Logs of C0, then R and C of each branch
NetworkValues unpack(const Vector &logs)
{
    NetworkValues values{std::exp(logs[0]), {}};
    for (size_t i = 1; i + 1 < logs.size(); i += 2)
        values.branches.push_back({std::exp(logs[i]), std::exp(logs[i + 1])});
    return values;
}

Vector residuals(const Vector &logs, const std::vector<AdmittanceSample> &samples)
{
    auto values = unpack(logs);
    Vector r;
    for (const auto &sample : samples) {
        std::complex<double> measured(sample.conductance, sample.susceptance);
        auto error = (values.admittance(sample.frequency) - measured) / std::abs(measured);
        r.push_back(error.real());
        r.push_back(error.imag());
    }
    return r;
}

double cost(const Vector &r)
{
    double sum = 0;
    for (double value : r)
        sum += value * value;
    return sum;
}

// Solve a small dense system by Gaussian elimination with pivoting
Vector solve(std::vector<Vector> a, Vector b)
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
    Vector x(n);
    for (size_t i = n; i-- > 0;) {
        double sum = b[i];
        for (size_t k = i + 1; k < n; ++k)
            sum -= a[i][k] * x[k];
        x[i] = sum / a[i][i];
    }
    return x;
}

// Levenberg-Marquardt on the log parameters
Vector refine(Vector logs, const std::vector<AdmittanceSample> &samples)
{
    size_t n = logs.size();
    auto r = residuals(logs, samples);
    double current = cost(r), damping = 1e-3;
    for (int iteration = 0; iteration < 200; ++iteration) {
        std::vector<Vector> jacobian(n);
        for (size_t k = 0; k < n; ++k) {
            auto moved = logs;
            moved[k] += 1e-6;
            auto rk = residuals(moved, samples);
            jacobian[k].resize(r.size());
            for (size_t i = 0; i < r.size(); ++i)
                jacobian[k][i] = (rk[i] - r[i]) / 1e-6;
        }
        std::vector<Vector> normal(n, Vector(n));
        Vector gradient(n);
        for (size_t a = 0; a < n; ++a) {
            for (size_t b = 0; b < n; ++b)
                for (size_t i = 0; i < r.size(); ++i)
                    normal[a][b] += jacobian[a][i] * jacobian[b][i];
            for (size_t i = 0; i < r.size(); ++i)
                gradient[a] -= jacobian[a][i] * r[i];
        }

        bool improved = false;
        while (damping < 1e8) {
            auto damped = normal;
            for (size_t a = 0; a < n; ++a)
                damped[a][a] *= 1 + damping;
            auto step = solve(damped, gradient);
            auto trial = logs;
            for (size_t a = 0; a < n; ++a)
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

const Branch &filter_branch(const NetworkValues &values, double lowest_frequency)
{
    const Branch *found = nullptr;
    for (const auto &branch : values.branches) {
        double corner = 1 / (2 * M_PI * branch.resistance * branch.capacitance);
        if (corner >= lowest_frequency && (!found || branch.capacitance > found->capacitance))
            found = &branch;
    }
    if (!found)
        throw Failure("the vctrl network's fit has no R-C branch with its corner inside the measured span, for the filter resistor");
    return *found;
}

NetworkFit fit_network(const std::vector<AdmittanceSample> &samples, int branch_count)
{
    if (branch_count < 1 || branch_count > most_branches)
        throw Failure("the vctrl network takes 1 to " + std::to_string(most_branches) + " branches");
    if (samples.size() < size_t(2 + 2 * branch_count))
        throw Failure("the vctrl admittance has too few samples to fit");

    // Total capacitance from the lowest sample, C0 from the highest
    const auto &low = samples.front(), &high = samples.back();
    double total = low.susceptance / (2 * M_PI * low.frequency);
    double c0 = high.susceptance / (2 * M_PI * high.frequency);
    if (!(total > 0) || !(c0 > 0))
        throw Failure("the vctrl admittance is not capacitive at its ends");
    c0 = std::min(c0, 0.5 * total);
    double rest = total - c0;

    // Starts on a grid for the first two branches; a third starts small and fast
    std::vector<Vector> starts;
    for (double r1 : {1e3, 3e3, 1e4, 3e4, 1e5})
        for (double r2 : {1e3, 3e3, 1e4, 3e4, 1e5})
            for (double share : {0.95, 0.7}) {
                Vector start{std::log(c0), std::log(r1), std::log(share * rest)};
                if (branch_count >= 2)
                    start.insert(start.end(), {std::log(r2), std::log((1 - share) * rest)});
                if (branch_count == 3)
                    start.insert(start.end(), {std::log(300.0), std::log(0.2 * c0)});
                starts.push_back(start);
                if (branch_count == 1)
                    break;
            }

    NetworkFit best{};
    double best_cost = INFINITY;
    for (const auto &start : starts) {
        auto logs = refine(start, samples);
        double value = cost(residuals(logs, samples));
        if (value < best_cost) {
            best_cost = value;
            best.values = unpack(logs);
        }
    }
    auto &branches = best.values.branches;
    std::sort(branches.begin(), branches.end(), [](const Branch &a, const Branch &b) { return a.capacitance > b.capacitance; });
    best.worst_error = worst_error(best.values, samples);
    return best;
}

namespace {

double feed_cost(double tau, const std::vector<TransferSample> &samples, double *worst)
{
    double sum = 0;
    if (worst)
        *worst = 0;
    for (const auto &sample : samples) {
        std::complex<double> fit = 1.0 / std::complex<double>(1, 2 * M_PI * sample.frequency * tau);
        double error = std::abs(fit - std::complex<double>(sample.real, sample.imag));
        sum += error * error;
        if (worst)
            *worst = std::max(*worst, error);
    }
    return sum;
}

}

// A grid in log tau, then golden-section search around the best point
FeedFit fit_feed(const std::vector<TransferSample> &samples)
{
    if (samples.size() < 2)
        throw Failure("the varactor's feed has too few samples to fit");
    const double lowest = std::log(1e-13), highest = std::log(1e-5);
    const int points = 400;
    double step = (highest - lowest) / points, best = lowest, best_cost = INFINITY;
    for (int i = 0; i <= points; ++i) {
        double at = lowest + i * step, value = feed_cost(std::exp(at), samples, nullptr);
        if (value < best_cost)
            best_cost = value, best = at;
    }
    double a = best - step, b = best + step;
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 100; ++i) {
        double left = b - golden * (b - a), right = a + golden * (b - a);
        if (feed_cost(std::exp(left), samples, nullptr) < feed_cost(std::exp(right), samples, nullptr))
            b = right;
        else
            a = left;
    }
    FeedFit fit{std::exp((a + b) / 2), 0};
    feed_cost(fit.tau, samples, &fit.worst_error);
    return fit;
}

double feed_step(double tau, double gate, double start, double end, double dt)
{
    if (tau <= 0)
        return end;
    double slope = (end - start) / dt, decay = std::exp(-dt / tau);
    return start + (gate - start) * decay + slope * (dt + tau * std::expm1(-dt / tau));
}

Network::Network(const NetworkValues &values) : values_(values), size_(1 + int(values.branches.size()))
{
    if (values.branches.empty() || int(values.branches.size()) > most_branches)
        throw Failure("the vctrl network takes 1 to " + std::to_string(most_branches) + " branches");
    for (auto &kept : steps_)
        kept.dt = NAN;
    root_[0] = std::sqrt(values.c0);
    for (size_t i = 0; i < values.branches.size(); ++i)
        root_[i + 1] = std::sqrt(values.branches[i].capacitance);
}

NetworkState Network::at_rest(double vctrl)
{
    NetworkState state;
    state.v.fill(vctrl);
    return state;
}

// Cyclic Jacobi rotations on the symmetric matrix C^-1/2 G C^-1/2
const Network::Modes &Network::modes(double conductance) const
{
    auto found = cache_.find(conductance);
    if (found != cache_.end())
        return found->second;

    int n = size_;
    Matrix s{}, q{};
    s[0][0] = conductance;
    for (int i = 1; i < n; ++i) {
        double g = 1 / values_.branches[i - 1].resistance;
        s[0][0] += g;
        s[i][i] = g;
        s[0][i] = s[i][0] = -g;
    }
    for (int i = 0; i < n; ++i) {
        q[i][i] = 1;
        for (int j = 0; j < n; ++j)
            s[i][j] /= root_[i] * root_[j];
    }

    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = 0, scale = 0;
        for (int i = 0; i < n; ++i) {
            scale += std::fabs(s[i][i]);
            for (int j = i + 1; j < n; ++j)
                off += std::fabs(s[i][j]);
        }
        if (off <= 1e-15 * scale)
            break;
        for (int p = 0; p + 1 < n; ++p)
            for (int r = p + 1; r < n; ++r) {
                if (s[p][r] == 0)
                    continue;
                double theta = (s[r][r] - s[p][p]) / (2 * s[p][r]);
                double t = (theta >= 0 ? 1 : -1) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                double cs = 1 / std::sqrt(t * t + 1), sn = t * cs;
                for (int k = 0; k < n; ++k) {
                    double a = s[k][p], b = s[k][r];
                    s[k][p] = cs * a - sn * b;
                    s[k][r] = sn * a + cs * b;
                }
                for (int k = 0; k < n; ++k) {
                    double a = s[p][k], b = s[r][k];
                    s[p][k] = cs * a - sn * b;
                    s[r][k] = sn * a + cs * b;
                }
                for (int k = 0; k < n; ++k) {
                    double a = q[k][p], b = q[k][r];
                    q[k][p] = cs * a - sn * b;
                    q[k][r] = sn * a + cs * b;
                }
            }
    }

    Modes modes{};
    modes.q = q;
    for (int i = 0; i < n; ++i)
        modes.rate[i] = s[i][i];
    return cache_[conductance] = modes;
}

// Most sub-steps share a few lengths, so their matrices are kept
const Network::Step &Network::step(double conductance, double dt) const
{
    for (const auto &kept : steps_)
        if (kept.dt == dt && kept.conductance == conductance)
            return kept;

    int n = size_;
    const auto &m = modes(conductance);
    std::array<double, 1 + most_branches> decay{}, gain{};
    for (int j = 0; j < n; ++j) {
        double rate = m.rate[j];
        decay[j] = std::exp(-rate * dt);
        gain[j] = std::fabs(rate * dt) < 1e-9 ? dt : -std::expm1(-rate * dt) / rate;
    }

    Step &made = steps_[next_step_];
    next_step_ = (next_step_ + 1) % steps_.size();
    made = Step{};
    made.conductance = conductance;
    made.dt = dt;
    for (int i = 0; i < n; ++i) {
        for (int k = 0; k < n; ++k) {
            double sum = 0;
            for (int j = 0; j < n; ++j)
                sum += m.q[i][j] * decay[j] * m.q[k][j];
            made.transition[i][k] = sum * root_[k] / root_[i];
        }
        double sum = 0;
        for (int j = 0; j < n; ++j)
            sum += m.q[i][j] * gain[j] * m.q[0][j];
        made.drive[i] = sum / (root_[i] * root_[0]);
    }
    return made;
}

NetworkState Network::advance(const NetworkState &state, double dt, double current, double conductance, double source) const
{
    const auto &s = step(conductance, dt);
    double input = current + conductance * source;
    NetworkState next;
    for (int i = 0; i < size_; ++i) {
        double sum = s.drive[i] * input;
        for (int k = 0; k < size_; ++k)
            sum += s.transition[i][k] * state.v[k];
        next.v[i] = sum;
    }
    return next;
}

}
