// Error probability of one decision under Gaussian noise and random jitter
#pragma once

#include <cmath>
#include <cstdint>

namespace tristeq {

// Q(x) = P(N(0, 1) > x)
inline double q_function(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

// margin_mv is the deterministic slicer input less its threshold, signed so that a positive
// value decides right; the jitter reaches the input through the local slope.
inline double decision_error_probability(double margin_mv, double slope_mv_per_ps, double noise_mv_rms,
                                         double rj_ps_rms)
{
    const double sigma_mv = std::sqrt(noise_mv_rms * noise_mv_rms + slope_mv_per_ps * slope_mv_per_ps * rj_ps_rms * rj_ps_rms);
    if (sigma_mv <= 0.0)
        return margin_mv > 0.0 ? 0.0 : 1.0;
    const double x = margin_mv / sigma_mv;
    return x > 38.0 ? 0.0 : q_function(x);
}

struct ErrorRateEstimate {
    double probability_sum = 0.0;
    double worst_probability = 0.0;
    std::uint64_t decisions = 0;

    void add(double probability)
    {
        probability_sum += probability;
        if (probability > worst_probability)
            worst_probability = probability;
        ++decisions;
    }

    double mean() const { return decisions ? probability_sum / static_cast<double>(decisions) : 1.0; }
};

}  // namespace tristeq
