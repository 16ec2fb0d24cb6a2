#include "prbs.hpp"

#include <stdexcept>

namespace lanemeas {

Prbs::Prbs(int order, std::uint32_t seed) : order_(order)
{
    if (order < 3 || order > 31)
        throw std::invalid_argument("prbs order must lie in 3..31");
    mask_ = (1u << order) - 1u;
    state_ = seed & mask_;
    if (state_ == 0)
        throw std::invalid_argument("prbs seed must be non-zero in the register's bits");
}

int Prbs::next()
{
    int bit = static_cast<int>(((state_ >> (order_ - 1)) ^ (state_ >> (order_ - 2))) & 1u);
    state_ = ((state_ << 1) | static_cast<std::uint32_t>(bit)) & mask_;
    return bit;
}

std::vector<int> Prbs::take(int count)
{
    std::vector<int> bits;
    bits.reserve(count > 0 ? count : 0);
    for (int i = 0; i < count; ++i)
        bits.push_back(next());
    return bits;
}

}
