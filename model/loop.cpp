#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace model {

Plant make_plant(const Parameters &parameters, const NetworkValues &network)
{
    Plant plant;
    plant.parameters = parameters;
    plant.tank = Tank(parameters);
    plant.network = network;

    auto feed = fit_feed(parameters.feed);
    if (feed.worst_error > largest_feed_error) {
        std::ostringstream what;
        what << parameters.source << ": key 'vctrl_feed' fits a single pole (best at " << 1e-6 / (2 * M_PI * feed.tau)
             << " MHz) only within " << 100 * feed.worst_error << "%, more than " << 100 * largest_feed_error << "%";
        throw Failure(what.str());
    }
    plant.feed_tau = feed.tau;
    plant.feed_fit_error = feed.worst_error;
    return plant;
}

// Two branches (the filter, the varactor gates' feed), and a third where the
// node's switches show above a few hundred MHz and two leave more than 1%
Plant make_plant(const Parameters &parameters)
{
    auto fit = fit_network(parameters.admittance, 2);
    if (fit.worst_error > 0.01) {
        auto wider = fit_network(parameters.admittance, 3);
        if (wider.worst_error < fit.worst_error)
            fit = wider;
    }
    if (fit.worst_error > largest_fit_error) {
        std::ostringstream what;
        what << parameters.source << ": key 'vctrl_admittance' fits C0 and up to three R-C branches only within "
             << 100 * fit.worst_error << "%, more than " << 100 * largest_fit_error << "%";
        throw Failure(what.str());
    }
    auto plant = make_plant(parameters, fit.values);
    plant.fit_error = fit.worst_error;
    return plant;
}

double agreement_pct(const std::vector<double> &model_errors, const std::vector<double> &run_errors, int step_row, int count)
{
    if (step_row < 0 || count < 1)
        throw Failure("the comparison needs a step row and at least one cycle");
    size_t end = size_t(step_row) + size_t(count);
    if (model_errors.size() < end || run_errors.size() < end)
        throw Failure("the comparison has fewer than " + std::to_string(count) + " cycles from the step");
    double initial = run_errors[step_row];
    if (!(initial > 0))
        throw Failure("the run's first error after the step is " + std::to_string(initial * 1e12) +
                      " ps, so fb is not late and no share of it can be taken");
    double worst = 0;
    for (size_t k = step_row; k < end; ++k)
        worst = std::max(worst, std::fabs(model_errors[k] - run_errors[k]));
    return 100 * worst / initial;
}

LinearLoop linear_at(const Plant &plant, int band, double vctrl)
{
    const auto &p = plant.parameters;
    LinearLoop loop;
    loop.icp = (p.icp_source.at(vctrl) + p.icp_sink.at(vctrl)) / 2 * p.charge_fraction.at(vctrl);
    loop.kvco = plant.tank.kvco(band, vctrl);
    loop.divide = p.divide;
    loop.delay = 0.5 / p.fref + p.fbdiv_delay;
    loop.samples = p.admittance;
    loop.feed = p.feed;
    return loop;
}

Parameters edit_tank(const Parameters &parameters, const TankEdit &edit)
{
    Parameters edited = parameters;
    for (auto &f : edited.tank_code0.y)
        f *= edit.frequency_scale;
    for (auto &f : edited.tank_bits)
        f *= edit.frequency_scale;
    for (auto &f : edited.tank_band_curve.y)
        f *= edit.frequency_scale;
    for (auto &[code, f] : edited.tank_mid)
        f *= edit.frequency_scale;

    // A measured band's own curve would no longer match the bits around it
    bool bits_moved = false;
    for (int k = 0; k < 5; ++k)
        bits_moved = bits_moved || edit.bit_scale[k] != 1 || edit.bit_frequency[k] > 0;
    if (bits_moved && (edited.tank_band >= 0 || !edited.tank_mid.empty()))
        throw Failure("a tank edit moves the bits of a tank whose codes were measured on their own");

    double xmid = Tank(edited).x0(edited.tank_vmid);
    for (int k = 0; k < 5; ++k) {
        double step = 1 / (edited.tank_bits[k] * edited.tank_bits[k]) - xmid;
        edited.tank_bits[k] = 1 / std::sqrt(xmid + edit.bit_scale[k] * step);
        if (edit.bit_frequency[k] > 0)
            edited.tank_bits[k] = edit.bit_frequency[k];
    }
    return edited;
}

Loop::Loop(const Plant &plant, const Scenario &scenario, const InitialState &initial)
    : plant_(plant), scenario_(scenario), network_(plant.network)
{
    const auto &p = plant_.parameters;
    period_ = 1 / p.fref;
    state_ = Network::at_rest(initial.vctrl);
    gate_ = initial.vctrl;
    first_ref_ = next_ref_ = period_ / 2;
    reset_cycles_left_ = initial.reset_cycles;

    logic_.set_reset(true);
    apply_logic();

    // First fb edge at first_ref + fb_error at the starting frequency
    if (initial.fb_error) {
        double crossing = first_ref_ + *initial.fb_error - p.fbdiv_delay;
        phase_ = p.divide - oscillator(initial.vctrl) * crossing;
        if (crossing <= 0 || phase_ < 0)
            throw Failure("the starting phase error must lie within half a reference period less the divider delay");
    }
}

double Loop::oscillator(double gate) const
{
    if (scenario_.parked)
        return plant_.parameters.target() + scenario_.parked->offset;
    return plant_.tank.frequency(band_, gate);
}

double Loop::frequency() const
{
    return oscillator(gate_);
}

// Outside its measured range the pump runs out of headroom, so the source
// current falls linearly to zero at vdd and the sink current at ground.
static double source_current(const Parameters &p, double vctrl)
{
    const auto &curve = p.icp_source;
    if (vctrl <= curve.x.back())
        return curve.at(vctrl);
    if (vctrl >= p.vdd)
        return 0;
    return curve.y.back() * (p.vdd - vctrl) / (p.vdd - curve.x.back());
}

static double sink_current(const Parameters &p, double vctrl)
{
    const auto &curve = p.icp_sink;
    if (vctrl >= curve.x.front())
        return curve.at(vctrl);
    if (vctrl <= 0)
        return 0;
    return curve.y.front() * vctrl / curve.x.front();
}

// A late fb means a slow oscillator, and frequency falls as vctrl rises, so a reference edge
// first sinks and an fb edge first sources. The reset overlap gives their difference. Each
// pulse delivers only the measured share of its charge into the real node.
double Loop::pump_current(double vctrl) const
{
    if (!cp_en_ || scenario_.dead_pump)
        return 0;
    const auto &p = plant_.parameters;
    double current = 0;
    if (fb_first_)
        current += source_current(p, vctrl);
    if (ref_first_)
        current -= sink_current(p, vctrl);
    return current * p.charge_fraction.at(vctrl);
}

double Loop::next_event() const
{
    double next = std::min(next_ref_, reset_at_);
    if (!fb_pending_.empty())
        next = std::min(next, fb_pending_.front());
    if (!pulse_long_ && !outputs_.window_clear) {
        if (ref_first_)
            next = std::min(next, ref_first_since_ + lock_window());
        if (fb_first_)
            next = std::min(next, fb_first_since_ + lock_window());
    }
    return next;
}

double Loop::lock_window() const
{
    return scenario_.lock_window ? *scenario_.lock_window : plant_.parameters.lock_window;
}

void Loop::run_until(double end, const std::function<bool(const Loop &)> &stop)
{
    apply_logic();
    while (time_ < end && !overrun_) {
        advance(std::min(end, next_event()));
        if (overrun_)
            break;

        // Events due now, in a fixed order
        const double now = time_ * (1 + 1e-15);
        if (reset_at_ <= now) {
            reset_at_ = never;
            set_ref_first(false);
            set_fb_first(false);
        }
        while (!fb_pending_.empty() && fb_pending_.front() <= now) {
            fb_pending_.pop_front();
            fb_edge();
        }
        if (next_ref_ <= now) {
            reference_edge();
            next_ref_ += period_;
            const auto &step = scenario_.reference_step;
            if (step && !stepped_ && next_ref_ >= step->from) {
                next_ref_ -= step->lead;
                stepped_ = true;
            }
        }
        if (!pulse_long_ && !outputs_.window_clear
            && ((ref_first_ && ref_first_since_ + lock_window() <= now) || (fb_first_ && fb_first_since_ + lock_window() <= now))) {
            pulse_long_ = true;
            logic_.set_pulse_long(true);
            apply_logic();
        }

        if (stop && stop(*this))
            break;
    }
}

// Network by its exact solution, the gates by theirs for vctrl linear over each half
// sub-step, and the oscillator phase by Simpson's rule on sub-steps of at most 1/64 of a
// reference period
void Loop::advance(double target)
{
    const auto &p = plant_.parameters;
    const double longest = period_ / 64;
    while (time_ < target) {
        double next = target - time_ <= longest ? target : time_ + longest;
        double h = next - time_;
        double current = pump_current(state_.vctrl());
        int taps = vc_hold_ + vc_lo_ + vc_hi_;
        double conductance = taps / p.vpreset_ohm;
        double tap = taps ? (vc_hold_ * p.tap_mid + vc_lo_ * p.tap_lo + vc_hi_ * p.tap_hi) / taps : 0;

        auto middle = network_.advance(state_, h / 2, current, conductance, tap);
        auto end = network_.advance(state_, h, current, conductance, tap);
        double va = state_.vctrl(), vm = middle.vctrl(), vb = end.vctrl();
        double tau = plant_.feed_tau;
        double gm = feed_step(tau, gate_, va, vm, h / 2), gb = feed_step(tau, gm, vm, vb, h / 2);
        auto gate_at = [&](double share) {
            if (share <= 0.5)
                return feed_step(tau, gate_, va, va + (vm - va) * 2 * share, share * h);
            return feed_step(tau, gm, vm, vm + (vb - vm) * (2 * share - 1), (share - 0.5) * h);
        };
        double fa = oscillator(gate_), fm = oscillator(gm), fb = oscillator(gb);
        for (auto [share, f] : {std::pair{0.5, fm}, std::pair{1.0, fb}})
            if (f > p.fbdiv_fmax) {
                overrun_ = DividerOverrun{time_ + share * h, f};
                return;
            }

        // f(s) quadratic through the three points, phase its integral
        double b1 = -3 * fa + 4 * fm - fb, b2 = 2 * fa - 4 * fm + 2 * fb;
        auto cycles = [&](double s) { return h * s * (fa + s * (b1 / 2 + s * b2 / 3)); };
        double gained = cycles(1);
        double needed = p.divide - phase_;
        if (gained >= needed) {
            double low = 0, high = 1;
            for (int i = 0; i < 60; ++i) {
                double s = (low + high) / 2;
                (cycles(s) < needed ? low : high) = s;
            }
            double crossing = time_ + high * h;
            double edge = crossing + p.fbdiv_delay;
            fb_pending_.push_back(edge);
            if (edge < next) {
                // Stop at the new edge so that it is handled in order
                double share = (edge - time_) / h;
                phase_ += cycles(share) - p.divide;
                cycles_ += cycles(share);
                state_ = network_.advance(state_, edge - time_, current, conductance, tap);
                gate_ = gate_at(share);
                time_ = edge;
                return;
            }
            phase_ += gained - p.divide;
            target = std::min(target, edge);
        } else {
            phase_ += gained;
        }
        cycles_ += gained;
        state_ = end;
        gate_ = gb;
        time_ = next;
    }
}

void Loop::set_ref_first(bool level)
{
    if (level && !ref_first_)
        ref_first_since_ = time_;
    ref_first_ = level;
}

void Loop::set_fb_first(bool level)
{
    if (level && !fb_first_)
        fb_first_since_ = time_;
    fb_first_ = level;
}

void Loop::reference_edge()
{
    for (const auto &stop : scenario_.reference_stops)
        if (time_ >= stop.from && time_ < stop.until)
            return;
    ref_edges_.push_back(time_);
    if (reset_at_ == never) {
        set_ref_first(true);
        if (fb_first_)
            reset_at_ = time_ + plant_.parameters.reset;
    }

    // div4 toggles on every second edge
    if (++ref_count_ % 2 == 0)
        clock_edge(!clk_);
}

void Loop::fb_edge()
{
    fb_edges_.push_back(time_);
    if (reset_at_ == never) {
        set_fb_first(true);
        if (ref_first_)
            reset_at_ = time_ + plant_.parameters.reset;
    }

    if (!fb4_run_)
        return;
    if (++fb_count_ % 2 == 0) {
        fb4_ = !fb4_;
        if (fb4_)
            fb4_edges_.push_back(time_);
        logic_.set_fb4(fb4_);
        apply_logic();
    }
}

void Loop::clock_edge(bool level)
{
    clk_ = level;
    if (!level) {
        logic_.set_clock(false);
        if (access_ == Access::fall) {
            read_value_ = logic_.outputs().reg_rdata;
            access_ = Access::done;
        }
        if (reset_cycles_left_ == 0) {
            reset_cycles_left_ = -1;
            reset_release_ = time_;
            logic_.set_reset(false);
        }
        apply_logic();
        return;
    }

    clk_edges_.push_back(time_);
    logic_.set_clock(true);
    if (reset_cycles_left_ > 0)
        --reset_cycles_left_;
    if (access_ == Access::edge) {
        logic_.set_register_port({});
        access_ = access_read_ ? Access::fall : Access::done;
    }
    apply_logic();
}

void Loop::apply_logic()
{
    bool was_locked = outputs_.lock;
    outputs_ = logic_.outputs();
    if (outputs_.lock && !was_locked && !lock_rise_ && reset_cycles_left_ < 0)
        lock_rise_ = time_;

    if (outputs_.window_clear && pulse_long_) {
        pulse_long_ = false;
        logic_.set_pulse_long(false);
        outputs_ = logic_.outputs();
    }

    // fb4 is held low while its divider is in reset
    fb4_run_ = outputs_.fb4_rst_n;
    if (!fb4_run_) {
        fb_count_ = 0;
        if (fb4_) {
            fb4_ = false;
            logic_.set_fb4(false);
            outputs_ = logic_.outputs();
        }
    }

    if (scenario_.direct) {
        const auto &held = *scenario_.direct;
        band_ = held.band & 0x1f;
        vc_hold_ = held.vc_hold, vc_lo_ = held.vc_lo, vc_hi_ = held.vc_hi, cp_en_ = held.cp_en;
    } else {
        band_ = outputs_.band;
        vc_hold_ = outputs_.vc_hold, vc_lo_ = outputs_.vc_lo, vc_hi_ = outputs_.vc_hi, cp_en_ = outputs_.cp_en;
    }
}

uint16_t Loop::access(const RegisterPort &port)
{
    if (access_ != Access::idle)
        throw Failure("a register access is already under way");
    access_ = Access::edge;
    access_read_ = !port.write;
    logic_.set_register_port(port);
    run_until(time_ + 12 * period_, [](const Loop &loop) { return loop.access_ == Access::done; });
    bool done = access_ == Access::done;
    access_ = Access::idle;
    if (!done) {
        logic_.set_register_port({});
        throw Failure("register access did not finish within three logic cycles (is the reference stopped?)");
    }
    return read_value_;
}

uint16_t Loop::read_register(int address)
{
    RegisterPort port;
    port.enable = true;
    port.address = address;
    return access(port);
}

void Loop::write_register(int address, uint16_t value)
{
    RegisterPort port;
    port.enable = true;
    port.write = true;
    port.address = address;
    port.data = value;
    access(port);
}

void Loop::assert_reset(int cycles)
{
    if (cycles < 1)
        throw Failure("a reset must last at least one logic cycle");
    logic_.set_reset(true);
    reset_cycles_left_ = cycles;
    lock_rise_.reset();
    apply_logic();
}

long Loop::fb4_edges_between(double from, double until) const
{
    auto first = std::lower_bound(fb4_edges_.begin(), fb4_edges_.end(), from);
    auto last = std::lower_bound(fb4_edges_.begin(), fb4_edges_.end(), until);
    return last - first;
}

std::vector<double> Loop::phase_errors() const
{
    std::vector<double> errors;
    for (double edge : ref_edges_) {
        auto next = std::lower_bound(fb_edges_.begin(), fb_edges_.end(), edge);
        double best = never;
        if (next != fb_edges_.end())
            best = *next - edge;
        if (next != fb_edges_.begin() && std::fabs(*(next - 1) - edge) < std::fabs(best))
            best = *(next - 1) - edge;
        errors.push_back(best);
    }
    return errors;
}

}
