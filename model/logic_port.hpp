// The Verilated rx_logic on the model's word clock, and its register port
#pragma once

#include <array>
#include <cstdint>
#include <memory>

#include "codes_file.hpp"
#include "lane.hpp"

class Vrx_logic;
class VerilatedContext;

namespace tristeq {

class LogicPort {
public:
    LogicPort();
    ~LogicPort();
    LogicPort(const LogicPort&) = delete;
    LogicPort& operator=(const LogicPort&) = delete;

    // Codes on the logic's outputs, decoded as the analog blocks read them
    LaneCodes codes() const;

    // First clk250 edge of a word, with clk62 rising beside it: the bytes launched last
    void start_word(std::uint8_t data8, std::uint8_t err8);
    // The other three clk250 edges of the word
    void finish_word(const std::array<std::uint8_t, 3>& data8, const std::array<std::uint8_t, 3>& err8);

    // Register strobes for the next clk62 edge; read data is registered at that edge
    void request_write(std::uint8_t address, std::uint32_t value);
    void request_read(std::uint8_t address);
    std::uint32_t read_data() const;

    std::uint32_t word_data() const;
    std::uint32_t word_err() const;

private:
    void eval();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> logic_;
};

}  // namespace tristeq
