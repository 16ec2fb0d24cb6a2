// Fixed-pole fits that turn the skin and dielectric terms into R-L and R-C branches
#pragma once

#include <functional>
#include <vector>

#include "complex_matrix.hpp"

namespace channel {

// min |A x - b| with x >= 0 (Lawson and Hanson). A is row-major, rows x cols.
std::vector<double> nonnegative_least_squares(const std::vector<double>& a, int rows, int cols,
                                              const std::vector<double>& b);

struct PoleFit {
    double constant = 0.0;
    std::vector<double> pole_frequencies;
    std::vector<double> residues;
    double worst_relative_error = 0.0;  // real and imaginary parts each, over the fit band
};

std::vector<double> geometric_poles(double lowest, double highest, int count);

// (1 + j) sqrt(f) as sum r_k (j f / f_k) / (1 + j f / f_k): series chain of R_k || L_k, L_k = R_k / (2 pi f_k).
PoleFit fit_skin(const std::vector<double>& poles, double band_low, double band_high);

// kappa(f) as c_inf + sum c_k / (1 + j f / f_k): shunt C_inf plus series R-C branches, R_k C_k = 1 / (2 pi f_k).
PoleFit fit_dielectric(const std::function<Complex(double)>& kappa, const std::vector<double>& poles,
                       double band_low, double band_high);

Complex skin_model(const PoleFit& fit, double frequency);
Complex dielectric_model(const PoleFit& fit, double frequency);

}  // namespace channel
