#pragma once

#include <cstdint>
#include <vector>

namespace lanemeas {

// Fibonacci LFSR for x^n + x^(n-1) + 1, which covers PRBS7 and PRBS15
class Prbs {
public:
    Prbs(int order, std::uint32_t seed);

    int next();
    std::vector<int> take(int count);

private:
    int order_;
    std::uint32_t mask_;
    std::uint32_t state_;
};

}
