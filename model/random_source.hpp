// Seeded standard normal draws for the slicers' noise and the clocks' random jitter
#pragma once

#include <array>
#include <cmath>
#include <cstdint>

namespace tristeq {

// xoshiro256** for the bits; the normal comes from a table of the inverse CDF at 4096 points
// with linear interpolation, and from Marsaglia's tail method in the outermost two bins at each
// end, so the tails beyond 3.2 sigma keep their true shape.
class GaussianSource {
public:
    explicit GaussianSource(std::uint64_t seed);

    double next()
    {
        const std::uint64_t bits = next_bits();
        const std::uint32_t index = static_cast<std::uint32_t>(bits >> 52);
        if (index < 2 || index >= table_size - 2)
            return tail(index < 2);
        const double fraction = static_cast<double>((bits >> 20) & 0xffffffffu) * (1.0 / 4294967296.0);
        return table_[index] + fraction * (table_[index + 1] - table_[index]);
    }

    std::uint64_t next_bits()
    {
        const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
        const std::uint64_t t = state_[1] << 17;
        state_[2] ^= state_[0];
        state_[3] ^= state_[1];
        state_[1] ^= state_[2];
        state_[0] ^= state_[3];
        state_[2] ^= t;
        state_[3] = rotate(state_[3], 45);
        return result;
    }

    static constexpr int table_size = 4096;

private:
    static std::uint64_t rotate(std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
    double uniform() { return static_cast<double>(next_bits() >> 11) * (1.0 / 9007199254740992.0); }
    double tail(bool lower);

    std::array<std::uint64_t, 4> state_{};
    std::array<float, table_size + 1> table_{};
};

}  // namespace tristeq
