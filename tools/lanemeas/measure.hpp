#pragma once

#include "record.hpp"
#include "stimulus.hpp"

#include <iosfwd>
#include <vector>

namespace lanemeas {

enum class Direction { rising, falling, either };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Direction direction);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double when);

struct Settings {
    double vdd = 0;
    double sample_delay = 50e-12;
    double bit_rate = 2e9;
};

struct ReceivedBits {
    std::vector<int> bits;
    std::vector<double> times;
    int marginal = 0;
};

// data8 at each rising ck250 crossing plus the sample delay, data8[0] first
ReceivedBits received_bits(const LaneRecord& record, const Settings& settings);

struct Alignment {
    int latency = 0;
    int errors = 0;
};

// Received bit k + latency carries sent bit k
Alignment align_bits(const ReceivedBits& received, const SentBits& sent);

struct Result {
    int bits = 0;
    int errors = 0;
    int latency = 0;
    int marginal_samples = 0;
    int sign_disagreements = 0;

    std::vector<double> sample_times;
    std::vector<double> sample_values;
    std::vector<int> labels;

    double eye_height = 0;
    double lowest_one = 0;
    double highest_zero = 0;

    double margin_left = 0;
    double margin_right = 0;
    double margin = 0;
    double centre_offset = 0;

    double window_start = 0;
    double window_end = 0;
    double mean_current = 0;
    double energy_per_bit = 0;
};

Result measure_lane(const LaneRecord& record, const SentBits& sent, const Settings& settings);

void write_eye_traces(std::ostream& out, const LaneRecord& record, const Result& result, double ui);

}
