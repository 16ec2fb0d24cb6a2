#include "front_end.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace tristeq {

StageCurve::StageCurve(std::vector<double> in_v, std::vector<double> out_v)
    : x_(std::move(in_v)), y_(std::move(out_v))
{
    const std::size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw std::invalid_argument("stage curve needs matching input and output points");

    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

    slope_.assign(n, 0.0);
    slope_[0] = secant[0];
    slope_[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i)
        slope_[i] = secant[i - 1] * secant[i] <= 0.0 ? 0.0 : 0.5 * (secant[i - 1] + secant[i]);

    // Fritsch-Carlson limit keeps each segment monotone
    for (std::size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0.0) {
            slope_[i] = slope_[i + 1] = 0.0;
            continue;
        }
        const double alpha = slope_[i] / secant[i];
        const double beta = slope_[i + 1] / secant[i];
        const double radius = alpha * alpha + beta * beta;
        if (radius > 9.0) {
            const double tau = 3.0 / std::sqrt(radius);
            slope_[i] = tau * alpha * secant[i];
            slope_[i + 1] = tau * beta * secant[i];
        }
    }
}

double StageCurve::out_v(double in_v) const
{
    if (in_v <= x_.front())
        return y_.front();
    if (in_v >= x_.back())
        return y_.back();
    const auto upper = std::upper_bound(x_.begin(), x_.end(), in_v);
    const std::size_t k = static_cast<std::size_t>(upper - x_.begin());
    const std::size_t j = k - 1;
    const double h = x_[k] - x_[j];
    const double t = (in_v - x_[j]) / h;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[j] + (t3 - 2 * t2 + t) * h * slope_[j] + (-2 * t3 + 3 * t2) * y_[k] +
           (t3 - t2) * h * slope_[k];
}

StaticCompression::StaticCompression(const StageCurve& ctle1, const StageCurve& ctle2, const StageCurve& vga,
                                     double vga_gain)
{
    const double first_in_v = ctle1.first_in_v();
    const double last_in_v = ctle1.last_in_v();
    auto composite_v = [&](double in_v) { return vga.out_v(vga_gain * ctle2.out_v(ctle1.out_v(in_v))); };

    const double dx_v = 1e-5;
    composite_gain_ = (composite_v(dx_v) - composite_v(-dx_v)) / (2 * dx_v);
    if (!(composite_gain_ > 0.0))
        throw std::runtime_error("the front end's composite DC transfer does not rise through zero");
    const double zero_v = composite_v(0.0);

    // Past the measured input range every stage is held flat, so the table ends there.
    const double step_mv = 0.5;
    const double span_mv = 1e3 * std::max(-first_in_v, last_in_v) * composite_gain_;
    const int points = 2 * static_cast<int>(std::ceil(span_mv / step_mv)) + 1;
    v_first_mv_ = -span_mv;
    per_step_ = 1.0 / step_mv;
    table_mv_.resize(points);
    for (int i = 0; i < points; ++i) {
        const double v_lin_mv = v_first_mv_ + i * step_mv;
        table_mv_[i] = static_cast<float>(1e3 * (composite_v(1e-3 * v_lin_mv / composite_gain_) - zero_v));
    }
}

FrontEnd::FrontEnd(const ModelParams& params)
{
    for (double f : params.fe_freq_hz)
        log_f_.push_back(std::log(f));

    for (int code = 0; code < ctle_code_count; ++code) {
        const auto& response = params.fe_response[code];
        double previous = 0.0;
        double unwrapped = 0.0;
        for (std::size_t k = 0; k < response.size(); ++k) {
            if (std::abs(response[k]) <= 0.0)
                throw std::runtime_error("fe_code " + std::to_string(code) + " has a zero response");
            magnitude_db_[code].push_back(20.0 * std::log10(std::abs(response[k])));
            const double phase = std::arg(response[k]);
            double jump = k == 0 ? phase : phase - previous;
            jump -= 2.0 * M_PI * std::round(jump / (2.0 * M_PI));
            unwrapped = k == 0 ? jump : unwrapped + jump;
            previous = phase;
            phase_rad_[code].push_back(unwrapped);
        }
    }

    for (int gain = 0; gain < vga_gain_count; ++gain)
        vga_gain_[gain] = std::pow(10.0, params.vga_gain_db[gain] / 20.0);

    vga_ = StageCurve(params.stage_dc_in_v, params.vga_dc_out_v);
    for (int code = 0; code < ctle_code_count; ++code) {
        ctle1_[code] = StageCurve(params.stage_dc_in_v, params.ctle1_dc_out_v[code]);
        ctle2_[code] = StageCurve(params.stage_dc_in_v, params.ctle2_dc_out_v[code]);
    }
}

const StaticCompression& FrontEnd::compression(int ctle_code, int vga_gain) const
{
    auto& slot = compression_.at(ctle_code).at(vga_gain);
    if (!slot)
        slot = std::make_unique<StaticCompression>(ctle1_[ctle_code], ctle2_[ctle_code], vga_, vga_gain_[vga_gain]);
    return *slot;
}

std::complex<double> FrontEnd::small_signal(int ctle_code, int vga_gain, double f_hz) const
{
    const auto& db = magnitude_db_[ctle_code];
    const auto& phase = phase_rad_[ctle_code];
    const double gain = vga_gain_[vga_gain];
    const std::size_t n = log_f_.size();
    if (f_hz <= 0.0)
        return gain * std::pow(10.0, db.front() / 20.0);

    // Below the first point the phase goes linearly to zero; past the last the response falls
    // as two poles and keeps its last group delay.
    const double log_f = std::log(f_hz);
    if (log_f <= log_f_.front()) {
        const double scale = f_hz / std::exp(log_f_.front());
        return gain * std::polar(std::pow(10.0, db.front() / 20.0), phase.front() * scale);
    }
    if (log_f >= log_f_.back()) {
        const double f_last = std::exp(log_f_.back());
        const double f_before = std::exp(log_f_[n - 2]);
        const double delay_slope = (phase[n - 1] - phase[n - 2]) / (f_last - f_before);
        const double roll_off = (f_last / f_hz) * (f_last / f_hz);
        return gain * std::polar(std::pow(10.0, db.back() / 20.0) * roll_off,
                                 phase.back() + delay_slope * (f_hz - f_last));
    }
    const auto upper = std::upper_bound(log_f_.begin(), log_f_.end(), log_f);
    const std::size_t k = static_cast<std::size_t>(upper - log_f_.begin());
    const std::size_t j = k - 1;
    const double a = (log_f - log_f_[j]) / (log_f_[k] - log_f_[j]);
    return gain * std::polar(std::pow(10.0, (db[j] + a * (db[k] - db[j])) / 20.0), phase[j] + a * (phase[k] - phase[j]));
}

}  // namespace tristeq
