// Phase interpolators, sampling clocks and the timing terms that move them
#pragma once

#include <array>
#include <cmath>
#include <cstdint>

#include "model_params.hpp"

namespace tristeq {

constexpr double ck_d_period_ps = 1000.0;
constexpr double word_period_ps = 16.0 * ck_d_period_ps;

// Enables as the logic drives them: bit 0 i, bit 1 q, bit 2 ib, bit 3 qb
struct PiLines {
    std::uint32_t weight = 0;   // thermometer, lines 0..weight-1 high
    unsigned quad = 0;
};

// Interface encoding of code c: quadrant c / 32, step c % 32
PiLines pi_lines_from_code(int code);

// Code whose phase the lines select: the weight's units take the Q-side phase, so I+Q gives w,
// Ib+Q 64 - w, Ib+Qb 64 + w and I+Qb 128 - w (mod 128). Throws on a weight that is not a
// thermometer code or enables that are not one of I/Ib and one of Q/Qb.
int pi_code_from_lines(const PiLines& lines);

// Sampling edge of a PI at a code, relative to code 0 of the same cycle
inline double pi_phase_ps(const ModelParams& params, int code)
{
    return params.pi_phase_ps[code & 127];
}

// Far-end sinusoidal jitter: the data's edges move by J(t)
struct SinusoidalJitter {
    double amplitude_uipp = 0.0;
    double frequency_hz = 10e6;
    double ui_ps = 500.0;

    double j_ps(double t_ps) const
    {
        return 0.5 * amplitude_uipp * ui_ps * std::sin(2.0 * M_PI * frequency_hz * 1e-12 * t_ps);
    }

    // dJ/dt, ps per ps
    double slope(double t_ps) const
    {
        const double omega_per_ps = 2.0 * M_PI * frequency_hz * 1e-12;
        return 0.5 * amplitude_uipp * ui_ps * omega_per_ps * std::cos(omega_per_ps * t_ps);
    }
};

// Die supply ripple from the neighbouring lanes, which switch once a word
struct SupplyRipple {
    double ripple_mvpp = 0.0;
    double frequency_hz = 1e12 / word_period_ps;

    double v_mv(double t_ps) const
    {
        return 0.5 * ripple_mvpp * std::sin(2.0 * M_PI * frequency_hz * 1e-12 * t_ps);
    }
};

}  // namespace tristeq
