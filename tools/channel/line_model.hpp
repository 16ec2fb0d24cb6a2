// Analytic multiconductor line: telegrapher's chain matrix, admittance cascade, mixed-mode S
#pragma once

#include <vector>

#include "board_trace.hpp"
#include "complex_matrix.hpp"

namespace channel {

constexpr double reference_impedance = 50.0;

// 2n-port admittance of a uniform line of the given length, near-end ports first.
Matrix line_admittance(const Matrix& z, const Matrix& y, double length);

// Admittance of port block a followed by port block b, the shared ports left floating.
Matrix cascade(const Matrix& a, const Matrix& b);

Matrix scattering_from_admittance(const Matrix& y, double z_reference);

// Differential (odd mode) transfers of the two pairs, every single-ended port in 50 ohm.
struct PairResponse {
    Complex through;    // victim far end from victim near end
    Complex far_end;    // victim far end from aggressor near end
    Complex near_end;   // victim near end from aggressor near end
};

PairResponse pair_response(const BoardTrace& trace, double frequency, double length);

double length_for_loss(const BoardTrace& trace, double loss_db, double frequency);

// Lossless part of the trace: the fastest mode's velocity for L and the capacitance matrix c.
double fastest_mode_velocity(const Matrix& l, const Matrix& c);

}  // namespace channel
