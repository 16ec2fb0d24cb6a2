#include "response.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace eqdesign {

namespace {

double sinc(double x)
{
    if (std::abs(x) < 1e-12)
        return 1.0;
    return std::sin(M_PI * x) / (M_PI * x);
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    const auto upper = std::upper_bound(x.begin(), x.end(), at);
    const std::size_t i = upper - x.begin();
    const double t = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + t * (y[i] - y[i - 1]);
}

double unwrapStep(double previous, double next)
{
    while (next - previous > M_PI)
        next -= 2 * M_PI;
    while (next - previous < -M_PI)
        next += 2 * M_PI;
    return next;
}

// Phase below the first tabulated frequency falls linearly to zero at DC.
void tableLogValue(const ChannelTable& table, double hz, double& magnitudeDb, double& phase)
{
    magnitudeDb = interpolate(table.frequency, table.magnitudeDb, hz);
    if (hz < table.frequency.front())
        phase = table.phaseRad.front() * hz / table.frequency.front();
    else
        phase = interpolate(table.frequency, table.phaseRad, hz);
}

double pulseAt(const PulseSpectrum& spectrum, const std::vector<cplx>& equaliser, double time)
{
    const std::size_t n = spectrum.frequency.size();
    const double step = spectrum.frequency[1] - spectrum.frequency[0];
    double sum = 0.5 * (spectrum.value[0] * equaliser[0]).real();
    const cplx rotation = std::polar(1.0, 2 * M_PI * step * time);
    cplx phasor = 1.0;
    for (std::size_t k = 1; k < n; ++k) {
        phasor *= rotation;
        if ((k & 63) == 0)
            phasor = std::polar(1.0, 2 * M_PI * spectrum.frequency[k] * time);
        sum += (spectrum.value[k] * equaliser[k] * phasor).real();
    }
    return 2.0 * step * sum;
}

}

double ChannelTable::lossAt(double hz) const
{
    return -interpolate(frequency, magnitudeDb, hz);
}

ChannelTable readChannelTable(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot open the channel table");

    enum class Columns { realImag, dbDegrees };
    Columns columns = Columns::realImag;
    ChannelTable table;
    table.name = path;
    std::string line;
    int lineNumber = 0;
    double previousPhase = 0;
    while (std::getline(in, line)) {
        ++lineNumber;
        const std::string where = path + ":" + std::to_string(lineNumber);
        if (line.rfind("#", 0) == 0) {
            std::istringstream words(line.substr(1));
            std::vector<std::string> names;
            for (std::string word; words >> word;)
                if (word != "columns:")
                    names.push_back(word);
            if (names.size() == 3 && names[0] == "freq_hz") {
                const bool db = names[1].size() > 3 && names[1].compare(names[1].size() - 3, 3, "_db") == 0;
                const bool degrees = names[2].size() > 10
                    && names[2].compare(names[2].size() - 10, 10, "_phase_deg") == 0;
                if ((db && degrees) || (names[1] == "mag_db" && names[2] == "phase_deg"))
                    columns = Columns::dbDegrees;
                else if (names[1] == "re" && names[2] == "im")
                    columns = Columns::realImag;
                else
                    throw InputError(where + ": unknown columns " + names[1] + " " + names[2]);
            }
            continue;
        }
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        std::istringstream fields(line);
        double hz = 0, a = 0, b = 0;
        std::string extra;
        if (!(fields >> hz >> a >> b) || (fields >> extra))
            throw InputError(where + ": expected three numbers (frequency and S21)");
        if (!std::isfinite(hz) || !std::isfinite(a) || !std::isfinite(b) || hz < 0)
            throw InputError(where + ": value out of range");
        if (!table.frequency.empty() && hz <= table.frequency.back())
            throw InputError(where + ": frequencies must rise");

        double magnitudeDb = 0, phase = 0;
        if (columns == Columns::realImag) {
            const double magnitude = std::hypot(a, b);
            if (magnitude <= 0)
                throw InputError(where + ": S21 of zero");
            magnitudeDb = 20 * std::log10(magnitude);
            phase = std::atan2(b, a);
        } else {
            magnitudeDb = a;
            phase = b * M_PI / 180.0;
        }
        if (!table.phaseRad.empty())
            phase = unwrapStep(previousPhase, phase);
        previousPhase = phase;
        table.frequency.push_back(hz);
        table.magnitudeDb.push_back(magnitudeDb);
        table.phaseRad.push_back(phase);
    }
    if (table.frequency.size() < 8)
        throw InputError(path + ": fewer than 8 frequency points");
    if (table.frequency.back() < 4e9)
        throw InputError(path + ": table ends below 4 GHz");
    return table;
}

ChannelTable channelFromFunction(const std::string& name, const std::function<cplx(double)>& s21,
                                 double maxHz, double stepHz)
{
    ChannelTable table;
    table.name = name;
    double previousPhase = 0;
    for (double hz = stepHz; hz <= maxHz * (1 + 1e-12); hz += stepHz) {
        const cplx value = s21(hz);
        double phase = std::arg(value);
        if (!table.phaseRad.empty())
            phase = unwrapStep(previousPhase, phase);
        previousPhase = phase;
        table.frequency.push_back(hz);
        table.magnitudeDb.push_back(20 * std::log10(std::max(std::abs(value), 1e-300)));
        table.phaseRad.push_back(phase);
    }
    return table;
}

// Loss between two tabulated lengths is found by blending log magnitude and
// unwrapped phase, which is exact for a matched line whose length changes.
PulseSpectrum buildSpectrum(const std::vector<ChannelTable>& channels, double lossDb,
                            const PulseSettings& settings)
{
    if (channels.empty())
        throw InputError("no channel table given");

    std::vector<const ChannelTable*> byLoss;
    for (const auto& table : channels)
        byLoss.push_back(&table);
    std::sort(byLoss.begin(), byLoss.end(), [&](auto a, auto b) {
        return a->lossAt(settings.lossFrequency) < b->lossAt(settings.lossFrequency);
    });

    const ChannelTable* lower = byLoss.front();
    const ChannelTable* upper = byLoss.front();
    if (byLoss.size() > 1) {
        std::size_t i = 1;
        while (i + 1 < byLoss.size() && byLoss[i]->lossAt(settings.lossFrequency) < lossDb)
            ++i;
        lower = byLoss[i - 1];
        upper = byLoss[i];
    }
    const double lowerLoss = lower->lossAt(settings.lossFrequency);
    const double upperLoss = upper->lossAt(settings.lossFrequency);
    double blend = 0;
    double scale = 1;
    if (lower == upper)
        scale = lossDb / lowerLoss;
    else
        blend = (lossDb - lowerLoss) / (upperLoss - lowerLoss);

    PulseSpectrum spectrum;
    spectrum.lossDb = lossDb;
    const int half = settings.points / 2;
    const double step = 1.0 / settings.window;
    const double limit = std::min(lower->frequency.back(), upper->frequency.back());
    for (int k = 0; k <= half; ++k) {
        const double hz = k * step;
        cplx channel = 0;
        if (hz <= limit) {
            double magnitudeA = 0, phaseA = 0, magnitudeB = 0, phaseB = 0;
            tableLogValue(*lower, hz, magnitudeA, phaseA);
            tableLogValue(*upper, hz, magnitudeB, phaseB);
            const double magnitudeDb = scale * ((1 - blend) * magnitudeA + blend * magnitudeB);
            const double phase = scale * ((1 - blend) * phaseA + blend * phaseB);
            channel = std::polar(std::pow(10.0, magnitudeDb / 20), phase);
        }
        const double shape = settings.unitInterval * sinc(hz * settings.unitInterval)
            * sinc(hz * settings.edge);
        const cplx centre = std::polar(1.0, -M_PI * hz * (settings.unitInterval + settings.edge));
        spectrum.frequency.push_back(hz);
        spectrum.value.push_back(channel * shape * centre);
    }
    return spectrum;
}

PulseSpectrum buildSpectrum(const ChannelTable& channel, const PulseSettings& settings)
{
    return buildSpectrum(std::vector<ChannelTable>{channel}, channel.lossAt(settings.lossFrequency),
                         settings);
}

void fft(std::vector<cplx>& data, bool inverse)
{
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = 2 * M_PI / length * (inverse ? 1 : -1);
        const cplx unit = std::polar(1.0, angle);
        for (std::size_t i = 0; i < n; i += length) {
            cplx w = 1.0;
            for (std::size_t j = 0; j < length / 2; ++j) {
                const cplx u = data[i + j];
                const cplx v = data[i + j + length / 2] * w;
                data[i + j] = u + v;
                data[i + j + length / 2] = u - v;
                w *= unit;
            }
        }
    }
}

std::vector<double> pulseSamples(const PulseSpectrum& spectrum, const std::vector<cplx>& equaliser,
                                  const PulseSettings& settings)
{
    const int n = settings.points;
    const int half = n / 2;
    const double step = 1.0 / settings.window;
    std::vector<cplx> data(n, 0.0);
    for (int k = 0; k <= half; ++k) {
        cplx value = spectrum.value[k] * equaliser[k];
        if (k == half)
            value = value.real();
        data[k] = value;
        if (k > 0 && k < half)
            data[n - k] = std::conj(value);
    }
    fft(data, true);
    std::vector<double> samples(n);
    for (int i = 0; i < n; ++i)
        samples[i] = data[i].real() * step;
    return samples;
}

double CursorSet::isiSum() const
{
    double sum = 0;
    for (double c : cursor)
        sum += std::abs(c);
    return sum;
}

// The main cursor sits at the pulse maximum. We locate it on the FFT grid and
// refine it by golden-section search on the exact sum, so the cursors move
// smoothly with the element values and finite differences stay meaningful.
CursorSet cursors(const PulseSpectrum& spectrum, const std::vector<cplx>& equaliser,
                  const PulseSettings& settings)
{
    const auto samples = pulseSamples(spectrum, equaliser, settings);
    const double dt = settings.window / settings.points;
    const int usable = settings.points - static_cast<int>(std::ceil(6 * settings.unitInterval / dt));
    int best = 0;
    for (int i = 1; i < usable; ++i)
        if (samples[i] > samples[best])
            best = i;

    double a = (best - 1) * dt;
    double b = (best + 1) * dt;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double x1 = b - ratio * (b - a);
    double x2 = a + ratio * (b - a);
    double f1 = pulseAt(spectrum, equaliser, x1);
    double f2 = pulseAt(spectrum, equaliser, x2);
    for (int iteration = 0; iteration < 30; ++iteration) {
        if (f1 > f2) {
            b = x2;
            x2 = x1;
            f2 = f1;
            x1 = b - ratio * (b - a);
            f1 = pulseAt(spectrum, equaliser, x1);
        } else {
            a = x1;
            x1 = x2;
            f1 = f2;
            x2 = a + ratio * (b - a);
            f2 = pulseAt(spectrum, equaliser, x2);
        }
    }

    CursorSet set;
    set.peakTime = 0.5 * (a + b);
    set.main = pulseAt(spectrum, equaliser, set.peakTime);
    if (!(set.main > 0))
        throw std::runtime_error("pulse response has no positive peak");
    for (int n = settings.firstCursor; n <= settings.lastCursor; ++n) {
        if (n == 0)
            continue;
        const double t = set.peakTime + n * settings.unitInterval;
        set.cursor.push_back(pulseAt(spectrum, equaliser, t) / set.main);
    }
    return set;
}

double groupDelay(const StageTransfer& transfer, double hz)
{
    const double delta = 1e-3 * hz;
    const double lower = std::arg(transfer(hz - delta));
    const double upper = unwrapStep(lower, std::arg(transfer(hz + delta)));
    return -(upper - lower) / (2 * M_PI * 2 * delta);
}

double gainDb(const StageTransfer& transfer, double hz)
{
    return 20 * std::log10(std::abs(transfer(hz)));
}

}
