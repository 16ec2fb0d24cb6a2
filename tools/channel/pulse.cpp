#include "pulse.hpp"

#include <cmath>
#include <stdexcept>
#include <utility>

#include "line_model.hpp"

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x)
{
    return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

}  // namespace

void fft(std::vector<Complex>& data, int sign)
{
    const std::size_t n = data.size();
    if (n == 0 || (n & (n - 1)) != 0)
        throw std::invalid_argument("fft length must be a power of two");

    // bit reversal
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // butterflies
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = sign * 2.0 * pi / static_cast<double>(length);
        const Complex twiddle_step(std::cos(angle), std::sin(angle));
        for (std::size_t i = 0; i < n; i += length) {
            Complex twiddle = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const Complex even = data[i + k];
                const Complex odd = data[i + k + length / 2] * twiddle;
                data[i + k] = even + odd;
                data[i + k + length / 2] = even - odd;
                twiddle *= twiddle_step;
            }
        }
    }
}

Complex pulse_spectrum(const PulseShape& pulse, double frequency)
{
    const double centre = pulse.start + 0.5 * pulse.edge_time + 0.5 * pulse.bit_time;
    return pulse.bit_time * sinc(frequency * pulse.bit_time) * sinc(frequency * pulse.edge_time) *
           std::exp(Complex(0.0, -2.0 * pi * frequency * centre));
}

Waveform response_to_pulse(const std::function<Complex(double)>& transfer, const PulseShape& pulse,
                           double step, int points)
{
    const double frequency_step = 1.0 / (step * points);
    std::vector<Complex> spectrum(points);
    for (int k = 0; k <= points / 2; ++k) {
        const double f = k * frequency_step;
        spectrum[k] = transfer(f) * pulse_spectrum(pulse, f);
        if (k > 0 && k < points / 2)
            spectrum[points - k] = std::conj(spectrum[k]);
    }
    spectrum[points / 2] = spectrum[points / 2].real();

    // v(n dt) = df sum_k V(k df) exp(j 2 pi k n / N)
    fft(spectrum, +1);
    Waveform waveform;
    waveform.step = step;
    waveform.values.resize(points);
    for (int n = 0; n < points; ++n)
        waveform.values[n] = spectrum[n].real() * frequency_step;
    return waveform;
}

Waveform trace_pulse_response(const BoardTrace& trace, double length, Transfer transfer,
                              const PulseShape& pulse, double step, int points)
{
    // matched source: the incident differential wave is half the open-circuit voltage
    auto response = [&](double f) {
        const PairResponse pair = pair_response(trace, f, length);
        const Complex s = transfer == Transfer::through ? pair.through
                        : transfer == Transfer::far_end ? pair.far_end
                                                        : pair.near_end;
        return 0.5 * s;
    };
    return response_to_pulse(response, pulse, step, points);
}

}  // namespace channel
