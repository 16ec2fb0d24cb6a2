// Far-end and checker sequences, Fibonacci form, the newest bit shifted in at the bottom
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>

namespace tristeq {

enum class Pattern { prbs7, prbs15, prbs31 };

Pattern pattern_from_name(const std::string& name);
std::string pattern_name(Pattern pattern);

// x^n + x^m + 1: PRBS7 x^7+x^6+1, PRBS15 x^15+x^14+1, PRBS31 x^31+x^28+1
class Prbs {
public:
    Prbs(Pattern pattern, std::uint32_t seed);

    int next()
    {
        const int bit = static_cast<int>(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u);
        state_ = ((state_ << 1) | static_cast<std::uint32_t>(bit)) & mask_;
        return bit;
    }

private:
    int order_;
    int tap_;
    std::uint32_t mask_;
    std::uint32_t state_;
};

}  // namespace tristeq
