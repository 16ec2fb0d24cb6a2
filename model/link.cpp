#include "link.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "registers.hpp"

namespace tristeq {

void Link::step()
{
    logic_.start_word(held_data_, held_err_);
    WordBits word = lane_.sample_word(logic_.codes());
    if (flips_)
        word.data ^= flips_(lane_.words() - 1);
    const std::array<std::uint8_t, 3> data8 = {static_cast<std::uint8_t>(word.data), static_cast<std::uint8_t>(word.data >> 8),
                                               static_cast<std::uint8_t>(word.data >> 16)};
    const std::array<std::uint8_t, 3> err8 = {static_cast<std::uint8_t>(word.err), static_cast<std::uint8_t>(word.err >> 8),
                                              static_cast<std::uint8_t>(word.err >> 16)};
    logic_.finish_word(data8, err8);
    held_data_ = static_cast<std::uint8_t>(word.data >> 24);
    held_err_ = static_cast<std::uint8_t>(word.err >> 24);
}

void Link::run(long words)
{
    for (long n = 0; n < words; ++n)
        step();
}

void Link::write_register(std::uint8_t address, std::uint32_t value)
{
    logic_.request_write(address, value);
    step();
}

std::uint32_t Link::read_register(std::uint8_t address)
{
    logic_.request_read(address);
    step();
    return logic_.read_data();
}

std::uint32_t control_word(Pattern pattern, int vga_gain)
{
    std::uint32_t control = registers::check_enable | (static_cast<std::uint32_t>(vga_gain) << registers::vga_gain_shift);
    if (pattern == Pattern::prbs31)
        control |= registers::prbs31;
    else if (pattern != Pattern::prbs7)
        throw std::invalid_argument("the logic's checker runs PRBS7 or PRBS31 only");
    return control;
}

std::string TrainingResult::failure_text() const
{
    std::ostringstream text;
    if (!done)
        text << "training did not finish in " << words << " words; ";
    if (status & registers::trim_fail)
        text << "trim failed on slicer " << ((status >> registers::trim_slicer_shift) & 3u) << "; ";
    if (status & registers::search_fail)
        text << "step search failed; ";
    if (status & registers::lock_timeout)
        text << "CDR lock timed out; ";
    if (status & registers::step_timeout)
        text << "step timed out in state " << ((status >> registers::timeout_state_shift) & 15u) << "; ";
    if (done && !locked)
        text << "not locked; ";
    std::string result = text.str();
    if (result.size() >= 2)
        result.resize(result.size() - 2);
    return result;
}

namespace {

void write_trace_header(std::ostream& out)
{
    out << "word time_us state done locked failed ctle_code vga_gain thr_a thr_b trim_d0 trim_d1 trim_e0 trim_e1 "
           "pi_code_d pi_code_m\n";
}

void write_trace_row(std::ostream& out, long words, std::uint32_t status, const LaneCodes& codes)
{
    char line[160];
    std::snprintf(line, sizeof line, "%ld %.3f %u %d %d %d %d %d %d %d %d %d %d %d %d %d\n", words,
                  words * word_period_ps * 1e-6, static_cast<unsigned>(status & registers::state_mask),
                  (status & registers::done) ? 1 : 0, (status & registers::locked) ? 1 : 0,
                  (status & registers::failed) ? 1 : 0, codes.ctle_code, codes.vga_gain, codes.thr_a, codes.thr_b,
                  codes.trim[slicer_d0], codes.trim[slicer_d1], codes.trim[slicer_e0], codes.trim[slicer_e1],
                  codes.pi_code_d, codes.pi_code_m);
    out << line;
}

}  // namespace

TrainingResult train(Link& link, std::uint32_t control, long max_words, std::ostream* trace)
{
    // the logic's reset synchronisers release after two word clocks
    link.run(4);
    if (link.read_register(registers::id) != registers::logic_id)
        throw std::runtime_error("rx_logic's identification register does not read back");
    link.write_register(registers::control, control);
    link.write_register(registers::control, control | registers::train_start);

    TrainingResult result;
    const long poll_words = 128;
    const long start = link.lane().words();
    if (trace)
        write_trace_header(*trace);
    while (link.lane().words() - start < max_words) {
        link.run(poll_words);
        result.status = link.read_register(registers::status);
        if (trace)
            write_trace_row(*trace, link.lane().words() - start, result.status, link.codes());
        if (result.status & registers::done)
            break;
    }
    result.words = link.lane().words() - start;
    result.done = result.status & registers::done;
    result.locked = result.status & registers::locked;
    result.failed = (result.status & registers::failed) || !result.done || !result.locked;
    result.codes = link.codes();
    return result;
}

ErrorRun measure_error_rate(Link& link, std::uint32_t control, long words)
{
    link.write_register(registers::control, control | registers::check_clear);
    link.lane().reset_error_rate();
    link.lane().set_measuring(true);
    link.run(words);
    link.lane().set_measuring(false);

    ErrorRun run;
    run.estimate = link.lane().error_rate();
    run.decision_errors = link.lane().decision_errors();
    run.earliest_sample_ps = link.lane().earliest_sample_ps();
    run.latest_sample_ps = link.lane().latest_sample_ps();
    run.checker_errors = link.read_register(registers::check_errors);
    const std::uint64_t low = link.read_register(registers::check_bits_lo);
    const std::uint64_t high = link.read_register(registers::check_bits_hi);
    run.checker_bits = low | (high << 32);
    run.checker_aligned = link.read_register(registers::check_status) & 1u;
    return run;
}

}  // namespace tristeq
