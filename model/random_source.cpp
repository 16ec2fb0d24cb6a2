#include "random_source.hpp"

#include "error_rate.hpp"

namespace tristeq {

namespace {

// x with Q(x) = p, by bisection
double upper_quantile(double p)
{
    double low = -40.0;
    double high = 40.0;
    for (int k = 0; k < 200; ++k) {
        const double middle = 0.5 * (low + high);
        (q_function(middle) > p ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

GaussianSource::GaussianSource(std::uint64_t seed)
{
    // splitmix64 spreads the seed over the state
    for (auto& word : state_) {
        seed += 0x9e3779b97f4a7c15ull;
        std::uint64_t z = seed;
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
        word = z ^ (z >> 31);
    }

    // table_[k] is the normal quantile at k / table_size
    for (int k = 2; k <= table_size - 2; ++k)
        table_[k] = static_cast<float>(-upper_quantile(static_cast<double>(k) / table_size));
}

double GaussianSource::tail(bool lower)
{
    // Marsaglia's method for the normal beyond a
    const double a = -table_[2];
    for (;;) {
        const double x = -std::log(1.0 - uniform()) / a;
        const double y = -std::log(1.0 - uniform());
        if (2.0 * y > x * x)
            return lower ? -(a + x) : a + x;
    }
}

}  // namespace tristeq
