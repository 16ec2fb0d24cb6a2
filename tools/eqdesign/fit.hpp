// Iterated linear programming of the equaliser's element values
#pragma once

#include "model.hpp"
#include "response.hpp"

#include <string>
#include <vector>

namespace eqdesign {

struct LinearRow {
    std::vector<std::pair<int, double>> terms;
    double bound = 0;
};

// Maps the variable vector to each code's degeneration. Rows read
// sum(coefficient * variable) <= bound.
class Parametrization {
public:
    virtual ~Parametrization() = default;
    virtual int size() const = 0;
    virtual int codes() const = 0;
    virtual Degeneration degeneration(const std::vector<double>& v, int code, int stage) const = 0;
    virtual double lower(int i) const = 0;
    virtual double upper(int i) const = 0;
    virtual double scale(int i) const = 0;
    virtual std::vector<int> affectedCodes(int i) const = 0;
    virtual std::vector<LinearRow> hardRows() const { return {}; }
    // Element values at another corner's stage and unit figures, where the
    // variables fix a geometry
    virtual bool geometric() const { return false; }
    virtual Degeneration degenerationAt(const std::vector<double>& v, int code, int stage,
                                        const StageFile& corner) const
    {
        (void)corner;
        return degeneration(v, code, stage);
    }
    virtual std::vector<LinearRow> softRows() const { return {}; }
};

// One conductance (mS) and one differential capacitance (pF) per stage and code.
class FreeElements : public Parametrization {
public:
    FreeElements(const StageFile& file, int codes, bool monotonic, std::array<int, stageCount> capDirection,
                 SizeLimits limits = {});
    int size() const override { return codeTotal * 2 * stageCount; }
    int codes() const override { return codeTotal; }
    Degeneration degeneration(const std::vector<double>& v, int code, int stage) const override;
    double lower(int i) const override;
    double upper(int i) const override;
    double scale(int i) const override;
    std::vector<int> affectedCodes(int i) const override;
    std::vector<LinearRow> softRows() const override;

    static int conductanceIndex(int code, int stage) { return code * 2 * stageCount + 2 * stage; }
    static int capIndex(int code, int stage) { return conductanceIndex(code, stage) + 1; }
    double nodeCap(int stage) const;

private:
    const StageFile& file;
    int codeTotal;
    bool monotonic;
    std::array<int, stageCount> capDirection;
    SizeLimits limits;
};

// What the fit leaves fixed: cap switch polarity and the leg chain
struct StageShape {
    bool capOnWhenSet = false;
    int halfLegUnits = 1;
};
using StagePairShape = std::array<StageShape, stageCount>;

// Per stage: base conductance (mS), switched leg unit length (um), base
// capacitance in base units of the stage file and the switched capacitor
// unit in tens of fF. The base legs and their unit length follow the base
// conductance, and the base capacitor units and their side the base
// capacitance. The capacitor unit is fitted by its value so that the size
// limit stays a linear row.
class ArrayElements : public Parametrization {
public:
    ArrayElements(const StageFile& file, const StagePairShape& shape, SizeLimits limits);
    int size() const override { return stageCount * perStage; }
    int codes() const override { return codeCount; }
    Degeneration degeneration(const std::vector<double>& v, int code, int stage) const override;
    double lower(int i) const override;
    double upper(int i) const override;
    double scale(int i) const override { (void)i; return 1.0; }
    std::vector<int> affectedCodes(int i) const override;
    std::vector<LinearRow> hardRows() const override;
    bool geometric() const override { return true; }
    Degeneration degenerationAt(const std::vector<double>& v, int code, int stage,
                                const StageFile& corner) const override;

    ArrayDesign design(const std::vector<double>& v, int stage) const;
    std::vector<double> pack(const std::array<ArrayDesign, stageCount>& designs) const;

    static constexpr int perStage = 4;
    static constexpr double capScale = 10e-15;

private:
    const StageFile& file;
    StagePairShape shape;
    SizeLimits limits;
};

struct FitSettings {
    double metricFrequency = 1e9;
    double delayStepLimit = 10e-12;
    double gainStepLimitDb = 1.0;
    double topStageBoostDb = 0;
    double minGainDb = -1000;
    bool coupled = true;
    std::vector<const StageFile*> checkCorners;
    int maxIterations = 300;
    double initialRadius = 0.2;
    double penalty = 50.0;
    bool verbose = false;
};

struct CodeFigures {
    CursorSet cursors;
    double gainDb = 0;
    double dcGainDb = 0;
    double delay = 0;
    std::array<double, stageCount> stageBoostDb{};
    double boostDb() const { return gainDb - dcGainDb; }
};

struct FitResult {
    std::vector<double> values;
    std::vector<CodeFigures> figures;
    double merit = 0;
    double isiTotal = 0;
    double violation = 0;
    int iterations = 0;
};

class EqualiserModel {
public:
    EqualiserModel(const StageFile& file, std::vector<PulseSpectrum> spectra, PulseSettings pulse);

    CodeFigures evaluate(const Parametrization& p, const std::vector<double>& v, int code) const;
    CodeFigures evaluate(const std::array<Degeneration, stageCount>& degenerations,
                         const PulseSpectrum& spectrum) const;
    const PulseSpectrum& spectrum(int code) const { return spectra.at(code); }
    const StageFile& stages() const { return file; }
    const PulseSettings& pulseSettings() const { return pulse; }
    double metricFrequency = 1e9;

private:
    const StageFile& file;
    std::vector<PulseSpectrum> spectra;
    PulseSettings pulse;
};

// Group delay at 1 GHz of both stages at one code and corner
double stagePairDelay(const StageFile& corner, const std::array<Degeneration, stageCount>& degenerations,
                      double hz);

FitResult fitElements(const EqualiserModel& model, const Parametrization& p, std::vector<double> start,
                      const FitSettings& settings);

double constraintViolation(const std::vector<CodeFigures>& figures, const Parametrization& p,
                           const std::vector<double>& v, const FitSettings& settings);

}
