// Known answers for the channel model: FFT, NNLS, line cascade, crosstalk, pulse timing
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

#include "board_trace.hpp"
#include "line_model.hpp"
#include "pole_fit.hpp"
#include "pulse.hpp"

namespace {

using namespace channel;

constexpr double pi = 3.14159265358979323846;
constexpr double light = 2.99792458e8;

int failures = 0;
int checks = 0;

void expect(bool condition, const std::string& what)
{
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL: %s\n", what.c_str());
    }
}

// Uncoupled or homogeneous trace of 50 ohm lines; c_between couples neighbours with L = C^-1 / v^2.
BoardTrace homogeneous_trace(double c_between, double resistance_dc, double skin, double loss_tangent)
{
    BoardTrace trace;
    trace.conductors = {"a", "b", "c", "d"};
    trace.resistance_dc = resistance_dc;
    trace.skin_coefficient = skin;
    trace.loss_tangent = loss_tangent;
    trace.reference_frequency = 1e9;
    trace.debye_low_frequency = 1e4;
    trace.debye_high_frequency = 1e12;
    const double velocity = light / 2.0;
    const double to_reference = 1.0 / (50.0 * velocity);
    for (int i = 0; i < conductor_count; ++i) {
        trace.capacitance[i][i] = to_reference;
        if (i + 1 < conductor_count)
            trace.capacitance[i][i + 1] = trace.capacitance[i + 1][i] = c_between;
    }
    const Matrix l = Complex(1.0 / (velocity * velocity)) * inverse(trace.maxwell_capacitance());
    for (int i = 0; i < conductor_count; ++i)
        for (int j = 0; j < conductor_count; ++j)
            trace.inductance[i][j] = l(i, j).real();
    return trace;
}

void check_fft()
{
    std::vector<Complex> data(16);
    for (int n = 0; n < 16; ++n)
        data[n] = Complex(std::cos(0.3 * n), 0.1 * n * n - 1.0);
    const std::vector<Complex> original = data;
    fft(data, -1);
    double worst = 0.0;
    for (int k = 0; k < 16; ++k) {
        Complex direct = 0.0;
        for (int n = 0; n < 16; ++n)
            direct += original[n] * std::exp(Complex(0.0, -2.0 * pi * k * n / 16.0));
        worst = std::max(worst, std::abs(direct - data[k]));
    }
    expect(worst < 1e-12, "fft matches the direct DFT");
    fft(data, +1);
    worst = 0.0;
    for (int n = 0; n < 16; ++n)
        worst = std::max(worst, std::abs(data[n] / 16.0 - original[n]));
    expect(worst < 1e-12, "inverse fft restores the sequence");
}

void check_nnls()
{
    // rows x0 = 1, x1 = -1, x0 + x1 = 0: with x1 held at zero the best x0 is 0.5; (2, 3, 5) is met exactly
    const std::vector<double> identity = {1, 0, 0, 1, 1, 1};
    std::vector<double> x = nonnegative_least_squares(identity, 3, 2, {1, -1, 0});
    expect(std::abs(x[0] - 0.5) < 1e-9 && x[1] == 0.0, "nnls clamps a negative coefficient to zero");
    x = nonnegative_least_squares(identity, 3, 2, {2, 3, 5});
    expect(std::abs(x[0] - 2.0) < 1e-9 && std::abs(x[1] - 3.0) < 1e-9, "nnls keeps an interior solution");
}

void check_lossless_line()
{
    // matched, lossless, uncoupled: S21 = exp(-j w l / v), no crosstalk
    const BoardTrace trace = homogeneous_trace(0.0, 0.0, 0.0, 0.0);
    const double length = 0.8;
    for (double f : {1e8, 1e9, 7.3e9}) {
        const PairResponse pair = pair_response(trace, f, length);
        const Complex expected = std::exp(Complex(0.0, -2.0 * pi * f * length / (light / 2.0)));
        expect(std::abs(pair.through - expected) < 1e-9, "lossless matched line at " + std::to_string(f) + " Hz");
        expect(std::abs(pair.far_end) < 1e-12, "uncoupled line has no far-end crosstalk");
    }
}

void check_lossy_line()
{
    // uncoupled lossy line: closed form of one line between 50 ohm ends
    const BoardTrace trace = homogeneous_trace(0.0, 9.7, 2.5e-3, 0.02);
    const double length = 1.3;
    for (double f : {1e7, 1e9, 1e10}) {
        const double w = 2.0 * pi * f;
        const Complex z = trace.internal_impedance(f) + Complex(0.0, w * trace.inductance[0][0]);
        const Complex y = Complex(0.0, w) * trace.permittivity_ratio(f) * trace.capacitance[0][0];
        const Complex gamma = std::sqrt(z * y);
        const Complex zc = std::sqrt(z / y);
        const double z0 = 50.0;
        const Complex expected = 2.0 * zc * z0 /
                                 (2.0 * zc * z0 * std::cosh(gamma * length) + (zc * zc + z0 * z0) * std::sinh(gamma * length));
        const Complex model = pair_response(trace, f, length).through;
        expect(std::abs(model - expected) < 1e-6 * std::abs(expected),
               "lossy line matches the closed form at " + std::to_string(f) + " Hz");
    }

    // Debye term: 1 - j tan(delta) at the reference, permittivity falling with f
    expect(std::abs(trace.permittivity_ratio(1e9) - Complex(1.0, -0.02)) < 1e-12, "permittivity ratio at reference");
    expect(trace.permittivity_ratio(1e8).real() > 1.0 && trace.permittivity_ratio(1e10).real() < 1.0,
           "permittivity falls with frequency");
}

void check_crosstalk()
{
    // In a homogeneous coupled line only the 50 ohm ends' mismatch brings near-end crosstalk to the far end.
    // Raising the inductive coupling between the pairs makes forward crosstalk grow along the line.
    const BoardTrace homogeneous = homogeneous_trace(8e-12, 0.0, 0.0, 0.0);
    BoardTrace inhomogeneous = homogeneous;
    inhomogeneous.inductance[1][2] *= 1.4;
    inhomogeneous.inductance[2][1] *= 1.4;
    const PairResponse even = pair_response(homogeneous, 3e9, 0.5);
    const PairResponse uneven = pair_response(inhomogeneous, 3e9, 0.5);
    expect(std::abs(even.near_end) > 1e-3, "coupled line has near-end crosstalk");
    expect(std::abs(uneven.far_end) > 100.0 * std::abs(even.far_end),
           "unequal coupling raises far-end crosstalk a hundredfold");
    expect(std::abs(pair_response(inhomogeneous, 1e9, 0.5).far_end) < std::abs(uneven.far_end),
           "far-end crosstalk grows with frequency");

    // reciprocity of the full scattering matrix
    const Matrix s = scattering_from_admittance(
        line_admittance(inhomogeneous.series_impedance(2e9), inhomogeneous.shunt_admittance(2e9), 0.9), 50.0);
    double worst = 0.0;
    for (int i = 0; i < 8; ++i)
        for (int j = 0; j < 8; ++j)
            worst = std::max(worst, std::abs(s(i, j) - s(j, i)));
    expect(worst < 1e-9, "scattering matrix is symmetric");
}

void check_length_search()
{
    const BoardTrace trace = homogeneous_trace(2e-12, 9.7, 2.5e-3, 0.02);
    const double shorter = length_for_loss(trace, 4.0, 1e9);
    const double longer = length_for_loss(trace, 14.0, 1e9);
    const double loss = -20.0 * std::log10(std::abs(pair_response(trace, 1e9, longer).through));
    expect(std::abs(loss - 14.0) < 1e-6, "length search lands on 14 dB");
    expect(longer > 2.5 * shorter && longer < 4.5 * shorter, "14 dB trace is 2.5 to 4.5 times the 4 dB trace");
}

void check_pulse_timing()
{
    // unit transfer returns the trapezoid; a pure delay moves it later, never earlier
    const PulseShape bit{500e-12, 60e-12, 1e-9};
    const double step = 5e-12;
    const Waveform flat = response_to_pulse([](double) { return Complex(1.0); }, bit, step, 4096);
    auto at = [&](const Waveform& w, double t) { return w.values[static_cast<std::size_t>(std::lround(t / step))]; };
    expect(std::abs(at(flat, 0.9e-9)) < 0.01, "nothing before the leading edge");
    expect(std::abs(at(flat, 1.03e-9) - 0.5) < 0.02, "leading edge at half height 30 ps after start");
    expect(std::abs(at(flat, 1.3e-9) - 1.0) < 0.01, "full height mid-bit");
    expect(std::abs(at(flat, 1.53e-9) - 0.5) < 0.02, "trailing edge at half height 500 ps later");

    const Waveform delayed = response_to_pulse(
        [](double f) { return std::exp(Complex(0.0, -2.0 * pi * f * 2e-9)); }, bit, step, 4096);
    expect(std::abs(at(delayed, 3.3e-9) - 1.0) < 0.01 && std::abs(at(delayed, 1.3e-9)) < 0.01,
           "a 2 ns delay moves the pulse 2 ns later");
}

void check_fits()
{
    const PoleFit skin = fit_skin(geometric_poles(2e6, 60e9, 7), 10e6, 10e9);
    const Complex at_1ghz = skin_model(skin, 1e9);
    expect(std::abs(at_1ghz.real() / std::sqrt(1e9) - 1.0) < 0.04, "skin branches give sqrt(f) at 1 GHz");
    expect(std::abs(skin_model(skin, 4e9).real() / skin_model(skin, 1e9).real() - 2.0) < 0.1,
           "skin branches double from 1 to 4 GHz");
}

}  // namespace

int main()
{
    try {
        check_fft();
        check_nnls();
        check_lossless_line();
        check_lossy_line();
        check_crosstalk();
        check_length_search();
        check_pulse_timing();
        check_fits();
    } catch (const std::exception& error) {
        std::printf("FAIL: exception %s\n", error.what());
        return 1;
    }
    std::printf("model_check: %d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
