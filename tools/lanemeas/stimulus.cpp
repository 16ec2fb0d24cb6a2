#include "stimulus.hpp"

#include <cmath>
#include <iomanip>
#include <map>
#include <ostream>
#include <istream>
#include <sstream>
#include <stdexcept>

namespace lanemeas {

std::vector<PwlPoint> nrz_pwl(const std::vector<int>& bits, double ui, double edge, double amplitude,
                              double start)
{
    if (bits.empty())
        throw std::invalid_argument("no bits to write");
    if (!(ui > 0) || !(edge > 0) || edge >= ui)
        throw std::invalid_argument("edge must be positive and shorter than the unit interval");
    if (start < edge / 2)
        throw std::invalid_argument("the first bit must start at least half an edge after time zero");

    auto level = [amplitude](int bit) { return bit ? amplitude : -amplitude; };

    // The source rests at mid-level until the first bit, so the board's coupling
    // capacitors start charged to the pattern's mean rather than to its first bit.
    std::vector<PwlPoint> points;
    points.push_back({0.0, 0.0});
    points.push_back({start - edge / 2, 0.0});
    points.push_back({start + edge / 2, level(bits.front())});
    for (std::size_t k = 1; k < bits.size(); ++k) {
        if (bits[k] == bits[k - 1])
            continue;
        double boundary = start + k * ui;
        points.push_back({boundary - edge / 2, level(bits[k - 1])});
        points.push_back({boundary + edge / 2, level(bits[k])});
    }
    points.push_back({start + bits.size() * ui, level(bits.back())});
    return points;
}

void write_pwl_pair(std::ostream& out, const std::string& name, const std::string& node_p,
                    const std::string& node_n, const std::vector<PwlPoint>& points)
{
    for (int side = 0; side < 2; ++side) {
        double sign = side == 0 ? 0.5 : -0.5;
        out << "v" << name << (side == 0 ? "_p " : "_n ") << (side == 0 ? node_p : node_n) << " 0 pwl(\n";
        for (const auto& point : points)
            out << "+ " << std::setprecision(12) << point.time << " " << std::setprecision(6)
                << sign * point.value << "\n";
        out << "+ )\n";
    }
}

std::vector<Edge> nrz_edges(const std::vector<int>& bits, double ui, double amplitude, double start)
{
    if (bits.empty())
        throw std::invalid_argument("no bits to write");
    if (!(ui > 0) || !(amplitude > 0))
        throw std::invalid_argument("unit interval and amplitude must be positive");
    if (!(start > 0))
        throw std::invalid_argument("the first bit must start after time zero");

    auto level = [amplitude](int bit) { return bit ? amplitude : -amplitude; };

    std::vector<Edge> edges;
    edges.push_back({start, level(bits.front())});
    for (std::size_t k = 1; k < bits.size(); ++k)
        if (bits[k] != bits[k - 1])
            edges.push_back({start + k * ui, level(bits[k]) - level(bits[k - 1])});
    return edges;
}

void write_smooth_pair(std::ostream& out, const std::string& name, const std::string& node_p,
                       const std::string& node_n, const std::vector<Edge>& edges, double edge)
{
    if (!(edge > 0))
        throw std::invalid_argument("edge must be positive");
    if (edges.empty())
        throw std::invalid_argument("no edges to write");

    // The tanh tail before the first edge puts the operating point off 0 V, by under 1e-4 of
    // the first step when that edge is 5 time constants after time zero.
    double rate = M_PI / edge;
    if (edges.front().centre * rate < 5)
        throw std::invalid_argument("the first edge must be centred at least 5 time constants after "
                                    "time zero");

    for (int side = 0; side < 2; ++side) {
        double sign = side == 0 ? 0.5 : -0.5;
        out << "b" << name << (side == 0 ? "_p " : "_n ") << (side == 0 ? node_p : node_n) << " 0 v=0\n";
        for (const auto& change : edges)
            out << "+ " << std::showpos << std::setprecision(6) << sign * change.step / 2 << std::noshowpos
                << "*(1+tanh((time-" << std::setprecision(12) << change.centre << ")*" << rate << "))\n";
    }
}

void write_sent_bits(std::ostream& out, const SentBits& sent)
{
    out << "pattern = " << sent.pattern << "\n";
    out << "ui_ps = " << std::setprecision(12) << sent.ui * 1e12 << "\n";
    out << "start_ps = " << sent.start * 1e12 << "\n";
    out << "preamble = " << sent.preamble << "\n";
    out << "compared = " << sent.compared << "\n";
    out << "bits = ";
    for (int bit : sent.bits)
        out << bit;
    out << "\n";
}

namespace {

double parse_number(const std::string& key, const std::string& text)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error("sent bits: '" + key + "' is not a number: " + text);
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("sent bits: '" + key + "' is not a number: " + text);
    return value;
}

int parse_count(const std::string& key, const std::string& text)
{
    double value = parse_number(key, text);
    if (value < 0 || value != std::floor(value) || value > 1e7)
        throw std::runtime_error("sent bits: '" + key + "' must be a whole count: " + text);
    return static_cast<int>(value);
}

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}

SentBits read_sent_bits(std::istream& in)
{
    std::map<std::string, std::string> fields;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = trim(line);
        if (line.empty() || line[0] == '#')
            continue;
        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error("sent bits: line " + std::to_string(number) + " has no '='");
        std::string key = trim(line.substr(0, equals));
        if (fields.count(key))
            throw std::runtime_error("sent bits: '" + key + "' given twice");
        fields[key] = trim(line.substr(equals + 1));
    }

    for (const char* key : {"pattern", "ui_ps", "start_ps", "preamble", "compared", "bits"})
        if (!fields.count(key))
            throw std::runtime_error(std::string("sent bits: '") + key + "' is missing");

    SentBits sent;
    sent.pattern = fields["pattern"];
    sent.ui = parse_number("ui_ps", fields["ui_ps"]) * 1e-12;
    sent.start = parse_number("start_ps", fields["start_ps"]) * 1e-12;
    sent.preamble = parse_count("preamble", fields["preamble"]);
    sent.compared = parse_count("compared", fields["compared"]);
    for (char c : fields["bits"]) {
        if (c != '0' && c != '1')
            throw std::runtime_error(std::string("sent bits: bad bit character '") + c + "'");
        sent.bits.push_back(c - '0');
    }

    if (!(sent.ui > 0))
        throw std::runtime_error("sent bits: ui_ps must be positive");
    if (sent.compared < 1)
        throw std::runtime_error("sent bits: nothing to compare");
    if (sent.preamble + sent.compared > static_cast<int>(sent.bits.size()))
        throw std::runtime_error("sent bits: preamble and compared bits exceed the bits given");
    return sent;
}

}
