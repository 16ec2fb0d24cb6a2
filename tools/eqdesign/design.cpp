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
    fit.minGainDb += settings.marginGainDb;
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

constexpr int longestChain = 8;

// Least relative error of a linear model to per-code targets: minimise
// sum |row(code) . x / target(code) - 1| within the bounds and the
// extra rows (sum <= bound).
std::vector<double> leastRelativeError(const std::vector<std::vector<double>>& model,
                                       const std::vector<double>& target,
                                       const std::vector<std::pair<double, double>>& bounds,
                                       const std::vector<LinearRow>& rows)
{
    const int n = static_cast<int>(bounds.size());
    glp_prob* lp = glp_create_prob();
    glp_set_obj_dir(lp, GLP_MIN);
    glp_add_cols(lp, n);
    for (int i = 0; i < n; ++i)
        glp_set_col_bnds(lp, i + 1, GLP_DB, bounds[i].first, bounds[i].second);

    std::vector<int> ia{0}, ja{0};
    std::vector<double> ar{0.0};
    for (std::size_t code = 0; code < model.size(); ++code) {
        const int row = glp_add_rows(lp, 1);
        glp_set_row_bnds(lp, row, GLP_FX, 1.0, 1.0);
        for (int i = 0; i < n; ++i)
            if (model[code][i] != 0)
                ia.push_back(row), ja.push_back(i + 1), ar.push_back(model[code][i] / target[code]);
        const int plus = glp_add_cols(lp, 2);
        glp_set_col_bnds(lp, plus, GLP_LO, 0, 0);
        glp_set_col_bnds(lp, plus + 1, GLP_LO, 0, 0);
        glp_set_obj_coef(lp, plus, 1.0);
        glp_set_obj_coef(lp, plus + 1, 1.0);
        ia.push_back(row), ja.push_back(plus), ar.push_back(-1.0);
        ia.push_back(row), ja.push_back(plus + 1), ar.push_back(1.0);
    }
    for (const auto& limit : rows) {
        const int row = glp_add_rows(lp, 1);
        glp_set_row_bnds(lp, row, GLP_UP, 0, limit.bound);
        for (const auto& [index, coefficient] : limit.terms)
            ia.push_back(row), ja.push_back(index + 1), ar.push_back(coefficient);
    }
    glp_load_matrix(lp, static_cast<int>(ia.size()) - 1, ia.data(), ja.data(), ar.data());
    glp_smcp control;
    glp_init_smcp(&control);
    control.msg_lev = GLP_MSG_OFF;
    control.presolve = GLP_ON;
    if (glp_simplex(lp, &control) != 0 || glp_get_status(lp) != GLP_OPT) {
        glp_delete_prob(lp);
        throw std::runtime_error("array projection LP found no optimum");
    }
    std::vector<double> x(n);
    for (int i = 0; i < n; ++i)
        x[i] = glp_get_col_prim(lp, i + 1);
    glp_delete_prob(lp);
    return x;
}

}

SizeLimits sizeLimits(const StageFile& file, const DesignSettings& settings)
{
    (void)file;
    SizeLimits limits;
    limits.maxLegs = settings.maxLegs;
    limits.maxSideCap = settings.maxSideCap;
    return limits;
}

// Binary arrays closest to the free per-code elements. The conductance is
// G(k) = Gtop + (15 - k) Gleg and each side's capacitance S(k) = Sbase +
// m(k) Cunit, with m(k) = k or 15 - k, so both are linear in the unknowns.
StagePair projectToArrays(const StageFile& file, const std::vector<double>& freeValues, StagePairShape& shape,
                          const SizeLimits& limits, int halfLegUnits)
{
    const ArrayParams& array = file.array;
    const UnitRange& range = limits.range;
    const int top = codeCount - 1;
    StagePair designs;
    for (int s = 0; s < stageCount; ++s) {
        std::vector<double> conductanceMs, sidePf;
        for (int code = 0; code < codeCount; ++code) {
            conductanceMs.push_back(freeValues[FreeElements::conductanceIndex(code, s)]);
            sidePf.push_back(std::max(2.0 * freeValues[FreeElements::capIndex(code, s)], 0.5 * array.unitCap * 1e12));
        }

        // resistor array
        const int shortest = halfLegUnits > 0 ? halfLegUnits : 1;
        const int longest = halfLegUnits > 0 ? halfLegUnits : longestChain;
        std::vector<std::vector<double>> model;
        for (int code = 0; code < codeCount; ++code)
            model.push_back({1.0, double(top - code)});
        const double legLow = array.legConductance(longest, range.resMaxUm) * 1e3;
        const double legHigh = array.legConductance(shortest, range.resMinUm) * 1e3;
        const double baseLow = array.baseLegConductance(range.resMaxUm) * 1e3;
        const double baseHigh = (limits.maxLegs - (codeCount - 1)) * array.baseLegConductance(range.resMinUm) * 1e3;
        const auto resistor = leastRelativeError(model, conductanceMs, {{baseLow, baseHigh}, {legLow, legHigh}}, {});
        const double legSiemens = resistor[1] * 1e-3;
        int chain = longest;
        for (int c = shortest; c <= longest; ++c)
            if (array.legConductance(c, range.resMaxUm) <= legSiemens) {
                chain = c;
                break;
            }
        const double unitOhm = (1.0 / legSiemens - array.resSwitchOhm()) / (2.0 * chain);
        const double unitUm = std::clamp(array.unitLengthForRes(unitOhm), range.resMinUm, range.resMaxUm);
        const double baseSiemens = resistor[0] * 1e-3;
        const int baseLegs = array.baseLegsFor(baseSiemens, unitUm, range);

        // capacitor array
        const bool onWhenSet = shape[s].capOnWhenSet;
        model.clear();
        for (int code = 0; code < codeCount; ++code)
            model.push_back({1.0, double(onWhenSet ? code : top - code)});
        const double maxSidePf = limits.maxSideCap * 1e12;
        const double unitLow = array.mimCap(range.capMinUm) * 1e12;
        const double unitHigh = array.mimCap(range.capMaxUm) * 1e12;
        const auto capacitor = leastRelativeError(model, sidePf, {{0.0, maxSidePf}, {unitLow, unitHigh}},
                                                  {{{{0, 1.0}, {1, double(top)}}, maxSidePf}});

        shape[s].halfLegUnits = chain;
        ArrayDesign& d = designs[s];
        d.halfLegUnits = chain;
        d.resUnitUm = unitUm;
        d.baseLegs = baseLegs;
        d.baseUnitUm = std::clamp(array.unitLengthForRes(baseLegs / baseSiemens / 2.0), range.resMinUm,
                                  range.resMaxUm);
        d.capOnWhenSet = onWhenSet;
        const double baseCap = capacitor[0] * 1e-12;
        d.capBase = array.baseCapUnitsFor(baseCap, range);
        d.capBaseUm = d.capBase > 0 ? array.mimSideForCap(baseCap / d.capBase) : array.unitCapWidthUm;
        d.capUnitUm = array.mimSideForCap(capacitor[1] * 1e-12);
    }
    return designs;
}

DesignOutcome designArrays(DesignOutcome outcome, const std::vector<ChannelTable>& channels,
                           const std::vector<PulseSpectrum>& spectra, const DesignSettings& settings,
                           bool verbose);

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
    if (verbose) {
        std::fprintf(stderr, "joint free fit: ISI total %.4f, violation %.4g\n", outcome.freeFit.isiTotal,
                     outcome.freeFit.violation);
        for (int code = 0; code < codeCount; ++code)
            std::fprintf(stderr, "  code %2d: Rs %.1f and %.1f ohm, Cs %.3f and %.3f pF\n", code,
                         1e3 / outcome.freeFit.values[FreeElements::conductanceIndex(code, 0)],
                         1e3 / outcome.freeFit.values[FreeElements::conductanceIndex(code, 1)],
                         outcome.freeFit.values[FreeElements::capIndex(code, 0)],
                         outcome.freeFit.values[FreeElements::capIndex(code, 1)]);
    }

    // Array unit counts, continuous
    outcome.stages = original;
    for (int s = 0; s < stageCount; ++s)
        outcome.shape[s].capOnWhenSet = outcome.capDirection[s] > 0;
    return designArrays(outcome, channels, spectra, settings, verbose);
}

DesignOutcome designArrays(DesignOutcome outcome, const std::vector<ChannelTable>& channels,
                           const std::vector<PulseSpectrum>& spectra, const DesignSettings& settings, bool verbose)
{
    const StageFile& file = outcome.stages;
    const std::vector<double> seed = freeSeed(file, outcome.targetLossDb);
    EqualiserModel model(file, spectra, settings.pulse);
    model.metricFrequency = settings.fit.metricFrequency;
    const SizeLimits limits = sizeLimits(file, settings);
    RoundingSettings rounding = settings.rounding;
    rounding.limits = limits;
    rounding.delayStepLimit = settings.fit.delayStepLimit;
    rounding.gainStepLimitDb = settings.fit.gainStepLimitDb;
    rounding.topStageBoostDb = settings.fit.topStageBoostDb;
    rounding.minGainDb = settings.fit.minGainDb;
    rounding.unitInterval = settings.pulse.unitInterval;
    rounding.checkCorners = settings.fit.checkCorners;

    // The joint free fit can end far from any binary array, so the array
    // fit also starts from the generic seed, and the better end is kept.
    FitSettings arraySettings = tightened(settings);
    arraySettings.verbose = verbose;
    FitSettings slowOnly = arraySettings;
    slowOnly.checkCorners.clear();
    bool first = true;
    const StagePairShape freeShape = outcome.shape;
    const std::array<const std::vector<double>*, 2> starts{&outcome.freeFit.values, &seed};
    for (const auto* start : starts) {
        StagePairShape shape = freeShape;
        const StagePair projected = projectToArrays(file, *start, shape, limits, settings.halfLegUnits);
        if (verbose)
            for (int s = 0; s < stageCount; ++s)
                std::fprintf(stderr, "stage %d projected from the %s: leg units l=%.2f, base %.0f legs l=%.2f, "
                             "%.2f base capacitor units, capacitor unit %.2f um\n",
                             s + 1, start == &seed ? "seed" : "free fit", projected[s].resUnitUm,
                             projected[s].baseLegs, projected[s].baseUnitUm, projected[s].capBase,
                             projected[s].capUnitUm);
        ArrayElements arrays(file, shape, limits);
        FitResult fit = fitElements(model, arrays, arrays.pack(projected), slowOnly);
        if (verbose)
            std::fprintf(stderr, "array fit from the %s at the slow corner: ISI total %.4f, violation %.4g\n",
                         start == &seed ? "seed" : "free fit", fit.isiTotal, fit.violation);

        // The check corners then move the slow corner's optimum as little as they need
        if (!arraySettings.checkCorners.empty()) {
            fit = fitElements(model, arrays, fit.values, arraySettings);
            if (verbose)
                std::fprintf(stderr, "  with the check corners: ISI total %.4f, violation %.4g\n", fit.isiTotal,
                             fit.violation);
        }
        if (first || fit.merit < outcome.arrayFit.merit) {
            outcome.shape = shape;
            outcome.arrayFit = fit;
            outcome.fittedArrays = {arrays.design(fit.values, 0), arrays.design(fit.values, 1)};
        }
        first = false;
    }

    // Whole units and drawable sizes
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

    // Delay steps and top boost at every check corner
    for (std::size_t c = 0; c < settings.fit.checkCorners.size(); ++c) {
        const PoleZeroSet there = poleZeros(*settings.fit.checkCorners[c], rounded);
        double worst = 0;
        for (int code = 0; code + 1 < codeCount; ++code)
            worst = std::max(worst, std::abs(there.delay[code + 1] - there.delay[code]));
        outcome.checkNames.push_back(c < settings.checkNames.size() ? settings.checkNames[c] : "check corner");
        outcome.checkDelayStep.push_back(worst);
        outcome.checkTopBoostDb.push_back(there.topStageBoostDb);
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

    const ArrayParams& array = file.array;
    for (int s = 0; s < stageCount; ++s) {
        const ArrayDesign& d = outcome.rounding.best.designs[s];
        std::snprintf(line, sizeof line,
                      "stage %d resistor unit: res_high_po w=%.2f l=%.2f, %.1f ohm; leg of %d + %d units with "
                      "its switch between, %.1f ohm on\n",
                      s + 1, array.unitResWidthUm, d.resUnitUm, array.unitRes(d.resUnitUm), d.halfLegUnits,
                      d.halfLegUnits, 1.0 / array.legConductance(d.halfLegUnits, d.resUnitUm));
        out << line;
        std::snprintf(line, sizeof line,
                      "stage %d resistor array: bits %.0f %.0f %.0f %.0f legs (off when the bit is set), base %.0f "
                      "x (1 + 1 units l=%.2f), %.1f ohm\n",
                      s + 1, d.resBit[0], d.resBit[1], d.resBit[2], d.resBit[3], d.baseLegs, d.baseUnitUm,
                      1.0 / (d.baseLegs * array.baseLegConductance(d.baseUnitUm)));
        out << line;
        char base[96] = "no base";
        if (d.capBase > 0)
            std::snprintf(base, sizeof base, "base %.0f x %.2f x %.2f um, %.1f fF each", d.capBase, d.capBaseUm,
                          d.capBaseUm, array.mimCap(d.capBaseUm) * 1e15);
        std::snprintf(line, sizeof line,
                      "stage %d capacitor array per side: bits %.0f %.0f %.0f %.0f units of cap_mim_m3_1 %.2f x %.2f "
                      "um, %.1f fF (on when %s), %s\n",
                      s + 1, d.capBit[0], d.capBit[1], d.capBit[2], d.capBit[3], d.capUnitUm, d.capUnitUm,
                      array.mimCap(d.capUnitUm) * 1e15, d.capOnWhenSet ? "the bit is set" : "the bit is clear", base);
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
                          design.arrayCs(code, file.array) * 1e12, zeroHz(file.stage[s], d) * 1e-6,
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
    int lowest = 0;
    for (int code = 1; code < codeCount; ++code)
        if (outcome.roundedFigures[code].gainDb < outcome.roundedFigures[lowest].gainDb)
            lowest = code;
    std::snprintf(line, sizeof line, "lowest gain at 1 GHz: %.2f dB at code %d", outcome.roundedFigures[lowest].gainDb,
                  lowest);
    out << line;
    if (settings.fit.minGainDb > -1000) {
        std::snprintf(line, sizeof line, " (floor %.2f dB)", settings.fit.minGainDb);
        out << line;
    }
    out << "\n";
    for (std::size_t c = 0; c < outcome.checkNames.size(); ++c) {
        std::snprintf(line, sizeof line, "at %s: largest delay step %.2f ps (limit %.1f ps), top code boost "
                      "stage 1 %.2f dB, stage 2 %.2f dB\n",
                      outcome.checkNames[c].c_str(), outcome.checkDelayStep[c] * 1e12,
                      settings.fit.delayStepLimit * 1e12, outcome.checkTopBoostDb[c][0],
                      outcome.checkTopBoostDb[c][1]);
        out << line;
    }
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
