// Analog lane, bit by bit: far end, channel, front end, four slicers on their clocks, demux bits
#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "clocks.hpp"
#include "error_rate.hpp"
#include "front_end.hpp"
#include "model_params.hpp"
#include "prbs.hpp"
#include "pulse_response.hpp"
#include "random_source.hpp"

namespace tristeq {

// Codes as the analog blocks see them, signed where the block reads two's complement
struct LaneCodes {
    int ctle_code = 0;
    int vga_gain = 0;
    bool mute = false;
    int thr_a = 0;
    int thr_b = 0;
    std::array<int, slicer_count> trim{};   // d0, d1, e0 (monitor), e1
    int pi_code_d = 0;
    int pi_code_m = 0;
};

struct LinkConditions {
    Pattern pattern = Pattern::prbs31;
    std::uint32_t data_seed = 0x7f;
    std::uint32_t aggressor_seed = 0x2d5a;
    bool aggressor = true;
    double frequency_offset_ppm = 0.0;     // far end's bit rate above the receiver's clock
    SinusoidalJitter sj;
    bool supply_ripple = true;
    double rj_ps_rms = 2.0;
    double noise_mv_rms = 0.0;
    std::array<double, slicer_count> planted_offset_mv{};
    double clock_delay_ps = 0.0;           // extra skew of every sampling clock
    // The lane bench's frame, in its own time: ck_i's rising 50 % crossing at the pin (the source's
    // is at 25 ps) and the first far-end bit's 50 % point (prbsgen's start)
    double ck_i_rise_ps = 25.0;
    double first_bit_ps = 100.0;
    std::uint64_t random_seed = 1;
};

// Data time (from the first far-end bit's 50 % point) of ck_d's code-0 edge in cycle 0: the
// bench's ck_i edge plus the clock path's insertion delay
inline double sampling_origin_ps(const ModelParams& params, const LinkConditions& conditions)
{
    return conditions.ck_i_rise_ps + params.clock_delay_ps - conditions.first_bit_ps;
}

struct WordBits {
    std::uint32_t data = 0;   // bit 2m: data slicer 0 at cycle m, bit 2m+1: data slicer 1
    std::uint32_t err = 0;    // bit 2m: monitor, bit 2m+1: error slicer 1
};

// Far-end symbols +-1, silent (0) before bit 0, generated as far as they are asked for, with
// the state of the pulse tails' exponentials at each recent bit
class SymbolStream {
public:
    SymbolStream(Pattern pattern, std::uint32_t seed, int history, double ui_ps);

    // p[-j] is the symbol of bit - j for 0 <= j < history
    const float* up_to(long bit);
    float at(long bit) { return *up_to(bit); }

    // Z_i(n) of PulseResponse's tail
    const double* tail_state(long bit);

private:
    static constexpr int ring_size = 1024;
    using TailState = std::array<double, PulseResponse::tail_terms>;

    Prbs prbs_;
    int history_;
    long first_bit_;
    std::vector<float> symbols_;
    TailState poles_{};
    TailState silent_{};
    std::vector<TailState> ring_;
    long last_bit_ = -1;
};

// One StrongARM slicer: decision = sign(v_in + offset + trim - threshold + noise)
inline bool slicer_decision(double v_in_mv, double offset_mv, double trim_mv, double threshold_mv, double noise_mv)
{
    return v_in_mv + offset_mv + trim_mv - threshold_mv + noise_mv > 0.0;
}

class AnalogLane {
public:
    AnalogLane(const ModelParams& params, const LinkPulses& pulses, const FrontEnd& front_end,
               const LinkConditions& conditions);

    // the next word of the receiver's clock, sampled with the codes that hold during it
    WordBits sample_word(const LaneCodes& codes);

    void set_sj_amplitude_uipp(double amplitude) { conditions_.sj.amplitude_uipp = amplitude; }
    void set_measuring(bool measuring) { measuring_ = measuring; }
    void reset_error_rate()
    {
        estimate_ = ErrorRateEstimate{};
        decision_errors_ = 0;
        earliest_sample_ps_ = 1e9;
        latest_sample_ps_ = -1e9;
    }
    // data decisions that differ from the far-end bit, over the error-rate run
    std::uint64_t decision_errors() const { return decision_errors_; }

    // Data samples' times after the crossing that starts their bit, over the error-rate run: a
    // centred CDR keeps them near half a UI, one at an eye's edge near 0 or a UI.
    double earliest_sample_ps() const { return earliest_sample_ps_; }
    double latest_sample_ps() const { return latest_sample_ps_; }
    const ErrorRateEstimate& error_rate() const { return estimate_; }
    const LinkConditions& conditions() const { return conditions_; }
    long words() const { return word_; }
    std::uint64_t bits() const { return static_cast<std::uint64_t>(word_) * 32; }

    struct SlicerInput {
        double v_mv;
        double slope_mv_per_ps;
        bool bit;           // the far-end bit whose eye holds the sample
        double into_bit_ps; // time from the crossing that starts that bit
    };

    // deterministic slicer input at a receiver time, with the far-end jitter but no random term
    SlicerInput slicer_input(double t_ps, const LaneCodes& codes);

    // A bench may watch every cycle's sampling instants and deterministic inputs
    struct CycleSamples {
        double t_even_ps;
        double t_odd_ps;
        double t_monitor_ps;
        SlicerInput even;
        SlicerInput odd;
        SlicerInput monitor;
    };
    class Observer {
    public:
        virtual ~Observer() = default;
        virtual void cycle(const CycleSamples& samples) = 0;
    };
    void set_observer(Observer* observer) { observer_ = observer; }

private:
    struct Path {
        const PulseResponse* victim;
        const PulseResponse* aggressor;
        const StaticCompression* compression;
        bool mute;
    };

    Path path(const LaneCodes& codes) const;
    SlicerInput slicer_input(double t_ps, const Path& path);

    double data_time_ps(double t_ps) const;

    const ModelParams& params_;
    const LinkPulses& pulses_;
    const FrontEnd& front_end_;
    LinkConditions conditions_;
    double ui_far_ps_;
    double origin_ps_;
    SupplyRipple ripple_;
    SymbolStream victim_symbols_;
    SymbolStream aggressor_symbols_;
    GaussianSource gaussian_;
    double sj_ps_ = 0.0;            // far-end jitter at the cycle's ck_d edge, and its slope
    double sj_slope_ = 0.0;
    double sj_cycle_ps_ = 0.0;      // time of that edge
    ErrorRateEstimate estimate_;
    std::uint64_t decision_errors_ = 0;
    double earliest_sample_ps_ = 1e9;
    double latest_sample_ps_ = -1e9;
    bool measuring_ = false;
    Observer* observer_ = nullptr;
    double pi_turns_ps_ = 0.0;
    int last_pi_code_d_ = -1;
    long word_ = 0;
};

}  // namespace tristeq
