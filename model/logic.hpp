// Wrapper of the Verilated pll_logic
#pragma once

#include <cstdint>
#include <memory>

class Vpll_logic;
class VerilatedContext;

namespace model {

struct LogicOutputs {
    bool window_clear, vc_hold, vc_lo, vc_hi, cp_en, bias_en, fb4_rst_n, lock, lol;
    int band;
    uint16_t reg_rdata;
};

struct RegisterPort {
    bool enable = false, write = false;
    int address = 0;
    uint16_t data = 0;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic &) = delete;
    Logic &operator=(const Logic &) = delete;

    void set_reset(bool asserted);
    void set_clock(bool level);
    void set_fb4(bool level);
    void set_pulse_long(bool level);
    void set_register_port(const RegisterPort &port);

    LogicOutputs outputs() const;

private:
    void evaluate();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_logic> top_;
};

}
