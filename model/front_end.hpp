// Front end, pad to slicer input: each code's measured small-signal response followed by the
// cascade's static compression
#pragma once

#include <array>
#include <complex>
#include <memory>
#include <vector>

#include "model_params.hpp"

namespace tristeq {

// Monotone cubic (Fritsch-Carlson) through a stage's measured DC points, held flat past the ends
class StageCurve {
public:
    StageCurve() = default;
    StageCurve(std::vector<double> in_v, std::vector<double> out_v);

    double out_v(double in_v) const;
    double first_in_v() const { return x_.front(); }
    double last_in_v() const { return x_.back(); }

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> slope_;
};

// v_out = T(v_lin / T'(0)) - T(0), with T the composite DC transfer ctle1 -> ctle2 -> vga. The
// linear response keeps the small-signal gain, and T sets where and how hard the cascade limits.
class StaticCompression {
public:
    StaticCompression() = default;
    StaticCompression(const StageCurve& ctle1, const StageCurve& ctle2, const StageCurve& vga, double vga_gain);

    struct Output {
        double v_mv;
        double gain;      // d v_out / d v_lin
    };

    Output apply(double v_lin_mv) const
    {
        double x = (v_lin_mv - v_first_mv_) * per_step_;
        if (x <= 0.0)
            return {table_mv_.front(), 0.0};
        if (x >= static_cast<double>(table_mv_.size() - 1))
            return {table_mv_.back(), 0.0};
        const std::size_t i = static_cast<std::size_t>(x);
        const double a = x - static_cast<double>(i);
        const double rise = table_mv_[i + 1] - table_mv_[i];
        return {table_mv_[i] + a * rise, rise * per_step_};
    }

    double small_signal_dc_gain() const { return composite_gain_; }
    double limit_high_mv() const { return table_mv_.back(); }
    double limit_low_mv() const { return table_mv_.front(); }

private:
    std::vector<float> table_mv_;
    double v_first_mv_ = 0.0;
    double per_step_ = 1.0;
    double composite_gain_ = 0.0;
};

class FrontEnd {
public:
    explicit FrontEnd(const ModelParams& params);

    // pad to slicer input at a CTLE code and VGA gain code, small signal
    std::complex<double> small_signal(int ctle_code, int vga_gain, double f_hz) const;

    // built on first use, since a run visits few of the 112 pairs
    const StaticCompression& compression(int ctle_code, int vga_gain) const;

private:
    std::vector<double> log_f_;
    std::array<std::vector<double>, ctle_code_count> magnitude_db_;
    std::array<std::vector<double>, ctle_code_count> phase_rad_;
    std::array<double, vga_gain_count> vga_gain_;
    std::array<StageCurve, ctle_code_count> ctle1_;
    std::array<StageCurve, ctle_code_count> ctle2_;
    StageCurve vga_;
    mutable std::array<std::array<std::unique_ptr<StaticCompression>, vga_gain_count>, ctle_code_count> compression_;
};

}  // namespace tristeq
