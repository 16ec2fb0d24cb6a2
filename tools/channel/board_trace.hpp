// Per-unit-length RLGC of the coupled board trace
#pragma once

#include <array>
#include <string>

#include "complex_matrix.hpp"

namespace channel {

constexpr int conductor_count = 4;

// Conductor order is victim p, victim n, aggressor p, aggressor n.
struct BoardTrace {
    std::array<std::string, conductor_count> conductors;
    double resistance_dc = 0.0;      // ohm/m
    double skin_coefficient = 0.0;   // ohm/m/sqrt(Hz)
    double loss_tangent = 0.0;       // at reference_frequency
    double reference_frequency = 0.0;
    double debye_low_frequency = 0.0;
    double debye_high_frequency = 0.0;
    double inductance[conductor_count][conductor_count] = {};  // H/m
    double capacitance[conductor_count][conductor_count] = {};  // F/m, diagonal to reference, else between conductors

    Matrix maxwell_capacitance() const;
    Matrix inductance_matrix() const;

    Complex internal_impedance(double frequency) const;
    Complex permittivity_ratio(double frequency) const;

    Matrix series_impedance(double frequency) const;
    Matrix shunt_admittance(double frequency) const;
};

BoardTrace read_board_trace(const std::string& path);

}  // namespace channel
