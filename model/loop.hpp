// Event-driven loop: detector, pump, vctrl network, oscillator, dividers and the logic
#pragma once

#include "linear.hpp"
#include "logic.hpp"
#include "network.hpp"
#include "parameters.hpp"
#include "tank.hpp"

#include <array>
#include <deque>
#include <functional>
#include <limits>
#include <optional>
#include <vector>

namespace model {

// Everything the loop needs from one parameter file
struct Plant {
    Parameters parameters;
    Tank tank;
    NetworkValues network;
    double fit_error = 0;
    double feed_tau = 0;   // s, 0 lets the oscillator follow vctrl itself
    double feed_fit_error = 0;
};

constexpr double largest_fit_error = 0.05;
constexpr double largest_feed_error = 0.05;

// Both fit the varactor's feed and fail above largest_feed_error. The first also fits the
// network and fails above largest_fit_error.
Plant make_plant(const Parameters &parameters);
Plant make_plant(const Parameters &parameters, const NetworkValues &network);

// The linear loop at a lock point, with the pump's measured charge share there
LinearLoop linear_at(const Plant &plant, int band, double vctrl);

// Largest difference between the model's and a run's phase errors over count cycles from the
// step's row, in percent of the run's own error at that row. The run's first error after the
// step, not the nominal step, is what the loop has to correct.
double agreement_pct(const std::vector<double> &model_errors, const std::vector<double> &run_errors, int step_row, int count);

// Scenario settings of a run

struct ReferenceStop {
    double from = 0, until = 0;   // s, reference edges in [from, until) are dropped
};

// Reference edges due at or after from come lead earlier, as in the loop bench's phase step
struct ReferenceStep {
    double from = 0, lead = 0;   // s
};

struct ParkedOscillator {
    double offset = 0;   // Hz from the target, vctrl is ignored
};

// Applied to the parameters before make_plant
struct TankEdit {
    double frequency_scale = 1;   // every band faster (above 1) or slower
    std::array<double, 5> bit_scale{1, 1, 1, 1, 1};   // each bit's step in 1/f^2 (1.5 on bit 4 opens a gap)
    std::array<double, 5> bit_frequency{};   // Hz at the single-bit codes, 0 keeps the scaled one
};

Parameters edit_tank(const Parameters &parameters, const TankEdit &edit);

// Analog controls held by the run instead of the logic's outputs
struct DirectControls {
    int band = 16;
    bool vc_hold = false, vc_lo = false, vc_hi = false;
    bool cp_en = true;
};

struct Scenario {
    std::vector<ReferenceStop> reference_stops;
    std::optional<ReferenceStep> reference_step;
    bool dead_pump = false;   // the pump gives no current
    std::optional<ParkedOscillator> parked;
    std::optional<double> lock_window;   // s, replaces lock_window_ns
    std::optional<DirectControls> direct;
};

struct InitialState {
    double vctrl = 0;   // the network and the varactor's gates start at rest here
    std::optional<double> fb_error;   // s, places the first fb edge this far after the first reference edge
    int reset_cycles = 4;   // logic cycles held in reset
};

struct DividerOverrun {
    double time, frequency;
};

class Loop {
public:
    Loop(const Plant &plant, const Scenario &scenario = {}, const InitialState &initial = {});

    // Runs to the given time, or until stop returns true (asked after each event)
    void run_until(double time, const std::function<bool(const Loop &)> &stop = {});

    const Plant &plant() const { return plant_; }
    double time() const { return time_; }
    double vctrl() const { return state_.vctrl(); }
    double gate() const { return gate_; }   // the varactor's gates, which the oscillator follows
    int band() const { return band_; }
    double frequency() const;
    double cycles() const { return cycles_; }   // oscillator cycles since the start
    bool lock() const { return outputs_.lock; }
    bool lol() const { return outputs_.lol; }
    const LogicOutputs &logic_outputs() const { return outputs_; }
    bool pulse_long() const { return pulse_long_; }

    // Register port of the logic. Each access runs the loop for about two logic
    // cycles, and fails while the reference is stopped.
    uint16_t read_register(int address);
    void write_register(int address, uint16_t value);

    // Asserts rst_n now and releases it after the given number of logic cycles.
    // reset_release_time and lock_time then refer to the new release.
    void assert_reset(int cycles);
    double reset_release_time() const { return reset_release_; }
    std::optional<double> lock_time() const { return lock_rise_; }   // first lock rise
    const std::optional<DividerOverrun> &overrun() const { return overrun_; }

    double first_reference() const { return first_ref_; }
    double reference_period() const { return period_; }
    const std::vector<double> &ref_edges() const { return ref_edges_; }
    const std::vector<double> &fb_edges() const { return fb_edges_; }
    const std::vector<double> &clk_rising_edges() const { return clk_edges_; }
    long fb4_edges_between(double from, double until) const;   // true fb4 rising edges in [from, until)
    std::vector<double> phase_errors() const;   // fb - ref of the nearest fb edge, per reference edge

    Scenario &scenario() { return scenario_; }   // changes take effect at the next run_until

private:
    double next_event() const;
    void advance(double target);
    void reference_edge();
    void fb_edge();
    void set_ref_first(bool level);
    void set_fb_first(bool level);
    void clock_edge(bool level);
    void apply_logic();
    double pump_current(double vctrl) const;
    double lock_window() const;
    double oscillator(double gate) const;
    uint16_t access(const RegisterPort &port);

    Plant plant_;
    Scenario scenario_;
    Network network_;
    Logic logic_;
    LogicOutputs outputs_{};

    double period_;
    double time_ = 0;
    NetworkState state_;
    double gate_ = 0;
    double phase_ = 0;   // oscillator cycles since the last fb crossing
    double cycles_ = 0;
    std::deque<double> fb_pending_;

    static constexpr double never = std::numeric_limits<double>::infinity();
    double first_ref_, next_ref_;
    bool stepped_ = false;
    long ref_count_ = 0, fb_count_ = 0;
    // Detector outputs named by the edge that came first, since the detector's own 'up' pin
    // rises on fb in the product's wiring
    bool ref_first_ = false, fb_first_ = false;
    double ref_first_since_ = 0, fb_first_since_ = 0, reset_at_ = never;
    bool pulse_long_ = false;
    bool clk_ = false, fb4_ = false;

    int band_ = 16;
    bool cp_en_ = false, vc_hold_ = false, vc_lo_ = false, vc_hi_ = false, fb4_run_ = true;
    int reset_cycles_left_;
    double reset_release_ = 0;
    std::optional<double> lock_rise_;
    std::optional<DividerOverrun> overrun_;

    enum class Access { idle, edge, fall, done } access_ = Access::idle;
    bool access_read_ = false;
    uint16_t read_value_ = 0;

    std::vector<double> ref_edges_, fb_edges_, clk_edges_, fb4_edges_;
};

}
