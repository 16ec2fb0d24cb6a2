#include "clocks.hpp"

#include <bitset>
#include <stdexcept>
#include <string>

namespace tristeq {

PiLines pi_lines_from_code(int code)
{
    if (code < 0 || code > 127)
        throw std::out_of_range("PI code " + std::to_string(code) + " outside 0..127");
    const int quadrant = code / 32;
    const int step = code % 32;
    const int weight = quadrant % 2 == 0 ? step : 32 - step;
    const bool enable_i = quadrant == 0 || quadrant == 3;
    const bool enable_q = quadrant == 0 || quadrant == 1;

    PiLines lines;
    lines.weight = weight == 32 ? 0xffffffffu : (1u << weight) - 1u;
    lines.quad = (enable_i ? 1u : 4u) | (enable_q ? 2u : 8u);
    return lines;
}

int pi_code_from_lines(const PiLines& lines)
{
    const std::uint32_t w_lines = lines.weight;
    const int weight = static_cast<int>(std::bitset<32>(w_lines).count());
    const std::uint32_t thermometer = weight == 32 ? 0xffffffffu : (1u << weight) - 1u;
    if (w_lines != thermometer)
        throw std::runtime_error("PI weight lines are not a thermometer code");

    const bool i = lines.quad & 1u, q = lines.quad & 2u, ib = lines.quad & 4u, qb = lines.quad & 8u;
    if (i == ib || q == qb || lines.quad > 15u)
        throw std::runtime_error("PI enables must hold exactly one of i/ib and one of q/qb");

    if (i && q)
        return weight;
    if (ib && q)
        return 64 - weight;
    if (ib && qb)
        return 64 + weight;
    return (128 - weight) % 128;
}

}  // namespace tristeq
