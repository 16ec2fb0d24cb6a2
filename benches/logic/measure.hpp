// Measurements of the logic bench on recorded samples, kept apart for their own tests
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <vector>

namespace logicbench {

constexpr double ui_ps = 500.0;
constexpr double code_ps = 1000.0 / 128.0;
constexpr double word_ps = 16000.0;

inline double wrap_ui(double t_ps)
{
    const double x = std::fmod(t_ps, ui_ps);
    return x < 0.0 ? x + ui_ps : x;
}

// signed distance in [-UI/2, UI/2]
inline double circular_ps(double t_ps)
{
    return t_ps - ui_ps * std::round(t_ps / ui_ps);
}

// Horizontal eye: edges as times into the bit, from the crossing that starts it
struct ModelEye {
    double left_ps = 0.0;
    double width_ps = 0.0;
    int crossings = 0;

    double right_ps() const { return left_ps + width_ps; }
    double centre_ps() const { return left_ps + 0.5 * width_ps; }
};

// The eye is the widest gap between zero-crossing phases round the UI.
inline ModelEye eye_from_crossings(std::vector<double> phases_ps)
{
    if (phases_ps.size() < 2)
        throw std::runtime_error("fewer than two zero crossings");
    for (double& phase : phases_ps)
        phase = wrap_ui(phase);
    std::sort(phases_ps.begin(), phases_ps.end());
    ModelEye eye;
    eye.crossings = static_cast<int>(phases_ps.size());
    eye.left_ps = phases_ps.back();
    eye.width_ps = phases_ps.front() + ui_ps - phases_ps.back();
    for (std::size_t i = 1; i < phases_ps.size(); ++i) {
        if (phases_ps[i] - phases_ps[i - 1] > eye.width_ps) {
            eye.width_ps = phases_ps[i] - phases_ps[i - 1];
            eye.left_ps = phases_ps[i - 1];
        }
    }
    return eye;
}

// One cycle's sampling points as the lane placed them
struct SamplePoint {
    float even_ps;            // data slicer 0, time into its bit
    float odd_ps;             // data slicer 1
    float monitor_shift_ps;   // monitor edge after data slicer 0's
};

// Where the data samples sat against an eye, judged on the worst of equal parts of the run,
// and the PI code's wander about the straight line through its path. The mean is taken round
// the UI, so samples split either side of a crossing average to the crossing, not to the centre.
struct LockPoint {
    double worst_left_codes = 0.0;
    double worst_right_codes = 0.0;
    double mean_offset_ps = 0.0;       // from the eye's centre, positive late
    double earliest_offset_ps = 0.0;
    double latest_offset_ps = 0.0;
    double code_pp = 0.0;
    double ramp_ppm = 0.0;             // code path's slope; a later edge each word is positive
};

inline LockPoint lock_point(const std::vector<SamplePoint>& cycles, const std::vector<int>& code_path, const ModelEye& eye,
                            std::size_t parts = 4)
{
    const std::size_t per_part = cycles.size() / parts;
    if (per_part == 0 || code_path.size() < 2)
        throw std::runtime_error("too few samples to place the lock point");

    LockPoint point;
    point.worst_left_codes = point.worst_right_codes = 1e9;
    point.earliest_offset_ps = 1e9;
    point.latest_offset_ps = -1e9;
    const double radians_per_ps = 2.0 * M_PI / ui_ps;
    auto mean_ps = [&](double c, double s) { return std::atan2(s, c) / radians_per_ps; };
    double all_c = 0.0, all_s = 0.0;
    for (std::size_t part = 0; part < parts; ++part) {
        double c = 0.0, s = 0.0;
        for (std::size_t i = part * per_part; i < (part + 1) * per_part; ++i) {
            for (double x : {static_cast<double>(cycles[i].even_ps), static_cast<double>(cycles[i].odd_ps)}) {
                const double offset = circular_ps(x - eye.centre_ps());
                c += std::cos(radians_per_ps * offset);
                s += std::sin(radians_per_ps * offset);
                point.earliest_offset_ps = std::min(point.earliest_offset_ps, offset);
                point.latest_offset_ps = std::max(point.latest_offset_ps, offset);
            }
        }
        const double mean = mean_ps(c, s);
        all_c += c;
        all_s += s;
        point.worst_left_codes = std::min(point.worst_left_codes, (0.5 * eye.width_ps + mean) / code_ps);
        point.worst_right_codes = std::min(point.worst_right_codes, (0.5 * eye.width_ps - mean) / code_ps);
    }
    point.mean_offset_ps = mean_ps(all_c, all_s);

    const double n = static_cast<double>(code_path.size());
    double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
    for (std::size_t i = 0; i < code_path.size(); ++i) {
        const double x = static_cast<double>(i);
        sx += x;
        sy += code_path[i];
        sxx += x * x;
        sxy += x * code_path[i];
    }
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    const double intercept = (sy - slope * sx) / n;
    double low = 1e9, high = -1e9;
    for (std::size_t i = 0; i < code_path.size(); ++i) {
        const double wander = code_path[i] - (intercept + slope * static_cast<double>(i));
        low = std::min(low, wander);
        high = std::max(high, wander);
    }
    point.code_pp = high - low;
    point.ramp_ppm = slope * code_ps / word_ps * 1e6;
    return point;
}

// The run of points at or below a count limit round offset 0 on one row of an eye map
struct OpenRun {
    bool found = false;
    int left = 0;
    int right = 0;
    double centre() const { return 0.5 * (left + right); }
};

inline OpenRun open_run(const std::vector<std::uint32_t>& counts, int first_offset, int step, std::uint32_t limit)
{
    if (step <= 0 || first_offset > 0 || (-first_offset) % step != 0)
        throw std::invalid_argument("the row does not hold offset 0");
    const int middle = -first_offset / step;
    OpenRun run;
    if (middle >= static_cast<int>(counts.size()) || counts[static_cast<std::size_t>(middle)] > limit)
        return run;
    int left = middle, right = middle;
    while (left > 0 && counts[static_cast<std::size_t>(left - 1)] <= limit)
        --left;
    while (right + 1 < static_cast<int>(counts.size()) && counts[static_cast<std::size_t>(right + 1)] <= limit)
        ++right;
    run.found = true;
    run.left = first_offset + left * step;
    run.right = first_offset + right * step;
    return run;
}

}  // namespace logicbench
