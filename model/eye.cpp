#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

namespace tristeq {

namespace {

constexpr double ui_ps = 500.0;
constexpr double grid_ps = 1.0;

std::vector<int> sequence(Pattern pattern, std::uint32_t seed, int count)
{
    Prbs prbs(pattern, seed);
    std::vector<int> bits(count);
    for (int& bit : bits)
        bit = prbs.next();
    return bits;
}

double superpose(const PulseResponse& pulse, const std::vector<int>& bits, double u_ps)
{
    const double t_end_ps = pulse.t_start_ps() + pulse.cursor_count() * ui_ps;
    const long first = pulse.has_tail() ? 0L : std::max(0L, static_cast<long>(std::floor((u_ps - t_end_ps) / ui_ps)));
    const long last = std::min(static_cast<long>(bits.size()) - 1, static_cast<long>(std::ceil((u_ps - pulse.t_start_ps()) / ui_ps)));
    double v_mv = 0.0;
    for (long k = first; k <= last; ++k)
        v_mv += (bits[k] ? 1.0 : -1.0) * pulse.at(u_ps - k * ui_ps);
    return v_mv;
}

}  // namespace

EyeRecord::EyeRecord(const ModelParams& params, const LinkPulses& pulses, const FrontEnd& front_end,
                     const LaneCodes& codes, const LinkConditions& conditions, const EyeStimulus& stimulus)
    : params_(params), stimulus_(stimulus), supply_ripple_(conditions.supply_ripple)
{
    int total = stimulus.preamble + stimulus.compared + stimulus.tail;
    if (stimulus.sent_bits.empty()) {
        bits_ = sequence(Pattern::prbs7, conditions.data_seed, total);
    } else {
        bits_ = stimulus.sent_bits;
        total = static_cast<int>(bits_.size());
        if (total < stimulus.preamble + stimulus.compared)
            throw std::invalid_argument("fewer sent bits than the stimulus compares");
    }
    const std::vector<int> aggressor_bits = sequence(Pattern::prbs15, conditions.aggressor_seed, total);

    const PulseResponse& victim = pulses.victim(codes.ctle_code, codes.vga_gain);
    const PulseResponse& aggressor = pulses.aggressor(codes.ctle_code, codes.vga_gain);
    const StaticCompression& compression = front_end.compression(codes.ctle_code, codes.vga_gain);
    reference_peak_ps_ = sampling_origin_ps(params, conditions) + conditions.clock_delay_ps;
    const double peak_ps = victim.peak_time_ps();

    // The whole stimulus in data time, so that every sample has a crossing on both sides
    t_first_ps_ = peak_ps - ui_ps;
    const double t_last_ps = total * ui_ps + peak_ps + ui_ps;
    const int points = static_cast<int>((t_last_ps - t_first_ps_) / grid_ps) + 1;
    v_mv_.resize(points);
    for (int n = 0; n < points; ++n) {
        const double u_ps = t_first_ps_ + n * grid_ps;
        double v_lin_mv = superpose(victim, bits_, u_ps);
        if (conditions.aggressor)
            v_lin_mv += superpose(aggressor, aggressor_bits, u_ps);
        v_mv_[n] = compression.apply(v_lin_mv).v_mv;
    }
    find_crossings();
}

EyeRecord::EyeRecord(const ModelParams& params, std::vector<int> bits, std::vector<double> v_mv, double t_first_ps,
                     double reference_ps, const EyeStimulus& stimulus, bool supply_ripple)
    : params_(params),
      stimulus_(stimulus),
      bits_(std::move(bits)),
      t_first_ps_(t_first_ps),
      reference_peak_ps_(reference_ps),
      supply_ripple_(supply_ripple),
      v_mv_(std::move(v_mv))
{
    if (static_cast<int>(bits_.size()) < stimulus.preamble + stimulus.compared)
        throw std::invalid_argument("fewer bits than the stimulus compares");
    if (v_mv_.size() < 2)
        throw std::invalid_argument("the waveform needs two points at least");
    find_crossings();
}

void EyeRecord::find_crossings()
{
    const int points = static_cast<int>(v_mv_.size());
    for (int n = 1; n < points; ++n) {
        const double before = v_mv_[n - 1];
        const double after = v_mv_[n];
        if ((before < 0.0 && after >= 0.0) || (before > 0.0 && after <= 0.0))
            crossings_ps_.push_back(t_first_ps_ + (n - 1 + before / (before - after)) * grid_ps);
    }
}

double EyeRecord::v_mv(double u_ps) const
{
    const double x = (u_ps - t_first_ps_) / grid_ps;
    if (x < 0.0 || x > static_cast<double>(v_mv_.size() - 1))
        throw std::out_of_range("time outside the eye record");
    const std::size_t i = std::min(static_cast<std::size_t>(x), v_mv_.size() - 2);
    const double a = x - static_cast<double>(i);
    return v_mv_[i] + a * (v_mv_[i + 1] - v_mv_[i]);
}

EyeMeasurement EyeRecord::measure(double ck_d_phase_ps) const
{
    // Sampling instants in data time, ck_d and ck_d_b alternating
    SupplyRipple ripple;
    ripple.ripple_mvpp = supply_ripple_ ? params_.supply_ripple_mvpp : 0.0;
    const double u_begin = t_first_ps_ + ui_ps;
    const double u_end = t_first_ps_ + grid_ps * static_cast<double>(v_mv_.size() - 1) - ui_ps;
    std::vector<double> instants;
    const long first_cycle = static_cast<long>(std::floor((u_begin - reference_peak_ps_ - ck_d_phase_ps) / ck_d_period_ps)) - 1;
    for (long cycle = first_cycle;; ++cycle) {
        const double t_cycle_ps = cycle * ck_d_period_ps;
        const double push_ps = params_.supply_push_ps_per_mv * ripple.v_mv(t_cycle_ps + ck_d_phase_ps);
        const double u_even = t_cycle_ps + ck_d_phase_ps + push_ps + reference_peak_ps_;
        if (u_even > u_end)
            break;
        for (double u : {u_even, u_even + params_.half_rate_spacing_ps})
            if (u >= u_begin && u <= u_end)
                instants.push_back(u);
    }

    // Instants to bits by the fewest sign disagreements, as the lane bench aligns them
    const int first = stimulus_.preamble;
    const int count = stimulus_.compared;
    int best_offset = -1;
    int best_disagreements = std::numeric_limits<int>::max();
    for (int offset = 0; offset + count <= static_cast<int>(instants.size()); ++offset) {
        int disagreements = 0;
        for (int k = 0; k < count; ++k)
            disagreements += (v_mv(instants[offset + k]) > 0.0) != (bits_[first + k] == 1);
        if (disagreements < best_disagreements) {
            best_disagreements = disagreements;
            best_offset = offset;
        }
    }
    if (best_offset < 0)
        throw std::runtime_error("too few sampling instants for the compared bits");

    EyeMeasurement result;
    result.bits = count;
    result.sign_disagreements = best_disagreements;
    result.ck_d_phase_ps = ck_d_phase_ps;
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    double worst_left = std::numeric_limits<double>::infinity();
    double worst_right = std::numeric_limits<double>::infinity();
    for (int k = 0; k < count; ++k) {
        const double u = instants[best_offset + k];
        const double v = v_mv(u);
        const bool one = bits_[first + k] == 1;
        result.sample_times_ps.push_back(u);
        result.sample_values_mv.push_back(v);
        result.labels.push_back(one ? 1 : 0);
        if (one)
            lowest_one = std::min(lowest_one, v);
        else
            highest_zero = std::max(highest_zero, v);

        const auto after = std::upper_bound(crossings_ps_.begin(), crossings_ps_.end(), u);
        if (after == crossings_ps_.begin() || after == crossings_ps_.end())
            throw std::runtime_error("no zero crossing on both sides of a sample");
        double left = u - *(after - 1);
        double right = *after - u;
        if ((v > 0.0) != one) {
            left = -std::min(left, right);
            right = left;
        }
        worst_left = std::min(worst_left, left);
        worst_right = std::min(worst_right, right);
    }
    if (!std::isfinite(lowest_one) || !std::isfinite(highest_zero))
        throw std::runtime_error("the compared bits hold only one level");
    result.lowest_one_mv = lowest_one;
    result.highest_zero_mv = highest_zero;
    result.eye_height_mv = lowest_one - highest_zero;
    result.margin_left_ps = worst_left;
    result.margin_right_ps = worst_right;
    result.sampling_margin_ps = std::min(worst_left, worst_right);
    result.centre_offset_ps = (worst_right - worst_left) / 2.0;
    return result;
}

void EyeRecord::write_traces(std::ostream& out, const EyeMeasurement& eye) const
{
    char line[64];
    out << "# eye traces: time from the sampling instant (ps), slicer input (mVppd)\n";
    for (double centre : eye.sample_times_ps) {
        for (double t = -ui_ps; t <= ui_ps; t += 2.0) {
            std::snprintf(line, sizeof line, "%.2f %.3f\n", t, v_mv(centre + t));
            out << line;
        }
        out << "\n";
    }
    out << "\n# sampled values: 0, slicer input (mVppd), sent bit\n";
    for (std::size_t i = 0; i < eye.sample_values_mv.size(); ++i) {
        std::snprintf(line, sizeof line, "0 %.3f %d\n", eye.sample_values_mv[i], eye.labels[i]);
        out << line;
    }
}

EyeMeasurement EyeRecord::measure_at_centre_offset(double centre_offset_ps) const
{
    bool found = false;
    EyeMeasurement best;
    double best_error = std::numeric_limits<double>::infinity();
    for (double phase_ps = 0.0; phase_ps < ck_d_period_ps; phase_ps += 0.25) {
        const EyeMeasurement eye = measure(phase_ps);
        if (eye.sign_disagreements > 0 || eye.sampling_margin_ps <= 0.0)
            continue;
        const double error = std::abs(eye.centre_offset_ps - centre_offset_ps);
        if (error < best_error) {
            best_error = error;
            best = eye;
            found = true;
        }
    }
    if (!found)
        throw std::runtime_error("the eye is closed at every phase");
    return best;
}

}  // namespace tristeq
