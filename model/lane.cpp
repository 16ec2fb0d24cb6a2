#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <stdexcept>

namespace tristeq {

namespace {

// Sum of symbol times cursor over the table rows either side of data time u; the slope comes
// from the same two rows
double cursor_sum(const PulseResponse& pulse, SymbolStream& symbols, double u_ps, double ui_ps,
                  double& slope_mv_per_ps)
{
    const double w = u_ps - pulse.t_start_ps();
    const long kk = static_cast<long>(std::floor(w * (1.0 / ui_ps)));
    const double r = (w - kk * ui_ps) * pulse.per_step();
    int i = static_cast<int>(r);
    if (i > pulse.row_count() - 2)
        i = pulse.row_count() - 2;
    const double a = r - i;

    typedef float Lanes __attribute__((vector_size(4 * sizeof(float))));
    static_assert(PulseResponse::lanes == 4, "four lanes of float");
    const int padded = pulse.padded_count();
    const float* row0 = pulse.row(i);
    const float* row1 = pulse.row(i + 1);
    const float* symbol = symbols.up_to(kk) - (padded - 1);
    Lanes v0 = {0, 0, 0, 0};
    Lanes v1 = {0, 0, 0, 0};
    for (int m = 0; m < padded; m += 4) {
        Lanes s, p0, p1;
        std::memcpy(&s, symbol + m, sizeof s);
        std::memcpy(&p0, row0 + m, sizeof p0);
        std::memcpy(&p1, row1 + m, sizeof p1);
        v0 += s * p0;
        v1 += s * p1;
    }
    const double sum0 = static_cast<double>(v0[0]) + v0[1] + v0[2] + v0[3];
    const double sum1 = static_cast<double>(v1[0]) + v1[1] + v1[2] + v1[3];
    slope_mv_per_ps = (sum1 - sum0) * pulse.per_step();
    double v_mv = sum0 + a * (sum1 - sum0);

    if (pulse.has_tail()) {
        const double* z = symbols.tail_state(kk - pulse.cursor_count());
        double tail_now = 0.0;
        double tail_next = 0.0;
        for (int term = 0; term < PulseResponse::tail_terms; ++term) {
            tail_now += pulse.tail_weight()[term] * z[term];
            tail_next += pulse.tail_weight_next()[term] * z[term];
        }
        const double fraction = (r * pulse.step_ps()) / ui_ps;
        v_mv += tail_now + fraction * (tail_next - tail_now);
        slope_mv_per_ps += (tail_next - tail_now) / ui_ps;
    }
    return v_mv;
}

constexpr int symbol_history = 512;

}  // namespace

SymbolStream::SymbolStream(Pattern pattern, std::uint32_t seed, int history, double ui_ps)
    : prbs_(pattern, seed), history_(history), first_bit_(-2L * history), symbols_(2 * history, 0.0f), ring_(ring_size)
{
    for (int term = 0; term < PulseResponse::tail_terms; ++term)
        poles_[term] = PulseResponse::tail_pole(term, ui_ps);
}

const float* SymbolStream::up_to(long bit)
{
    if (bit - history_ + 1 < first_bit_)
        throw std::logic_error("symbol " + std::to_string(bit) + " is older than the stream keeps");

    if (bit > last_bit_) {
        // drop what no cursor can reach any more before growing
        if (symbols_.size() > (1u << 16)) {
            const long keep_from = bit - 4L * history_;
            if (keep_from > first_bit_) {
                symbols_.erase(symbols_.begin(), symbols_.begin() + (keep_from - first_bit_));
                first_bit_ = keep_from;
            }
        }
        for (; last_bit_ < bit; ++last_bit_) {
            const float symbol = prbs_.next() ? 1.0f : -1.0f;
            symbols_.push_back(symbol);
            const TailState& previous = last_bit_ < 0 ? silent_ : ring_[last_bit_ % ring_size];
            TailState& next = ring_[(last_bit_ + 1) % ring_size];
            for (int term = 0; term < PulseResponse::tail_terms; ++term)
                next[term] = poles_[term] * previous[term] + symbol;
        }
    }
    return &symbols_[static_cast<std::size_t>(bit - first_bit_)];
}

const double* SymbolStream::tail_state(long bit)
{
    if (bit < 0)
        return silent_.data();
    up_to(bit);
    if (bit <= last_bit_ - ring_size)
        throw std::logic_error("tail state of bit " + std::to_string(bit) + " is older than the stream keeps");
    return ring_[bit % ring_size].data();
}

AnalogLane::AnalogLane(const ModelParams& params, const LinkPulses& pulses, const FrontEnd& front_end,
                       const LinkConditions& conditions)
    : params_(params),
      pulses_(pulses),
      front_end_(front_end),
      conditions_(conditions),
      ui_far_ps_(conditions.sj.ui_ps / (1.0 + 1e-6 * conditions.frequency_offset_ppm)),
      origin_ps_(sampling_origin_ps(params, conditions)),
      victim_symbols_(conditions.pattern, conditions.data_seed, symbol_history, conditions.sj.ui_ps),
      aggressor_symbols_(Pattern::prbs15, conditions.aggressor_seed, symbol_history, conditions.sj.ui_ps),
      gaussian_(conditions.random_seed)
{
    ripple_.ripple_mvpp = params.supply_ripple_mvpp;
}

double AnalogLane::data_time_ps(double t_ps) const
{
    // Receiver time counts from cycle 0's ck_d edge at code 0 with no skew, data time from the
    // first far-end bit, as the lane bench places both.
    const double j_ps = sj_ps_ + sj_slope_ * (t_ps - sj_cycle_ps_);
    return t_ps - j_ps + origin_ps_;
}

AnalogLane::Path AnalogLane::path(const LaneCodes& codes) const
{
    const Path result{&pulses_.victim(codes.ctle_code, codes.vga_gain), &pulses_.aggressor(codes.ctle_code, codes.vga_gain),
                      &front_end_.compression(codes.ctle_code, codes.vga_gain), codes.mute};
    if (result.victim->padded_count() > symbol_history || result.aggressor->padded_count() > symbol_history)
        throw std::runtime_error("a pulse response is longer than the symbol history");
    return result;
}

AnalogLane::SlicerInput AnalogLane::slicer_input(double t_ps, const LaneCodes& codes)
{
    return slicer_input(t_ps, path(codes));
}

AnalogLane::SlicerInput AnalogLane::slicer_input(double t_ps, const Path& path)
{
    if (path.mute)
        return {0.0, 0.0, false, 0.0};

    const double u_ps = data_time_ps(t_ps);
    double slope = 0.0;
    double v_lin_mv = cursor_sum(*path.victim, victim_symbols_, u_ps, ui_far_ps_, slope);
    const double from_crossing_ps = u_ps - path.victim->crossing_time_ps();
    const long main_bit = static_cast<long>(std::floor(from_crossing_ps / ui_far_ps_));
    const bool bit = victim_symbols_.at(main_bit) > 0.0f;

    if (conditions_.aggressor) {
        double crosstalk_slope = 0.0;
        v_lin_mv += cursor_sum(*path.aggressor, aggressor_symbols_, u_ps, ui_far_ps_, crosstalk_slope);
        slope += crosstalk_slope;
    }

    const StaticCompression::Output out = path.compression->apply(v_lin_mv);
    return {out.v_mv, out.gain * slope, bit, from_crossing_ps - main_bit * ui_far_ps_};
}

WordBits AnalogLane::sample_word(const LaneCodes& codes)
{
    const double rj_ps = conditions_.rj_ps_rms;
    const double noise_mv = conditions_.noise_mv_rms;
    auto gaussian = [&](double sigma) { return sigma > 0.0 ? sigma * gaussian_.next() : 0.0; };

    std::array<double, slicer_count> offset_mv{};
    std::array<double, slicer_count> trim_mv{};
    for (int s = 0; s < slicer_count; ++s) {
        offset_mv[s] = params_.slicer_offset_mv[s] + conditions_.planted_offset_mv[s];
        trim_mv[s] = params_.trim_offset_mv(codes.trim[s]);
    }
    const double thr_a_mv = params_.thr_mv(codes.thr_a);
    const double thr_b_mv = params_.thr_mv(codes.thr_b);
    // A code step moves the edge the short way round, so a step past code 127 starts a new turn.
    if (last_pi_code_d_ >= 0) {
        const int step = codes.pi_code_d - last_pi_code_d_;
        if (step < -64)
            pi_turns_ps_ += ck_d_period_ps;
        else if (step >= 64)
            pi_turns_ps_ -= ck_d_period_ps;
    }
    last_pi_code_d_ = codes.pi_code_d;
    const double phase_d_ps = pi_phase_ps(params_, codes.pi_code_d) + pi_turns_ps_;
    const double phase_m_ps = pi_phase_ps(params_, codes.pi_code_m);

    const Path word_path = path(codes);
    WordBits word;
    for (int m = 0; m < 16; ++m) {
        // ck_d's edge of this cycle, pushed by the supply at that moment
        const double t_cycle_ps = (word_ * 16.0 + m) * ck_d_period_ps;
        const double t_edge_ps = t_cycle_ps + conditions_.clock_delay_ps + phase_d_ps;
        const double supply_mv = conditions_.supply_ripple ? ripple_.v_mv(t_edge_ps) : 0.0;
        const double push_ps = params_.supply_push_ps_per_mv * supply_mv;
        const double supply_offset_mv = params_.supply_offset_mv_per_mv * supply_mv;

        // ck_d, ck_d_b and the ck_m edge that the demux retimes beside this ck_d edge
        const double t_even_ps = t_edge_ps + push_ps;
        const double t_odd_ps = t_even_ps + params_.half_rate_spacing_ps;
        double t_monitor_ps = t_cycle_ps + conditions_.clock_delay_ps + phase_m_ps + push_ps;
        t_monitor_ps += ck_d_period_ps * std::round((t_even_ps - t_monitor_ps) / ck_d_period_ps);

        // The far-end jitter is a straight line over the cycle's three samples. It is laid at
        // the edge itself, because after many turns of the PI the edge is far from t_cycle.
        if (conditions_.sj.amplitude_uipp > 0.0) {
            sj_cycle_ps_ = t_even_ps;
            sj_ps_ = conditions_.sj.j_ps(t_even_ps);
            sj_slope_ = conditions_.sj.slope(t_even_ps);
        } else {
            sj_ps_ = sj_slope_ = 0.0;
        }

        const SlicerInput even = slicer_input(t_even_ps, word_path);
        const SlicerInput odd = slicer_input(t_odd_ps, word_path);
        const SlicerInput monitor = slicer_input(t_monitor_ps, word_path);
        if (observer_)
            observer_->cycle({t_even_ps, t_odd_ps, t_monitor_ps, even, odd, monitor});

        const double v_even_mv = even.v_mv + even.slope_mv_per_ps * gaussian(rj_ps) + supply_offset_mv;
        const double v_odd_mv = odd.v_mv + odd.slope_mv_per_ps * gaussian(rj_ps) + supply_offset_mv;
        const double v_monitor_mv = monitor.v_mv + monitor.slope_mv_per_ps * gaussian(rj_ps) + supply_offset_mv;

        const bool d0 = slicer_decision(v_even_mv, offset_mv[slicer_d0], trim_mv[slicer_d0], 0.0, gaussian(noise_mv));
        const bool d1 = slicer_decision(v_odd_mv, offset_mv[slicer_d1], trim_mv[slicer_d1], 0.0, gaussian(noise_mv));
        const bool e1 = slicer_decision(v_odd_mv, offset_mv[slicer_e1], trim_mv[slicer_e1], thr_a_mv, gaussian(noise_mv));
        const bool e0 =
            slicer_decision(v_monitor_mv, offset_mv[slicer_e0], trim_mv[slicer_e0], thr_b_mv, gaussian(noise_mv));

        word.data |= (static_cast<std::uint32_t>(d0) << (2 * m)) | (static_cast<std::uint32_t>(d1) << (2 * m + 1));
        word.err |= (static_cast<std::uint32_t>(e0) << (2 * m)) | (static_cast<std::uint32_t>(e1) << (2 * m + 1));

        if (measuring_ && !codes.mute) {
            const double sign_even = even.bit ? 1.0 : -1.0;
            const double sign_odd = odd.bit ? 1.0 : -1.0;
            const double margin_even_mv =
                sign_even * (even.v_mv + supply_offset_mv + offset_mv[slicer_d0] + trim_mv[slicer_d0]);
            const double margin_odd_mv = sign_odd * (odd.v_mv + supply_offset_mv + offset_mv[slicer_d1] + trim_mv[slicer_d1]);
            estimate_.add(decision_error_probability(margin_even_mv, even.slope_mv_per_ps, noise_mv, rj_ps));
            estimate_.add(decision_error_probability(margin_odd_mv, odd.slope_mv_per_ps, noise_mv, rj_ps));
            decision_errors_ += (d0 != even.bit) + (d1 != odd.bit);
            earliest_sample_ps_ = std::min({earliest_sample_ps_, even.into_bit_ps, odd.into_bit_ps});
            latest_sample_ps_ = std::max({latest_sample_ps_, even.into_bit_ps, odd.into_bit_ps});
        }
    }
    ++word_;
    return word;
}

}  // namespace tristeq
