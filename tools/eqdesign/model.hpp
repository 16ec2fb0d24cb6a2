// CTLE stage and degeneration array model used by eqdesign
#pragma once

#include <array>
#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace eqdesign {

using cplx = std::complex<double>;

constexpr int stageCount = 2;
constexpr int codeBits = 4;
constexpr int codeCount = 1 << codeBits;

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct StageParams {
    double gm = 0;
    double loadOhm = 0;
    double loadCap = 0;
    double sourceCap = 0;
};

struct ArrayParams {
    double unitResOhm = 0;
    double unitResWidthUm = 0;
    double unitResLengthUm = 0;
    double unitResSubstrateCap = 0;
    double unitCap = 0;
    double unitCapWidthUm = 0;
    double unitCapLengthUm = 0;
    double switchLengthUm = 0;
    double resSwitchWidthUm = 0;
    double resSwitchRonOhmUm = 0;
    double capSwitchWidthUm = 0;
    double capSwitchRonOhmUm = 0;
    double switchOffCapPerUm = 0;
    double switchDiffusionUm = 0;
    double wireCap = 0;

    double legConductance(int chain) const;
    double baseLegConductance(int chain) const;
    double offBranchCapPerUnit() const;
    double capSwitchOhmPerUnit() const;
};

struct StageFile {
    std::array<StageParams, stageCount> stage;
    ArrayParams array;
};

struct SizeLimits {
    double maxLegs = 400;
    double maxSideCapUnits = 100;
};

StageFile readStageFile(const std::string& path);
std::string stageFileKeys();

// One stage's source degeneration at one code. Capacitances are per side
// (sa or sb to vss) except where named differential.
struct Degeneration {
    double conductance = 0;
    std::vector<std::pair<double, double>> switchedCaps;
    double fixedSideCap = 0;
    double nodeCap = 0;

    cplx admittance(double omega) const;
    double effectiveCap() const;
    double switchedOnCap() const;
};

cplx stageResponse(const StageParams& stage, const Degeneration& degeneration, double frequency);
double zeroHz(const Degeneration& degeneration);
double poleHz(const StageParams& stage, const Degeneration& degeneration);

// Unit counts of one stage's two arrays. Continuous while fitting, integral
// after rounding.
struct ArrayDesign {
    double resBase = 0;
    std::array<double, codeBits> resBit{};
    double capBase = 0;
    std::array<double, codeBits> capBit{};
    bool capOnWhenSet = false;
    int halfLegUnits = 1;

    bool capOn(int code, int bit) const;
    Degeneration at(int code, const StageParams& stage, const ArrayParams& array) const;
    double arrayCs(int code, const ArrayParams& array) const;
    double totalLegs() const;
};

bool superIncreasing(const std::array<double, codeBits>& weights);
bool validDesign(const ArrayDesign& design, const SizeLimits& limits);
double totalSideCapUnits(const ArrayDesign& design);

}
