#include "logic.hpp"

#include "Vpll_logic.h"
#include "verilated.h"

namespace model {

Logic::Logic() : context_(new VerilatedContext), top_(new Vpll_logic(context_.get()))
{
    top_->clk = 0;
    top_->fb4 = 0;
    top_->pulse_long = 0;
    top_->rst_n = 0;
    top_->reg_en = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;

    // Verilated flops start at zero and see no falling reset edge unless we make one
    top_->rst_n = 1;
    evaluate();
    top_->rst_n = 0;
    evaluate();
}

Logic::~Logic()
{
    top_->final();
}

void Logic::evaluate()
{
    top_->eval();
}

void Logic::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
    evaluate();
}

void Logic::set_clock(bool level)
{
    top_->clk = level;
    evaluate();
}

void Logic::set_fb4(bool level)
{
    top_->fb4 = level;
    evaluate();
}

void Logic::set_pulse_long(bool level)
{
    top_->pulse_long = level;
    evaluate();
}

void Logic::set_register_port(const RegisterPort &port)
{
    top_->reg_en = port.enable;
    top_->reg_we = port.write;
    top_->reg_addr = port.address & 0xf;
    top_->reg_wdata = port.data;
    evaluate();
}

LogicOutputs Logic::outputs() const
{
    LogicOutputs out;
    out.window_clear = top_->window_clear;
    out.vc_hold = top_->vc_hold;
    out.vc_lo = top_->vc_lo;
    out.vc_hi = top_->vc_hi;
    out.cp_en = top_->cp_en;
    out.bias_en = top_->bias_en;
    out.fb4_rst_n = top_->fb4_rst_n;
    out.lock = top_->lock;
    out.lol = top_->lol;
    out.band = top_->band & 0x1f;
    out.reg_rdata = top_->reg_rdata;
    return out;
}

}
