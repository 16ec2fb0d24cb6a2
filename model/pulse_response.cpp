#include "pulse_response.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "pulse.hpp"

namespace tristeq {

PulseResponse::PulseResponse(const std::vector<double>& p_mv, double step_ps, double ui_ps, double tail_fraction,
                             bool crossing)
    : step_ps_(step_ps), ui_ps_(ui_ps)
{
    const long n = static_cast<long>(p_mv.size());
    auto time_ps = [&](long index) { return (index < n / 2 ? index : index - n) * step_ps; };
    auto value_at_time = [&](double t_ps) {
        long index = static_cast<long>(std::floor(t_ps / step_ps + 0.5));
        if (index <= -n / 2 || index >= n / 2)
            return 0.0;
        return p_mv[static_cast<std::size_t>(index < 0 ? index + n : index)];
    };

    // Peak
    long peak_index = 0;
    for (long i = 0; i < n; ++i)
        if (std::abs(p_mv[i]) > std::abs(p_mv[peak_index]))
            peak_index = i;
    peak_mv_ = p_mv[peak_index];
    peak_time_ps_ = time_ps(peak_index);
    if (!(std::abs(peak_mv_) > 0.0))
        throw std::runtime_error("pulse response is zero");

    // Cursors around the peak until what is left beyond them could add up to the tail fraction
    auto block_max = [&](long cursor) {
        double biggest = 0.0;
        const double begin = peak_time_ps_ - 0.5 * ui_ps + cursor * ui_ps;
        for (double t = begin; t < begin + ui_ps; t += step_ps)
            biggest = std::max(biggest, std::abs(value_at_time(t)));
        return biggest;
    };
    const double allowance_mv = tail_fraction * std::abs(peak_mv_);
    const long reach = static_cast<long>(0.45 * n * step_ps / ui_ps);
    auto extent = [&](long direction) {
        std::vector<double> blocks;
        for (long cursor = 1; cursor < reach; ++cursor)
            blocks.push_back(block_max(direction * cursor));
        double beyond_mv = 0.0;
        long cursor = static_cast<long>(blocks.size());
        while (cursor > 0 && beyond_mv + blocks[cursor - 1] <= allowance_mv)
            beyond_mv += blocks[--cursor];
        return cursor;
    };
    // Precursors stop at the first quiet UI: before the channel's delay there is only the
    // tail that the transform wraps round from the end of its window.
    long first = 0;
    while (first > -reach && block_max(first - 1) > 0.2 * allowance_mv)
        --first;
    const long last = extent(+1);

    t_start_ps_ = peak_time_ps_ - 0.5 * ui_ps + first * ui_ps;
    const int all_cursors = static_cast<int>(last - first + 1);
    cursors_ = std::min(all_cursors, static_cast<int>(-first) + 1 + near_after_peak);

    // The slow tail behind the near cursors as a sum of decaying exponentials, over all the
    // cursors the transform's window holds
    if (all_cursors > cursors_) {
        const int fit_end = static_cast<int>(-first) + static_cast<int>(reach);
        std::vector<double> tail_mv;
        for (int j = cursors_; j < fit_end; ++j)
            tail_mv.push_back(value_at_time(t_start_ps_ + j * ui_ps));
        const std::vector<double> weights = fit_tail(tail_mv, ui_ps);
        double residual_mv = 0.0;
        for (std::size_t k = 0; k < tail_mv.size(); ++k)
            residual_mv += std::abs(tail_mv[k] - tail_value(weights, ui_ps, static_cast<double>(k)));
        if (residual_mv <= allowance_mv) {
            has_tail_ = true;
            for (int term = 0; term < tail_terms; ++term) {
                tail_weight_[term] = weights[term];
                tail_weight_next_[term] = weights[term] * tail_pole(term, ui_ps);
            }
            for (int k = 0; k < tail_table_length; ++k)
                tail_table_mv_.push_back(tail_value(weights, ui_ps, k));
        } else {
            cursors_ = all_cursors;
        }
    }

    // two spare rows: with a frequency offset a UI is slightly longer than the table's
    rows_ = static_cast<int>(std::ceil(ui_ps / step_ps)) + 3;
    padded_ = (cursors_ + lanes - 1) / lanes * lanes;
    table_.assign(static_cast<std::size_t>(rows_) * padded_, 0.0f);
    for (int i = 0; i < rows_; ++i)
        for (int j = 0; j < cursors_; ++j)
            table_[static_cast<std::size_t>(i) * padded_ + (padded_ - 1 - j)] =
                static_cast<float>(value_at_time(t_start_ps_ + i * step_ps + j * ui_ps));

    if (crossing)
        crossing_time_ps_ = find_crossing_time();
}

double PulseResponse::find_crossing_time() const
{
    // step response of a bit sent at 0 after a run of the opposite symbol, less its final value
    const int span = cursors_ + (has_tail_ ? tail_table_length : 0);
    auto step_mv = [&](double t_ps) {
        double sum = 0.0;
        for (int k = 0; k <= span; ++k)
            sum += at(t_ps - k * ui_ps_);
        return sum;
    };
    double final_mv = 0.0;
    const int phases = 50;
    for (int n = 0; n < phases; ++n)
        final_mv += step_mv(t_start_ps_ + (span + 1) * ui_ps_ + n * ui_ps_ / phases) / phases;

    // A strongly boosted short channel can undershoot for longer than the table holds, so the
    // sum at its end says nothing about the settled level; the level at the peak stands in.
    const double peak_step_mv = step_mv(peak_time_ps_);
    if (!(final_mv > 0.25 * peak_step_mv))
        final_mv = peak_step_mv;

    double previous = -final_mv / 2.0;
    for (double t_ps = t_start_ps_; t_ps < peak_time_ps_ + ui_ps_; t_ps += 1.0) {
        const double now = step_mv(t_ps) - final_mv / 2.0;
        if ((previous < 0.0) != (now < 0.0) && t_ps > t_start_ps_)
            return t_ps - 1.0 + previous / (previous - now);
        previous = now;
    }
    throw std::runtime_error("the step response never crosses half its final value");
}

double PulseResponse::tail_pole(int term, double ui_ps)
{
    return std::exp(-ui_ps / tail_time_constants_ps[term]);
}

double PulseResponse::tail_value(const std::vector<double>& weights, double ui_ps, double cursors_past_start)
{
    double value = 0.0;
    for (int term = 0; term < tail_terms; ++term)
        value += weights[term] * std::pow(tail_pole(term, ui_ps), cursors_past_start);
    return value;
}

// Least squares by Householder QR: the exponentials' columns are far from orthogonal.
std::vector<double> PulseResponse::fit_tail(const std::vector<double>& tail_mv, double ui_ps)
{
    const int m = static_cast<int>(tail_mv.size());
    const int n = tail_terms;
    if (m < 2 * n)
        throw std::runtime_error("pulse tail too short to fit");
    std::vector<std::vector<double>> a(m, std::vector<double>(n));
    std::vector<double> b = tail_mv;
    for (int k = 0; k < m; ++k)
        for (int term = 0; term < n; ++term)
            a[k][term] = std::pow(tail_pole(term, ui_ps), k);

    for (int c = 0; c < n; ++c) {
        double norm = 0.0;
        for (int k = c; k < m; ++k)
            norm += a[k][c] * a[k][c];
        norm = std::sqrt(norm);
        const double alpha = a[c][c] > 0.0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        v[c] = a[c][c] - alpha;
        for (int k = c + 1; k < m; ++k)
            v[k] = a[k][c];
        double v_norm2 = 0.0;
        for (int k = c; k < m; ++k)
            v_norm2 += v[k] * v[k];
        if (v_norm2 == 0.0)
            continue;
        for (int col = c; col < n; ++col) {
            double dot = 0.0;
            for (int k = c; k < m; ++k)
                dot += v[k] * a[k][col];
            for (int k = c; k < m; ++k)
                a[k][col] -= 2.0 * dot / v_norm2 * v[k];
        }
        double dot = 0.0;
        for (int k = c; k < m; ++k)
            dot += v[k] * b[k];
        for (int k = c; k < m; ++k)
            b[k] -= 2.0 * dot / v_norm2 * v[k];
    }

    std::vector<double> weights(n, 0.0);
    for (int c = n - 1; c >= 0; --c) {
        double sum = b[c];
        for (int col = c + 1; col < n; ++col)
            sum -= a[c][col] * weights[col];
        weights[c] = sum / a[c][c];
    }
    return weights;
}

double PulseResponse::at(double t_ps) const
{
    const double w = t_ps - t_start_ps_;
    if (w < 0.0)
        return 0.0;
    const int j = static_cast<int>(w / ui_ps_);
    if (j >= cursors_) {
        const double past = (w - cursors_ * ui_ps_) / ui_ps_;
        const std::size_t k = static_cast<std::size_t>(past);
        if (k + 1 >= tail_table_mv_.size())
            return 0.0;
        return tail_table_mv_[k] + (past - k) * (tail_table_mv_[k + 1] - tail_table_mv_[k]);
    }
    const double r = (w - j * ui_ps_) / step_ps_;
    const int i = static_cast<int>(r);
    const double a = r - i;
    const int m = padded_ - 1 - j;
    return row(i)[m] + a * (row(i + 1)[m] - row(i)[m]);
}

LinkPulses::LinkPulses(const FarEnd& far_end, const BoardChannel& channel, const FrontEnd& front_end)
    : front_end_(front_end), ui_ps_(far_end.ui_ps)
{
    const CouplingCapacitor coupling;
    const double df_hz = 1.0 / (points * step_ps * 1e-12);
    for (int k = 0; k <= points / 2; ++k) {
        const double f = k * df_hz;
        // The coupling capacitor's 16 kHz corner lies far below the first frequency step, where a
        // PRBS has no content to lose, so the DC point passes as if the capacitor were shorted.
        const std::complex<double> couple = k == 0 ? 1.0 : coupling.transfer(f);
        const std::complex<double> bit_mv = far_end.open_level_mv() * far_end.launch(f) * far_end.bit_spectrum(f) * couple;
        f_hz_.push_back(f);
        const std::complex<double> through = channel.through(f);
        victim_pad_mv_.push_back(bit_mv * through);
        aggressor_pad_mv_.push_back(through == 0.0 ? 0.0 : bit_mv * channel.far_end_crosstalk(f));
    }
}

const PulseResponse& LinkPulses::victim(int ctle_code, int vga_gain) const
{
    return build(ctle_code, vga_gain, false);
}

const PulseResponse& LinkPulses::aggressor(int ctle_code, int vga_gain) const
{
    return build(ctle_code, vga_gain, true);
}

const PulseResponse& LinkPulses::build(int ctle_code, int vga_gain, bool crosstalk) const
{
    const int key = (ctle_code * vga_gain_count + vga_gain) * 2 + (crosstalk ? 1 : 0);
    auto found = cache_.find(key);
    if (found != cache_.end())
        return *found->second;

    const auto& pad_mv = crosstalk ? aggressor_pad_mv_ : victim_pad_mv_;
    std::vector<std::complex<double>> spectrum(points);
    for (int k = 0; k <= points / 2; ++k) {
        spectrum[k] = pad_mv[k] == 0.0 ? 0.0 : pad_mv[k] * front_end_.small_signal(ctle_code, vga_gain, f_hz_[k]);
        if (k > 0 && k < points / 2)
            spectrum[points - k] = std::conj(spectrum[k]);
    }
    spectrum[points / 2] = spectrum[points / 2].real();
    channel::fft(spectrum, +1);

    const double df_hz = f_hz_[1];
    std::vector<double> p_mv(points);
    for (int n = 0; n < points; ++n)
        p_mv[n] = spectrum[n].real() * df_hz;

    auto pulse = std::make_unique<PulseResponse>(p_mv, step_ps, ui_ps_, crosstalk ? 0.02 : 0.005, !crosstalk);
    const PulseResponse& result = *pulse;
    cache_[key] = std::move(pulse);
    return result;
}

}  // namespace tristeq
