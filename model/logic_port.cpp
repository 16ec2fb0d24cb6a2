#include "logic_port.hpp"

#include <verilated.h>

#include "Vrx_logic.h"

namespace tristeq {

LogicPort::LogicPort() : context_(std::make_unique<VerilatedContext>())
{
    logic_ = std::make_unique<Vrx_logic>(context_.get());
    logic_->clk250_i = 0;
    logic_->clk62_i = 0;
    logic_->data8_i = 0;
    logic_->err8_i = 0;
    logic_->reg_addr_i = 0;
    logic_->reg_wdata_i = 0;
    logic_->reg_we_i = 0;
    logic_->reg_re_i = 0;

    // Verilator starts every flop at 0, so the reset synchronisers' outputs would fall from 0 to
    // 0 and reset nothing downstream. Two edges of each clock with rst_ni high first raise them;
    // rst_ni then falls with both clocks low, which resets everything, and is released.
    logic_->rst_ni = 1;
    eval();
    for (int edge = 0; edge < 2; ++edge) {
        logic_->clk250_i = 1;
        logic_->clk62_i = 1;
        eval();
        logic_->clk250_i = 0;
        logic_->clk62_i = 0;
        eval();
    }
    logic_->rst_ni = 0;
    eval();
    logic_->rst_ni = 1;
    eval();
}

LogicPort::~LogicPort()
{
    logic_->final();
}

void LogicPort::eval()
{
    logic_->eval();
}

LaneCodes LogicPort::codes() const
{
    LaneCodes codes;
    codes.ctle_code = logic_->ctle_code_o & 0xf;
    codes.vga_gain = logic_->vga_gain_o & 0x7;
    codes.mute = logic_->mute_o & 1;
    codes.thr_a = signed_field(logic_->thr_a_o, 7);
    codes.thr_b = signed_field(logic_->thr_b_o, 7);
    codes.trim[slicer_d0] = signed_field(logic_->trim_d0_o, 6);
    codes.trim[slicer_d1] = signed_field(logic_->trim_d1_o, 6);
    codes.trim[slicer_e0] = signed_field(logic_->trim_e0_o, 6);
    codes.trim[slicer_e1] = signed_field(logic_->trim_e1_o, 6);
    codes.pi_code_d = pi_code_from_lines({logic_->weight_d_o, static_cast<unsigned>(logic_->quad_d_o)});
    codes.pi_code_m = pi_code_from_lines({logic_->weight_m_o, static_cast<unsigned>(logic_->quad_m_o)});
    if (codes.vga_gain >= vga_gain_count)
        throw std::runtime_error("the logic drives vga gain " + std::to_string(codes.vga_gain) + ", above 6");
    return codes;
}

void LogicPort::start_word(std::uint8_t data8, std::uint8_t err8)
{
    logic_->data8_i = data8;
    logic_->err8_i = err8;
    logic_->clk250_i = 1;
    logic_->clk62_i = 1;
    eval();

    // a strobe lasts exactly one clk62 cycle
    logic_->reg_we_i = 0;
    logic_->reg_re_i = 0;

    logic_->clk250_i = 0;
    eval();
}

void LogicPort::finish_word(const std::array<std::uint8_t, 3>& data8, const std::array<std::uint8_t, 3>& err8)
{
    for (int q = 0; q < 3; ++q) {
        logic_->data8_i = data8[q];
        logic_->err8_i = err8[q];
        logic_->clk250_i = 1;
        eval();
        logic_->clk250_i = 0;
        if (q == 1)
            logic_->clk62_i = 0;
        eval();
    }
}

void LogicPort::request_write(std::uint8_t address, std::uint32_t value)
{
    logic_->reg_addr_i = address;
    logic_->reg_wdata_i = value;
    logic_->reg_we_i = 1;
}

void LogicPort::request_read(std::uint8_t address)
{
    logic_->reg_addr_i = address;
    logic_->reg_re_i = 1;
}

std::uint32_t LogicPort::read_data() const
{
    return logic_->reg_rdata_o;
}

std::uint32_t LogicPort::word_data() const
{
    return logic_->word_data_o;
}

std::uint32_t LogicPort::word_err() const
{
    return logic_->word_err_o;
}

}  // namespace tristeq
