// The line is solved per frequency from its 4x4 Z and Y. A segment short enough for a few terms of
// the telegrapher's series gives the chain matrix, which we turn into admittance parameters and
// double up to the full length. Admittance parameters stay bounded on a long lossy line, where the
// chain matrix grows as exp(alpha l) and loses the small far-end terms to rounding.
#include "line_model.hpp"

#include <cmath>
#include <stdexcept>

namespace channel {

namespace {

constexpr double segment_phase = 0.05;

// Chain matrix of a short segment, exp(-[[0, Z], [Y, 0]] dl) by its series:
//   A = sum (ZY)^n dl^2n / (2n)!,   B = -sum (ZY)^n Z dl^(2n+1) / (2n+1)!
struct SegmentChain {
    Matrix a;
    Matrix b;
};

SegmentChain short_segment(const Matrix& z, const Matrix& y, double dl)
{
    const int n = z.rows();
    const Matrix zy = z * y;
    SegmentChain chain{Matrix::identity(n), Complex(-dl) * z};
    Matrix power = Matrix::identity(n);
    double even_factorial = 1.0;
    double odd_factorial = 1.0;
    for (int k = 1; k < 12; ++k) {
        power = power * zy;
        even_factorial *= (2.0 * k - 1.0) * (2.0 * k);
        odd_factorial *= (2.0 * k) * (2.0 * k + 1.0);
        const double dl_even = std::pow(dl, 2 * k);
        const Matrix even_term = Complex(dl_even / even_factorial) * power;
        chain.a = chain.a + even_term;
        chain.b = chain.b - Complex(dl_even * dl / odd_factorial) * (power * z);
        if (even_term.norm_inf() < 1e-18)
            break;
    }
    return chain;
}

Matrix ports_from_blocks(const Matrix& y11, const Matrix& y12, const Matrix& y21, const Matrix& y22)
{
    const int n = y11.rows();
    Matrix y(2 * n, 2 * n);
    y.set_block(0, 0, y11);
    y.set_block(0, n, y12);
    y.set_block(n, 0, y21);
    y.set_block(n, n, y22);
    return y;
}

}  // namespace

Matrix line_admittance(const Matrix& z, const Matrix& y, double length)
{
    // segment short enough that |gamma dl| stays near segment_phase
    const double gamma_bound = std::sqrt((z * y).norm_inf());
    int doublings = 0;
    if (gamma_bound * length > segment_phase)
        doublings = static_cast<int>(std::ceil(std::log2(gamma_bound * length / segment_phase)));
    const double dl = length / std::ldexp(1.0, doublings);

    // I1 = -B^-1 A V1 + B^-1 V2. The line is symmetric end to end and reciprocal, so Y22 = Y11 and Y21 = Y12.
    const SegmentChain chain = short_segment(z, y, dl);
    const Matrix b_inverse = inverse(chain.b);
    const Matrix y11 = Complex(-1.0) * (b_inverse * chain.a);
    Matrix ports = ports_from_blocks(y11, b_inverse, b_inverse, y11);

    for (int k = 0; k < doublings; ++k)
        ports = cascade(ports, ports);
    return ports;
}

Matrix cascade(const Matrix& a, const Matrix& b)
{
    const int n = a.rows() / 2;
    const Matrix a11 = a.block(0, 0, n, n), a12 = a.block(0, n, n, n);
    const Matrix a21 = a.block(n, 0, n, n), a22 = a.block(n, n, n, n);
    const Matrix b11 = b.block(0, 0, n, n), b12 = b.block(0, n, n, n);
    const Matrix b21 = b.block(n, 0, n, n), b22 = b.block(n, n, n, n);

    // inner node voltages: Vm = -W^-1 (A21 V1 + B12 V2)
    const Matrix w = a22 + b11;
    const Matrix w_a21 = solve(w, a21);
    const Matrix w_b12 = solve(w, b12);
    return ports_from_blocks(a11 - a12 * w_a21, Complex(-1.0) * (a12 * w_b12),
                             Complex(-1.0) * (b21 * w_a21), b22 - b21 * w_b12);
}

Matrix scattering_from_admittance(const Matrix& y, double z_reference)
{
    const int n = y.rows();
    const Matrix scaled = Complex(z_reference) * y;
    return solve(Matrix::identity(n) + scaled, Matrix::identity(n) - scaled);
}

PairResponse pair_response(const BoardTrace& trace, double frequency, double length)
{
    const Matrix y = line_admittance(trace.series_impedance(frequency), trace.shunt_admittance(frequency), length);
    const Matrix s = scattering_from_admittance(y, reference_impedance);

    // ports 0..3 near end (vic_p vic_n agg_p agg_n), 4..7 far end
    auto differential = [&](int out, int in) {
        return 0.5 * (s(out, in) - s(out, in + 1) - s(out + 1, in) + s(out + 1, in + 1));
    };
    return {differential(4, 0), differential(4, 2), differential(0, 2)};
}

double length_for_loss(const BoardTrace& trace, double loss_db, double frequency)
{
    auto loss_at = [&](double length) {
        return -20.0 * std::log10(std::abs(pair_response(trace, frequency, length).through));
    };
    double shorter = 1e-3;
    double longer = 1.0;
    while (loss_at(longer) < loss_db) {
        longer *= 2.0;
        if (longer > 1e3)
            throw std::runtime_error("no trace length reaches " + std::to_string(loss_db) + " dB");
    }
    if (loss_at(shorter) > loss_db)
        throw std::runtime_error("a 1 mm trace already loses more than " + std::to_string(loss_db) + " dB");

    for (int k = 0; k < 60; ++k) {
        const double middle = 0.5 * (shorter + longer);
        (loss_at(middle) < loss_db ? shorter : longer) = middle;
    }
    return 0.5 * (shorter + longer);
}

double fastest_mode_velocity(const Matrix& l, const Matrix& c)
{
    // The largest eigenvalue of (LC)^-1 is v_max^2; power iteration on (LC)^-1 = C^-1 L^-1.
    const Matrix m = inverse(c) * inverse(l);
    const int n = m.rows();
    Matrix vector(n, 1);
    for (int i = 0; i < n; ++i)
        vector(i, 0) = 1.0 + 0.1 * i;
    double eigenvalue = 0.0;
    for (int k = 0; k < 2000; ++k) {
        Matrix next = m * vector;
        double norm = 0.0;
        for (int i = 0; i < n; ++i)
            norm = std::max(norm, std::abs(next(i, 0)));
        const double previous = eigenvalue;
        eigenvalue = norm;
        vector = Complex(1.0 / norm) * next;
        if (k > 10 && std::abs(eigenvalue - previous) < 1e-14 * eigenvalue)
            break;
    }
    return std::sqrt(eigenvalue);
}

}  // namespace channel
