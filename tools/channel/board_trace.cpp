#include "board_trace.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;

class ParseError : public std::runtime_error {
public:
    ParseError(const std::string& path, int line, const std::string& message)
        : std::runtime_error(path + ":" + std::to_string(line) + ": " + message) {}
};

double parse_number(const std::string& path, int line, const std::string& key, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParseError(path, line, "'" + key + "' expects a number, got '" + text + "'");
    return value;
}

std::vector<std::string> split_words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// Cholesky on a real symmetric matrix; false when it is not positive definite.
bool positive_definite(const double m[conductor_count][conductor_count])
{
    double lower[conductor_count][conductor_count] = {};
    for (int i = 0; i < conductor_count; ++i)
        for (int j = 0; j <= i; ++j) {
            double sum = m[i][j];
            for (int k = 0; k < j; ++k)
                sum -= lower[i][k] * lower[j][k];
            if (i == j) {
                if (sum <= 0.0)
                    return false;
                lower[i][i] = std::sqrt(sum);
            } else {
                lower[i][j] = sum / lower[j][j];
            }
        }
    return true;
}

}  // namespace

Matrix BoardTrace::maxwell_capacitance() const
{
    Matrix c(conductor_count, conductor_count);
    for (int i = 0; i < conductor_count; ++i) {
        double total = capacitance[i][i];
        for (int j = 0; j < conductor_count; ++j)
            if (j != i) {
                total += capacitance[i][j];
                c(i, j) = -capacitance[i][j];
            }
        c(i, i) = total;
    }
    return c;
}

Matrix BoardTrace::inductance_matrix() const
{
    Matrix l(conductor_count, conductor_count);
    for (int i = 0; i < conductor_count; ++i)
        for (int j = 0; j < conductor_count; ++j)
            l(i, j) = inductance[i][j];
    return l;
}

// Z_int = R_dc + k_s (1 + j) sqrt(f): surface impedance with equal resistance and internal reactance.
Complex BoardTrace::internal_impedance(double frequency) const
{
    return resistance_dc + skin_coefficient * std::sqrt(frequency) * Complex(1.0, 1.0);
}

// Wideband Debye dielectric normalised to its value at the reference frequency, where it is 1 - j tan(delta).
// It keeps G nearly proportional to f in band and the permittivity causal, falling slowly with f.
Complex BoardTrace::permittivity_ratio(double frequency) const
{
    const double w1 = 2.0 * pi * debye_low_frequency;
    const double w2 = 2.0 * pi * debye_high_frequency;
    auto spread = [&](double f) {
        const double w = 2.0 * pi * f;
        return std::log((w2 + Complex(0.0, w)) / (w1 + Complex(0.0, w))) / std::log(w2 / w1);
    };
    const Complex at_reference = spread(reference_frequency);
    const double delta_scale = loss_tangent / at_reference.imag();
    return 1.0 + delta_scale * (at_reference.real() - spread(frequency));
}

Matrix BoardTrace::series_impedance(double frequency) const
{
    const double w = 2.0 * pi * frequency;
    Matrix z = Complex(0.0, w) * inductance_matrix();
    const Complex internal = internal_impedance(frequency);
    for (int i = 0; i < conductor_count; ++i)
        z(i, i) += internal;
    return z;
}

Matrix BoardTrace::shunt_admittance(double frequency) const
{
    const double w = 2.0 * pi * frequency;
    return (Complex(0.0, w) * permittivity_ratio(frequency)) * maxwell_capacitance();
}

BoardTrace read_board_trace(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the board trace file");

    BoardTrace trace;
    std::map<std::string, double*> scalars = {
        {"resistance_dc", &trace.resistance_dc},
        {"skin_coefficient", &trace.skin_coefficient},
        {"loss_tangent", &trace.loss_tangent},
        {"reference_frequency", &trace.reference_frequency},
    };
    std::set<std::string> seen;
    std::set<std::pair<int, int>> inductance_seen;
    std::set<std::pair<int, int>> capacitance_seen;
    bool conductors_seen = false;

    auto conductor_index = [&](int line, const std::string& name) {
        for (int i = 0; i < conductor_count; ++i)
            if (trace.conductors[i] == name)
                return i;
        throw ParseError(path, line, "unknown conductor '" + name + "'");
    };

    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        const auto words = split_words(text);
        if (words.empty())
            continue;
        const std::string& key = words[0];

        if (key == "conductors") {
            if (conductors_seen)
                throw ParseError(path, line, "'conductors' given twice");
            if (words.size() != conductor_count + 1)
                throw ParseError(path, line, "'conductors' needs exactly four names");
            for (int i = 0; i < conductor_count; ++i)
                trace.conductors[i] = words[i + 1];
            if (std::set<std::string>(words.begin() + 1, words.end()).size() != conductor_count)
                throw ParseError(path, line, "conductor names must differ");
            conductors_seen = true;
            continue;
        }

        if (key == "inductance" || key == "capacitance") {
            if (!conductors_seen)
                throw ParseError(path, line, "'conductors' must come before '" + key + "'");
            if (words.size() != 4)
                throw ParseError(path, line, "'" + key + "' needs two conductor names and a value");
            int i = conductor_index(line, words[1]);
            int j = conductor_index(line, words[2]);
            const double value = parse_number(path, line, key, words[3]);
            const bool between = i != j;
            if (between ? value < 0.0 : value <= 0.0)
                throw ParseError(path, line, "'" + key + "' value out of range: " + words[3]);
            auto& table = key == "inductance" ? inductance_seen : capacitance_seen;
            if (!table.insert({std::min(i, j), std::max(i, j)}).second)
                throw ParseError(path, line, "'" + key + " " + words[1] + " " + words[2] + "' given twice");
            auto& matrix = key == "inductance" ? trace.inductance : trace.capacitance;
            matrix[i][j] = value;
            matrix[j][i] = value;
            continue;
        }

        if (key == "debye_band") {
            if (words.size() != 3)
                throw ParseError(path, line, "'debye_band' needs a low and a high frequency");
            trace.debye_low_frequency = parse_number(path, line, key, words[1]);
            trace.debye_high_frequency = parse_number(path, line, key, words[2]);
            if (!(trace.debye_low_frequency > 0.0 && trace.debye_high_frequency > trace.debye_low_frequency))
                throw ParseError(path, line, "'debye_band' needs 0 < low < high");
            if (!seen.insert(key).second)
                throw ParseError(path, line, "'debye_band' given twice");
            continue;
        }

        const auto scalar = scalars.find(key);
        if (scalar == scalars.end())
            throw ParseError(path, line, "unknown key '" + key + "'");
        if (words.size() != 2)
            throw ParseError(path, line, "'" + key + "' needs exactly one value");
        if (!seen.insert(key).second)
            throw ParseError(path, line, "'" + key + "' given twice");
        *scalar->second = parse_number(path, line, key, words[1]);
        if (*scalar->second < 0.0 || (key == "reference_frequency" && *scalar->second == 0.0))
            throw ParseError(path, line, "'" + key + "' must be positive");
    }

    // completeness
    if (!conductors_seen)
        throw std::runtime_error(path + ": missing 'conductors'");
    for (const auto& [key, target] : scalars)
        if (!seen.count(key))
            throw std::runtime_error(path + ": missing '" + key + "'");
    if (!seen.count("debye_band"))
        throw std::runtime_error(path + ": missing 'debye_band'");
    const int pair_count = conductor_count * (conductor_count + 1) / 2;
    if (static_cast<int>(inductance_seen.size()) != pair_count)
        throw std::runtime_error(path + ": inductance needs all " + std::to_string(pair_count) +
                                 " self and mutual entries, found " + std::to_string(inductance_seen.size()));
    if (static_cast<int>(capacitance_seen.size()) != pair_count)
        throw std::runtime_error(path + ": capacitance needs all " + std::to_string(pair_count) +
                                 " entries, found " + std::to_string(capacitance_seen.size()));
    if (!positive_definite(trace.inductance))
        throw std::runtime_error(path + ": inductance matrix is not positive definite");
    if (trace.loss_tangent >= 0.2)
        throw std::runtime_error(path + ": loss_tangent " + std::to_string(trace.loss_tangent) + " is not a board dielectric");
    return trace;
}

}  // namespace channel
