#include "measure.hpp"

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <iomanip>
#include <limits>
#include <ostream>
#include <stdexcept>
#include <string>

namespace lanemeas {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Direction direction)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1] - level;
        double after = value[i] - level;
        bool up = before < 0 && after >= 0;
        bool down = before > 0 && after <= 0;
        if ((up && direction != Direction::falling) || (down && direction != Direction::rising)) {
            double fraction = before / (before - after);
            found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double when)
{
    if (time.empty() || when < time.front() || when > time.back())
        throw std::runtime_error("time " + std::to_string(when * 1e9) + " ns lies outside the record");
    auto upper = std::upper_bound(time.begin(), time.end(), when);
    if (upper == time.end())
        return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0)
        return value.front();
    double span = time[i] - time[i - 1];
    if (span <= 0)
        return value[i];
    double fraction = (when - time[i - 1]) / span;
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

ReceivedBits received_bits(const LaneRecord& record, const Settings& settings)
{
    ReceivedBits received;
    double threshold = settings.vdd / 2;
    for (double edge : crossings(record.time, record.clock_250, threshold, Direction::rising)) {
        double when = edge + settings.sample_delay;
        if (when > record.time.back())
            break;
        for (int bit = 0; bit < 8; ++bit) {
            double level = value_at(record.time, record.data[bit], when);
            if (std::fabs(level - threshold) < settings.vdd / 4)
                ++received.marginal;
            received.bits.push_back(level > threshold ? 1 : 0);
            received.times.push_back(edge);
        }
    }
    return received;
}

namespace {

struct Candidates {
    Alignment best{0, std::numeric_limits<int>::max()};
    int runner_up = std::numeric_limits<int>::max();
    bool found = false;
};

Candidates search_latency(const std::vector<int>& bits, const std::vector<double>& times, const SentBits& sent)
{
    int first = sent.preamble;
    int count = sent.compared;
    int total = static_cast<int>(bits.size());
    std::vector<Alignment> tried;

    for (int latency = -first; first + count - 1 + latency < total; ++latency) {
        // A bit cannot be read before the far end has sent it
        if (times[first + latency] <= sent.sent_time(first))
            continue;
        int errors = 0;
        for (int k = first; k < first + count; ++k)
            errors += bits[k + latency] != sent.bits[k];
        tried.push_back({latency, errors});
    }

    Candidates candidates;
    for (const Alignment& alignment : tried)
        if (alignment.errors < candidates.best.errors) {
            candidates.best = alignment;
            candidates.found = true;
        }

    // Latencies a whole pattern period apart read the same bits, so only nearer ones compete
    for (const Alignment& alignment : tried) {
        int distance = std::abs(alignment.latency - candidates.best.latency);
        if (distance > 0 && distance < count)
            candidates.runner_up = std::min(candidates.runner_up, alignment.errors);
    }
    return candidates;
}

bool accepted(const Candidates& candidates, int count)
{
    return candidates.found && candidates.best.errors * 4 <= count &&
           candidates.runner_up - candidates.best.errors >= count / 8;
}

}

Alignment align_bits(const ReceivedBits& received, const SentBits& sent)
{
    Candidates candidates = search_latency(received.bits, received.times, sent);
    if (!candidates.found)
        throw std::runtime_error("received stream too short: " + std::to_string(received.bits.size()) +
                                 " bits cannot hold " + std::to_string(sent.preamble + sent.compared) +
                                 " sent bits after the lane's latency");
    if (accepted(candidates, sent.compared))
        return candidates.best;

    std::string message = "no alignment found: the best latency, " + std::to_string(candidates.best.latency) +
                          " bits, leaves " + std::to_string(candidates.best.errors) + " errors in " +
                          std::to_string(sent.compared) + " bits, the next best " +
                          std::to_string(candidates.runner_up);

    // Help for a wiring slip: the demux pairs may be interleaved the other way round
    std::vector<int> swapped = received.bits;
    for (std::size_t i = 0; i + 1 < swapped.size(); i += 2)
        std::swap(swapped[i], swapped[i + 1]);
    Candidates swapped_candidates = search_latency(swapped, received.times, sent);
    if (accepted(swapped_candidates, sent.compared))
        message += " (with each even and odd data bit swapped it aligns with " +
                   std::to_string(swapped_candidates.best.errors) + " errors)";
    throw std::runtime_error(message);
}

namespace {

struct Instant {
    double time;
    int parity;
};

std::vector<Instant> sampling_instants(const LaneRecord& record, double threshold)
{
    std::vector<Instant> instants;
    for (double t : crossings(record.time, record.clock_d, threshold, Direction::rising))
        instants.push_back({t, 0});
    for (double t : crossings(record.time, record.clock_d_b, threshold, Direction::rising))
        instants.push_back({t, 1});
    std::sort(instants.begin(), instants.end(),
              [](const Instant& a, const Instant& b) { return a.time < b.time; });
    return instants;
}

}

Result measure_lane(const LaneRecord& record, const SentBits& sent, const Settings& settings)
{
    if (!(settings.vdd > 0))
        throw std::runtime_error("supply voltage must be positive");
    if (!(settings.bit_rate > 0))
        throw std::runtime_error("bit rate must be positive");

    Result result;
    int first = sent.preamble;
    int count = sent.compared;

    // Bit comparison
    ReceivedBits received = received_bits(record, settings);
    if (received.bits.size() < static_cast<std::size_t>(first + count))
        throw std::runtime_error("too few word-clock edges: " + std::to_string(received.bits.size() / 8) +
                                 " edges give fewer bits than the " + std::to_string(first + count) + " sent");
    Alignment alignment = align_bits(received, sent);
    result.bits = count;
    result.errors = alignment.errors;
    result.latency = alignment.latency;
    result.marginal_samples = received.marginal;

    // Sampling instants of the compared bits
    std::vector<Instant> instants = sampling_instants(record, settings.vdd / 2);
    int total = static_cast<int>(instants.size());
    int best_offset = 0;
    int best_disagreements = std::numeric_limits<int>::max();
    for (int offset = -first; first + count - 1 + offset < total; ++offset) {
        bool usable = true;
        int disagreements = 0;
        for (int k = first; k < first + count && usable; ++k) {
            const Instant& instant = instants[k + offset];
            int expected_parity = (k + alignment.latency) % 2;
            usable = instant.parity == expected_parity && instant.time > sent.sent_time(k) &&
                     instant.time < received.times[k + alignment.latency];
            if (usable) {
                double v = value_at(record.time, record.vdiff, instant.time);
                disagreements += (v > 0) != (sent.bits[k] == 1);
            }
        }
        if (usable && disagreements < best_disagreements) {
            best_disagreements = disagreements;
            best_offset = offset;
        }
    }
    if (best_disagreements == std::numeric_limits<int>::max())
        throw std::runtime_error("no sampling instants match the compared bits: " + std::to_string(total) +
                                 " rising clock edges, or ck_d and ck_d_b do not alternate");
    result.sign_disagreements = best_disagreements;

    for (int k = first; k < first + count; ++k) {
        double t = instants[k + best_offset].time;
        result.sample_times.push_back(t);
        result.sample_values.push_back(value_at(record.time, record.vdiff, t));
        result.labels.push_back(sent.bits[k]);
    }

    // Eye height
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < result.labels.size(); ++i) {
        if (result.labels[i])
            lowest_one = std::min(lowest_one, result.sample_values[i]);
        else
            highest_zero = std::max(highest_zero, result.sample_values[i]);
    }
    if (!std::isfinite(lowest_one) || !std::isfinite(highest_zero))
        throw std::runtime_error("the compared bits hold only one level");
    result.lowest_one = lowest_one;
    result.highest_zero = highest_zero;
    result.eye_height = lowest_one - highest_zero;

    // Sampling margin
    std::vector<double> zeros = crossings(record.time, record.vdiff, 0.0, Direction::either);
    double worst_left = std::numeric_limits<double>::infinity();
    double worst_right = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < result.sample_times.size(); ++i) {
        double t = result.sample_times[i];
        auto after = std::upper_bound(zeros.begin(), zeros.end(), t);
        if (after == zeros.begin() || after == zeros.end())
            throw std::runtime_error("no zero crossing of the input on both sides of the sample at " +
                                     std::to_string(t * 1e9) + " ns");
        double left = t - *(after - 1);
        double right = *after - t;
        bool correct = (result.sample_values[i] > 0) == (result.labels[i] == 1);
        if (!correct) {
            left = -std::min(left, right);
            right = left;
        }
        worst_left = std::min(worst_left, left);
        worst_right = std::min(worst_right, right);
    }
    result.margin_left = worst_left;
    result.margin_right = worst_right;
    result.margin = std::min(worst_left, worst_right);
    result.centre_offset = (worst_right - worst_left) / 2;

    // Energy over the compared bits
    double ui = sent.ui;
    result.window_start = result.sample_times.front() - ui / 2;
    result.window_end = result.sample_times.back() + ui / 2;
    if (result.window_start < record.time.front() || result.window_end > record.time.back())
        throw std::runtime_error("the compared window runs past the record");
    double charge = 0;
    double previous_time = result.window_start;
    double previous_current = value_at(record.time, record.supply, previous_time);
    auto begin = std::upper_bound(record.time.begin(), record.time.end(), result.window_start);
    for (auto it = begin; it != record.time.end() && *it < result.window_end; ++it) {
        std::size_t i = static_cast<std::size_t>(it - record.time.begin());
        charge += (record.time[i] - previous_time) * (record.supply[i] + previous_current) / 2;
        previous_time = record.time[i];
        previous_current = record.supply[i];
    }
    double last_current = value_at(record.time, record.supply, result.window_end);
    charge += (result.window_end - previous_time) * (last_current + previous_current) / 2;
    result.mean_current = charge / (result.window_end - result.window_start);
    if (!(result.mean_current > 0))
        throw std::runtime_error("mean supply current is not positive; the sense source may be reversed");
    result.energy_per_bit = result.mean_current * settings.vdd / settings.bit_rate;

    return result;
}

void write_eye_traces(std::ostream& out, const LaneRecord& record, const Result& result, double ui)
{
    out << "# eye traces: time from the sampling instant (ps), slicer input (mVppd)\n";
    for (double centre : result.sample_times) {
        auto first = std::lower_bound(record.time.begin(), record.time.end(), centre - ui);
        for (auto it = first; it != record.time.end() && *it <= centre + ui; ++it) {
            std::size_t i = static_cast<std::size_t>(it - record.time.begin());
            out << std::fixed << std::setprecision(2) << (record.time[i] - centre) * 1e12 << " "
                << std::setprecision(3) << record.vdiff[i] * 1e3 << "\n";
        }
        out << "\n";
    }

    out << "\n# sampled values: 0, slicer input (mVppd), sent bit\n";
    for (std::size_t i = 0; i < result.sample_values.size(); ++i)
        out << "0 " << std::fixed << std::setprecision(3) << result.sample_values[i] * 1e3 << " "
            << result.labels[i] << "\n";
}

}
