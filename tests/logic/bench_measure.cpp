// Known answers of the logic bench's measurements (benches/logic/measure.hpp)
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "measure.hpp"

using namespace logicbench;

namespace {

int failures = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        ++failures;
        std::printf("FAIL: %s\n", what.c_str());
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    check(std::abs(value - expected) <= tolerance,
          what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void check_throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const std::exception&) {
        return;
    }
    check(false, what + ": no error raised");
}

std::vector<SamplePoint> samples_at(const std::vector<float>& positions_ps, std::size_t each)
{
    std::vector<SamplePoint> cycles;
    for (float x : positions_ps)
        for (std::size_t i = 0; i < each; ++i)
            cycles.push_back({x, x, 0.0f});
    return cycles;
}

void eye_gap()
{
    // widest gap inside the UI
    ModelEye eye = eye_from_crossings({480.0, 10.0, 490.0, 20.0});
    check_near(eye.left_ps, 20.0, 1e-9, "gap inside the UI: left edge");
    check_near(eye.width_ps, 460.0, 1e-9, "gap inside the UI: width");
    check(eye.crossings == 4, "gap inside the UI: crossings");

    // widest gap across the UI's end, phases given outside 0..500
    eye = eye_from_crossings({700.0, 220.0, -240.0});
    check_near(eye.left_ps, 260.0, 1e-9, "gap across the end: left edge");
    check_near(eye.width_ps, 440.0, 1e-9, "gap across the end: width");
    check_near(eye.centre_ps(), 480.0, 1e-9, "gap across the end: centre");

    check_throws([] { eye_from_crossings({250.0}); }, "one crossing");
    check_throws([] { eye_from_crossings({}); }, "no crossing");
}

void lock_distances()
{
    ModelEye eye;
    eye.left_ps = 100.0;
    eye.width_ps = 300.0;
    const std::vector<int> path(64, 5);

    // 50 ps late of the centre: 25.6 codes to the left edge, 12.8 to the right
    LockPoint point = lock_point(samples_at({300.0f}, 64), path, eye);
    check_near(point.mean_offset_ps, 50.0, 1e-6, "late lock: offset");
    check_near(point.worst_left_codes, 25.6, 1e-6, "late lock: left distance");
    check_near(point.worst_right_codes, 12.8, 1e-6, "late lock: right distance");

    // unequal halves, in both orders: each side takes its own worst half
    for (const auto& order : {std::vector<float>{300.0f, 230.0f}, std::vector<float>{230.0f, 300.0f}}) {
        point = lock_point(samples_at(order, 32), path, eye, 2);
        check_near(point.worst_left_codes, 16.64, 1e-6, "halves: left distance from the early half");
        check_near(point.worst_right_codes, 12.8, 1e-6, "halves: right distance from the late half");
        check_near(point.earliest_offset_ps, -20.0, 1e-6, "halves: earliest sample");
        check_near(point.latest_offset_ps, 50.0, 1e-6, "halves: latest sample");
    }

    // samples just into the next bit belong to an eye that runs across the UI's end
    ModelEye wrapped;
    wrapped.left_ps = 260.0;
    wrapped.width_ps = 440.0;
    point = lock_point(samples_at({10.0f}, 16), path, wrapped);
    check_near(point.mean_offset_ps, 30.0, 1e-6, "across the end: offset");
    check_near(point.worst_right_codes, 190.0 / code_ps, 1e-6, "across the end: right distance");

    // samples split across the crossing opposite the centre average to that crossing
    point = lock_point(samples_at({490.0f, 10.0f}, 8), path, eye, 1);
    check_near(std::abs(point.mean_offset_ps), 250.0, 1e-3, "split across the crossing: offset");
    check(std::min(point.worst_left_codes, point.worst_right_codes) < -12.0,
          "split across the crossing: a side lies outside the eye");

    check_throws([&] { lock_point({}, path, eye); }, "no samples");
}

void code_wander()
{
    ModelEye eye;
    eye.width_ps = 400.0;
    const std::vector<SamplePoint> cycles = samples_at({200.0f}, 16);

    // a quarter code a word later, with a square wave of 3 codes on top
    std::vector<int> path;
    for (int i = 0; i < 4096; ++i)
        path.push_back(static_cast<int>(std::lround(0.25 * i)) + ((i % 64) < 32 ? 3 : 0));
    LockPoint point = lock_point(cycles, path, eye);
    check_near(point.ramp_ppm, 0.25 * code_ps / word_ps * 1e6, 1.0, "ramp of a quarter code a word");
    check(point.code_pp >= 3.0 && point.code_pp <= 4.5, "square wave of 3 codes on a ramp: pp " + std::to_string(point.code_pp));

    // falling ramp, no wander
    path.clear();
    for (int i = 0; i < 4096; ++i)
        path.push_back(-i / 2);
    point = lock_point(cycles, path, eye);
    check_near(point.ramp_ppm, -0.5 * code_ps / word_ps * 1e6, 1.0, "falling ramp");
    check(point.code_pp <= 1.01, "falling ramp: pp " + std::to_string(point.code_pp));
}

void open_region()
{
    // offsets -8..6 by 2; offset 0 at index 4
    const std::vector<std::uint32_t> row = {9, 5, 0, 0, 3, 0, 7, 0};
    OpenRun run = open_run(row, -8, 2, 4);
    check(run.found && run.left == -4 && run.right == 2, "open run from -4 to +2");
    check_near(run.centre(), -1.0, 1e-9, "open run centre");

    run = open_run(row, -8, 2, 2);
    check(!run.found, "offset 0 above the limit: no run");

    const std::vector<std::uint32_t> mirrored(row.rbegin(), row.rend());
    run = open_run(mirrored, -6, 2, 4);
    check(run.found && run.left == -2 && run.right == 4, "mirrored row: open from -2 to +4");

    check_throws([&] { open_run(row, -7, 2, 4); }, "a row without offset 0");
}

}  // namespace

int main()
{
    eye_gap();
    lock_distances();
    code_wander();
    open_region();
    std::printf("bench_measure failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
