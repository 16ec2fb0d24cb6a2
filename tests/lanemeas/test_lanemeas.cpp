#include "measure.hpp"
#include "prbs.hpp"
#include "record.hpp"
#include "stimulus.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace lanemeas;

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL: " << what << "\n";
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text << what << ": got " << value << ", expected " << expected;
    check(std::fabs(value - expected) <= tolerance, text.str());
}

void check_throws(const std::function<void()>& action, const std::string& fragment, const std::string& what)
{
    try {
        action();
    } catch (const std::exception& error) {
        std::string message = error.what();
        check(message.find(fragment) != std::string::npos, what + ": message was '" + message + "'");
        return;
    }
    check(false, what + ": no error raised");
}

// Synthetic lane with exact answers
constexpr double vdd = 1.8;
constexpr double ui = 500e-12;
constexpr double step = 5e-12;

struct LaneShape {
    int preamble = 16;
    int tail = 24;
    int latency = 12;
    double channel_delay = 1.3e-9;
    double sample_phase = 310e-12;
    double edge = 100e-12;
    double one_level = 0.2;
    double zero_level = -0.2;
    double one_after_zero = 0.2;
    double zero_after_one = -0.2;
    double supply_mean = 12e-3;
    double duration = 90e-9;
    bool invert_data = false;
    bool swap_pairs = false;
    std::vector<int> flipped;
    int wrong_sign_bit = -1;
};

SentBits make_sent(const LaneShape& shape)
{
    SentBits sent;
    sent.pattern = "prbs7";
    sent.ui = ui;
    sent.start = 0;
    sent.preamble = shape.preamble;
    sent.compared = 127;
    sent.bits = Prbs(7, 0x7f).take(shape.preamble + 127 + shape.tail);
    return sent;
}

double bit_level(const LaneShape& shape, const std::vector<int>& bits, int k)
{
    if (k == shape.wrong_sign_bit)
        return bits[k] ? -0.05 : 0.05;
    bool after_change = k > 0 && bits[k - 1] != bits[k];
    if (bits[k])
        return after_change ? shape.one_after_zero : shape.one_level;
    return after_change ? shape.zero_after_one : shape.zero_level;
}

double input_at(const LaneShape& shape, const std::vector<int>& bits, double t)
{
    double local = t - shape.channel_delay;
    int count = static_cast<int>(bits.size());
    int k = static_cast<int>(std::floor(local / ui));
    if (k < 0)
        return bit_level(shape, bits, 0);
    if (k >= count)
        return bit_level(shape, bits, count - 1);
    double into = local - k * ui;
    double here = bit_level(shape, bits, k);
    // Linear ramps centred on each boundary
    if (into < shape.edge / 2 && k > 0) {
        double before = bit_level(shape, bits, k - 1);
        double fraction = 0.5 + into / shape.edge;
        return before + fraction * (here - before);
    }
    if (into > ui - shape.edge / 2 && k + 1 < count) {
        double after = bit_level(shape, bits, k + 1);
        double fraction = (into - (ui - shape.edge / 2)) / shape.edge;
        return here + fraction * (after - here);
    }
    return here;
}

// Square clock of 1 ns with 40 % duty, so a sampler on the wrong edge lands elsewhere
double clock_at(double t, double first_rise)
{
    double period = 1e-9;
    double high = 400e-12;
    double ramp = 20e-12;
    double phase = std::fmod(t - first_rise + ramp / 2 + 10 * period, period);
    if (phase < ramp)
        return vdd * phase / ramp;
    if (phase < high)
        return vdd;
    if (phase < high + ramp)
        return vdd * (1 - (phase - high) / ramp);
    return 0;
}

LaneRecord make_record(const LaneShape& shape, const SentBits& sent)
{
    int count = static_cast<int>(sent.bits.size());

    // Received stream: bit j = sent bit j - latency
    std::vector<int> received(count + shape.latency + 16, 0);
    for (std::size_t j = 0; j < received.size(); ++j) {
        int k = static_cast<int>(j) - shape.latency;
        int bit = (k >= 0 && k < count) ? sent.bits[k] : static_cast<int>(j % 3 == 0);
        received[j] = shape.invert_data ? 1 - bit : bit;
    }
    for (int k : shape.flipped)
        received[k + shape.latency] ^= 1;
    if (shape.swap_pairs)
        for (std::size_t j = 0; j + 1 < received.size(); j += 2)
            std::swap(received[j], received[j + 1]);

    // Clock d samples bits whose received index is even
    double first_sample = shape.channel_delay + shape.sample_phase;
    double rise_d = (shape.latency % 2 == 0) ? first_sample : first_sample + ui;
    double rise_d_b = rise_d + ui;
    double word_start = 2e-9;

    LaneRecord record;
    int rows = static_cast<int>(shape.duration / step) + 1;
    for (int i = 0; i < rows; ++i) {
        double t = i * step;
        std::array<double, column_count> row{};
        row[column_time] = t;
        row[column_vdiff] = input_at(shape, sent.bits, t);
        row[column_clock_d] = clock_at(t, rise_d);
        row[column_clock_d_b] = clock_at(t, rise_d_b);

        // Word clock rises at word_start + 4 ns * w and data changes on its falling edge
        double word_phase = std::fmod(t - word_start + 40e-9, 4e-9);
        row[column_clock_250] = word_phase < 2e-9 ? vdd : 0;
        int word = static_cast<int>(std::floor((t - word_start + 2e-9) / 4e-9));
        for (int b = 0; b < 8; ++b) {
            int j = word * 8 + b;
            int bit = (j >= 0 && j < static_cast<int>(received.size())) ? received[j] : 0;
            row[column_data0 + b] = bit ? vdd : 0;
        }

        row[column_supply] = shape.supply_mean + 5e-3 * std::sin(2 * M_PI * 1e9 * t);
        record.append(row);
    }
    return record;
}

Result run_lane(const LaneShape& shape)
{
    SentBits sent = make_sent(shape);
    LaneRecord record = make_record(shape, sent);
    Settings settings;
    settings.vdd = vdd;
    return measure_lane(record, sent, settings);
}

// Generators
void test_prbs()
{
    std::vector<int> bits = Prbs(7, 0x7f).take(254);
    bool recurrence = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    check(recurrence, "prbs7 follows x^7 + x^6 + 1");

    int ones = 0;
    for (int n = 0; n < 127; ++n)
        ones += bits[n];
    check(ones == 64, "prbs7 period holds 64 ones");

    bool repeats = true;
    for (int n = 0; n < 127; ++n)
        repeats = repeats && bits[n] == bits[n + 127];
    check(repeats, "prbs7 repeats after 127 bits");

    int shortest = 127;
    for (int period = 1; period < 127; ++period) {
        bool same = true;
        for (int n = 0; n < 127 && same; ++n)
            same = bits[n] == bits[n + period];
        if (same) {
            shortest = period;
            break;
        }
    }
    check(shortest == 127, "prbs7 has no shorter period");

    std::vector<int> long_bits = Prbs(15, 0x2d5a).take(200);
    bool recurrence15 = true;
    for (std::size_t n = 15; n < long_bits.size(); ++n)
        recurrence15 = recurrence15 && long_bits[n] == (long_bits[n - 15] ^ long_bits[n - 14]);
    check(recurrence15, "prbs15 follows x^15 + x^14 + 1");

    check_throws([] { Prbs(7, 0x80); }, "non-zero", "prbs seed outside the register is refused");
}

void test_pwl()
{
    std::vector<int> bits = {1, 1, 0, 1};
    std::vector<PwlPoint> points = nrz_pwl(bits, ui, 60e-12, 0.4, 100e-12);
    check(points.size() == 8, "pwl has a rest, a first edge, two points an edge and an end");
    check_near(points[0].value, 0, 1e-12, "pwl rests at mid-level");
    check_near(points[1].time, 70e-12, 1e-18, "first edge starts half an edge before the first bit");
    check_near(points[2].value, 0.4, 1e-12, "first bit's level follows");
    check_near(points[3].time, 1.1e-9 - 30e-12, 1e-18, "falling edge starts 30 ps before its boundary");
    check_near(points[4].time, 1.1e-9 + 30e-12, 1e-18, "falling edge ends 30 ps after its boundary");
    check_near(points[4].value, -0.4, 1e-12, "zero level is negative");
    check_near(points[6].value, 0.4, 1e-12, "rising edge returns to the one level");
    check_near(points[7].time, 2.1e-9, 1e-18, "pwl ends after the last bit");
    bool increasing = true;
    for (std::size_t i = 1; i < points.size(); ++i)
        increasing = increasing && points[i].time > points[i - 1].time;
    check(increasing, "pwl times increase");
    check_throws([&] { nrz_pwl(bits, ui, 60e-12, 0.4, 20e-12); }, "half an edge", "first edge before time zero fails");

    std::ostringstream text;
    write_pwl_pair(text, "far", "a", "b", points);
    check(text.str().find("vfar_p a 0 pwl(") != std::string::npos, "pwl source on the p side");
    check(text.str().find("+ 1.07e-09 0.2\n") != std::string::npos, "p side carries half the differential level");
    check(text.str().find("+ 1.07e-09 -0.2\n") != std::string::npos, "n side carries the opposite half");
}

void test_smooth_edges()
{
    std::vector<int> bits = {1, 1, 0, 1};
    std::vector<Edge> edges = nrz_edges(bits, ui, 0.4, 100e-12);
    check(edges.size() == 3, "smooth pattern has a first edge and one edge for each change");
    check_near(edges[0].centre, 100e-12, 1e-18, "first edge at the first bit's start");
    check_near(edges[0].step, 0.4, 1e-12, "first edge rises from rest to the one level");
    check_near(edges[1].centre, 1.1e-9, 1e-18, "falling edge on its bit boundary");
    check_near(edges[1].step, -0.8, 1e-12, "falling edge spans both levels");
    check_near(edges[2].centre, 1.6e-9, 1e-18, "rising edge on its bit boundary");
    check_near(edges[2].step, 0.8, 1e-12, "rising edge spans both levels");
    check_throws([&] { nrz_edges({}, ui, 0.4, 100e-12); }, "no bits", "an empty pattern fails");

    std::ostringstream text;
    write_smooth_pair(text, "far", "a", "b", edges, 60e-12);
    std::string written = text.str();
    check(written.find("bfar_p a 0 v=0\n") != std::string::npos, "smooth source on the p side rests at 0 V");
    check(written.find("bfar_n b 0 v=0\n") != std::string::npos, "smooth source on the n side rests at 0 V");
    // time constant 60 ps / pi, so the rate is pi / 60 ps
    check(written.find("+ -0.2*(1+tanh((time-1.1e-09)*52359877559.8))\n") != std::string::npos,
          "p side falls by half the step, its tanh term carrying half of that");
    check(written.find("+ +0.2*(1+tanh((time-1.1e-09)*52359877559.8))\n") != std::string::npos,
          "n side rises by the same amount");
    check(written.find("+ +0.1*(1+tanh((time-1e-10)*52359877559.8))\n") != std::string::npos,
          "p side starts towards the one level");
    check_throws([&] { write_smooth_pair(text, "far", "a", "b", nrz_edges(bits, ui, 0.4, 50e-12), 60e-12); },
                 "5 time constants", "a first edge too near time zero fails");
    check_throws([&] { write_smooth_pair(text, "far", "a", "b", edges, 0); }, "edge must be positive",
                 "a zero edge fails");
}

void test_sent_bits()
{
    SentBits sent;
    sent.pattern = "prbs7";
    sent.ui = ui;
    sent.start = 100e-12;
    sent.preamble = 2;
    sent.compared = 3;
    sent.bits = {1, 0, 1, 1, 0, 0};
    std::stringstream text;
    write_sent_bits(text, sent);
    SentBits back = read_sent_bits(text);
    check(back.bits == sent.bits, "sent bits survive a round trip");
    check_near(back.sent_time(3), 1.6e-9, 1e-18, "sent time of a bit counts from the start");

    auto parse = [](const std::string& body) {
        std::istringstream in(body);
        read_sent_bits(in);
    };
    std::string good = "pattern = prbs7\nui_ps = 500\nstart_ps = 0\npreamble = 1\ncompared = 2\nbits = 101\n";
    check_throws([&] { parse("pattern = prbs7\nui_ps = 500\nstart_ps = 0\npreamble = 1\nbits = 101\n"); },
                 "'compared' is missing", "sent bits without a count fail");
    check_throws([&] { parse(good + "extra line\n"); }, "no '='", "garbled sent line fails");
    check_throws([&] { parse("pattern = prbs7\nui_ps = 5OO\nstart_ps = 0\npreamble = 1\ncompared = 2\nbits = 101\n"); },
                 "not a number", "letter in a number fails");
    check_throws([&] { parse("pattern = prbs7\nui_ps = 500\nstart_ps = 0\npreamble = 2\ncompared = 2\nbits = 101\n"); },
                 "exceed", "more compared bits than sent fails");
}

// Record reading
void test_record_reading()
{
    std::string header = "time v1 v2 v3 v4 d0 d1 d2 d3 d4 d5 d6 d7 i\n";
    std::string row = "0 0 0 0 0 0 0 0 0 0 0 0 0 0.01\n";
    std::string later = "1e-12 0 0 0 0 0 0 0 0 0 0 0 0 0.01\n";

    auto parse = [](const std::string& body) {
        std::istringstream in(body);
        return read_lane_record(in);
    };
    check(parse(header + row + later).size() == 2, "header line is skipped");
    check_throws([&] { parse(header + "0 0 0 0 0 0 0 0 0 0 0 0 0\n" + later); }, "13 columns",
                 "missing column fails");
    check_throws([&] { parse(header + row + "1e-12 nan 0 0 0 0 0 0 0 0 0 0 0 0\n"); }, "not finite", "NaN fails");
    check_throws([&] { parse(row + header + later); }, "not numeric", "text after the data fails");
    check_throws([&] { parse(later + row); }, "backwards", "time running backwards fails");
    check_throws([&] { parse(header); }, "no data", "empty record fails");
}

void test_crossings()
{
    std::vector<double> time = {0, 1, 2, 3, 4};
    std::vector<double> value = {0, 2, 2, 0, 2};
    std::vector<double> up = crossings(time, value, 1, Direction::rising);
    std::vector<double> down = crossings(time, value, 1, Direction::falling);
    check(up.size() == 2 && down.size() == 1, "rising and falling crossings are told apart");
    check_near(up[0], 0.5, 1e-12, "first rising crossing interpolated");
    check_near(up[1], 3.5, 1e-12, "second rising crossing interpolated");
    check_near(down[0], 2.5, 1e-12, "falling crossing interpolated");
    check(crossings(time, value, 1, Direction::either).size() == 3, "either direction finds all three");
}

// Lane measurements
void test_clean_lane(const std::string& scratch)
{
    LaneShape shape;
    Result result = run_lane(shape);
    check(result.errors == 0, "clean lane has no errors");
    check(result.bits == 127, "exactly one PRBS7 period is compared");
    check(result.latency == shape.latency, "latency found: " + std::to_string(result.latency));
    check_near(result.eye_height, 0.4, 1e-3, "clean eye height");
    check_near(result.margin_left, 310e-12, 2e-12, "left margin from the rising clock edge");
    check_near(result.margin_right, 190e-12, 2e-12, "right margin from the rising clock edge");
    check_near(result.margin, 190e-12, 2e-12, "margin is the smaller side");
    check_near(result.centre_offset, -60e-12, 2e-12, "eye centre lies before a late sample");
    check_near(result.energy_per_bit, 12e-3 * vdd / 2e9, 0.01 * 12e-3 * vdd / 2e9, "energy per bit");
    check_near(result.sample_times.front(), shape.channel_delay + shape.preamble * ui + shape.sample_phase, 1e-12,
               "first compared sample is the rising edge after the preamble");

    // Files for the command-line test
    SentBits sent = make_sent(shape);
    LaneRecord record = make_record(shape, sent);
    std::ofstream sent_file(scratch + "/synthetic_sent.txt");
    write_sent_bits(sent_file, sent);
    std::ofstream record_file(scratch + "/synthetic_record.txt");
    record_file << "time vdiff ck_d ck_d_b ck250 d0 d1 d2 d3 d4 d5 d6 d7 isupply\n";
    record_file.precision(12);
    for (std::size_t i = 0; i < record.size(); ++i) {
        record_file << record.time[i] << " " << record.vdiff[i] << " " << record.clock_d[i] << " "
                    << record.clock_d_b[i] << " " << record.clock_250[i];
        for (int b = 0; b < 8; ++b)
            record_file << " " << record.data[b][i];
        record_file << " " << record.supply[i] << "\n";
    }
    check(static_cast<bool>(sent_file) && static_cast<bool>(record_file), "synthetic files written");
}

void test_margin_both_orders()
{
    LaneShape early;
    early.sample_phase = 190e-12;
    Result result = run_lane(early);
    check_near(result.margin_left, 190e-12, 2e-12, "early sample: left margin");
    check_near(result.margin_right, 310e-12, 2e-12, "early sample: right margin");
    check_near(result.margin, 190e-12, 2e-12, "early sample: margin is the left side");
    check_near(result.centre_offset, 60e-12, 2e-12, "eye centre lies after an early sample");
}

void test_eye_both_orders()
{
    LaneShape weak_one;
    weak_one.one_after_zero = 0.15;
    weak_one.zero_after_one = -0.18;
    Result first = run_lane(weak_one);
    check_near(first.lowest_one, 0.15, 1e-3, "lowest one is the one after a zero");
    check_near(first.highest_zero, -0.18, 1e-3, "highest zero is the zero after a one");
    check_near(first.eye_height, 0.33, 1e-3, "eye height with weak ones");

    LaneShape weak_zero;
    weak_zero.one_after_zero = 0.18;
    weak_zero.zero_after_one = -0.15;
    Result second = run_lane(weak_zero);
    check_near(second.lowest_one, 0.18, 1e-3, "lowest one, other order");
    check_near(second.highest_zero, -0.15, 1e-3, "highest zero, other order");
    check_near(second.eye_height, 0.33, 1e-3, "eye height with weak zeros");
}

void test_errors_counted()
{
    LaneShape shape;
    shape.flipped = {shape.preamble + 5, shape.preamble + 60, shape.preamble + 126};
    check(run_lane(shape).errors == 3, "three flipped compared bits give three errors");

    LaneShape many;
    for (int i = 0; i < 20; ++i)
        many.flipped.push_back(many.preamble + 3 + 6 * i);
    check(run_lane(many).errors == 20, "a lane with 20 errors still aligns and reports them");

    LaneShape outside;
    outside.flipped = {3, outside.preamble + 127 + 2};
    check(run_lane(outside).errors == 0, "flips in the preamble and tail are not compared");
}

void test_wrong_sign_sample()
{
    LaneShape shape;
    shape.wrong_sign_bit = shape.preamble + 40;
    Result result = run_lane(shape);
    check(result.margin < 0, "a sample on the wrong side gives a negative margin");
    check(result.errors == 0, "analog sign does not alter the bit comparison");
}

void test_failures()
{
    check_throws([] {
        LaneShape shape;
        shape.invert_data = true;
        run_lane(shape);
    }, "no alignment", "inverted data fails to align");

    check_throws([] {
        LaneShape shape;
        for (int i = 0; i < 40; ++i)
            shape.flipped.push_back(shape.preamble + 3 * i);
        run_lane(shape);
    }, "no alignment", "40 errors in 127 bits count as no alignment");

    check_throws([] {
        LaneShape shape;
        shape.swap_pairs = true;
        run_lane(shape);
    }, "swapped", "swapped data pairs fail and say so");

    check_throws([] {
        LaneShape shape;
        shape.duration = 40e-9;
        run_lane(shape);
    }, "too few", "short record fails");

    check_throws([] {
        LaneShape shape;
        shape.supply_mean = -12e-3;
        run_lane(shape);
    }, "not positive", "negative supply current fails");

    // Clocks swapped: even bits would land on the wrong slicer clock
    bool caught = false;
    try {
        LaneShape shape;
        SentBits sent = make_sent(shape);
        LaneRecord record = make_record(shape, sent);
        std::swap(record.clock_d, record.clock_d_b);
        Settings settings;
        settings.vdd = vdd;
        Result result = measure_lane(record, sent, settings);
        caught = result.eye_height < 0;
    } catch (const std::exception&) {
        caught = true;
    }
    check(caught, "swapped ck_d and ck_d_b are caught");

    // Falling edges in place of rising ones sample 400 ps late
    LaneShape shape;
    SentBits sent = make_sent(shape);
    LaneRecord record = make_record(shape, sent);
    for (auto* clock : {&record.clock_d, &record.clock_d_b})
        for (double& v : *clock)
            v = vdd - v;
    Settings settings;
    settings.vdd = vdd;
    bool moved = false;
    try {
        Result result = measure_lane(record, sent, settings);
        moved = std::fabs(result.margin - 190e-12) > 50e-12;
    } catch (const std::exception&) {
        moved = true;
    }
    check(moved, "sampling on the falling clock edge changes the margin");
}

}

int main(int argc, char** argv)
{
    std::string scratch = argc > 1 ? argv[1] : ".";

    test_prbs();
    test_pwl();
    test_smooth_edges();
    test_sent_bits();
    test_record_reading();
    test_crossings();
    test_clean_lane(scratch);
    test_margin_both_orders();
    test_eye_both_orders();
    test_errors_counted();
    test_wrong_sign_sample();
    test_failures();

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
