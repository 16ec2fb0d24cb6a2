#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace lanemeas {

struct PwlPoint {
    double time;
    double value;
};

// Differential NRZ levels of +-amplitude from 0 V, each edge a linear ramp centred on its bit boundary
std::vector<PwlPoint> nrz_pwl(const std::vector<int>& bits, double ui, double edge, double amplitude,
                              double start);

// Two grounded sources, one a side, carrying +-value/2
void write_pwl_pair(std::ostream& out, const std::string& name, const std::string& node_p,
                    const std::string& node_n, const std::vector<PwlPoint>& points);

struct Edge {
    double centre;
    double step;
};

// Level changes of the same NRZ pattern, the first from rest at 0 V
std::vector<Edge> nrz_edges(const std::vector<int>& bits, double ui, double amplitude, double start);

// Two grounded behavioural sources, one a side, carrying +-level/2 with tanh edges. A tanh edge
// with time constant edge/pi has the spectrum of a linear ramp of length edge up to a few GHz.
void write_smooth_pair(std::ostream& out, const std::string& name, const std::string& node_p,
                       const std::string& node_n, const std::vector<Edge>& edges, double edge);

struct SentBits {
    std::string pattern;
    double ui = 0;
    double start = 0;
    int preamble = 0;
    int compared = 0;
    std::vector<int> bits;

    double sent_time(int index) const { return start + index * ui; }
};

void write_sent_bits(std::ostream& out, const SentBits& sent);
SentBits read_sent_bits(std::istream& in);

}
