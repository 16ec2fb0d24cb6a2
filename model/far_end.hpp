// Far-end transmitter: NRZ from 50 ohm a side with linear or tanh edges and pad capacitance
#pragma once

#include <cmath>
#include <complex>

#include "pulse.hpp"

namespace tristeq {

struct FarEnd {
    double swing_mvppd = 800.0;       // into a matched 100 ohm load
    double source_ohm = 50.0;         // per side
    double line_ohm = 50.0;           // odd-mode impedance per side, the S21 reference
    double edge_ps = 60.0;            // 0 to 100 % (linear), or pi over the tanh's rate (smooth)
    bool smooth_edges = false;        // prbsgen's --edges smooth: 0.5 (1 + tanh(pi (t - t0) / edge))
    double pad_capacitance_f = 200e-15;
    double ui_ps = 500.0;

    // Open-circuit differential level of a bit: the matched load sees half of it.
    double open_level_mv() const { return swing_mvppd; }

    // Spectrum of one bit of unit open-circuit height, 50 % points at 0 and one UI
    std::complex<double> bit_spectrum(double f_hz) const
    {
        if (smooth_edges) {
            // A tanh edge is the ideal step smoothed by (a/2) sech^2(a t), a = pi / edge, whose
            // spectrum is x / sinh(x) with x = pi f edge.
            const double ui_s = ui_ps * 1e-12;
            const double x = M_PI * f_hz * edge_ps * 1e-12;
            const double smoothing = std::abs(x) < 1e-6 ? 1.0 : x / std::sinh(x);
            const double y = M_PI * f_hz * ui_s;
            const double rect = std::abs(y) < 1e-12 ? ui_s : ui_s * std::sin(y) / y;
            return rect * smoothing * std::exp(std::complex<double>(0.0, -y));
        }
        channel::PulseShape shape;
        shape.bit_time = ui_ps * 1e-12;
        shape.edge_time = edge_ps * 1e-12;
        shape.start = -0.5 * edge_ps * 1e-12;
        return channel::pulse_spectrum(shape, f_hz);
    }

    // Wave launched into the line per volt of open-circuit source: 1/2 when matched, less the
    // pad capacitance's pole against the source and line in parallel
    std::complex<double> launch(double f_hz) const
    {
        const double r_parallel_ohm = source_ohm * line_ohm / (source_ohm + line_ohm);
        const std::complex<double> pad_pole(1.0, 2.0 * M_PI * f_hz * pad_capacitance_f * r_parallel_ohm);
        return line_ohm / (source_ohm + line_ohm) / pad_pole;
    }
};

}  // namespace tristeq
