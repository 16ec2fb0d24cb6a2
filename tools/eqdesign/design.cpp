#include "design.hpp"

#include <glpk.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace eqdesign {

// The fits work a little inside the limits that the rounded arrays must keep,
// because one unit moves a zero by several percent and the rounding needs room.
FitSettings tightened(const DesignSettings& settings)
{
    FitSettings fit = settings.fit;
    fit.delayStepLimit = std::max(0.0, fit.delayStepLimit - settings.marginDelay);
    fit.gainStepLimitDb = std::max(0.0, fit.gainStepLimitDb - settings.marginGainDb);
    if (fit.topStageBoostDb > 0)
        fit.topStageBoostDb += settings.marginBoostDb;
    return fit;
}

std::vector<double> freeSeed(const StageFile& file, const std::vector<double>& lossDb)
{
    std::vector<double> v(lossDb.size() * 2 * stageCount);
    for (std::size_t k = 0; k < lossDb.size(); ++k)
        for (int s = 0; s < stageCount; ++s) {
            const double boost = std::pow(10.0, std::clamp(0.45 * lossDb[k], 1.0, 12.0) / 20.0);
            const double conductance = file.stage[s].gm / (2.0 * (boost - 1.0));
            const double zero = 2 * M_PI * 300e6;
            const double nodeCap = file.stage[s].sourceCap + 2.0 * file.array.wireCap;
            const double cap = std::max(conductance / zero - 0.5 * nodeCap, 0.02e-12);
            v[FreeElements::conductanceIndex(k, s)] = conductance * 1e3;
            v[FreeElements::capIndex(k, s)] = cap * 1e12;
        }
    return v;
}

namespace {

// Least relative error fit of one binary array to per-code targets:
// minimise sum |value(code) / target(code) - 1| with super-increasing bits.
std::array<double, codeBits + 1> projectGroup(const std::vector<double>& target, double baseUnit,
                                              double bitUnit, bool onWhenSet, double baseFloor, double maxTotal)
{
    glp_prob* lp = glp_create_prob();
    glp_set_obj_dir(lp, GLP_MIN);
    glp_add_cols(lp, codeBits + 1);
    glp_set_col_bnds(lp, 1, GLP_LO, baseFloor, 0);
    for (int b = 0; b < codeBits; ++b)
        glp_set_col_bnds(lp, b + 2, GLP_LO, 0.0, 0);

    std::vector<int> ia{0}, ja{0};
    std::vector<double> ar{0.0};
    for (int code = 0; code < codeCount; ++code) {
        const int row = glp_add_rows(lp, 1);
        glp_set_row_bnds(lp, row, GLP_FX, 1.0, 1.0);
        ia.push_back(row), ja.push_back(1), ar.push_back(baseUnit / target[code]);
        for (int b = 0; b < codeBits; ++b) {
            const bool set = (code >> b) & 1;
            if (set == onWhenSet)
                ia.push_back(row), ja.push_back(b + 2), ar.push_back(bitUnit / target[code]);
        }
        const int plus = glp_add_cols(lp, 2);
        glp_set_col_bnds(lp, plus, GLP_LO, 0, 0);
        glp_set_col_bnds(lp, plus + 1, GLP_LO, 0, 0);
        glp_set_obj_coef(lp, plus, 1.0);
        glp_set_obj_coef(lp, plus + 1, 1.0);
        ia.push_back(row), ja.push_back(plus), ar.push_back(-1.0);
        ia.push_back(row), ja.push_back(plus + 1), ar.push_back(1.0);
    }
    for (int j = 1; j < codeBits; ++j) {
        const int row = glp_add_rows(lp, 1);
        glp_set_row_bnds(lp, row, GLP_UP, 0, 0);
        for (int i = 0; i < j; ++i)
            ia.push_back(row), ja.push_back(i + 2), ar.push_back(1.0);
        ia.push_back(row), ja.push_back(j + 2), ar.push_back(-1.0);
    }
    const int sizeRow = glp_add_rows(lp, 1);
    glp_set_row_bnds(lp, sizeRow, GLP_UP, 0, maxTotal);
    for (int i = 0; i <= codeBits; ++i)
        ia.push_back(sizeRow), ja.push_back(i + 1), ar.push_back(1.0);
    glp_load_matrix(lp, static_cast<int>(ia.size()) - 1, ia.data(), ja.data(), ar.data());
    glp_smcp control;
    glp_init_smcp(&control);
    control.msg_lev = GLP_MSG_OFF;
    control.presolve = GLP_ON;
    if (glp_simplex(lp, &control) != 0 || glp_get_status(lp) != GLP_OPT) {
        glp_delete_prob(lp);
        throw std::runtime_error("array projection LP found no optimum");
    }
    std::array<double, codeBits + 1> units{};
    for (int i = 0; i <= codeBits; ++i)
        units[i] = glp_get_col_prim(lp, i + 1);
    glp_delete_prob(lp);
    return units;
}

}

SizeLimits sizeLimits(const StageFile& file, const DesignSettings& settings)
{
    SizeLimits limits;
    limits.maxLegs = settings.maxLegs;
    limits.maxSideCapUnits = std::floor(settings.maxSideCap / file.array.unitCap);
    return limits;
}

StagePair projectToArrays(const StageFile& file, const std::vector<double>& freeValues,
                          const StagePairShape& shape, const SizeLimits& limits)
{
    StagePair designs;
    for (int s = 0; s < stageCount; ++s) {
        std::vector<double> conductance, sideCap;
        for (int code = 0; code < codeCount; ++code) {
            conductance.push_back(freeValues[FreeElements::conductanceIndex(code, s)] * 1e-3);
            sideCap.push_back(std::max(2.0 * freeValues[FreeElements::capIndex(code, s)] * 1e-12,
                                       0.5 * file.array.unitCap));
        }
        const bool onWhenSet = shape[s].capOnWhenSet;
        const int chain = shape[s].halfLegUnits;
        const auto res = projectGroup(conductance, file.array.baseLegConductance(chain),
                                      file.array.legConductance(chain), false, 1.0, limits.maxLegs);
        const auto cap = projectGroup(sideCap, file.array.unitCap, file.array.unitCap, onWhenSet, 0.0,
                                      limits.maxSideCapUnits);
        ArrayDesign& d = designs[s];
        d.resBase = res[0];
        d.capBase = cap[0];
        for (int b = 0; b < codeBits; ++b) {
            d.resBit[b] = res[b + 1];
            d.capBit[b] = cap[b + 1];
        }
        d.capOnWhenSet = onWhenSet;
        d.halfLegUnits = chain;
    }
    return designs;
}

DesignOutcome designArrays(DesignOutcome outcome, const std::vector<ChannelTable>& channels,
                           const std::vector<PulseSpectrum>& spectra, const DesignSettings& settings,
                           bool verbose);



// The largest fitted Rs must come out of enough legs that one leg is a
// small step, so short units are chained in series in each half-leg.
int chooseHalfLegUnits(const ArrayParams& array, double largestRs, double topCodeLegs)
{
    const double legOhm = topCodeLegs * largestRs;
    return std::max(1, static_cast<int>(std::ceil(legOhm / (2 * array.unitResOhm))));
}

// Same conductances from legs of another chain length
ArrayDesign withChain(const ArrayDesign& design, const ArrayParams& array, int chain)
{
    ArrayDesign out = design;
    out.halfLegUnits = chain;
    out.resBase *= array.baseLegConductance(design.halfLegUnits) / array.baseLegConductance(chain);
    for (auto& legs : out.resBit)
        legs *= array.legConductance(design.halfLegUnits) / array.legConductance(chain);
    return out;
}

DesignOutcome designEqualiser(const StageFile& original, const std::vector<ChannelTable>& channels,
                              const DesignSettings& settings, bool verbose)
{
    const StageFile& file = original;
    DesignOutcome outcome;
    std::vector<PulseSpectrum> spectra;
    for (int code = 0; code < codeCount; ++code) {
        const double loss = settings.lossLowDb + (settings.lossHighDb - settings.lossLowDb) * code / (codeCount - 1);
        outcome.targetLossDb.push_back(loss);
        spectra.push_back(buildSpectrum(channels, loss, settings.pulse));
    }
    EqualiserModel model(file, spectra, settings.pulse);
    model.metricFrequency = settings.fit.metricFrequency;
    const SizeLimits limits = sizeLimits(file, settings);

    // Each code on its own first
    FitSettings single = tightened(settings);
    single.coupled = false;
    single.verbose = false;
    FreeElements independent(file, codeCount, false, {0, 0}, limits);
    const FitResult alone = fitElements(model, independent, freeSeed(file, outcome.targetLossDb), single);
    for (int s = 0; s < stageCount; ++s) {
        const double first = alone.values[FreeElements::capIndex(0, s)];
        const double last = alone.values[FreeElements::capIndex(codeCount - 1, s)];
        outcome.capDirection[s] = last > first ? 1 : -1;
    }
    if (verbose)
        std::fprintf(stderr, "independent fit: ISI total %.4f\n", alone.isiTotal);

    // All codes together, monotonic and compressed
    FreeElements joint(file, codeCount, true, outcome.capDirection, limits);
    FitSettings coupled = tightened(settings);
    coupled.verbose = false;
    outcome.freeFit = fitElements(model, joint, alone.values, coupled);
    if (verbose)
        std::fprintf(stderr, "joint free fit: ISI total %.4f, violation %.4g\n", outcome.freeFit.isiTotal,
                     outcome.freeFit.violation);

    // Array unit counts, continuous
    outcome.stages = original;
    for (int s = 0; s < stageCount; ++s) {
        outcome.shape[s].capOnWhenSet = outcome.capDirection[s] > 0;
        outcome.shape[s].halfLegUnits = std::max(1, settings.halfLegUnits);
    }
    return designArrays(outcome, channels, spectra, settings, verbose);
}

DesignOutcome designArrays(DesignOutcome outcome, const std::vector<ChannelTable>& channels,
                           const std::vector<PulseSpectrum>& spectra, const DesignSettings& settings, bool verbose)
{
    const StageFile& file = outcome.stages;
    EqualiserModel model(file, spectra, settings.pulse);
    model.metricFrequency = settings.fit.metricFrequency;
    const SizeLimits limits = sizeLimits(file, settings);
    RoundingSettings rounding = settings.rounding;
    rounding.limits = limits;
    rounding.delayStepLimit = settings.fit.delayStepLimit;
    rounding.gainStepLimitDb = settings.fit.gainStepLimitDb;
    rounding.topStageBoostDb = settings.fit.topStageBoostDb;
    rounding.unitInterval = settings.pulse.unitInterval;

    const StagePair projected = projectToArrays(file, outcome.freeFit.values, outcome.shape, limits);
    ArrayElements arrays(file, outcome.shape, limits);
    FitSettings arraySettings = tightened(settings);
    arraySettings.verbose = verbose;
    outcome.arrayFit = fitElements(model, arrays, ArrayElements::pack(projected), arraySettings);
    outcome.fittedArrays = {arrays.design(outcome.arrayFit.values, 0), arrays.design(outcome.arrayFit.values, 1)};

    // Chain length from the fitted top-code Rs, then a shorter refit with it
    if (settings.halfLegUnits == 0) {
        StagePair chained;
        for (int s = 0; s < stageCount; ++s) {
            const double largestRs
                = 1.0 / outcome.fittedArrays[s].at(codeCount - 1, file.stage[s], file.array).conductance;
            const int chain = chooseHalfLegUnits(file.array, largestRs, settings.topCodeLegs);
            chained[s] = withChain(outcome.fittedArrays[s], file.array, chain);
            outcome.shape[s].halfLegUnits = chain;
        }
        ArrayElements rechained(file, outcome.shape, limits);
        outcome.arrayFit = fitElements(model, rechained, ArrayElements::pack(chained), arraySettings);
        outcome.fittedArrays = {rechained.design(outcome.arrayFit.values, 0),
                                rechained.design(outcome.arrayFit.values, 1)};
    }
    if (verbose)
        std::fprintf(stderr, "array fit: ISI total %.4f, violation %.4g\n", outcome.arrayFit.isiTotal,
                     outcome.arrayFit.violation);

    // Integer units
    outcome.rounding = roundArrays(file, outcome.fittedArrays, rounding);
    const StagePair& rounded = outcome.rounding.best.designs;
    for (int code = 0; code < codeCount; ++code) {
        std::array<Degeneration, stageCount> d;
        for (int s = 0; s < stageCount; ++s)
            d[s] = rounded[s].at(code, file.stage[s], file.array);
        outcome.roundedFigures.push_back(model.evaluate(d, spectra[code]));
    }
    for (int code = 0; code + 1 < codeCount; ++code) {
        const auto& a = outcome.roundedFigures[code];
        const auto& b = outcome.roundedFigures[code + 1];
        outcome.worstDelayStep = std::max(outcome.worstDelayStep, std::abs(b.delay - a.delay));
        outcome.worstGainStepDb = std::max(outcome.worstGainStepDb, std::abs(b.gainDb - a.gainDb));
    }

    // Every code against every channel table
    for (const auto& table : channels) {
        outcome.channelNames.push_back(table.name);
        outcome.channelLossDb.push_back(table.lossAt(settings.pulse.lossFrequency));
    }
    for (int code = 0; code < codeCount; ++code) {
        std::vector<double> row;
        std::array<Degeneration, stageCount> d;
        for (int s = 0; s < stageCount; ++s)
            d[s] = rounded[s].at(code, file.stage[s], file.array);
        for (const auto& table : channels)
            row.push_back(model.evaluate(d, buildSpectrum(table, settings.pulse)).cursors.isiSum());
        outcome.isiByChannel.push_back(row);
    }

    // Rounded elements against the fitted ones. A Cs error counts against
    // the whole capacitance between the sources, because Cs alone can be
    // close to zero at the top codes while the parasitics set the zero.
    for (int code = 0; code < codeCount; ++code)
        for (int s = 0; s < stageCount; ++s) {
            const Degeneration fitted = outcome.fittedArrays[s].at(code, file.stage[s], file.array);
            const Degeneration real = rounded[s].at(code, file.stage[s], file.array);
            const double resError = std::abs(fitted.conductance / real.conductance - 1.0);
            const double capError = std::abs(rounded[s].arrayCs(code, file.array)
                                             - outcome.fittedArrays[s].arrayCs(code, file.array))
                / fitted.effectiveCap();
            if (resError > outcome.realisation.worst)
                outcome.realisation = {resError, code, s, "Rs"};
            if (capError > outcome.realisation.worst)
                outcome.realisation = {capError, code, s, "Cs"};
        }
    return outcome;
}

std::string summaryText(const DesignOutcome& outcome, const DesignSettings& settings, const std::string& commandLine)
{
    const StageFile& file = outcome.stages;
    std::ostringstream out;
    char line[512];
    out << "# Generated by eqdesign (tools/eqdesign): " << commandLine << "\n";
    out << "# Model figures at the slow-corner stage values of the stage file, rounded arrays.\n";
    out << "# Rs and Cs are the differential array values, zero and pole include the source-node\n";
    out << "# parasitics, boost is the gain at 1 GHz over DC, delay is the group delay at 1 GHz.\n";
    out << "# ISI is the sum of |cursor| from -2 to +5 UI over the main cursor at 2 Gb/s.\n";
    out << "\n";

    for (int s = 0; s < stageCount; ++s) {
        const ArrayDesign& d = outcome.rounding.best.designs[s];
        std::snprintf(line, sizeof line, "stage %d resistor leg: %d + %d units of %.1f ohm with the switch between, "
                      "%.1f ohm on, %.1f ohm for a base leg\n",
                      s + 1, d.halfLegUnits, d.halfLegUnits, file.array.unitResOhm,
                      1.0 / file.array.legConductance(d.halfLegUnits),
                      1.0 / file.array.baseLegConductance(d.halfLegUnits));
        out << line;
        std::snprintf(line, sizeof line,
                      "stage %d resistor legs: base %.0f, bits %.0f %.0f %.0f %.0f (off when the bit is set)\n",
                      s + 1, d.resBase, d.resBit[0], d.resBit[1], d.resBit[2], d.resBit[3]);
        out << line;
        std::snprintf(line, sizeof line,
                      "stage %d capacitor units per side: base %.0f, bits %.0f %.0f %.0f %.0f (on when %s)\n",
                      s + 1, d.capBase, d.capBit[0], d.capBit[1], d.capBit[2], d.capBit[3],
                      d.capOnWhenSet ? "the bit is set" : "the bit is clear");
        out << line;
    }
    out << "\n";

    out << "code  loss_db";
    for (int s = 1; s <= stageCount; ++s)
        out << "  rs" << s << "_ohm  cs" << s << "_pf  zero" << s << "_mhz  pole" << s << "_mhz";
    out << "  dc_gain_db  boost_db  delay_ps  isi_target";
    for (double loss : outcome.channelLossDb) {
        std::snprintf(line, sizeof line, "  isi_%.1fdb", loss);
        out << line;
    }
    out << "\n";

    for (int code = 0; code < codeCount; ++code) {
        std::snprintf(line, sizeof line, "%4d  %7.2f", code, outcome.targetLossDb[code]);
        out << line;
        for (int s = 0; s < stageCount; ++s) {
            const ArrayDesign& design = outcome.rounding.best.designs[s];
            const Degeneration d = design.at(code, file.stage[s], file.array);
            std::snprintf(line, sizeof line, "  %7.1f  %6.3f  %8.1f  %8.1f", 1.0 / d.conductance,
                          design.arrayCs(code, file.array) * 1e12, zeroHz(d) * 1e-6,
                          poleHz(file.stage[s], d) * 1e-6);
            out << line;
        }
        const CodeFigures& f = outcome.roundedFigures[code];
        std::snprintf(line, sizeof line, "  %10.2f  %8.2f  %8.1f  %10.4f", f.dcGainDb, f.boostDb(), f.delay * 1e12,
                      f.cursors.isiSum());
        out << line;
        for (double isi : outcome.isiByChannel[code]) {
            std::snprintf(line, sizeof line, "  %9.4f", isi);
            out << line;
        }
        out << "\n";
    }
    out << "\n";

    const auto& top = outcome.roundedFigures.back();
    std::snprintf(line, sizeof line, "top code boost: stage 1 %.2f dB, stage 2 %.2f dB, total %.2f dB\n",
                  top.stageBoostDb[0], top.stageBoostDb[1], top.boostDb());
    out << line;
    std::snprintf(line, sizeof line, "largest step between adjoining codes: delay %.2f ps (limit %.1f ps), "
                  "gain at 1 GHz %.2f dB (limit %.2f dB)\n",
                  outcome.worstDelayStep * 1e12, settings.fit.delayStepLimit * 1e12, outcome.worstGainStepDb,
                  settings.fit.gainStepLimitDb);
    out << line;
    std::snprintf(line, sizeof line, "ISI total over 16 codes: free fit %.4f, array fit %.4f, rounded %.4f\n",
                  outcome.freeFit.isiTotal, outcome.arrayFit.isiTotal,
                  [&] {
                      double sum = 0;
                      for (const auto& f : outcome.roundedFigures)
                          sum += f.cursors.isiSum();
                      return sum;
                  }());
    out << line;
    std::snprintf(line, sizeof line, "rounding: pole-zero deviation %.4f after plain rounding, %.4f after the "
                  "+-%d unit search (%d passes)\n",
                  outcome.rounding.initial.score, outcome.rounding.best.score, settings.rounding.reach,
                  outcome.rounding.passes);
    out << line;
    const auto& r = outcome.realisation;
    std::snprintf(line, sizeof line, "realisation: worst %s error against the fit %.2f %% at code %d, stage %d "
                  "(tolerance %.1f %%)%s\n",
                  r.element, 100 * r.worst, r.code, r.stage + 1, 100 * settings.realiseTolerance,
                  r.worst > settings.realiseTolerance ? ", NOT MET" : "");
    out << line;
    return out.str();
}

}
