#include "rounding.hpp"
#include "response.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace eqdesign {

PoleZeroSet poleZeros(const StageFile& file, const StagePair& designs)
{
    PoleZeroSet set;
    for (int code = 0; code < codeCount; ++code) {
        std::array<double, stageCount> zero{}, pole{};
        std::array<Degeneration, stageCount> d;
        for (int s = 0; s < stageCount; ++s) {
            d[s] = designs[s].at(code, file.stage[s], file.array);
            zero[s] = zeroHz(file.stage[s], d[s]);
            pole[s] = poleHz(file.stage[s], d[s]);
        }
        const StageTransfer total = [&](double hz) {
            cplx h = 1.0;
            for (int s = 0; s < stageCount; ++s)
                h *= stageResponse(file.stage[s], d[s], hz);
            return h;
        };
        set.zero.push_back(zero);
        set.pole.push_back(pole);
        set.gainDb.push_back(gainDb(total, 1e9));
        set.delay.push_back(groupDelay(total, 1e9));
        if (code == codeCount - 1)
            for (int s = 0; s < stageCount; ++s)
                set.topStageBoostDb[s] = 20 * std::log10(std::abs(stageResponse(file.stage[s], d[s], 1e9))
                                                         / std::abs(stageResponse(file.stage[s], d[s], 0.0)));
    }
    return set;
}

double matchedZ(double hz, double unitInterval)
{
    return std::exp(-2 * M_PI * hz * unitInterval);
}

// A real root maps inside the unit circle. Weights follow the sensitivity of
// the response to a root near z = 1 (or z = -1 for a negative root).
double zWeight(double x)
{
    return x >= 0 ? 1.0 / std::abs(1.0 - x) : 1.0 / std::abs(1.0 + x);
}

double deviationScore(const PoleZeroSet& fitted, const PoleZeroSet& rounded, double unitInterval)
{
    double score = 0;
    for (std::size_t code = 0; code < fitted.zero.size(); ++code)
        for (int s = 0; s < stageCount; ++s)
            for (const auto* roots : {&fitted.zero, &fitted.pole}) {
                const auto* other = roots == &fitted.zero ? &rounded.zero : &rounded.pole;
                const double x = matchedZ((*roots)[code][s], unitInterval);
                const double xRounded = matchedZ((*other)[code][s], unitInterval);
                score += zWeight(x) * std::abs(x - xRounded);
            }
    return score;
}

namespace {

std::vector<double> orderKey(const StagePair& designs)
{
    std::vector<double> key;
    for (const auto& d : designs) {
        key.push_back(d.baseLegs);
        key.push_back(d.baseUnitUm);
        key.push_back(d.resUnitUm);
        key.push_back(d.capBase);
        key.push_back(d.capBaseUm);
        key.push_back(d.capUnitUm);
    }
    return key;
}

double onGrid(double um, double grid)
{
    return std::round(um / grid) * grid;
}

}

// Candidates inside every limit are ranked by pole-zero deviation alone.
// Only when none is, the excess is added to the score. Ties are broken on
// the unit counts, so the choice never depends on the order of the offer.
bool better(const Candidate& a, const Candidate& b)
{
    if (a.valid != b.valid)
        return a.valid;
    const bool aInside = a.excess <= 1e-12;
    const bool bInside = b.excess <= 1e-12;
    if (aInside != bInside)
        return aInside;
    const double aKey = aInside ? a.score : a.cost;
    const double bKey = bInside ? b.score : b.cost;
    const double tie = 1e-12 * std::max(1.0, std::abs(aKey) + std::abs(bKey));
    if (std::abs(aKey - bKey) > tie)
        return aKey < bKey;
    return orderKey(a.designs) < orderKey(b.designs);
}

const Candidate& pickBest(const std::vector<Candidate>& candidates)
{
    if (candidates.empty())
        throw std::invalid_argument("no rounding candidate to choose from");
    const Candidate* best = &candidates.front();
    for (const auto& candidate : candidates)
        if (better(candidate, *best))
            best = &candidate;
    return *best;
}

Candidate scoreCandidate(const StageFile& file, const PoleZeroSet& fitted, const StagePair& designs,
                         const RoundingSettings& settings)
{
    Candidate candidate;
    candidate.designs = designs;
    const PoleZeroSet rounded = poleZeros(file, designs);
    candidate.score = deviationScore(fitted, rounded, settings.unitInterval);
    for (std::size_t code = 0; code < fitted.gainDb.size(); ++code)
        candidate.excess += std::max(0.0, std::abs(rounded.gainDb[code] - fitted.gainDb[code])
                                              - settings.gainToleranceDb);
    for (std::size_t code = 0; code + 1 < rounded.delay.size(); ++code) {
        candidate.excess += std::max(0.0, std::abs(rounded.delay[code + 1] - rounded.delay[code])
                                              - settings.delayStepLimit) * 1e12;
        candidate.excess += std::max(0.0, std::abs(rounded.gainDb[code + 1] - rounded.gainDb[code])
                                              - settings.gainStepLimitDb);
    }
    for (int s = 0; s < stageCount; ++s)
        candidate.excess += std::max(0.0, settings.topStageBoostDb - rounded.topStageBoostDb[s]);
    for (double gain : rounded.gainDb)
        candidate.excess += std::max(0.0, settings.minGainDb - gain);
    for (const StageFile* corner : settings.checkCorners) {
        const PoleZeroSet there = poleZeros(*corner, designs);
        for (std::size_t code = 0; code + 1 < there.delay.size(); ++code)
            candidate.excess += std::max(0.0, std::abs(there.delay[code + 1] - there.delay[code])
                                                  - settings.delayStepLimit) * 1e12;
    }
    for (const auto& design : designs)
        if (!validDesign(design, settings.limits, file.array))
            candidate.valid = false;
    candidate.cost = candidate.score + settings.excessWeight * candidate.excess;
    return candidate;
}

// Counts to whole units and sizes to the drawing grid, inside the drawable range
ArrayDesign snapped(const ArrayDesign& design, const UnitRange& range)
{
    ArrayDesign out = design;
    out.baseLegs = std::max(1.0, std::round(out.baseLegs));
    out.capBase = std::max(0.0, std::round(out.capBase));
    out.resUnitUm = std::clamp(onGrid(out.resUnitUm, range.gridUm), range.resMinUm, range.resMaxUm);
    out.baseUnitUm = std::clamp(onGrid(out.baseUnitUm, range.gridUm), range.resMinUm, range.resMaxUm);
    out.capUnitUm = std::clamp(onGrid(out.capUnitUm, range.gridUm), range.capMinUm, range.capMaxUm);
    out.capBaseUm = std::clamp(onGrid(out.capBaseUm, range.gridUm), range.capMinUm, range.capMaxUm);
    return out;
}

namespace {

// The search moves base counts by whole units and unit sizes by grid steps.
// A new count of base legs or capacitor units takes the unit size that
// keeps the base's value, so those knobs trade only parasitics and area.
constexpr int resistorKnobs = 3;
constexpr int capacitorKnobs = 3;

void moveKnob(ArrayDesign& design, int group, int knob, int steps, const UnitRange& range, const ArrayParams& array)
{
    if (group == 0) {
        if (knob == 0 && steps != 0) {
            const double legs = design.baseLegs + steps;
            const double unitOhm = array.unitRes(design.baseUnitUm) * legs / design.baseLegs;
            design.baseLegs = legs;
            design.baseUnitUm = onGrid(array.unitLengthForRes(unitOhm), range.gridUm);
        } else if (knob == 1)
            design.baseUnitUm = onGrid(design.baseUnitUm + steps * range.gridUm, range.gridUm);
        else
            design.resUnitUm = onGrid(design.resUnitUm + steps * range.gridUm, range.gridUm);
    } else {
        if (knob == 0 && steps != 0) {
            const double units = design.capBase + steps;
            const double total = design.capBase * array.mimCap(design.capBaseUm);
            if (design.capBase > 0 && units > 0)
                design.capBaseUm = onGrid(array.mimSideForCap(total / units), range.gridUm);
            design.capBase = units;
        } else if (knob == 1) {
            design.capBaseUm = onGrid(design.capBaseUm + steps * range.gridUm, range.gridUm);
        } else {
            design.capUnitUm = onGrid(design.capUnitUm + steps * range.gridUm, range.gridUm);
        }
    }
}

}

RoundingResult roundArrays(const StageFile& file, const StagePair& fitted, const RoundingSettings& settings)
{
    const PoleZeroSet target = poleZeros(file, fitted);

    StagePair start = fitted;
    for (auto& design : start)
        design = snapped(design, settings.limits.range);

    RoundingResult result;
    result.initial = scoreCandidate(file, target, start, settings);
    Candidate current = result.initial;

    // Search every combination of +-reach steps within one array, array by
    // array, and start again around the best until nothing improves.
    const int width = 2 * settings.reach + 1;
    for (int pass = 0; pass < settings.maxPasses; ++pass) {
        result.passes = pass + 1;
        bool improved = false;
        for (int s = 0; s < stageCount; ++s)
            for (int group = 0; group < 2; ++group) {
                const int knobs = group == 0 ? resistorKnobs : capacitorKnobs;
                int combinations = 1;
                for (int i = 0; i < knobs; ++i)
                    combinations *= width;
                std::vector<Candidate> offered{current};
                for (int index = 0; index < combinations; ++index) {
                    StagePair trial = current.designs;
                    int rest = index;
                    for (int knob = 0; knob < knobs; ++knob) {
                        moveKnob(trial[s], group, knob, rest % width - settings.reach, settings.limits.range,
                                 file.array);
                        rest /= width;
                    }
                    if (!validDesign(trial[s], settings.limits, file.array))
                        continue;
                    offered.push_back(scoreCandidate(file, target, trial, settings));
                }
                const Candidate& best = pickBest(offered);
                if (better(best, current)) {
                    current = best;
                    improved = true;
                }
            }
        if (!improved)
            break;
    }
    result.best = current;
    return result;
}

}
