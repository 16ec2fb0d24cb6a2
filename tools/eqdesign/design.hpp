// Whole equaliser design: fits, rounding, realisation check and summary
#pragma once

#include "fit.hpp"
#include "rounding.hpp"

#include <string>
#include <vector>

namespace eqdesign {

struct DesignSettings {
    double lossLowDb = 4;
    double lossHighDb = 16;
    double realiseTolerance = 0.05;
    double maxLegs = 400;
    double maxSideCap = 6e-12;
    int halfLegUnits = 0;
    double marginDelay = 2e-12;
    double marginGainDb = 0.2;
    double marginBoostDb = 0.25;
    PulseSettings pulse;
    FitSettings fit;
    RoundingSettings rounding;
    std::vector<std::string> checkNames;
};

struct RealisationError {
    double worst = 0;
    int code = 0;
    int stage = 0;
    const char* element = "";
};

struct DesignOutcome {
    StageFile stages;
    std::vector<double> targetLossDb;
    FitResult freeFit;
    std::array<int, stageCount> capDirection{};
    StagePairShape shape;
    FitResult arrayFit;
    StagePair fittedArrays;
    RoundingResult rounding;
    std::vector<CodeFigures> roundedFigures;
    std::vector<std::string> channelNames;
    std::vector<double> channelLossDb;
    std::vector<std::vector<double>> isiByChannel;
    RealisationError realisation;
    double worstDelayStep = 0;
    double worstGainStepDb = 0;
    std::vector<std::string> checkNames;
    std::vector<double> checkDelayStep;
    std::vector<std::array<double, stageCount>> checkTopBoostDb;
};

FitSettings tightened(const DesignSettings& settings);
std::vector<double> freeSeed(const StageFile& file, const std::vector<double>& lossDb);
SizeLimits sizeLimits(const StageFile& file, const DesignSettings& settings);
StagePair projectToArrays(const StageFile& file, const std::vector<double>& freeValues, StagePairShape& shape,
                          const SizeLimits& limits, int halfLegUnits);
DesignOutcome designEqualiser(const StageFile& file, const std::vector<ChannelTable>& channels,
                              const DesignSettings& settings, bool verbose);
std::string summaryText(const DesignOutcome& outcome, const DesignSettings& settings, const std::string& commandLine);

}
