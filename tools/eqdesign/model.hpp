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
    double bodyGm = 0;
    double outputConductance = 0;
    double tailConductance = 0;

    // What the source node takes away from gm: gm + gmb + gds
    double sourceGm() const { return gm + bodyGm + outputConductance; }
};

// Widths at which Magic's SKY130 generators draw res_high_po
constexpr std::array<double, 5> generatorWidthsUm = {0.35, 0.69, 1.41, 2.85, 5.73};
bool generatorWidth(double widthUm);

struct ArrayParams {
    double unitResOhm = 0;
    double unitResOhmPerUm = 0;
    double unitResWidthUm = 0;
    double unitResLengthUm = 0;
    double unitResSubstrateCap = 0;
    double unitResSubstrateCapPerUm = 0;
    double unitCap = 0;
    double unitCapWidthUm = 0;
    double unitCapLengthUm = 0;
    double mimCapPerUm2 = 0;
    double mimGrowUm = 0;
    double switchLengthUm = 0;
    double resSwitchWidthUm = 0;
    double resSwitchRonOhmUm = 0;
    double capSwitchWidthUm = 0;
    double capSwitchRonOhmUm = 0;
    double switchOffCapPerUm = 0;
    double switchDiffusionUm = 0;
    double wireCap = 0;

    double unitRes(double lengthUm) const;
    double unitLengthForRes(double ohm) const;
    double unitSubstrateCap(double lengthUm) const;
    double resSwitchOhm() const;
    double legConductance(int chain, double lengthUm) const;
    double baseLegConductance(double lengthUm) const;
    int baseLegsFor(double conductance, double legUnitUm, const struct UnitRange& range) const;
    int baseCapUnitsFor(double farad, const struct UnitRange& range) const;
    double mimCap(double sideUm) const;
    double mimSideForCap(double farad) const;
    double capSwitchWidth(double unitFarad) const;
    double capSwitchOhm(double unitFarad) const;
    double offBranchCap(double unitFarad) const;
};

// Drawable ranges of the array units and the grid their sizes snap to
struct UnitRange {
    double resMinUm = 0.5;
    double resMaxUm = 10.0;
    double capMinUm = 2.0;
    double capMaxUm = 30.0;
    double gridUm = 0.01;
    double minSwitchWidthUm = 0.42;
};

struct StageFile {
    std::array<StageParams, stageCount> stage;
    ArrayParams array;
};

struct SizeLimits {
    double maxLegs = 400;
    double maxSideCap = 6e-12;
    UnitRange range;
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
double zeroHz(const StageParams& stage, const Degeneration& degeneration);
double poleHz(const StageParams& stage, const Degeneration& degeneration);

// One stage's two arrays. Bit k switches resBit[k] legs and capBit[k]
// capacitor units, which a valid design holds at exactly 2^k. The always-on
// base legs are two units of their own length, and the fixed capacitor base
// is square units of their own side. Base counts and unit sizes are
// continuous while fitting and drawable after rounding.
struct ArrayDesign {
    double resUnitUm = 2;
    int halfLegUnits = 1;
    double baseLegs = 1;
    double baseUnitUm = 2;
    std::array<double, codeBits> resBit{1, 2, 4, 8};

    double capUnitUm = 2;
    double capBase = 0;
    double capBaseUm = 10;
    std::array<double, codeBits> capBit{1, 2, 4, 8};
    bool capOnWhenSet = false;

    bool capOn(int code, int bit) const;
    Degeneration at(int code, const StageParams& stage, const ArrayParams& array) const;
    double arrayCs(int code, const ArrayParams& array) const;
    double sideCap(const ArrayParams& array) const;
    double totalLegs() const;
};

// Empty when every bit of both arrays switches exactly 2^k drawable units
std::string binaryProblem(const ArrayDesign& design, const UnitRange& range);
bool validDesign(const ArrayDesign& design, const SizeLimits& limits, const ArrayParams& array);

}
