// Pulse responses at the slicer input (before compression), tabulated as rows of cursors
#pragma once

#include <array>
#include <complex>
#include <map>
#include <memory>
#include <vector>

#include "channel.hpp"
#include "far_end.hpp"
#include "front_end.hpp"

namespace tristeq {

// p(t) of one bit, every step_ps; row i holds p(t_start + i step + j UI) for the cursors j
class PulseResponse {
public:
    PulseResponse(const std::vector<double>& p_mv, double step_ps, double ui_ps, double tail_fraction, bool crossing);

    int cursor_count() const { return cursors_; }
    double t_start_ps() const { return t_start_ps_; }
    double step_ps() const { return step_ps_; }
    double per_step() const { return 1.0 / step_ps_; }
    double peak_time_ps() const { return peak_time_ps_; }
    double peak_mv() const { return peak_mv_; }
    // where a long run's last bit ends: the step response crosses half its final value there,
    // so the bit sent at 0 owns the eye from this time to one UI later (victims only)
    double crossing_time_ps() const { return crossing_time_ps_; }
    int row_count() const { return rows_; }

    // Rows run from the last cursor to cursor 0, padded at the front with zeros to a multiple of
    // four, so that a row lines up with the symbols in the order they were sent.
    static constexpr int lanes = 4;
    int padded_count() const { return padded_; }
    const float* row(int i) const { return &table_[static_cast<std::size_t>(i) * padded_]; }

    // p(t) for t relative to the bit's leading 50 % point, zero before the table
    double at(double t_ps) const;

    // Behind the near cursors: p(t_start + (cursor_count + k + x) UI) = A + x (C - A) with
    // A = sum_i w_i rho_i^k and C with w_i rho_i in place of w_i. A symbol stream keeps
    // Z_i(n) = sum over bits b <= n of s_b rho_i^(n - b), so the whole tail costs one sum.
    static constexpr int tail_terms = 8;
    static constexpr std::array<double, tail_terms> tail_time_constants_ps = {1e3, 2e3, 4e3, 8e3, 16e3, 32e3, 64e3, 128e3};
    static double tail_pole(int term, double ui_ps);
    bool has_tail() const { return has_tail_; }
    const std::array<double, tail_terms>& tail_weight() const { return tail_weight_; }
    const std::array<double, tail_terms>& tail_weight_next() const { return tail_weight_next_; }

private:
    static constexpr int near_after_peak = 24;
    static constexpr int tail_table_length = 1024;
    static std::vector<double> fit_tail(const std::vector<double>& tail_mv, double ui_ps);
    static double tail_value(const std::vector<double>& weights, double ui_ps, double cursors_past_start);
    double find_crossing_time() const;

    double step_ps_;
    double ui_ps_;
    double t_start_ps_ = 0.0;
    double peak_time_ps_ = 0.0;
    double peak_mv_ = 0.0;
    double crossing_time_ps_ = 0.0;
    int cursors_ = 0;
    int padded_ = 0;
    int rows_ = 0;
    std::vector<float> table_;
    bool has_tail_ = false;
    std::array<double, tail_terms> tail_weight_{};
    std::array<double, tail_terms> tail_weight_next_{};
    std::vector<double> tail_table_mv_;
};

// Far end, channel and front end's linear part for every code of one channel
class LinkPulses {
public:
    LinkPulses(const FarEnd& far_end, const BoardChannel& channel, const FrontEnd& front_end);

    const PulseResponse& victim(int ctle_code, int vga_gain) const;
    const PulseResponse& aggressor(int ctle_code, int vga_gain) const;

    static constexpr double step_ps = 2.0;
    static constexpr int points = 1 << 17;

private:
    const PulseResponse& build(int ctle_code, int vga_gain, bool crosstalk) const;

    const FrontEnd& front_end_;
    double ui_ps_;
    std::vector<double> f_hz_;
    std::vector<std::complex<double>> victim_pad_mv_;     // pad spectrum of one bit
    std::vector<std::complex<double>> aggressor_pad_mv_;
    mutable std::map<int, std::unique_ptr<PulseResponse>> cache_;
};

}  // namespace tristeq
