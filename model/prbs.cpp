#include "prbs.hpp"

namespace tristeq {

Pattern pattern_from_name(const std::string& name)
{
    if (name == "prbs7")
        return Pattern::prbs7;
    if (name == "prbs15")
        return Pattern::prbs15;
    if (name == "prbs31")
        return Pattern::prbs31;
    throw std::invalid_argument("unknown pattern '" + name + "' (prbs7, prbs15 or prbs31)");
}

std::string pattern_name(Pattern pattern)
{
    switch (pattern) {
    case Pattern::prbs7: return "prbs7";
    case Pattern::prbs15: return "prbs15";
    case Pattern::prbs31: return "prbs31";
    }
    return "?";
}

Prbs::Prbs(Pattern pattern, std::uint32_t seed)
{
    switch (pattern) {
    case Pattern::prbs7: order_ = 7, tap_ = 6; break;
    case Pattern::prbs15: order_ = 15, tap_ = 14; break;
    case Pattern::prbs31: order_ = 31, tap_ = 28; break;
    }
    mask_ = order_ == 32 ? ~0u : (1u << order_) - 1u;
    state_ = seed & mask_;
    if (state_ == 0)
        throw std::invalid_argument("PRBS seed must be non-zero in the register's bits");
}

}  // namespace tristeq
