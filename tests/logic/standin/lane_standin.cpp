// Training cases of the lane logic on a behavioural stand-in of the analog lane.
//
// The stand-in is not the project's link model: it is a few lines of pulse arithmetic that give
// the logic a lane with a known best CTLE code, planted slicer offsets, noise and a frequency
// offset, so that the sequencer, CDR, checker and eye scan can be run end to end. The pulse is
// a Gaussian of kPulseWidthUi, with an extra pre-cursor of kPreCursor and a post-cursor that
// grows with the distance from the best code, so the widest eye is at the best code.

#include "Vrx_logic.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <algorithm>
#include <random>
#include <string>
#include <vector>

namespace {

constexpr double kUiPs = 500.0;
constexpr double kCodePs = 1000.0 / 128.0;
constexpr double kPulseWidthUi = 0.45;
constexpr double kPreCursor = 0.04;
constexpr double kPostPerCode = 0.05;
constexpr double kThresholdStepMv = 12.0;
constexpr double kTrimStepMv = 1.6;

// register word addresses (doc/logic.rst)
enum Reg : uint8_t {
    kControl = 0x01, kStatus = 0x02, kOvrCodes = 0x03, kCodes = 0x08, kTrims = 0x09,
    kPiCodes = 0x0a, kCheckErrors = 0x10, kCheckBitsLo = 0x11, kCheckStatus = 0x13,
    kScanOffset = 0x18, kScanThr = 0x19, kScanWords = 0x1a, kScanPoint = 0x1b,
    kScanCount = 0x1c, kSearchScore = 0x20, kSearchEye = 0x24,
};

int signed_field(uint32_t value, int bits)
{
    int v = static_cast<int>(value & ((1u << bits) - 1));
    return v >= (1 << (bits - 1)) ? v - (1 << bits) : v;
}

struct LaneSetup {
    std::string name;
    double ppm = 0.0;
    int best_ctle = 10;
    double offset_mv[4] = {20.0, -15.0, 35.0, -40.0};  // d0, d1, e0 (monitor), e1
    double amplitude_mv = 150.0;
    double noise_mv = 2.0;
    bool prbs31 = true;
    uint32_t seed = 1;
};

class FarEnd {
public:
    FarEnd(bool prbs31, uint32_t seed) : prbs31_(prbs31), state_(seed | 1u) {}

    int symbol(int64_t n)
    {
        while (static_cast<int64_t>(symbols_.size()) <= n) {
            int order = prbs31_ ? 31 : 7;
            int tap = prbs31_ ? 28 : 6;
            uint32_t bit = ((state_ >> (order - 1)) ^ (state_ >> (tap - 1))) & 1u;
            state_ = ((state_ << 1) | bit) & ((1u << order) - 1u);
            symbols_.push_back(bit ? 1 : -1);
        }
        return n < 0 ? -1 : symbols_[static_cast<size_t>(n)];
    }

private:
    bool prbs31_;
    uint32_t state_;
    std::vector<int8_t> symbols_;
};

class StandInLane {
public:
    explicit StandInLane(const LaneSetup& setup)
        : setup_(setup), far_end_(setup.prbs31, 0x2545f491u ^ setup.seed), noise_(setup.seed),
          tx_ui_ps_(kUiPs / (1.0 + setup.ppm * 1e-6))
    {
    }

    // slicer input at time t for the CTLE code, before offsets
    double input_mv(double t_ps, int ctle) const
    {
        double post = kPostPerCode * (setup_.best_ctle - ctle);
        double position = (t_ps - kStartPs) / tx_ui_ps_;
        int64_t nearest = static_cast<int64_t>(std::floor(position));

        // Each bump serves a symbol's main, post- and pre-cursor terms, so it is evaluated once.
        double bumps[10];
        for (int k = 0; k < 10; ++k)
            bumps[k] = bump(position - static_cast<double>(nearest - 4 + k));
        double sum = 0.0;
        for (int k = 1; k <= 8; ++k) {
            double pulse = bumps[k] + post * bumps[k + 1] + kPreCursor * bumps[k - 1];
            sum += pulse * const_cast<FarEnd&>(far_end_).symbol(nearest - 4 + k);
        }
        return setup_.amplitude_mv * sum;
    }

    bool slice(int slicer, double t_ps, int ctle, bool mute, int trim, int threshold)
    {
        double v = mute ? 0.0 : input_mv(t_ps, ctle);
        v += setup_.offset_mv[slicer] + trim * kTrimStepMv - threshold * kThresholdStepMv;
        v += setup_.noise_mv * gauss_(noise_);
        return v > 0.0;
    }

    double residual_mv(int slicer, int trim) const
    {
        return setup_.offset_mv[slicer] + trim * kTrimStepMv;
    }

    static constexpr double kStartPs = 137.0;

private:
    static double bump(double x)
    {
        return std::exp(-x * x / (2.0 * kPulseWidthUi * kPulseWidthUi));
    }

    LaneSetup setup_;
    FarEnd far_end_;
    std::mt19937 noise_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    double tx_ui_ps_;
};

// PI code from the registered weights and enables, checking the interface's encoding
int pi_code(uint32_t weight, uint32_t quad, bool& bad)
{
    int w = __builtin_popcount(weight);
    if (weight != (w == 32 ? 0xffffffffu : ((1u << w) - 1u)))
        bad = true;
    switch (quad) {
    case 0x3: return w % 128;
    case 0x6: return 64 - w;
    case 0xc: return 64 + w;
    case 0x9: return (128 - w) % 128;
    default: bad = true; return 0;
    }
}

class Bench {
public:
    explicit Bench(const LaneSetup& setup) : lane_(setup), top_(new Vrx_logic) {}
    ~Bench() { top_->final(); delete top_; }

    void reset()
    {
        top_->rst_ni = 0;
        top_->clk250_i = 0;
        top_->clk62_i = 0;
        top_->data8_i = 0;
        top_->err8_i = 0;
        top_->reg_we_i = 0;
        top_->reg_re_i = 0;
        top_->eval();
        for (int i = 0; i < 4; ++i)
            word();
        top_->rst_ni = 1;
        top_->eval();
        for (int i = 0; i < 4; ++i)
            word();
        code_d_ = pi_code(top_->weight_d_o, top_->quad_d_o, bad_pi_);
        phase_d_ps_ = code_d_ * kCodePs;
    }

    // one 16 ns word: four clk250 cycles, clk62 rising with the first
    void word()
    {
        for (int j = 0; j < 4; ++j) {
            sample_byte();
            top_->data8_i = pending_data_;
            top_->err8_i = pending_err_;
            top_->clk250_i = 1;
            if (j == 0)
                top_->clk62_i = 1;
            top_->eval();
            top_->reg_we_i = 0;
            top_->reg_re_i = 0;
            top_->clk250_i = 0;
            if (j == 2)
                top_->clk62_i = 0;
            top_->eval();
            pending_data_ = next_data_;
            pending_err_ = next_err_;
        }
        ++words_;
        follow_pi();
    }

    void run(int64_t count)
    {
        for (int64_t i = 0; i < count; ++i)
            word();
    }

    void write(uint8_t address, uint32_t value)
    {
        top_->reg_addr_i = address;
        top_->reg_wdata_i = value;
        top_->reg_we_i = 1;
        word();
    }

    uint32_t read(uint8_t address)
    {
        top_->reg_addr_i = address;
        top_->reg_re_i = 1;
        word();
        return top_->reg_rdata_o;
    }

    // training from the start bit to mission mode; returns the words it took
    int64_t train(int64_t limit)
    {
        write(kControl, control_ | 0x1);
        int64_t start = words_;
        while (words_ - start < limit) {
            run(256);
            uint32_t status = read(kStatus);
            if ((status & 0xf) == 10 && (status & 0x20))
                return words_ - start;
        }
        return -1;
    }

    void set_control(uint32_t value) { control_ = value; write(kControl, value); }

    Vrx_logic* top() { return top_; }
    StandInLane& lane() { return lane_; }
    int code_d() const { return code_d_; }
    int code_m() const { return code_m_; }
    bool bad_pi() const { return bad_pi_; }
    int max_step() const { return max_step_; }
    int64_t words() const { return words_; }

private:
    void sample_byte()
    {
        int ctle = top_->ctle_code_o;
        bool mute = top_->mute_o;
        int thr_a = signed_field(top_->thr_a_o, 7);
        int thr_b = signed_field(top_->thr_b_o, 7);
        int trim[4] = {signed_field(top_->trim_d0_o, 6), signed_field(top_->trim_d1_o, 6),
                       signed_field(top_->trim_e0_o, 6), signed_field(top_->trim_e1_o, 6)};
        int offset = ((code_m_ - code_d_ + 64 + 128) % 128) - 64;
        uint8_t data = 0, err = 0;
        for (int i = 0; i < 4; ++i) {
            double t_even = static_cast<double>(cycle_) * 1000.0 + phase_d_ps_;
            double t_odd = t_even + kUiPs;
            double t_monitor = t_even + offset * kCodePs;
            data |= lane_.slice(0, t_even, ctle, mute, trim[0], 0) << (2 * i);
            data |= lane_.slice(1, t_odd, ctle, mute, trim[1], 0) << (2 * i + 1);
            err |= lane_.slice(2, t_monitor, ctle, mute, trim[2], thr_b) << (2 * i);
            err |= lane_.slice(3, t_odd, ctle, mute, trim[3], thr_a) << (2 * i + 1);
            ++cycle_;
        }
        next_data_ = data;
        next_err_ = err;
    }

    // the sampling phase is unwrapped, so a code step across 127/0 moves it by one code
    void follow_pi()
    {
        int code = pi_code(top_->weight_d_o, top_->quad_d_o, bad_pi_);
        int step = ((code - code_d_ + 64 + 128) % 128) - 64;
        if (std::abs(step) > max_step_)
            max_step_ = std::abs(step);
        phase_d_ps_ += step * kCodePs;
        code_d_ = code;
        int monitor = pi_code(top_->weight_m_o, top_->quad_m_o, bad_pi_);
        int monitor_step = ((monitor - code_m_ + 64 + 128) % 128) - 64;
        if (std::abs(monitor_step) > max_step_)
            max_step_ = std::abs(monitor_step);
        code_m_ = monitor;
    }

    StandInLane lane_;
    Vrx_logic* top_;
    uint32_t control_ = 0x10;
    int64_t words_ = 0;
    int64_t cycle_ = 0;
    uint8_t next_data_ = 0, next_err_ = 0, pending_data_ = 0, pending_err_ = 0;
    int code_d_ = 0, code_m_ = 0;
    double phase_d_ps_ = 0.0;
    bool bad_pi_ = false;
    int max_step_ = 0;
};

int failures = 0;

void expect(bool condition, const std::string& what)
{
    if (!condition) {
        ++failures;
        std::printf("FAIL: %s\n", what.c_str());
    }
}

struct TrainResult {
    int64_t words = -1;
    uint32_t status = 0;
    int ctle = -1;
    int scores[16] = {};
    int eyes[16] = {};
};

TrainResult train_and_report(Bench& bench, const LaneSetup& setup, int64_t limit)
{
    TrainResult result;
    result.words = bench.train(limit);
    result.status = bench.read(kStatus);
    uint32_t codes = bench.read(kCodes);
    uint32_t trims = bench.read(kTrims);
    result.ctle = codes & 0xf;
    for (int r = 0; r < 4; ++r) {
        uint32_t score = bench.read(kSearchScore + r);
        uint32_t eye = bench.read(kSearchEye + r);
        for (int b = 0; b < 4; ++b) {
            result.scores[4 * r + b] = (score >> (8 * b)) & 0x3f;
            result.eyes[4 * r + b] = (eye >> (8 * b)) & 0x3f;
        }
    }
    std::printf("%s: trained in %lld words, status %08x, ctle %d (best %d), thr_a %d, thr_b %d\n",
                setup.name.c_str(), static_cast<long long>(result.words), result.status,
                result.ctle, setup.best_ctle, signed_field(codes >> 8, 7),
                signed_field(codes >> 16, 7));
    std::printf("%s: scores", setup.name.c_str());
    for (int c = 0; c < 16; ++c)
        std::printf(" %d", result.scores[c]);
    std::printf("\n%s: inner eyes", setup.name.c_str());
    for (int c = 0; c < 16; ++c)
        std::printf(" %d", result.eyes[c]);
    std::printf("\n%s: residual offsets after trim (mV)", setup.name.c_str());
    for (int s = 0; s < 4; ++s)
        std::printf(" %.2f", bench.lane().residual_mv(s, signed_field(trims >> (8 * s), 6)));
    std::printf("\n");
    return result;
}

// a trained lane: code near the best, trims within about a step, lock, clean PRBS
void case_train(LaneSetup setup)
{
    Bench bench(setup);
    bench.reset();
    bench.set_control(setup.prbs31 ? 0x30 : 0x10);
    TrainResult result = train_and_report(bench, setup, 400000);
    expect(result.words > 0, setup.name + ": training did not finish");
    expect((result.status & 0x80) == 0, setup.name + ": a failure cause is set");
    expect(result.status & 0x40, setup.name + ": not locked at the end of training");
    expect(std::abs(result.ctle - setup.best_ctle) <= 1,
           setup.name + ": chosen code " + std::to_string(result.ctle) + ", best " +
           std::to_string(setup.best_ctle));
    uint32_t trims = bench.read(kTrims);
    for (int s = 0; s < 4; ++s) {
        double residual = bench.lane().residual_mv(s, signed_field(trims >> (8 * s), 6));
        expect(std::fabs(residual) <= 1.5 * kTrimStepMv,
               setup.name + ": slicer " + std::to_string(s) + " residual " +
               std::to_string(residual) + " mV");
    }

    // PRBS, and the PI code's wander about its ramp after lock
    bench.write(kControl, (setup.prbs31 ? 0x30 : 0x10) | 0x8);
    std::vector<double> path;
    int unwrapped = 0, last = bench.code_d();
    for (int i = 0; i < 20000; ++i) {
        bench.word();
        unwrapped += ((bench.code_d() - last + 64 + 128) % 128) - 64;
        last = bench.code_d();
        path.push_back(unwrapped);
    }
    double n = static_cast<double>(path.size()), sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t i = 0; i < path.size(); ++i) {
        sx += i;
        sy += path[i];
        sxx += static_cast<double>(i) * i;
        sxy += i * path[i];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    double intercept = (sy - slope * sx) / n;
    double low = 1e9, high = -1e9;
    for (size_t i = 0; i < path.size(); ++i) {
        double wander = path[i] - (intercept + slope * i);
        low = std::min(low, wander);
        high = std::max(high, wander);
    }
    double ppm = slope / (16000.0 / kCodePs) * 1e6;
    uint32_t errors = bench.read(kCheckErrors);
    uint32_t bits = bench.read(kCheckBitsLo);
    uint32_t check = bench.read(kCheckStatus);
    std::printf("%s: %u errors in %u bits, checker status %08x, PI code ramp %.1f ppm, "
                "%.1f codes peak to peak about it over 20000 words\n", setup.name.c_str(), errors,
                bits, check, ppm, high - low);
    expect((check & 1) && errors == 0 && bits > 600000, setup.name + ": PRBS errors after training");
    expect(!bench.bad_pi() && bench.max_step() <= 1, setup.name + ": PI moved by more than a code");
}

// out of the loop's range: training must end with the lock time-out
void case_out_of_range()
{
    LaneSetup setup;
    setup.name = "600ppm";
    setup.ppm = 600.0;
    setup.seed = 3;
    Bench bench(setup);
    bench.reset();
    bench.set_control(0x30);
    TrainResult result = train_and_report(bench, setup, 400000);
    expect(result.words > 0, "600ppm: training did not finish");
    expect((result.status & 0x1000) && (result.status & 0x80),
           "600ppm: no LOCK_TIMEOUT in the status");
}

// a slicer offset beyond the trim range: TRIM_FAIL with the monitor's index
void case_trim_fail()
{
    LaneSetup setup;
    setup.name = "trim_fail";
    setup.offset_mv[2] = 80.0;
    setup.seed = 4;
    Bench bench(setup);
    bench.reset();
    bench.set_control(0x30);
    TrainResult result = train_and_report(bench, setup, 400000);
    expect(result.words > 0, "trim_fail: training did not finish");
    expect((result.status & 0x100) && ((result.status >> 9) & 3) == 2,
           "trim_fail: no TRIM_FAIL for slicer 2 in the status");
}

// eye scan after training, with PRBS31 checked throughout
void case_scan()
{
    LaneSetup setup;
    setup.name = "scan";
    setup.ppm = 200.0;
    setup.best_ctle = 7;
    setup.seed = 5;
    Bench bench(setup);
    bench.reset();
    bench.set_control(0x30);
    TrainResult result = train_and_report(bench, setup, 400000);
    expect(result.words > 0 && (result.status & 0x40), "scan: training did not lock");
    uint32_t codes_before = bench.read(kCodes);
    int offset_before = ((bench.code_m() - bench.code_d() + 64 + 128) % 128) - 64;
    bench.write(kControl, 0x30 | 0x8);
    bench.run(64);

    // offsets -32..32 by 2, thresholds 0..12 by 4, 64 words a point
    bench.write(kScanOffset, (2u << 16) | (32u << 8) | (0x80u - 32u));
    bench.write(kScanThr, (4u << 16) | (12u << 8) | 0u);
    bench.write(kScanWords, 64);
    bench.write(kControl, 0x30 | 0x2);
    std::vector<std::vector<uint32_t>> map(4);
    std::vector<std::vector<int>> offsets(4);
    int points = 0;
    for (int guard = 0; guard < 200000; ++guard) {
        uint32_t point = bench.read(kScanPoint);
        if (point & 0x40000)
            break;
        if (!(point & 0x10000)) {
            bench.run(8);
            continue;
        }
        uint32_t count = bench.read(kScanCount);
        int offset = signed_field(point, 7);
        int thr = signed_field(point >> 8, 7);
        expect(count & 0x80000000u, "scan: count read without its ready flag");
        if (thr >= 0 && thr <= 12 && thr % 4 == 0) {
            map[thr / 4].push_back(count & 0xffffff);
            offsets[thr / 4].push_back(offset);
        }
        ++points;
    }

    // the centre of the open region in the highest row that has one
    double centre = 99.0;
    for (int row = 0; row < 4; ++row) {
        std::printf("scan: threshold %2d:", 4 * row);
        int sum = 0, open = 0;
        for (size_t i = 0; i < map[row].size(); ++i) {
            std::printf(" %u", map[row][i]);
            if (map[row][i] == 0) {
                sum += offsets[row][i];
                ++open;
            }
        }
        std::printf("\n");
        if (open >= 3)
            centre = static_cast<double>(sum) / open;
    }
    std::printf("scan: %d points, highest open row centred at %.1f codes from the data phase\n",
                points, centre);
    expect(points == 33 * 4, "scan: " + std::to_string(points) + " points, expected 132");
    expect(std::fabs(centre) <= 2.0, "scan: open region not centred on the data phase");
    // the monitor slews back to its trained place at one code a word
    bench.run(96);
    uint32_t codes_after = bench.read(kCodes);
    uint32_t errors = bench.read(kCheckErrors);
    int offset_after = ((bench.code_m() - bench.code_d() + 64 + 128) % 128) - 64;
    std::printf("scan: %u PRBS errors during the scan, thr_b %d after (trained %d), offset %d "
                "(trained %d)\n",
                errors, signed_field(codes_after >> 16, 7), signed_field(codes_before >> 16, 7),
                offset_after, offset_before);
    expect(errors == 0, "scan: PRBS errors during the scan");
    expect(((codes_after >> 16) & 0x7f) == ((codes_before >> 16) & 0x7f) && offset_after == offset_before,
           "scan: threshold B or the monitor offset did not return");
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    std::string only = argc > 1 ? argv[1] : "";

    LaneSetup plus;
    plus.name = "plus200ppm";
    plus.ppm = 200.0;
    plus.best_ctle = 10;
    plus.seed = 1;
    LaneSetup minus;
    minus.name = "minus200ppm";
    minus.ppm = -200.0;
    minus.best_ctle = 4;
    minus.prbs31 = false;
    minus.seed = 2;

    if (only.empty() || only == plus.name) case_train(plus);
    if (only.empty() || only == minus.name) case_train(minus);
    if (only.empty() || only == "600ppm") case_out_of_range();
    if (only.empty() || only == "trim_fail") case_trim_fail();
    if (only.empty() || only == "scan") case_scan();

    std::printf("standin failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
