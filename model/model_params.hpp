// Block parameters of one corner, as written by the block benches
#pragma once

#include <array>
#include <complex>
#include <optional>
#include <string>
#include <vector>

namespace tristeq {

constexpr int ctle_code_count = 16;
constexpr int vga_gain_count = 7;
constexpr int pi_code_count = 128;
constexpr int thr_code_count = 128;
constexpr int trim_code_count = 64;
constexpr int slicer_count = 4;

// slicer order in slicer_offset_mv: data 0, data 1, monitor (error 0), error 1
enum SlicerIndex { slicer_d0 = 0, slicer_d1 = 1, slicer_e0 = 2, slicer_e1 = 3 };

struct ModelParams {
    std::string corner;
    double vdd_v = 0.0;
    double temp_c = 0.0;

    // front end, pad to slicer input, small signal at vga gain 0
    std::vector<double> fe_freq_hz;
    std::array<std::vector<std::complex<double>>, ctle_code_count> fe_response;
    std::array<double, vga_gain_count> vga_gain_db{};

    // large-signal DC transfer of each stage
    std::vector<double> stage_dc_in_v;
    std::array<std::vector<double>, ctle_code_count> ctle1_dc_out_v;
    std::array<std::vector<double>, ctle_code_count> ctle2_dc_out_v;
    std::vector<double> vga_dc_out_v;

    // slicers and threshold DAC
    std::array<double, slicer_count> slicer_offset_mv{};
    double slicer_trim_step_mv = 0.0;
    std::optional<std::array<double, trim_code_count>> slicer_trim_table_mv;
    double slicer_noise_mv_rms = 0.0;
    std::array<double, thr_code_count> thr_dac_mv{};

    // clock path
    std::array<double, pi_code_count> pi_phase_ps{};
    double clock_delay_ps = 0.0;   // ck_d rise at code 0 after the bench's ck_i rise, at the pins
    double half_rate_spacing_ps = 0.0;

    // supply
    double supply_push_ps_per_mv = 0.0;
    double supply_offset_mv_per_mv = 0.0;
    double supply_ripple_mvpp = 0.0;

    // input-referred offset of a trim code -32..31
    double trim_offset_mv(int trim_code) const;
    // threshold of a DAC code -64..63 at the slicer input
    double thr_mv(int thr_code) const;
};

// Throws std::runtime_error naming the file and line on any unknown, missing, repeated or
// garbled key, on a wrong count of values and on values out of their range.
ModelParams read_model_params(const std::string& path);

}  // namespace tristeq
