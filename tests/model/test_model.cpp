#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "board_trace.hpp"
#include "channel.hpp"
#include "clocks.hpp"
#include "codes_file.hpp"
#include "error_rate.hpp"
#include "eye.hpp"
#include "far_end.hpp"
#include "front_end.hpp"
#include "lane.hpp"
#include "line_model.hpp"
#include "model_params.hpp"
#include "prbs.hpp"
#include "pulse.hpp"
#include "pulse_response.hpp"
#include "random_source.hpp"

using namespace tristeq;

namespace {

int failures = 0;
std::string root;
std::string scratch;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        ++failures;
        std::cout << "FAIL: " << what << "\n";
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text << what << ": got " << value << ", expected " << expected << " +- " << tolerance;
    check(std::abs(value - expected) <= tolerance, text.str());
}

void check_throws(const std::function<void()>& action, const std::string& fragment, const std::string& what)
{
    try {
        action();
    } catch (const std::exception& error) {
        const std::string message = error.what();
        check(message.find(fragment) != std::string::npos, what + ": message was '" + message + "'");
        return;
    }
    check(false, what + ": no error raised");
}

std::string example_path()
{
    return root + "/tests/cases/model/params_example.txt";
}

std::vector<std::string> example_lines()
{
    std::ifstream file(example_path());
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);
    if (lines.size() < 50)
        throw std::runtime_error("cannot read " + example_path());
    return lines;
}

std::string write_scratch(const std::string& name, const std::vector<std::string>& lines)
{
    const std::string path = scratch + "/" + name;
    std::ofstream file(path);
    for (const auto& line : lines)
        file << line << "\n";
    return path;
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

// example lines with every line that starts with prefix replaced (or dropped when empty)
std::vector<std::string> replaced(const std::string& prefix, const std::string& replacement)
{
    std::vector<std::string> lines;
    for (const auto& line : example_lines()) {
        if (starts_with(line, prefix)) {
            if (!replacement.empty())
                lines.push_back(replacement);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

std::string line_starting(const std::string& prefix)
{
    for (const auto& line : example_lines())
        if (starts_with(line, prefix))
            return line;
    throw std::runtime_error("no line starts with " + prefix);
}

std::string without_last_value(const std::string& line)
{
    return line.substr(0, line.find_last_of(' '));
}

// the PI table folded into -500..500 ps, as a bench might write it
std::string wrapped_pi_line()
{
    std::string line = "pi_phase_ps";
    for (int code = 0; code < 128; ++code)
        line += " " + std::to_string(code < 64 ? 7.8125 * code : 7.8125 * code - 1000.0);
    return line;
}

// Front end of unit gain at every code and frequency, for channel known answers
ModelParams flat_front_end_params()
{
    ModelParams params = read_model_params(example_path());
    for (auto& response : params.fe_response)
        for (auto& value : response)
            value = 1.0;
    return params;
}

const std::string trace_path()
{
    return root + "/channel/board_trace.txt";
}

std::string channel_path(int loss_db)
{
    char name[64];
    std::snprintf(name, sizeof name, "/benches/channel/chan_%02ddb_s21.txt", loss_db);
    return root + name;
}

// Tests

void params_example_reads()
{
    const ModelParams params = read_model_params(example_path());
    check(params.corner == "tt_27C_1v80", "corner name");
    check(params.fe_freq_hz.size() == 96, "96 front-end frequencies");
    check(params.fe_response[15].size() == 96, "code 15 has 96 points");
    check(params.stage_dc_in_v.size() == 41, "41 DC points");
    check_near(params.trim_offset_mv(5), 8.0, 1e-12, "trim code 5 at 1.6 mV a step");
    check_near(params.trim_offset_mv(-32), -51.2, 1e-12, "trim code -32");
    check_near(params.thr_mv(0), 0.0, 1e-12, "threshold code 0");
    check(params.thr_mv(10) > params.thr_mv(9), "threshold rises with code");
    check_near(params.pi_phase_ps[0], 0.0, 1e-12, "PI code 0 at 0 ps");
    check_near(params.clock_delay_ps, 372.0, 1e-12, "clock delay");
    check_throws([&] { params.thr_mv(64); }, "outside", "threshold code 64");
    check_throws([&] { params.trim_offset_mv(-33); }, "outside", "trim code -33");
}

void params_rejects()
{
    struct Case {
        std::string name;
        std::vector<std::string> lines;
        std::string fragment;
    };
    std::vector<std::string> duplicate = example_lines();
    duplicate.push_back("vdd_v 1.8");
    std::vector<std::string> unknown = example_lines();
    unknown.push_back("slicer_gain_db 3");
    std::vector<std::string> vga_code = example_lines();
    vga_code.push_back(line_starting("stage_dc vga 0").replace(0, 14, "stage_dc vga 1"));

    const std::vector<Case> cases = {
        {"unknown_key", unknown, "unknown key 'slicer_gain_db'"},
        {"missing_key", replaced("supply_ripple_mvpp", ""), "'supply_ripple_mvpp' is missing"},
        {"garbled_number", replaced("half_rate_spacing_ps", "half_rate_spacing_ps 4x97"), "'4x97' is not a number"},
        {"short_thr_dac", replaced("thr_dac_mv", without_last_value(line_starting("thr_dac_mv"))), "thr_dac_mv needs 128 values, got 127"},
        {"long_pi", replaced("pi_phase_ps", line_starting("pi_phase_ps") + " 1000"), "pi_phase_ps needs 128 values, got 129"},
        {"wrapped_pi", replaced("pi_phase_ps", wrapped_pi_line()), "rise by 850 to 1000 ps"},
        {"short_fe_code", replaced("fe_code 3 ", without_last_value(line_starting("fe_code 3 "))), "fe_code 3 needs 192 values"},
        {"missing_fe_code", replaced("fe_code 7 ", ""), "fe_code 7 is missing"},
        {"missing_stage", replaced("stage_dc ctle2 11 ", ""), "stage_dc ctle2 11 is missing"},
        {"duplicate_key", duplicate, "'vdd_v' given twice"},
        {"vga_code", vga_code, "stage_dc vga has no code 1"},
        {"few_frequencies", replaced("fe_freq_hz", "fe_freq_hz 1e7 1e8 1e9 1e10"), "at least 64 frequencies"},
        {"nan_noise", replaced("slicer_noise_mv_rms", "slicer_noise_mv_rms nan"), "is not a number"},
        {"negative_noise", replaced("slicer_noise_mv_rms", "slicer_noise_mv_rms -1"), "must not be negative"},
        {"missing_clock_delay", replaced("clock_delay_ps", ""), "'clock_delay_ps' is missing"},
        {"clock_delay_a_period", replaced("clock_delay_ps", "clock_delay_ps 1000"), "clock_delay_ps must lie in 0 to 1000"},
        {"negative_clock_delay", replaced("clock_delay_ps", "clock_delay_ps -3"), "clock_delay_ps must lie in 0 to 1000"},
        {"empty_value", replaced("supply_push_ps_per_mv", "supply_push_ps_per_mv"), "has no value"},
    };
    for (const Case& item : cases) {
        const std::string path = write_scratch("params_" + item.name + ".txt", item.lines);
        check_throws([&] { read_model_params(path); }, item.fragment, "parameter case " + item.name);
    }
    check_throws([&] { read_model_params(scratch + "/absent.txt"); }, "cannot read", "missing parameter file");
}

void pulse_known_channel()
{
    const ModelParams params = flat_front_end_params();
    const FrontEnd front_end(params);
    const FarEnd far_end;
    const channel::BoardTrace trace = channel::read_board_trace(trace_path());
    for (int loss_db : {4, 14}) {
        const BoardChannel board(channel_path(loss_db), trace_path());
        const LinkPulses pulses(far_end, board, front_end);
        const PulseResponse& victim = pulses.victim(0, 0);

        // The analytic line's pulse, 1 V open circuit from a matched source, leading edge at 1 ns.
        // Above 100 GHz the line and the pulse leave nothing that shows in nine digits, so the
        // spectrum stops there.
        const channel::PulseShape shape;
        const double length = board.length_m();
        const channel::Waveform reference = channel::response_to_pulse(
            [&](double f) {
                return f > 100e9 ? channel::Complex(0.0) : 0.5 * channel::pair_response(trace, f, length).through;
            },
            shape, 1e-12, 1 << 16);
        std::size_t peak = 0;
        for (std::size_t n = 0; n < reference.values.size(); ++n)
            if (std::abs(reference.values[n]) > std::abs(reference.values[peak]))
                peak = n;
        const double expected_mv = far_end.open_level_mv() * reference.values[peak];
        // later by the far end's pad pole (200 fF in 25 ohm) and the coupling capacitor's
        // inductance (0.4 nH in 100 ohm)
        const double expected_time_ps = peak * 1.0 - 1030.0 + 5.0 + 4.0;
        const std::string label = std::to_string(loss_db) + " dB pulse";
        check_near(victim.peak_mv(), expected_mv, 0.02 * expected_mv, label + " peak");
        check_near(victim.peak_time_ps(), expected_time_ps, 3.0, label + " peak time");
        check_near(victim.at(victim.peak_time_ps() + 500.0), far_end.open_level_mv() * reference.values[peak + 500],
                   0.02 * expected_mv, label + " first post-cursor");

        // far-end crosstalk against the ratio chgen wrote in the table's header
        const double ratio = std::abs(pulses.aggressor(0, 0).peak_mv()) / victim.peak_mv();
        std::ifstream table(channel_path(loss_db));
        double header_ratio = 0.0;
        for (std::string line; std::getline(table, line);)
            if (starts_with(line, "# far_end_crosstalk_of_pulse_peak "))
                header_ratio = std::stod(line.substr(34));
        check(header_ratio > 0.0, label + ": crosstalk ratio in the header");
        check_near(ratio, header_ratio, 0.05 * header_ratio, label + " far-end crosstalk ratio");
    }
}

void channel_table_matches_trace()
{
    // a table made for another length fails against the trace
    std::ifstream file(channel_path(14));
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(starts_with(line, "# length_m") ? "# length_m 0.8" : line);
    const std::string path = write_scratch("chan_wrong_length_s21.txt", lines);
    check_throws([&] { BoardChannel(path, trace_path()); }, "board trace at the table's length", "table against trace");

    lines.push_back("2.1e10 -130.0 garbled");
    const std::string garbled = write_scratch("chan_garbled_s21.txt", lines);
    check_throws([&] { read_s21_table(garbled); }, "'garbled' is not a number", "garbled S21 table");
    check_throws([&] { read_s21_table(scratch + "/absent_s21.txt"); }, "cannot read", "missing S21 table");
}

void front_end_response()
{
    const ModelParams params = read_model_params(example_path());
    const FrontEnd front_end(params);
    for (int code : {0, 7, 15})
        for (std::size_t k : {std::size_t{0}, std::size_t{40}, params.fe_freq_hz.size() - 1}) {
            const std::complex<double> expected = params.fe_response[code][k];
            const std::complex<double> got = front_end.small_signal(code, 0, params.fe_freq_hz[k]);
            check_near(std::abs(got - expected) / std::abs(expected), 0.0, 1e-9,
                       "front end at a table point, code " + std::to_string(code));
        }
    const double f = params.fe_freq_hz[30];
    check_near(std::abs(front_end.small_signal(5, 6, f)) / std::abs(front_end.small_signal(5, 0, f)),
               std::pow(10.0, params.vga_gain_db[6] / 20.0), 1e-9, "VGA gain 6 over gain 0");

    // compression: unit small-signal gain, odd, limited where the stages limit
    const StaticCompression& compression = front_end.compression(0, 0);
    check_near(compression.apply(1.0).v_mv, 1.0, 0.01, "compression keeps 1 mV");
    check_near(compression.apply(1.0).gain, 1.0, 0.01, "compression slope at zero");
    check_near(compression.apply(-300.0).v_mv, -compression.apply(300.0).v_mv, 1e-3, "compression is odd");
    const StageCurve ctle1(params.stage_dc_in_v, params.ctle1_dc_out_v[0]);
    const StageCurve ctle2(params.stage_dc_in_v, params.ctle2_dc_out_v[0]);
    const StageCurve vga(params.stage_dc_in_v, params.vga_dc_out_v);
    check_near(compression.limit_high_mv(), 1e3 * vga.out_v(ctle2.out_v(ctle1.out_v(0.6))), 0.01, "compression limit");
    check(compression.apply(1e5).v_mv < 216.0 && compression.apply(1e5).v_mv > 200.0, "limit near the VGA's 215 mV");
    check_near(ctle1.out_v(params.stage_dc_in_v[7]), params.ctle1_dc_out_v[0][7], 1e-12, "stage curve through its points");
}

void slicer_signs()
{
    check(slicer_decision(10.0, 0.0, 0.0, 0.0, 0.0), "positive input decides one");
    check(!slicer_decision(-10.0, 0.0, 0.0, 0.0, 0.0), "negative input decides zero");
    check(slicer_decision(-10.0, 20.0, 0.0, 0.0, 0.0), "positive offset acts as a positive input");
    check(!slicer_decision(10.0, -20.0, 0.0, 0.0, 0.0), "negative offset acts as a negative input");
    check(!slicer_decision(50.0, 0.0, 0.0, 60.0, 0.0), "a threshold above the input decides zero");
    check(slicer_decision(50.0, 0.0, 0.0, 40.0, 0.0), "a threshold below the input decides one");
    check(slicer_decision(-5.0, 0.0, 8.0, 0.0, 0.0), "positive trim gives more ones");
    check(!slicer_decision(0.0, 0.0, 0.0, 0.0, -1.0), "noise adds to the input");

    // Muted lane, no noise: each slicer decides by its own offset, in its own bit position
    const ModelParams params = read_model_params(example_path());
    const FrontEnd front_end(params);
    const FarEnd far_end;
    const BoardChannel board(channel_path(4), trace_path());
    const LinkPulses pulses(far_end, board, front_end);
    LinkConditions conditions;
    conditions.rj_ps_rms = 0.0;
    conditions.noise_mv_rms = 0.0;
    conditions.supply_ripple = false;
    conditions.planted_offset_mv = {10.0, -10.0, -10.0, 10.0};
    AnalogLane lane(params, pulses, front_end, conditions);
    LaneCodes codes;
    codes.mute = true;
    WordBits word = lane.sample_word(codes);
    check(word.data == 0x55555555u, "muted: data slicer 0 (even bits) ones, data slicer 1 zeros");
    check(word.err == 0xaaaaaaaau, "muted: monitor (even) zeros, error slicer 1 (odd) ones");

    // a trim of -10 codes (-16 mV) on data slicer 0 overturns its +10 mV offset
    codes.trim[slicer_d0] = -10;
    word = lane.sample_word(codes);
    check((word.data & 0x55555555u) == 0u, "negative trim code turns data slicer 0 to zeros");

    // the threshold on channel A holds error slicer 1 at zero
    codes.thr_a = 5;
    word = lane.sample_word(codes);
    check((word.err & 0xaaaaaaaau) == 0u, "threshold A above the offset turns error slicer 1 to zeros");
}

void pi_codes_all()
{
    for (int code = 0; code < 128; ++code) {
        const PiLines lines = pi_lines_from_code(code);
        check(pi_code_from_lines(lines) == code, "PI code " + std::to_string(code) + " round trip");
        const bool i = lines.quad & 1u, q = lines.quad & 2u, ib = lines.quad & 4u, qb = lines.quad & 8u;
        check(i != ib && q != qb, "PI code " + std::to_string(code) + ": one of each enable pair");
    }
    // interface examples: code 33 is quadrant 1, step 1, weight 31 with ib and q
    check(pi_lines_from_code(33).weight == 0x7fffffffu && pi_lines_from_code(33).quad == (4u | 2u), "code 33 lines");
    check(pi_lines_from_code(70).weight == 0x3fu && pi_lines_from_code(70).quad == (4u | 8u), "code 70 lines");
    check(pi_lines_from_code(127).weight == 0x1u && pi_lines_from_code(127).quad == (1u | 8u), "code 127 lines");
    check_throws([] { pi_code_from_lines({0x5u, 1u | 2u}); }, "thermometer", "weight with a gap");
    check_throws([] { pi_code_from_lines({0x3u, 1u | 4u | 2u}); }, "exactly one", "both i and ib");
    check_throws([] { pi_code_from_lines({0x3u, 1u}); }, "exactly one", "neither q nor qb");
}

void error_rate_values()
{
    check_near(q_function(0.0), 0.5, 1e-15, "Q(0)");
    check_near(q_function(1.0), 0.158655253931457, 1e-12, "Q(1)");
    check_near(q_function(3.0), 1.349898031630095e-3, 1e-15, "Q(3)");
    check_near(q_function(7.034484) / 1e-12, 1.0, 1e-4, "Q(7.0345) is 1e-12");
    check_near(q_function(-2.0), 1.0 - q_function(2.0), 1e-15, "Q(-x) = 1 - Q(x)");

    // 3 mV of noise and 1 ps of jitter on a 4 mV/ps slope make 5 mV rms
    check_near(decision_error_probability(5.0, 4.0, 3.0, 1.0), q_function(1.0), 1e-15, "noise and jitter add in power");
    check_near(decision_error_probability(5.0, -4.0, 3.0, 1.0), q_function(1.0), 1e-15, "a falling slope counts the same");
    check_near(decision_error_probability(-5.0, 4.0, 3.0, 1.0), 1.0 - q_function(1.0), 1e-15, "a wrong decision");
    check_near(decision_error_probability(35.17242, 0.0, 5.0, 2.0) / 1e-12, 1.0, 1e-4, "7.03 sigma of noise alone");
    check(decision_error_probability(1.0, 0.0, 0.0, 0.0) == 0.0, "no random terms, right side");
    check(decision_error_probability(-1.0, 0.0, 0.0, 0.0) == 1.0, "no random terms, wrong side");

    ErrorRateEstimate estimate;
    estimate.add(1e-10);
    estimate.add(3e-10);
    check_near(estimate.mean(), 2e-10, 1e-24, "estimate is the mean probability");
    check_near(estimate.worst_probability, 3e-10, 1e-24, "worst probability");
}

void gaussian_source()
{
    GaussianSource source(7);
    const int draws = 2000000;
    double sum = 0.0, sum2 = 0.0;
    int beyond_3 = 0, beyond_4 = 0, above = 0;
    for (int n = 0; n < draws; ++n) {
        const double x = source.next();
        sum += x;
        sum2 += x * x;
        beyond_3 += std::abs(x) > 3.0;
        beyond_4 += std::abs(x) > 4.0;
        above += x > 1.0;
    }
    check_near(sum / draws, 0.0, 0.003, "normal mean");
    check_near(sum2 / draws, 1.0, 0.005, "normal variance");
    check_near(static_cast<double>(above) / draws, q_function(1.0), 0.001, "P(x > 1)");
    check_near(static_cast<double>(beyond_3) / draws, 2 * q_function(3.0), 0.0003, "P(|x| > 3)");
    check_near(static_cast<double>(beyond_4) / draws, 2 * q_function(4.0), 0.00004, "P(|x| > 4)");
    GaussianSource again(7);
    GaussianSource other(8);
    const double first = again.next();
    check(GaussianSource(7).next() == first, "same seed, same draws");
    check(other.next() != first, "another seed, other draws");
}

// NRZ of +-200 mV with 100 ps linear edges centred on the bit boundaries, in data time
EyeRecord synthetic_eye(const ModelParams& params, const std::vector<int>& bits)
{
    const double ui = 500.0, edge = 100.0;
    std::vector<double> v_mv;
    for (double t = 0.0; t < bits.size() * ui; t += 1.0) {
        const std::size_t k = static_cast<std::size_t>(t / ui);
        const double level = bits[k] ? 200.0 : -200.0;
        const double into = t - k * ui;
        double v = level;
        if (k > 0 && into < edge / 2 && bits[k - 1] != bits[k]) {
            const double previous = -level;
            v = previous + (level - previous) * (into + edge / 2) / edge;
        } else if (k + 1 < bits.size() && into > ui - edge / 2 && bits[k + 1] != bits[k]) {
            v = level + (-level - level) * (into - (ui - edge / 2)) / edge;
        }
        v_mv.push_back(v);
    }
    EyeStimulus stimulus;
    return EyeRecord(params, bits, v_mv, 0.0, 250.0, stimulus, false);
}

void eye_known_answer()
{
    ModelParams params = read_model_params(example_path());
    params.half_rate_spacing_ps = 500.0;
    std::vector<int> bits;
    Prbs prbs(Pattern::prbs7, 0x7f);
    for (int k = 0; k < 24 + 127 + 36; ++k)
        bits.push_back(prbs.next());
    const EyeRecord record = synthetic_eye(params, bits);

    // ck_d at phase 0 samples the bit centres
    const EyeMeasurement centre = record.measure(0.0);
    check(centre.sign_disagreements == 0, "centred samples agree with the bits");
    check_near(centre.eye_height_mv, 400.0, 1e-6, "eye height of the synthetic NRZ");
    check_near(centre.margin_left_ps, 250.0, 0.01, "left margin at the centre");
    check_near(centre.margin_right_ps, 250.0, 0.01, "right margin at the centre");

    // 30 ps late: 280 to the left crossing, 220 to the right, and still 400 mV
    const EyeMeasurement late = record.measure(30.0);
    check_near(late.margin_left_ps, 280.0, 0.01, "left margin 30 ps late");
    check_near(late.margin_right_ps, 220.0, 0.01, "right margin 30 ps late");
    check_near(late.sampling_margin_ps, 220.0, 0.01, "sampling margin is the smaller side");
    check_near(late.centre_offset_ps, -30.0, 0.01, "centre offset 30 ps late");
    const EyeMeasurement early = record.measure(-40.0);
    check_near(early.sampling_margin_ps, 210.0, 0.01, "sampling margin 40 ps early");
    check_near(early.centre_offset_ps, 40.0, 0.01, "centre offset 40 ps early");

    // 260 ps late crosses into the next bit's edge: the height drops by the ramp
    const EyeMeasurement edge = record.measure(280.0);
    check(edge.eye_height_mv < 400.0, "samples on the edges lose height");

    // the phase search finds the phase of a given centre offset
    const EyeMeasurement found = record.measure_at_centre_offset(-20.0);
    check_near(found.ck_d_phase_ps, 20.0, 0.3, "phase found for a -20 ps centre offset");
    check_throws([&] { EyeRecord(params, std::vector<int>(10, 1), std::vector<double>(100, 1.0), 0.0, 0.0, EyeStimulus{}, false); },
                 "fewer bits", "eye record shorter than the stimulus");
}

void codes_file_round_trip()
{
    LaneCodes codes;
    codes.ctle_code = 11;
    codes.vga_gain = 2;
    codes.thr_a = -20;
    codes.thr_b = 37;
    codes.trim = {-3, 5, -32, 31};
    codes.pi_code_d = 127;
    codes.pi_code_m = 3;
    const std::string path = scratch + "/codes_round_trip.txt";
    write_lane_codes(path, codes, "unit test");
    const LaneCodes back = read_lane_codes(path);
    check(back.ctle_code == 11 && back.vga_gain == 2 && !back.mute, "codes: ctle, vga, mute");
    check(back.thr_a == -20 && back.thr_b == 37, "codes: signed thresholds");
    check(back.trim == codes.trim, "codes: signed trims");
    check(back.pi_code_d == 127 && back.pi_code_m == 3, "codes: PI codes");
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    check(text.str().find("thr_a 108") != std::string::npos, "thr_a -20 written as the unsigned field 108");

    const LaneCodes lane = read_lane_codes(root + "/codes/lane_codes.txt");
    check(lane.ctle_code == 15 && lane.pi_code_d == 32, "the transistor lane's codes file reads");

    const std::vector<std::pair<std::vector<std::string>, std::string>> broken = {
        {{"ctle_code 16"}, "4-bit"},
        {{"ctle_code 3 4"}, "expected 'name value'"},
        {{"ctle_code -1"}, "unsigned"},
        {{"ctle_gain 1"}, "unknown code"},
        {{"ctle_code 3", "ctle_code 3"}, "given twice"},
        {{"ctle_code 3"}, "is missing"},
    };
    int index = 0;
    for (const auto& [lines, fragment] : broken) {
        const std::string bad = write_scratch("codes_broken_" + std::to_string(index++) + ".txt", lines);
        check_throws([&] { read_lane_codes(bad); }, fragment, "broken codes file: " + fragment);
    }
}

void prbs_sequences()
{
    // PRBS7 repeats after 127 bits with 64 ones
    Prbs prbs7(Pattern::prbs7, 0x7f);
    std::vector<int> bits;
    for (int k = 0; k < 254; ++k)
        bits.push_back(prbs7.next());
    int ones = 0;
    bool periodic = true;
    for (int k = 0; k < 127; ++k) {
        ones += bits[k];
        periodic = periodic && bits[k] == bits[k + 127];
    }
    check(periodic && ones == 64, "PRBS7 period 127 with 64 ones");
    bool shorter = false;
    for (int period = 1; period < 127; ++period) {
        bool same = true;
        for (int k = 0; k < 127 && same; ++k)
            same = bits[k] == bits[k + period];
        shorter = shorter || same;
    }
    check(!shorter, "PRBS7 has no shorter period");

    // PRBS31 obeys b[n] = b[n-28] ^ b[n-31]
    Prbs prbs31(Pattern::prbs31, 0x12345678);
    std::vector<int> long_bits;
    for (int k = 0; k < 400; ++k)
        long_bits.push_back(prbs31.next());
    bool recurrence = true;
    for (int n = 31; n < 400; ++n)
        recurrence = recurrence && long_bits[n] == (long_bits[n - 28] ^ long_bits[n - 31]);
    check(recurrence, "PRBS31 recurrence x^31 + x^28 + 1");
    check_throws([] { Prbs(Pattern::prbs7, 0x80); }, "non-zero", "PRBS7 seed outside its register");
    check_throws([] { pattern_from_name("prbs9"); }, "unknown pattern", "unknown pattern name");
}

}  // namespace

void bench_frame()
{
    const ModelParams params = read_model_params(example_path());
    LinkConditions conditions;
    conditions.ck_i_rise_ps = 27.0;
    conditions.first_bit_ps = 100.0;
    check_near(sampling_origin_ps(params, conditions), 27.0 + 372.0 - 100.0, 1e-9, "code-0 edge in data time");

    // prbsgen's smooth bit against a direct transform of 0.5 (tanh(a t) - tanh(a (t - UI)))
    FarEnd far_end;
    far_end.smooth_edges = true;
    const double a_per_s = M_PI / (far_end.edge_ps * 1e-12);
    const double ui_s = far_end.ui_ps * 1e-12;
    for (double f_hz : {0.0, 1e9, 3.1e9, 7.7e9}) {
        std::complex<double> sum = 0.0;
        const double step_s = 0.05e-12;
        for (double t = -400e-12; t < ui_s + 400e-12; t += step_s) {
            const double p = 0.5 * (std::tanh(a_per_s * t) - std::tanh(a_per_s * (t - ui_s)));
            sum += p * std::exp(std::complex<double>(0.0, -2.0 * M_PI * f_hz * t)) * step_s;
        }
        const std::complex<double> model = far_end.bit_spectrum(f_hz);
        check(std::abs(model - sum) < 1e-3 * ui_s, "smooth bit spectrum at " + std::to_string(f_hz) + " Hz");
    }
    check(std::abs(far_end.bit_spectrum(3.1e9)) < std::abs(FarEnd{}.bit_spectrum(3.1e9)) * 1.2, "smooth and linear edges alike");
}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_model CASE REPOSITORY SCRATCH_DIR\n";
        return 2;
    }
    root = argv[2];
    scratch = argv[3];
    const std::map<std::string, std::function<void()>> cases = {
        {"params_example_reads", params_example_reads},
        {"params_rejects", params_rejects},
        {"pulse_known_channel", pulse_known_channel},
        {"channel_table_matches_trace", channel_table_matches_trace},
        {"front_end_response", front_end_response},
        {"slicer_signs", slicer_signs},
        {"pi_codes_all", pi_codes_all},
        {"error_rate_values", error_rate_values},
        {"gaussian_source", gaussian_source},
        {"eye_known_answer", eye_known_answer},
        {"codes_file_round_trip", codes_file_round_trip},
        {"prbs_sequences", prbs_sequences},
        {"bench_frame", bench_frame},
    };
    const auto found = cases.find(argv[1]);
    if (found == cases.end()) {
        std::cerr << "test_model: no case " << argv[1] << "\n";
        return 2;
    }
    try {
        found->second();
    } catch (const std::exception& error) {
        std::cout << "FAIL: " << argv[1] << " raised: " << error.what() << "\n";
        return 1;
    }
    if (failures > 0) {
        std::cout << failures << " check(s) failed in " << argv[1] << "\n";
        return 1;
    }
    std::cout << argv[1] << " passed\n";
    return 0;
}
