// Eye height and sampling margin at fixed codes, measured as the lane bench measures transistors
#pragma once

#include <ostream>
#include <vector>

#include "lane.hpp"

namespace tristeq {

// The lane bench's stimulus: PRBS7 from seed 0x7f after a preamble, the aggressor PRBS15, the
// far end silent before the first bit
struct EyeStimulus {
    int preamble = 24;
    int compared = 127;
    int tail = 36;
    std::vector<int> sent_bits;   // the bench's own bits (prbsgen's sent_bits.txt) in place of the PRBS7
};

struct EyeMeasurement {
    int bits = 0;
    int sign_disagreements = 0;
    double eye_height_mv = 0.0;
    double lowest_one_mv = 0.0;
    double highest_zero_mv = 0.0;
    double margin_left_ps = 0.0;
    double margin_right_ps = 0.0;
    double sampling_margin_ps = 0.0;
    double centre_offset_ps = 0.0;
    double ck_d_phase_ps = 0.0;       // ck_d edge against PI code 0 with no clock delay

    std::vector<double> sample_times_ps;
    std::vector<double> sample_values_mv;
    std::vector<int> labels;
};

// Slicer-input waveform of the lane bench's bits on a 1 ps grid, random terms off
class EyeRecord {
public:
    EyeRecord(const ModelParams& params, const LinkPulses& pulses, const FrontEnd& front_end, const LaneCodes& codes,
              const LinkConditions& conditions, const EyeStimulus& stimulus);

    // A given waveform: v_mv every 1 ps from t_first_ps in data time, where bit k starts at
    // k UI; a ck_d edge at phase 0 of cycle n samples data time n ck_d periods + reference_ps.
    EyeRecord(const ModelParams& params, std::vector<int> bits, std::vector<double> v_mv, double t_first_ps,
              double reference_ps, const EyeStimulus& stimulus, bool supply_ripple);

    // ck_d at phase_ps after each cycle's code-0 edge, ck_d_b half_rate_spacing_ps later; with the
    // first constructor, cycle n's code-0 edge is sampling_origin_ps + n ck_d periods in data time
    EyeMeasurement measure(double ck_d_phase_ps) const;

    // at the ck_d phase whose centre offset, (right - left) / 2 as the lane bench prints it, is the one given
    EyeMeasurement measure_at_centre_offset(double centre_offset_ps) const;

    double v_mv(double t_ps) const;

    // traces one UI either side of each sample, in the lane bench's eye file format
    void write_traces(std::ostream& out, const EyeMeasurement& eye) const;

private:
    void find_crossings();

    const ModelParams& params_;
    EyeStimulus stimulus_;
    std::vector<int> bits_;
    double t_first_ps_ = 0.0;
    double reference_peak_ps_ = 0.0;
    bool supply_ripple_ = true;
    std::vector<double> v_mv_;
    std::vector<double> crossings_ps_;
};

}  // namespace tristeq
