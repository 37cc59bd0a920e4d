// logic_bench: cases of the control logic, run on the Verilated logic inside the loop model
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

using namespace model;

namespace {

// Register map
enum Address { ctrl = 0, status = 1, band_address = 2, count_address = 3, reach_address = 4,
               st_index = 5, st_count = 6, lock_sum = 7 };

constexpr uint16_t recal_bit = 1 << 0, auto_recal_bit = 1 << 1, selftest_bit = 1 << 2, clear_lol_bit = 1 << 3;

struct Status {
    bool lock, lol, cal_busy, cal_done, cal_fail;
    int fail_reason;
    bool st_busy, st_done, st_gap, st_nonmono, ref_lost, st_abort;
};

Status decode(uint16_t word)
{
    auto bit = [&](int k) { return bool(word >> k & 1); };
    return {bit(0), bit(1), bit(2), bit(3), bit(4), word >> 5 & 3, bit(7), bit(8), bit(9), bit(10), bit(11), bit(12)};
}

// Limits
constexpr double usable_low = 0.35, usable_high = 0.85;
constexpr double cold_start_us = 110;
constexpr long short_window = 256, long_window = 1024, window_limit = 64;
constexpr long failed_margin = 8;   // logic cycles of the window and state pipeline
constexpr long search_cycles = 4096;   // bias settle, search and nearer of two, from power-up
constexpr long watchdog_fb4_cycles = 36;   // 3 to see the heartbeat stop, 32 idle, 1 spare
constexpr long lol_windows = 3;
constexpr long monitor_tolerance = 2;
constexpr long normal_step = 2;   // fb4 edges in one logic cycle, 4 is a reference gap
constexpr double park_lol_offset = 20e6;
constexpr double second_reference = 242.1875e6;
constexpr double fastest_code = 9.3e9;   // code 0 at the low tap, top of the tuning range

std::string format(const char *pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

long reference_cycles(const Parameters &p, double microseconds)
{
    return long(std::floor(microseconds * 1e-6 * p.fref * (1 + 1e-12)));
}

// Thrown when the oscillator runs past the divider's range, since the model stops there
struct Overrun : std::runtime_error {
    DividerOverrun where;
    Overrun(const DividerOverrun &overrun, double fmax)
        : std::runtime_error(format("the oscillator reached %.3f GHz at %.3f us, above the divider's %.3f GHz",
                                    overrun.frequency / 1e9, overrun.time * 1e6, fmax / 1e9)),
          where(overrun)
    {
    }
};

struct Change {
    size_t index;
    double time;
    long edge;   // index of the latest rising clk edge
    LogicOutputs pins;
    double vctrl;
};

bool same_pins(const LogicOutputs &a, const LogicOutputs &b)
{
    return a.band == b.band && a.vc_hold == b.vc_hold && a.vc_lo == b.vc_lo && a.vc_hi == b.vc_hi
           && a.cp_en == b.cp_en && a.bias_en == b.bias_en && a.fb4_rst_n == b.fb4_rst_n
           && a.lock == b.lock && a.lol == b.lol;
}

// One loop under test, with a record of every change of the logic's pins
class Run {
public:
    explicit Run(const Plant &plant, const Scenario &scenario = {}, const InitialState &initial = {})
        : loop(plant, scenario, initial), last_(loop.logic_outputs())
    {
        watch_vctrl();
    }

    Loop loop;
    std::vector<Change> changes;
    double vctrl_low = 0, vctrl_high = 0;
    std::optional<double> vctrl_exit;   // first time outside the usable range

    long edges() const { return long(loop.clk_rising_edges().size()); }
    double logic_period() const { return 4 * loop.reference_period(); }
    const LogicOutputs &pins() const { return loop.logic_outputs(); }
    void watch_vctrl()
    {
        vctrl_low = vctrl_high = loop.vctrl();
        vctrl_exit.reset();
    }

    // Runs for the given number of logic cycles, or until done() holds
    bool cycles(long count, const std::function<bool()> &done = {})
    {
        long target = edges() + count;
        double stopped = 0;
        for (const auto &stop : loop.scenario().reference_stops)
            stopped += stop.until - stop.from;
        double end = loop.time() + (count + 2) * logic_period() + stopped;
        bool met = false;
        loop.run_until(end, [&](const Loop &) {
            observe();
            met = done && done();
            return met || edges() >= target;
        });
        check_overrun();
        return met;
    }

    // Runs for a span of reference periods whether the reference runs or not
    void references(long count)
    {
        loop.run_until(loop.time() + count * loop.reference_period(), [&](const Loop &) {
            observe();
            return false;
        });
        check_overrun();
    }

    uint16_t read(int address)
    {
        auto value = loop.read_register(address);
        check_overrun();
        observe();
        return value;
    }

    void write(int address, uint16_t value)
    {
        loop.write_register(address, value);
        check_overrun();
        observe();
    }

    Status read_status() { return decode(read(status)); }

    std::optional<Change> find(size_t from, const std::function<bool(const LogicOutputs &)> &match) const
    {
        for (size_t i = from; i < changes.size(); ++i)
            if (match(changes[i].pins))
                return changes[i];
        return std::nullopt;
    }

private:
    void observe()
    {
        const auto &now = loop.logic_outputs();
        double vctrl = loop.vctrl();
        vctrl_low = std::min(vctrl_low, vctrl);
        vctrl_high = std::max(vctrl_high, vctrl);
        if (!vctrl_exit && (vctrl < usable_low || vctrl > usable_high))
            vctrl_exit = loop.time();
        if (!same_pins(now, last_)) {
            changes.push_back({changes.size(), loop.time(), edges() - 1, now, vctrl});
            last_ = now;
        }
    }

    void check_overrun() const
    {
        if (loop.overrun())
            throw Overrun(*loop.overrun(), loop.plant().parameters.fbdiv_fmax);
    }

    LogicOutputs last_;
};

// The fb4 edges a monitor count covers. A count stored at rising clk edge m spans
// clk edges m-1027 to m-3, because fb4's Gray count passes two synchroniser flops
// and a register before the difference is taken.
long true_count(const Loop &loop, long stored_at)
{
    const auto &clk = loop.clk_rising_edges();
    if (stored_at < long_window + 3 || stored_at >= long(clk.size()))
        throw Failure("a monitor window lies outside the simulated clk edges");
    return loop.fb4_edges_between(clk[stored_at - long_window - 3], clk[stored_at - 3]);
}

// COUNT takes a new value every 1024 logic cycles. We find the first update by reading
// COUNT at every cycle from reset until it leaves 0. A read captured at clk edge k shows
// the register as it was after edge k-1.
class Monitor {
public:
    explicit Monitor(Run &run) : run_(run)
    {
        for (long k = 0; k < 2 * long_window + 64; ++k) {
            long capture = run.edges();
            if (run.read(count_address) & 0xfff) {
                first_update_ = capture - 1;
                return;
            }
        }
        throw Failure("COUNT stayed 0 for two monitor windows after reset");
    }

    struct Reading {
        long count, truth;
    };

    Reading read()
    {
        long capture = run_.edges();
        long count = run_.read(count_address) & 0xfff;
        long stored = first_update_ + (capture - 1 - first_update_) / long_window * long_window;
        return {count, true_count(run_.loop, stored)};
    }

private:
    Run &run_;
    long first_update_ = 0;
};

// Results of one case
struct Checks {
    std::vector<std::string> misses;
    void expect(bool ok, const std::string &reason)
    {
        if (!ok)
            misses.push_back(reason);
    }
};

class Bench {
public:
    explicit Bench(const Parameters &parameters) : nominal(parameters), plant(make_plant(parameters)) {}

    Parameters nominal;
    Plant plant;
    long failures = 0;
    long monitor_worst = -1;

    Plant plant_for(const Parameters &parameters) const { return make_plant(parameters, plant.network); }

    Parameters at_reference(double fref) const
    {
        auto p = nominal;
        p.fref = fref;
        return p;
    }

    void run_case(const std::string &name, const std::function<void(Checks &)> &body)
    {
        Checks checks;
        try {
            body(checks);
        } catch (const Overrun &overrun) {
            checks.misses.push_back(overrun.what());
        }
        failures += long(checks.misses.size());
        if (checks.misses.empty()) {
            std::printf("case %s: pass\n", name.c_str());
        } else {
            std::string reasons;
            for (const auto &miss : checks.misses)
                reasons += (reasons.empty() ? "" : "; ") + miss;
            std::printf("case %s: miss, %s\n", name.c_str(), reasons.c_str());
        }
        std::fflush(stdout);
    }

    void monitor_check(Checks &checks, Monitor::Reading reading, const std::string &where)
    {
        long error = std::labs(reading.count - reading.truth);
        monitor_worst = std::max(monitor_worst, error);
        checks.expect(error <= monitor_tolerance,
                      format("%s: monitor count %ld against %ld fb4 edges", where.c_str(), reading.count, reading.truth));
    }
};

// Pin helpers
bool locked(const LogicOutputs &pins) { return pins.lock; }

double since_release_us(const Run &run, double time) { return (time - run.loop.reset_release_time()) * 1e6; }

// Count of the 1024-cycle monitor at a band with vctrl held, from the tank law
double tank_count(const Plant &plant, int band, double vctrl)
{
    const auto &p = plant.parameters;
    return plant.tank.frequency(band, vctrl) / p.target() * long_window;
}

// Runs until the lock pin rises, within the cold start limit counted from start
// (the reset release when not given)
std::optional<Change> cold_start_lock(Run &run, Checks &checks, const std::string &where, std::optional<double> start = {})
{
    const auto &p = run.loop.plant().parameters;
    long limit = reference_cycles(p, cold_start_us);
    size_t from = run.changes.size();
    run.cycles(limit / 4 + 16, [&] { return run.pins().lock; });
    double release = start ? *start : run.loop.reset_release_time();
    auto lock = run.find(from, locked);
    if (!lock) {
        checks.expect(false, format("%s: no lock within %ld reference cycles", where.c_str(), limit));
        return std::nullopt;
    }
    double cycles = (lock->time - release) * p.fref;
    checks.expect(cycles <= limit, format("%s: lock after %.0f reference cycles (%.1f us), limit %ld", where.c_str(),
                                          cycles, cycles / p.fref * 1e6, limit));
    checks.expect(lock->vctrl >= usable_low && lock->vctrl <= usable_high,
                  format("%s: vctrl %.3f V at lock", where.c_str(), lock->vctrl));
    return lock;
}

// cal_done follows the lock pin by a cycle
void check_calibrated(Run &run, Checks &checks, const std::string &where)
{
    run.cycles(2);
    auto s = run.read_status();
    checks.expect(s.cal_done && !s.cal_fail && s.fail_reason == 0 && s.lock,
                  format("%s: STATUS cal_done %d cal_fail %d fail_reason %d lock %d", where.c_str(), s.cal_done,
                         s.cal_fail, s.fail_reason, s.lock));
}

// 1. Cold start
void cold_start(Bench &bench, Checks &checks, double fref)
{
    auto plant = bench.plant_for(bench.at_reference(fref));
    Run run(plant);
    Monitor monitor(run);
    auto lock = cold_start_lock(run, checks, "cold start");
    if (!lock)
        return;

    // Nearer of the two codes around the target at mid vctrl
    const auto &p = plant.parameters;
    int below = 31;
    for (int band = 0; band < 32; ++band)
        if (tank_count(plant, band, p.tap_mid) < long_window) {
            below = band;
            break;
        }
    int above = std::max(below - 1, 0);
    double off_below = long_window - tank_count(plant, below, p.tap_mid);
    double off_above = tank_count(plant, above, p.tap_mid) - long_window;
    int band = lock->pins.band;
    bool nearer_clear = std::fabs(off_below - off_above) > 2;
    int nearer = off_below < off_above ? below : above;
    checks.expect(band == above || band == below, format("locked on band %d, the target lies between %d and %d", band, above, below));
    checks.expect(!nearer_clear || band == nearer, format("locked on band %d, band %d is nearer the target", band, nearer));
    checks.expect(!lock->pins.lol, "lol high at lock");

    check_calibrated(run, checks, "at lock");

    // One full monitor window in lock
    run.cycles(long_window + 8);
    bench.monitor_check(checks, monitor.read(), "in lock");
    checks.expect(run.pins().lock && !run.pins().lol, "lock or lol moved in the window after lock");

    std::fprintf(stderr, "logic_bench: cold start at %.4f MHz locked band %d at %.4f V after %.2f us\n", fref / 1e6,
                 band, lock->vctrl, since_release_us(run, lock->time));
}

// 2. Target one count from the major carry
void near_carry(Bench &bench, Checks &checks)
{
    const auto &p = bench.nominal;
    double count = p.target() / long_window;
    double f16 = bench.plant.tank.frequency(16, p.tap_mid);
    for (int side : {+1, -1}) {
        TankEdit edit;
        edit.frequency_scale = (p.target() + side * count) / f16;
        auto plant = bench.plant_for(edit_tank(p, edit));
        std::string where = format("code 16 one count %s the target", side > 0 ? "above" : "below");
        Run run(plant);
        Monitor monitor(run);
        auto lock = cold_start_lock(run, checks, where);
        if (!lock)
            continue;
        checks.expect(lock->pins.band == 16, format("%s: locked on band %d, not 16", where.c_str(), lock->pins.band));
        std::fprintf(stderr, "logic_bench: %s locked band %d at %.4f V after %.2f us\n", where.c_str(), lock->pins.band,
                     lock->vctrl, since_release_us(run, lock->time));
        check_calibrated(run, checks, where);
        run.cycles(long_window + 8);
        bench.monitor_check(checks, monitor.read(), where);
    }
}

// 3. Every band too slow or too fast
void out_of_reach(Bench &bench, Checks &checks)
{
    const auto &p = bench.nominal;
    for (double scale : {0.85, 1.15}) {
        TankEdit edit;
        edit.frequency_scale = scale;
        auto plant = bench.plant_for(edit_tank(p, edit));
        std::string where = scale < 1 ? "every band slow" : "every band fast";
        bool all_beyond = true;
        for (int band = 0; band < 32; ++band)
            for (double v : {p.tap_lo, p.tap_hi})
                all_beyond &= scale < 1 ? tank_count(plant, band, v) < long_window : tank_count(plant, band, v) > long_window;
        checks.expect(all_beyond, where + ": the edited bank still reaches the target");

        Run run(plant);
        run.cycles(search_cycles);
        auto s = run.read_status();
        checks.expect(s.cal_done && s.cal_fail && s.fail_reason == 1,
                      format("%s: STATUS cal_done %d cal_fail %d fail_reason %d after %ld cycles", where.c_str(),
                             s.cal_done, s.cal_fail, s.fail_reason, search_cycles));

        // Stays failed, pump off, for as long as a lock wait
        run.cycles(window_limit * short_window);
        s = run.read_status();
        checks.expect(s.cal_fail && s.fail_reason == 1 && !s.lock, where + ": calibration left the failed state");
        checks.expect(!run.find(0, [](const LogicOutputs &pins) { return pins.lock; }), where + ": lock rose");
        checks.expect(!run.find(0, [](const LogicOutputs &pins) { return pins.cp_en; }), where + ": the pump was enabled");
        checks.expect(run.pins().vc_hold, where + ": vctrl not held at mid");
    }
}

// Closes the loop on a loop that can't lock and expects the 64-window timeout
void never_locks(Run &run, Checks &checks, const std::string &where)
{
    bool closed = false;
    run.cycles(search_cycles + window_limit * short_window + 64, [&] {
        closed |= run.pins().cp_en;
        return closed && !run.pins().cp_en;
    });
    auto on = run.find(0, [](const LogicOutputs &pins) { return pins.cp_en; });
    checks.expect(on.has_value(), where + ": the loop was never closed");
    if (!on)
        return;
    auto off = run.find(on->index, [](const LogicOutputs &pins) { return !pins.cp_en; });
    long limit = window_limit * short_window + failed_margin;
    checks.expect(off && off->edge - on->edge <= limit,
                  format("%s: pump still on %ld logic cycles after the loop closed", where.c_str(), limit));

    run.cycles(2 * short_window);
    auto lock = run.find(0, locked);
    checks.expect(!lock, format("%s: locked at %.2f us", where.c_str(), lock ? since_release_us(run, lock->time) : 0.0));
    auto s = run.read_status();
    checks.expect(s.cal_fail && s.fail_reason == 2 && !s.lock,
                  format("%s: STATUS cal_fail %d fail_reason %d lock %d", where.c_str(), s.cal_fail, s.fail_reason, s.lock));
}

// 4. Parked oscillator and dead pump
void parked(Bench &bench, Checks &checks, double threshold)
{
    for (double offset : {0.5e6, 1e6, 3e6, 10e6, -0.5e6, -1e6, -3e6, -10e6}) {
        Scenario scenario;
        scenario.parked = ParkedOscillator{offset};
        scenario.lock_window = threshold;
        Run run(bench.plant, scenario);
        Monitor monitor(run);
        never_locks(run, checks, format("parked %+.1f MHz", offset / 1e6));
        bench.monitor_check(checks, monitor.read(), format("parked %+.1f MHz", offset / 1e6));
    }
    Scenario scenario;
    scenario.dead_pump = true;
    scenario.lock_window = threshold;
    Run run(bench.plant, scenario);
    never_locks(run, checks, "dead pump");
}

// 5. Loss of lock, sticky lol and auto_recal
void loss_of_lock(Bench &bench, Checks &checks)
{
    Run run(bench.plant);
    Monitor monitor(run);
    if (!cold_start_lock(run, checks, "cold start"))
        return;
    run.cycles(2 * short_window);

    // Without auto_recal
    size_t from = run.changes.size();
    long parked_at = run.edges();
    run.loop.scenario().parked = ParkedOscillator{park_lol_offset};
    long limit = lol_windows * short_window + failed_margin;
    run.cycles(limit, [&] { return run.pins().lol; });
    auto lol = run.find(from, [](const LogicOutputs &pins) { return pins.lol; });
    checks.expect(lol.has_value(), format("no lol within %ld logic cycles of a 20 MHz park", limit));
    if (!lol)
        return;
    checks.expect(!lol->pins.lock, "lock still high with lol");
    std::fprintf(stderr, "logic_bench: lol %ld logic cycles after a 20 MHz park\n", lol->edge - parked_at);

    run.cycles(long_window);
    run.loop.scenario().parked.reset();
    size_t released = run.changes.size();
    run.cycles(4 * long_window);
    checks.expect(!run.find(lol->index, [](const LogicOutputs &pins) { return !pins.lol; }), "lol fell without clear_lol");
    checks.expect(!run.find(released, [](const LogicOutputs &pins) { return pins.vc_hold; }),
                  "a calibration started without auto_recal");
    auto s = run.read_status();
    checks.expect(s.lol && !s.cal_busy, format("STATUS lol %d cal_busy %d before clear_lol", s.lol, s.cal_busy));

    run.write(ctrl, clear_lol_bit);
    run.cycles(2);
    s = run.read_status();
    checks.expect(!run.pins().lol && !s.lol, "lol still set after clear_lol");

    // With auto_recal: unpark as soon as lol rises, so the new search sees the tank
    run.write(ctrl, auto_recal_bit);
    if (!run.cycles(8 * short_window, [&] { return run.pins().lock; })) {
        checks.expect(false, "no lock before the second park");
        return;
    }
    run.cycles(2 * short_window);
    from = run.changes.size();
    run.loop.scenario().parked = ParkedOscillator{park_lol_offset};
    run.cycles(limit, [&] { return run.pins().lol; });
    run.loop.scenario().parked.reset();
    lol = run.find(from, [](const LogicOutputs &pins) { return pins.lol; });
    checks.expect(lol.has_value(), format("no lol within %ld logic cycles of the second park", limit));
    if (!lol)
        return;
    run.cycles(8);
    auto restart = run.find(from, [](const LogicOutputs &pins) { return pins.vc_hold && !pins.cp_en; });
    checks.expect(restart && restart->edge - lol->edge <= 4, "auto_recal did not start a calibration");
    if (!cold_start_lock(run, checks, "after auto_recal", lol->time))
        return;
    run.cycles(2);
    s = run.read_status();
    checks.expect(s.lol && s.cal_done && !s.cal_fail, format("STATUS lol %d cal_done %d cal_fail %d after the relock",
                                                             s.lol, s.cal_done, s.cal_fail));
    run.cycles(long_window + 8);
    bench.monitor_check(checks, monitor.read(), "after auto_recal");
}

// 6. Reference stopped for 20 us in lock
void reference_stop(Bench &bench, Checks &checks)
{
    const auto &p = bench.nominal;
    Run run(bench.plant);
    if (!cold_start_lock(run, checks, "cold start"))
        return;
    run.write(ctrl, auto_recal_bit);
    run.cycles(2 * short_window);

    // Stop between two reference edges
    double period = run.loop.reference_period();
    double from = run.loop.first_reference() + (std::floor((run.loop.time() - run.loop.first_reference()) / period) + 1.5) * period;
    long stop_cycles = reference_cycles(p, 20);
    double until = from + stop_cycles * period;
    run.loop.scenario().reference_stops.push_back({from, until});
    run.loop.run_until(from);
    const auto &clk = run.loop.clk_rising_edges();
    double last_clk = clk.back();
    double last_reference = run.loop.ref_edges().back();
    size_t start = run.changes.size();
    run.watch_vctrl();

    // The watchdog fires within the first microsecond
    long first_part = reference_cycles(p, 1);
    run.references(first_part);
    auto dropped = run.find(start, [](const LogicOutputs &pins) {
        return !pins.lock && pins.lol && !pins.cp_en && pins.vc_hold && !pins.vc_lo && !pins.vc_hi;
    });
    checks.expect(dropped.has_value(), "lock, lol, cp_en and the taps never moved in the first us of the stop");
    if (dropped) {
        long fb4 = run.loop.fb4_edges_between(last_clk, dropped->time * (1 + 1e-12));
        checks.expect(fb4 <= watchdog_fb4_cycles, format("lock fell %ld fb4 cycles after the last clk edge, limit %ld",
                                                         fb4, watchdog_fb4_cycles));
        std::fprintf(stderr, "logic_bench: watchdog fired %ld fb4 cycles after the last clk edge\n", fb4);
    }

    // With the reference gone the detector's fb-first output stays high, so vctrl leaves the
    // range within ns; only its return to mid through the taps is judged.
    long settle_part = reference_cycles(p, 2);
    run.references(settle_part);
    std::fprintf(stderr, "logic_bench: vctrl spanned %.3f to %.3f V before the taps took it back, leaving the range "
                 "%.1f ns after the last reference edge\n", run.vctrl_low, run.vctrl_high,
                 run.vctrl_exit ? (*run.vctrl_exit - last_reference) * 1e9 : 0.0);
    run.watch_vctrl();
    run.references(stop_cycles - first_part - settle_part);
    checks.expect(!run.vctrl_exit, format("vctrl spans %.3f to %.3f V from 3 us after the stop until the reference "
                                          "returns", run.vctrl_low, run.vctrl_high));
    if (dropped) {
        auto resumed = run.find(dropped->index, [](const LogicOutputs &pins) { return pins.cp_en; });
        checks.expect(!resumed || resumed->time >= until, "the pump came back on while the reference was stopped");
    }

    // Back: a new calibration and lock
    run.cycles(8);
    auto s = run.read_status();
    checks.expect(s.ref_lost && s.lol, format("STATUS ref_lost %d lol %d after the reference returned", s.ref_lost, s.lol));
    if (!cold_start_lock(run, checks, "after the reference returned", until))
        return;
    run.write(ctrl, auto_recal_bit | clear_lol_bit);
    run.cycles(2);
    s = run.read_status();
    checks.expect(!s.ref_lost && !s.lol && s.lock, format("STATUS ref_lost %d lol %d lock %d after clear_lol", s.ref_lost, s.lol, s.lock));
}

// 7. Reset during the band search
void reset_in_search(Bench &bench, Checks &checks)
{
    // Pins a few cycles into the power-on reset
    Run fresh(bench.plant);
    fresh.cycles(2);
    const LogicOutputs reset_pins = fresh.pins();
    checks.expect(reset_pins.band == 16 && reset_pins.vc_hold && !reset_pins.vc_lo && !reset_pins.vc_hi && !reset_pins.cp_en
                      && !reset_pins.fb4_rst_n && !reset_pins.lock && !reset_pins.lol && !reset_pins.window_clear,
                  "power-on reset pins are not band 16 with vctrl held at mid and everything else low");

    Run run(bench.plant);
    run.cycles(search_cycles, [&] { return run.pins().fb4_rst_n && run.pins().band != 16; });
    run.cycles(300);
    auto s = run.read_status();
    checks.expect(s.cal_busy && run.pins().vc_hold && run.pins().fb4_rst_n, "not in the band search when reset");

    run.loop.assert_reset(4);
    checks.expect(same_pins(run.pins(), reset_pins) && run.pins().window_clear == reset_pins.window_clear,
                  "outputs differ from their reset values while rst_n is low");
    run.cycles(2);
    checks.expect(same_pins(run.pins(), reset_pins), "outputs left their reset values before rst_n was released");

    double asserted = run.loop.time();
    run.cycles(4, [&] { return run.loop.reset_release_time() > asserted; });
    if (!cold_start_lock(run, checks, "after the reset"))
        return;
    check_calibrated(run, checks, "after the reset");
    checks.expect(!run.pins().lol, "lol high after the reset");
}

// Band and tap settings of the pins from a change on, with the clk edge of each
struct Setting {
    int band;
    bool lo, hi, hold;
    long edge;
};

std::vector<Setting> pin_settings(const Run &run, size_t from)
{
    std::vector<Setting> settings;
    for (size_t i = from; i < run.changes.size(); ++i) {
        const auto &pins = run.changes[i].pins;
        Setting next{pins.band, pins.vc_lo, pins.vc_hi, pins.vc_hold, run.changes[i].edge};
        if (settings.empty() || settings.back().band != next.band || settings.back().lo != next.lo
            || settings.back().hi != next.hi || settings.back().hold != next.hold)
            settings.push_back(next);
    }
    return settings;
}

// The end of each self-test window, from the band and tap pins. The pins move two
// cycles after a window ends, and three after the last one.
std::vector<long> self_test_windows(const Run &run, size_t from, Checks &checks, const std::string &where)
{
    auto settings = pin_settings(run, from);
    std::vector<long> ends;
    size_t first = 0;
    while (first < settings.size() && !(settings[first].band == 0 && settings[first].lo))
        ++first;
    for (int index = 0; index < 64; ++index) {
        size_t i = first + index;
        bool right = i + 1 < settings.size() && settings[i].band == index / 2 && settings[i].lo == !(index & 1)
                     && settings[i].hi == bool(index & 1) && !settings[i].hold
                     && (index < 63 || settings[i + 1].hold);
        if (!right) {
            checks.expect(false, format("%s: the self-test did not step to code %d at tap %d", where.c_str(), index / 2, index & 1));
            return {};
        }
        ends.push_back(settings[i + 1].edge - (index == 63 ? 3 : 2));
    }
    return ends;
}

// Runs the self-test from lock and checks its counts; returns the STATUS after it
Status self_test(Bench &bench, Run &run, Checks &checks, const std::string &where)
{
    size_t from = run.changes.size();
    run.write(ctrl, selftest_bit);
    long limit = 64 * (long_window + 32) + 64;
    bool started = false;
    run.cycles(limit, [&] {
        started |= run.pins().band == 0 && run.pins().vc_lo;
        return started && run.pins().vc_hold;
    });
    auto s = run.read_status();
    checks.expect(s.st_done && !s.st_busy, format("%s: self-test not done after %ld logic cycles", where.c_str(), limit));
    auto first = run.find(from, [](const LogicOutputs &pins) { return pins.band == 0 && pins.vc_lo; });
    auto last = first ? run.find(first->index, [](const LogicOutputs &pins) { return pins.vc_hold; }) : std::nullopt;
    for (size_t i = first ? first->index : 0; last && i < last->index; ++i)
        if (run.changes[i].pins.cp_en) {
            checks.expect(false, where + ": pump on during the self-test");
            break;
        }

    // fb4 edges in one logic cycle, which the monitor takes as a reference gap from 4
    if (first && last) {
        const auto &clk = run.loop.clk_rising_edges();
        long largest = 0;
        for (long k = first->edge + 1; k <= last->edge; ++k)
            largest = std::max(largest, run.loop.fb4_edges_between(clk[k - 1], clk[k]));
        std::fprintf(stderr, "logic_bench: %s self-test at most %ld fb4 edges in one logic cycle\n", where.c_str(),
                     largest);
        checks.expect(largest <= normal_step,
                      format("%s: %ld fb4 edges in one logic cycle, above %ld", where.c_str(), largest, normal_step));
    }
    checks.expect(!s.st_abort, where + ": the self-test aborted");

    auto ends = self_test_windows(run, from, checks, where);
    if (ends.empty())
        return s;
    long worst = 0;
    int worst_index = 0;
    long worst_count = 0, worst_truth = 0;
    std::vector<long> counts;
    for (int index = 0; index < 64; ++index) {
        run.write(st_index, uint16_t(index));
        long count = run.read(st_count) & 0xfff;
        counts.push_back(count);
        long truth = true_count(run.loop, ends[index]);
        long error = std::labs(count - truth);
        if (error >= worst) {
            worst = error;
            worst_index = index;
            worst_count = count;
            worst_truth = truth;
        }
    }
    bench.monitor_worst = std::max(bench.monitor_worst, worst);
    std::fprintf(stderr, "logic_bench: %s self-test counts %ld (code 0, tap 0) to %ld (code 31, tap 1), worst error %ld\n",
                 where.c_str(), counts.front(), counts.back(), worst);
    checks.expect(worst <= monitor_tolerance, format("%s: stored count %ld at index %d against %ld fb4 edges",
                                                     where.c_str(), worst_count, worst_index, worst_truth));
    return s;
}

// Expected flags of a bank from the tank law at the tap voltages, and their margin in counts
struct BankShape {
    bool gap, nonmonotonic;
    double gap_margin, step_margin;
};

BankShape bank_shape(const Plant &plant)
{
    const auto &p = plant.parameters;
    BankShape shape{false, false, 1e9, 1e9};
    for (int code = 0; code < 31; ++code) {
        double gap = tank_count(plant, code, p.tap_hi) - tank_count(plant, code + 1, p.tap_lo);
        shape.gap |= gap > 0;
        shape.gap_margin = std::min(shape.gap_margin, std::fabs(gap));
        for (double v : {p.tap_lo, p.tap_hi}) {
            double step = tank_count(plant, code, v) - tank_count(plant, code + 1, v);
            shape.nonmonotonic |= step <= 0;
            shape.step_margin = std::min(shape.step_margin, std::fabs(step));
        }
    }
    return shape;
}

// 8. Self-test on a good bank, one with a gap and one with a non-monotonic step
void self_tests(Bench &bench, Checks &checks)
{
    struct Bank {
        std::string name;
        TankEdit edit;
        bool gap, nonmonotonic;
        double fref = 0;   // Hz, 0 keeps the nominal reference
    };
    std::vector<Bank> banks(4);
    banks[0].name = "good bank";
    banks[1].name = "bank with a gap";
    banks[1].edit.bit_scale[4] = 1.5;
    banks[1].gap = true;
    banks[2].name = "non-monotonic bank";
    banks[2].edit.bit_scale[4] = 0.8;
    banks[2].nonmonotonic = true;

    // The top of the tuning range against the slower reference gives fb4's largest
    // step per logic cycle
    banks[3].name = "9.3 GHz bank at 242 MHz";
    banks[3].edit.frequency_scale = fastest_code / bench.plant.tank.frequency(0, bench.nominal.tap_lo);
    banks[3].fref = second_reference;

    for (auto &bank : banks) {
        auto p = bank.fref > 0 ? bench.at_reference(bank.fref) : bench.nominal;
        auto plant = bench.plant_for(edit_tank(p, bank.edit));
        auto shape = bank_shape(plant);
        checks.expect(shape.gap == bank.gap && shape.nonmonotonic == bank.nonmonotonic,
                      bank.name + ": the tank law gives other flags than the bank is meant to have");
        checks.expect(shape.gap_margin > monitor_tolerance && shape.step_margin > monitor_tolerance,
                      format("%s: a gap or step within %.1f counts of its threshold leaves the flags to chance",
                             bank.name.c_str(), std::min(shape.gap_margin, shape.step_margin)));
        Run run(plant);
        if (!cold_start_lock(run, checks, bank.name))
            continue;
        auto s = self_test(bench, run, checks, bank.name);
        checks.expect(s.st_gap == bank.gap && s.st_nonmono == bank.nonmonotonic,
                      format("%s: st_gap %d st_nonmono %d", bank.name.c_str(), s.st_gap, s.st_nonmono));
        if (!bank.gap && !bank.nonmonotonic) {
            size_t from = run.changes.size();
            run.cycles(reference_cycles(plant.parameters, cold_start_us) / 4, [&] { return run.pins().lock; });
            checks.expect(run.find(from, locked).has_value(), bank.name + ": no lock after the self-test's calibration");
        }
    }
}

// The clk edge at which the pins moved to each self-test entry, in order, until they
// leave the test's taps
std::vector<long> self_test_entries(const Run &run, size_t from)
{
    auto settings = pin_settings(run, from);
    size_t first = 0;
    while (first < settings.size() && !(settings[first].band == 0 && settings[first].lo))
        ++first;
    std::vector<long> entries;
    for (size_t i = first; i < settings.size() && entries.size() < 64; ++i) {
        int index = int(entries.size());
        const auto &setting = settings[i];
        if (setting.hold || setting.band != index / 2 || setting.lo == bool(index & 1) || setting.hi != bool(index & 1))
            break;
        entries.push_back(setting.edge);
    }
    return entries;
}

// Where a reference stop falls in the self-test: the entry (2 x code + tap), the logic
// cycles from the last clk edge before the stop to the edge that takes the entry's count,
// and the stop's length. A stop at the wrap instead waits in a count until the monitor's
// Gray counter is about to wrap, and finds its entry from there.
struct TestStop {
    int entry;
    long cycles_left;
    double microseconds;
    bool at_wrap = false;
};

// The monitor's fb4 Gray counter just after a time. It starts on the third fb4 edge,
// since the first two release its reset.
constexpr long gray_modulus = 4096;

long gray_counter(const Loop &loop, double time)
{
    long count = loop.fb4_edges_between(0, time) - 2;
    return count < 0 ? 0 : count % gray_modulus;
}

// 9. Reference stopped during the self-test on a good bank
void self_test_stops(Bench &bench, Checks &checks)
{
    // The long stops reach the watchdog, the short ones only the monitor's jump. Each
    // group covers the middle of a count and of a settle, then a window's last cycles.
    // From 4 cycles left the count takes in the fb4 edges of the stop, and with 1 it is
    // stored before the abort reaches the test.
    const std::vector<TestStop> stops = {
        {32, long_window / 2, 20}, {9, long_window + 8, 20}, {3, 1, 20}, {4, 2, 20}, {5, 3, 20}, {6, 4, 20}, {7, 5, 20},
        {32, long_window / 2, 0.3}, {20, 300, 0.1}, {2, long_window + 8, 0.3},
        {3, 1, 0.1}, {4, 2, 0.1}, {5, 3, 0.1}, {6, 4, 0.1}, {7, 5, 0.1},
        {0, 0, 0.3, true}};
    const auto &p = bench.nominal;

    Run run(bench.plant);
    if (!cold_start_lock(run, checks, "cold start"))
        return;

    for (const auto &stop : stops) {
        long stop_cycles = reference_cycles(p, stop.microseconds);
        bool lost = stop.microseconds > 1;

        // Entry 0 settles a cycle longer than the rest, so the spacing is taken from 1 to 2
        size_t from = run.changes.size();
        run.write(ctrl, selftest_bit);
        run.cycles(4 * long_window, [&] { return run.pins().band == 1 && run.pins().vc_lo; });
        auto entries = self_test_entries(run, from);
        if (entries.size() < 3) {
            checks.expect(false, format("%.1f us stop: the self-test did not reach code 1", stop.microseconds));
            return;
        }
        long spacing = entries[2] - entries[1];
        long first_count = entries[1] - 2;
        auto count_edge = [=](int entry) { return first_count + entry * spacing; };

        int entry = stop.entry;
        long cycles_left = stop.cycles_left;
        if (stop.at_wrap) {
            // Step towards the wrap, and on to the next one while the stop would not fall
            // well inside a count
            const long near = gray_modulus - 16;
            run.cycles(count_edge(4) - long_window / 2 - run.edges());
            for (;;) {
                long last = run.edges() - 1;
                long value = gray_counter(run.loop, run.loop.clk_rising_edges()[last]);
                entry = int((last - first_count) / spacing + 1);
                cycles_left = count_edge(entry) - last;
                if (entry > 60) {
                    checks.expect(false, "stop at the wrap: no wrap of the Gray counter fell inside a count");
                    return;
                }
                if (value >= near && value < near + 8 && cycles_left >= 16 && cycles_left <= long_window - 16)
                    break;
                long to_go = value < near ? near - value : gray_modulus - value + near;
                run.cycles(std::max(1L, to_go / 2));
            }
        }
        std::string where = format("%.1f us stop %ld cycles before the count of code %d at tap %d%s", stop.microseconds,
                                   cycles_left, entry / 2, entry & 1, stop.at_wrap ? " at the wrap" : "");

        long last_edge = count_edge(entry) - cycles_left;
        run.cycles(last_edge + 1 - run.edges());
        if (run.edges() - 1 != last_edge) {
            checks.expect(false, format("%s: the run stopped after clk edge %ld, not %ld", where.c_str(), run.edges() - 1,
                                        last_edge));
            return;
        }

        // Stop from just after this clk edge
        double period = run.loop.reference_period();
        double start = run.loop.time() + period / 2;
        double until = start + stop_cycles * period;
        run.loop.scenario().reference_stops.push_back({start, until});
        run.references(stop_cycles + 1);
        run.cycles(8);
        const auto &clk = run.loop.clk_rising_edges();
        checks.expect(long(clk.size()) > last_edge + 1 && clk[last_edge + 1] >= until,
                      where + ": a clk edge came during the stop, or none after it");
        if (stop.at_wrap) {
            long before = gray_counter(run.loop, start);
            long after = before + run.loop.fb4_edges_between(start, until);
            checks.expect(before < gray_modulus - 4 && after >= gray_modulus + 4,
                          format("%s: the Gray counter went from %ld to %ld, not across its wrap", where.c_str(), before,
                                 after));
            std::fprintf(stderr, "logic_bench: %s: the Gray counter went from %ld to %ld\n", where.c_str(), before,
                         after % gray_modulus);
        }

        auto s = run.read_status();
        checks.expect(s.st_abort && !s.st_done && !s.st_busy && !s.st_gap && !s.st_nonmono && s.ref_lost == lost
                          && s.lol == lost && s.cal_busy,
                      format("%s: STATUS st_abort %d st_done %d st_busy %d st_gap %d st_nonmono %d ref_lost %d lol %d "
                             "cal_busy %d", where.c_str(), s.st_abort, s.st_done, s.st_busy, s.st_gap, s.st_nonmono,
                             s.ref_lost, s.lol, s.cal_busy));

        // Stored entries: counts of windows that closed before the stop, then zeros
        int stored = 0;
        bool zeros = true;
        for (int index = 0; index < 64; ++index) {
            run.write(st_index, uint16_t(index));
            long count = run.read(st_count) & 0xfff;
            if (count == 0 || stored != index || index > entry) {
                zeros &= count == 0;
                continue;
            }
            ++stored;
            long edge = count_edge(index);
            if (edge - 3 > last_edge) {
                checks.expect(false, format("%s: entry %d holds %ld, though its window had not closed before the stop",
                                            where.c_str(), index, count));
                continue;
            }
            long truth = true_count(run.loop, edge);
            checks.expect(std::labs(count - truth) <= monitor_tolerance,
                          format("%s: entry %d stored %ld against %ld fb4 edges", where.c_str(), index, count, truth));
        }
        checks.expect(zeros && (stored == entry || stored == entry + 1),
                      format("%s: %d entries stored before a zero, %s after them", where.c_str(), stored,
                             zeros ? "zeros" : "counts"));

        // A count stored just after the stop can move the pins on to the next entry until
        // the abort takes them to hold, unless the watchdog holds them already
        auto shown = self_test_entries(run, from);
        bool next_shown = long(shown.size()) == entry + 2 && stored == entry + 1 && !lost;
        bool regular = long(shown.size()) == entry + 1 || next_shown;
        for (size_t k = 1; k < shown.size(); ++k)
            regular &= shown[k] == first_count + 2 + long(k - 1) * spacing;
        checks.expect(regular, format("%s: the pins showed %zu entries, not %d at a spacing of %ld cycles", where.c_str(),
                                      shown.size(), entry + 1, spacing));
        auto hold = run.find(from, [](const LogicOutputs &pins) { return pins.vc_hold; });
        checks.expect(hold && hold->edge <= last_edge + 4,
                      format("%s: the pins went to hold %ld cycles after the last clk edge before the stop, limit 4",
                             where.c_str(), hold ? hold->edge - last_edge : -1L));
        long step = run.loop.fb4_edges_between(clk[last_edge], clk[last_edge + 1]);
        std::fprintf(stderr, "logic_bench: a %.1f us stop %ld cycles before the count of entry %d took %ld fb4 edges "
                     "into one logic cycle and left %d entries stored, next entry shown %d, hold after %ld cycles, "
                     "st_abort %d ref_lost %d\n", stop.microseconds, cycles_left, entry, step, stored, next_shown,
                     hold ? hold->edge - last_edge : -1L, s.st_abort, s.ref_lost);

        // A new calibration without auto_recal
        if (!cold_start_lock(run, checks, where + ", after the reference returned", until))
            return;
        run.write(ctrl, clear_lol_bit);
        run.cycles(2);
    }

    auto s = self_test(bench, run, checks, "after the stops");
    checks.expect(s.st_done && !s.st_abort && !s.st_gap && !s.st_nonmono && !s.ref_lost,
                  format("after the stops: STATUS st_done %d st_abort %d st_gap %d st_nonmono %d ref_lost %d", s.st_done,
                         s.st_abort, s.st_gap, s.st_nonmono, s.ref_lost));
}

// 10. A code above the divider's range, visited by the search and by the self-test
void divider_range(Bench &bench, Checks &checks)
{
    const auto &p = bench.nominal;
    TankEdit search_edit;
    search_edit.frequency_scale = 1.36;
    for (int k = 0; k < 5; ++k)
        search_edit.bit_frequency[k] = 0.85 * p.tank_bits[k];
    TankEdit test_edit;
    test_edit.frequency_scale = 1.4;

    for (int visit = 0; visit < 2; ++visit) {
        bool search = visit == 0;
        auto plant = bench.plant_for(edit_tank(p, search ? search_edit : test_edit));
        std::string where = search ? "search" : "self-test";
        checks.expect(plant.tank.frequency(0, p.tap_mid) > p.fbdiv_fmax
                          && plant.tank.frequency(16, p.tap_mid) < p.fbdiv_fmax,
                      where + ": the edited bank does not put code 0 alone above the divider's range");
        // The Verilated flops hold zeros rather than their reset values until the first
        // clk edge, which would put the bank on code 0 at power-up. We hold the pins at
        // their reset values for those cycles, as the silicon's asynchronous reset does.
        Scenario power_up;
        power_up.direct = DirectControls{16, true, false, false, false};
        InitialState initial;
        initial.vctrl = p.tap_mid;
        Run run(plant, power_up, initial);
        try {
            run.cycles(2);
            run.loop.scenario().direct.reset();
            run.cycles(search_cycles);
            if (!search) {
                auto s = run.read_status();
                checks.expect(s.cal_fail, "self-test: calibration did not fail on the fast bank");
                run.write(ctrl, selftest_bit);
                run.cycles(4 * long_window);
            }
            checks.expect(false, where + ": no divider overrun reported");
        } catch (const Overrun &overrun) {
            const auto &at = overrun.where;
            const auto &pins = run.pins();
            bool visiting = pins.band == 0 && run.loop.reset_release_time() > 0 && at.time > run.loop.reset_release_time()
                            && pins.fb4_rst_n && !run.find(0, [](const LogicOutputs &seen) { return seen.cp_en; })
                            && (search ? pins.vc_hold : pins.vc_lo);
            checks.expect(visiting && at.frequency > p.fbdiv_fmax,
                          format("%s: overrun at %.3f us on band %d with vc_hold %d vc_lo %d, %.3f GHz", where.c_str(),
                                 at.time * 1e6, pins.band, pins.vc_hold, pins.vc_lo, at.frequency / 1e9));
            std::fprintf(stderr, "logic_bench: %s on code 0: %s\n", where.c_str(), overrun.what());
        }
    }
}

// 11. Register access
void registers(Bench &bench, Checks &checks)
{
    Run run(bench.plant);
    run.cycles(8);

    // Reset values
    const std::vector<std::pair<int, uint16_t>> reset_values = {
        {ctrl, 0}, {status, 1 << 2}, {band_address, 16}, {count_address, 0},
        {reach_address, 6}, {st_index, 0}, {st_count, 0}, {lock_sum, 0}};
    for (auto [address, value] : reset_values) {
        uint16_t read = run.read(address);
        checks.expect(read == value, format("register %d reads 0x%04x after reset, not 0x%04x", address, read, value));
    }

    // Read-write fields
    struct Field {
        int address;
        uint16_t mask;
        std::vector<uint16_t> values;
    };
    const std::vector<Field> fields = {
        {reach_address, 0x1f, {0x1f, 0x00, 0x15, 0x0a, 0xffff, 6}},
        {st_index, 0x3f, {0x3f, 0x00, 0x2a, 0x15, 0xffff, 0}},
        {ctrl, auto_recal_bit, {auto_recal_bit, 0, 0xffff & ~selftest_bit, recal_bit | clear_lol_bit, 0}}};
    for (const auto &field : fields)
        for (uint16_t value : field.values) {
            run.write(field.address, value);
            uint16_t read = run.read(field.address);
            checks.expect(read == (value & field.mask), format("register %d reads 0x%04x after writing 0x%04x",
                                                              field.address, read, value));
        }

    // Read-only registers ignore writes
    for (int address : {status, band_address, count_address, st_count, lock_sum}) {
        uint16_t before = run.read(address);
        for (uint16_t value : {uint16_t(0xffff), uint16_t(0x0000), uint16_t(0x5a5a)}) {
            run.write(address, value);
            uint16_t read = run.read(address);
            checks.expect(read == before, format("read-only register %d went from 0x%04x to 0x%04x on writing 0x%04x",
                                                 address, before, read, value));
        }
    }
    for (auto [address, value] : {std::pair{reach_address, 6}, std::pair{st_index, 0}, std::pair{ctrl, 0}}) {
        uint16_t read = run.read(address);
        checks.expect(read == value, format("register %d reads 0x%04x after writes elsewhere, not 0x%04x", address, read, value));
    }
    checks.expect(run.pins().band == 16 && run.pins().vc_hold && !run.pins().cp_en, "the pins moved during the register test");
}

}

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::cerr << "usage: logic_bench PARAMS\n";
        return 2;
    }
    try {
        Bench bench(read_parameters(argv[1]));

        bench.run_case("cold_start_250", [&](Checks &c) { cold_start(bench, c, bench.nominal.fref); });
        bench.run_case("cold_start_242", [&](Checks &c) { cold_start(bench, c, second_reference); });
        bench.run_case("near_carry", [&](Checks &c) { near_carry(bench, c); });
        bench.run_case("out_of_reach", [&](Checks &c) { out_of_reach(bench, c); });
        bench.run_case("parked_window_0.8ns", [&](Checks &c) { parked(bench, c, 0.8e-9); });
        bench.run_case("parked_window_1.5ns", [&](Checks &c) { parked(bench, c, 1.5e-9); });
        bench.run_case("loss_of_lock", [&](Checks &c) { loss_of_lock(bench, c); });
        bench.run_case("reference_stop", [&](Checks &c) { reference_stop(bench, c); });
        bench.run_case("reset_in_search", [&](Checks &c) { reset_in_search(bench, c); });
        bench.run_case("self_test", [&](Checks &c) { self_tests(bench, c); });
        bench.run_case("self_test_reference_stop", [&](Checks &c) { self_test_stops(bench, c); });
        bench.run_case("divider_range", [&](Checks &c) { divider_range(bench, c); });
        bench.run_case("registers", [&](Checks &c) { registers(bench, c); });

        if (bench.monitor_worst < 0)
            throw Failure("no case read the monitor");
        std::printf("failures = %ld\n", bench.failures);
        std::printf("monitor_error_counts = %ld\n", bench.monitor_worst);
    } catch (const std::exception &error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
