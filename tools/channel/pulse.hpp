// Time responses of the analytic line by inverse FFT
#pragma once

#include <functional>
#include <vector>

#include "board_trace.hpp"
#include "complex_matrix.hpp"

namespace channel {

// In place radix-2 transform; sign -1 forward, +1 inverse without the 1/N.
void fft(std::vector<Complex>& data, int sign);

// Trapezoid of unit height: linear edges of edge_time (0 to 100 %), bit_time between the 50 % points,
// leading edge starting at start.
struct PulseShape {
    double bit_time = 500e-12;
    double edge_time = 60e-12;
    double start = 1e-9;
};

Complex pulse_spectrum(const PulseShape& pulse, double frequency);

struct Waveform {
    double step = 0.0;
    std::vector<double> values;
};

// Real waveform whose spectrum is transfer(f) times the pulse spectrum, on points samples of step.
Waveform response_to_pulse(const std::function<Complex(double)>& transfer, const PulseShape& pulse,
                           double step, int points);

enum class Transfer { through, far_end, near_end };

// Victim differential voltage at its 50 ohm loads for a 1 V differential pulse from a 50 ohm per side source.
Waveform trace_pulse_response(const BoardTrace& trace, double length, Transfer transfer,
                              const PulseShape& pulse, double step, int points);

}  // namespace channel
