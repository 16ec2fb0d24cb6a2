// Analog lane and Verilated logic closed through the demux, one word at a time
#pragma once

#include <cstdint>
#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "lane.hpp"
#include "logic_port.hpp"

namespace tristeq {

class Link {
public:
    Link(AnalogLane& lane, LogicPort& logic) : lane_(lane), logic_(logic) {}

    // The demux launches each byte a ck250 cycle after its last sample, so the word's first
    // clk250 edge carries the previous word's last byte and the logic's codes from that edge
    // hold for the word's samples.
    void run(long words);

    void write_register(std::uint8_t address, std::uint32_t value);
    std::uint32_t read_register(std::uint8_t address);

    // bits to flip in a word's data decisions before the demux, by the lane's word count
    void set_data_flips(std::function<std::uint32_t(long word)> flips) { flips_ = std::move(flips); }

    LaneCodes codes() const { return logic_.codes(); }
    AnalogLane& lane() { return lane_; }

private:
    void step();

    AnalogLane& lane_;
    LogicPort& logic_;
    std::uint8_t held_data_ = 0;
    std::uint8_t held_err_ = 0;
    std::function<std::uint32_t(long)> flips_;
};

struct TrainingResult {
    bool done = false;
    bool locked = false;
    bool failed = false;
    std::uint32_t status = 0;
    long words = 0;
    LaneCodes codes;

    std::string failure_text() const;
};

// Start training, poll the status until done, read the codes back. A trace gets a header line
// and then a row at every poll: words since the start, the sequencer's state and flags, the codes.
TrainingResult train(Link& link, std::uint32_t control, long max_words, std::ostream* trace = nullptr);

struct ErrorRun {
    ErrorRateEstimate estimate;
    std::uint64_t decision_errors = 0;
    double earliest_sample_ps = 0.0;
    double latest_sample_ps = 0.0;
    std::uint32_t checker_errors = 0;
    std::uint64_t checker_bits = 0;
    bool checker_aligned = false;
};

// Clear the checker, run with the estimate on, read the checker's counts
ErrorRun measure_error_rate(Link& link, std::uint32_t control, long words);

std::uint32_t control_word(Pattern pattern, int vga_gain);

}  // namespace tristeq
