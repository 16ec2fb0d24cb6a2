// Integer unit counts scored by matched-z pole-zero deviation
#pragma once

#include "model.hpp"

#include <array>
#include <vector>

namespace eqdesign {

struct RoundingSettings {
    int reach = 3;
    double delayStepLimit = 10e-12;
    double gainStepLimitDb = 1.0;
    double topStageBoostDb = 0;
    double minGainDb = -1000;
    SizeLimits limits;
    double unitInterval = 500e-12;
    double gainToleranceDb = 0.3;
    double metricFrequency = 1e9;
    std::vector<const StageFile*> checkCorners;
    int maxPasses = 20;
    double excessWeight = 1.0;
};

using StagePair = std::array<ArrayDesign, stageCount>;

// Zeros and poles in Hz, code by code, stage by stage
struct PoleZeroSet {
    std::vector<std::array<double, stageCount>> zero;
    std::vector<std::array<double, stageCount>> pole;
    std::vector<double> gainDb;
    std::vector<double> delay;
    std::array<double, stageCount> topStageBoostDb{};
};

PoleZeroSet poleZeros(const StageFile& file, const StagePair& designs);

double matchedZ(double hz, double unitInterval);
double zWeight(double x);
double deviationScore(const PoleZeroSet& fitted, const PoleZeroSet& rounded, double unitInterval);

struct Candidate {
    StagePair designs;
    double score = 0;
    bool valid = true;
    double excess = 0;
    double cost = 0;
};

bool better(const Candidate& a, const Candidate& b);
const Candidate& pickBest(const std::vector<Candidate>& candidates);

struct RoundingResult {
    Candidate initial;
    Candidate best;
    int passes = 0;
};

Candidate scoreCandidate(const StageFile& file, const PoleZeroSet& fitted, const StagePair& designs,
                         const RoundingSettings& settings);
ArrayDesign snapped(const ArrayDesign& design, const UnitRange& range);
RoundingResult roundArrays(const StageFile& file, const StagePair& fitted, const RoundingSettings& settings);

}
