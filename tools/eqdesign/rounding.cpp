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
            zero[s] = zeroHz(d[s]);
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
        key.push_back(d.resBase);
        key.insert(key.end(), d.resBit.begin(), d.resBit.end());
        key.push_back(d.capBase);
        key.insert(key.end(), d.capBit.begin(), d.capBit.end());
    }
    return key;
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
    for (const auto& design : designs)
        if (!validDesign(design, settings.limits))
            candidate.valid = false;
    candidate.cost = candidate.score + settings.excessWeight * candidate.excess;
    return candidate;
}

// Plain rounding can leave a bit below the sum of the bits under it; such a
// bit is raised until every code step moves the element the same way.
ArrayDesign repaired(const ArrayDesign& design)
{
    ArrayDesign out = design;
    out.resBase = std::max(1.0, std::round(out.resBase));
    out.capBase = std::max(0.0, std::round(out.capBase));
    double resBelow = 0, capBelow = 0;
    for (int b = 0; b < codeBits; ++b) {
        out.resBit[b] = std::max(std::round(out.resBit[b]), resBelow);
        out.capBit[b] = std::max(std::round(out.capBit[b]), capBelow);
        resBelow += out.resBit[b];
        capBelow += out.capBit[b];
    }
    return out;
}

namespace {

double& groupValue(ArrayDesign& design, int group, int index)
{
    if (group == 0)
        return index == 0 ? design.resBase : design.resBit[index - 1];
    return index == 0 ? design.capBase : design.capBit[index - 1];
}

}

RoundingResult roundArrays(const StageFile& file, const StagePair& fitted, const RoundingSettings& settings)
{
    const PoleZeroSet target = poleZeros(file, fitted);

    StagePair start = fitted;
    for (auto& design : start)
        design = repaired(design);

    RoundingResult result;
    result.initial = scoreCandidate(file, target, start, settings);
    Candidate current = result.initial;

    // Search every combination of +-reach units within one array, array by
    // array, and start again around the best until nothing improves.
    const int width = 2 * settings.reach + 1;
    const int values = codeBits + 1;
    int combinations = 1;
    for (int i = 0; i < values; ++i)
        combinations *= width;

    for (int pass = 0; pass < settings.maxPasses; ++pass) {
        result.passes = pass + 1;
        bool improved = false;
        for (int s = 0; s < stageCount; ++s)
            for (int group = 0; group < 2; ++group) {
                std::vector<Candidate> offered{current};
                for (int index = 0; index < combinations; ++index) {
                    StagePair trial = current.designs;
                    int rest = index;
                    for (int i = 0; i < values; ++i) {
                        groupValue(trial[s], group, i) += rest % width - settings.reach;
                        rest /= width;
                    }
                    if (!validDesign(trial[s], settings.limits))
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
