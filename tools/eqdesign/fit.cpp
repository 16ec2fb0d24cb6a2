#include "fit.hpp"

#include <glpk.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace eqdesign {

FreeElements::FreeElements(const StageFile& file, int codes, bool monotonic,
                           std::array<int, stageCount> capDirection, SizeLimits limits)
    : file(file), codeTotal(codes), monotonic(monotonic), capDirection(capDirection), limits(limits)
{
}

double FreeElements::nodeCap(int stage) const
{
    return file.stage[stage].sourceCap + 2.0 * file.array.wireCap;
}

Degeneration FreeElements::degeneration(const std::vector<double>& v, int code, int stage) const
{
    Degeneration d;
    d.conductance = v[conductanceIndex(code, stage)] * 1e-3;
    d.fixedSideCap = 2.0 * v[capIndex(code, stage)] * 1e-12;
    d.nodeCap = nodeCap(stage);
    return d;
}

double FreeElements::lower(int i) const
{
    return i % 2 == 0 ? 0.2 : 0.005;
}

double FreeElements::upper(int i) const
{
    if (i % 2 == 0)
        return 200.0;
    return 0.5 * limits.maxSideCap * 1e12;
}

double FreeElements::scale(int i) const
{
    return i % 2 == 0 ? 1.0 : 0.1;
}

std::vector<int> FreeElements::affectedCodes(int i) const
{
    return {i / (2 * stageCount)};
}

std::vector<LinearRow> FreeElements::softRows() const
{
    std::vector<LinearRow> rows;
    if (!monotonic)
        return rows;
    for (int k = 0; k + 1 < codeTotal; ++k)
        for (int s = 0; s < stageCount; ++s) {
            rows.push_back({{{conductanceIndex(k + 1, s), 1.0}, {conductanceIndex(k, s), -1.0}}, 0.0});
            if (capDirection[s] != 0) {
                const double sign = capDirection[s];
                rows.push_back({{{capIndex(k, s), sign}, {capIndex(k + 1, s), -sign}}, 0.0});
            }
        }
    return rows;
}

ArrayElements::ArrayElements(const StageFile& file, const StagePairShape& shape, SizeLimits limits)
    : file(file), shape(shape), limits(limits)
{
}

ArrayDesign ArrayElements::design(const std::vector<double>& v, int stage) const
{
    const int base = stage * perStage;
    ArrayDesign d;
    d.resUnitUm = v[base + 1];
    d.baseLegs = file.array.baseLegsFor(v[base] * 1e-3, d.resUnitUm, limits.range);
    d.baseUnitUm = file.array.unitLengthForRes(d.baseLegs / (2.0 * v[base] * 1e-3));
    const double baseCap = v[base + 2] * file.array.unitCap;
    d.capBase = file.array.baseCapUnitsFor(baseCap, limits.range);
    d.capBaseUm = d.capBase > 0 ? file.array.mimSideForCap(baseCap / d.capBase) : file.array.unitCapWidthUm;
    d.capUnitUm = file.array.mimSideForCap(v[base + 3] * capScale);
    d.capOnWhenSet = shape[stage].capOnWhenSet;
    d.halfLegUnits = shape[stage].halfLegUnits;
    return d;
}

std::vector<double> ArrayElements::pack(const std::array<ArrayDesign, stageCount>& designs) const
{
    std::vector<double> v;
    for (const auto& d : designs) {
        v.push_back(d.baseLegs * file.array.baseLegConductance(d.baseUnitUm) * 1e3);
        v.push_back(d.resUnitUm);
        v.push_back(d.capBase * file.array.mimCap(d.capBaseUm) / file.array.unitCap);
        v.push_back(file.array.mimCap(d.capUnitUm) / capScale);
    }
    return v;
}

Degeneration ArrayElements::degeneration(const std::vector<double>& v, int code, int stage) const
{
    return design(v, stage).at(code, file.stage[stage], file.array);
}

Degeneration ArrayElements::degenerationAt(const std::vector<double>& v, int code, int stage,
                                           const StageFile& corner) const
{
    return design(v, stage).at(code, corner.stage[stage], corner.array);
}

double ArrayElements::lower(int i) const
{
    switch (i % perStage) {
    case 0:
        return file.array.baseLegConductance(limits.range.resMaxUm) * 1e3;
    case 1:
        return limits.range.resMinUm;
    case 2:
        return 0.0;
    default:
        return file.array.mimCap(limits.range.capMinUm) / capScale;
    }
}

double ArrayElements::upper(int i) const
{
    switch (i % perStage) {
    case 0:
        return (limits.maxLegs - (codeCount - 1)) * file.array.baseLegConductance(limits.range.resMinUm) * 1e3;
    case 1:
        return limits.range.resMaxUm;
    case 2:
        return limits.maxSideCap / file.array.unitCap;
    default:
        return file.array.mimCap(limits.range.capMaxUm) / capScale;
    }
}

std::vector<int> ArrayElements::affectedCodes(int i) const
{
    (void)i;
    std::vector<int> all(codeCount);
    for (int k = 0; k < codeCount; ++k)
        all[k] = k;
    return all;
}

// Base and switched capacitance of one side within the size limit
std::vector<LinearRow> ArrayElements::hardRows() const
{
    std::vector<LinearRow> rows;
    for (int s = 0; s < stageCount; ++s) {
        const int first = s * perStage;
        rows.push_back({{{first + 2, file.array.unitCap / capScale}, {first + 3, double(codeCount - 1)}},
                        limits.maxSideCap / capScale});
    }
    return rows;
}

EqualiserModel::EqualiserModel(const StageFile& file, std::vector<PulseSpectrum> spectra, PulseSettings pulse)
    : file(file), spectra(std::move(spectra)), pulse(pulse)
{
}

CodeFigures EqualiserModel::evaluate(const std::array<Degeneration, stageCount>& degenerations,
                                     const PulseSpectrum& spectrum) const
{
    std::vector<cplx> equaliser(spectrum.frequency.size());
    for (std::size_t j = 0; j < equaliser.size(); ++j) {
        cplx h = 1.0;
        for (int s = 0; s < stageCount; ++s)
            h *= stageResponse(file.stage[s], degenerations[s], spectrum.frequency[j]);
        equaliser[j] = h;
    }

    CodeFigures figures;
    figures.cursors = cursors(spectrum, equaliser, pulse);
    const StageTransfer total = [&](double hz) {
        cplx h = 1.0;
        for (int s = 0; s < stageCount; ++s)
            h *= stageResponse(file.stage[s], degenerations[s], hz);
        return h;
    };
    figures.gainDb = gainDb(total, metricFrequency);
    figures.dcGainDb = gainDb(total, 0.0);
    figures.delay = groupDelay(total, metricFrequency);
    for (int s = 0; s < stageCount; ++s) {
        const StageTransfer one = [&](double hz) {
            return stageResponse(file.stage[s], degenerations[s], hz);
        };
        figures.stageBoostDb[s] = gainDb(one, metricFrequency) - gainDb(one, 0.0);
    }
    return figures;
}

CodeFigures EqualiserModel::evaluate(const Parametrization& p, const std::vector<double>& v, int code) const
{
    std::array<Degeneration, stageCount> degenerations;
    for (int s = 0; s < stageCount; ++s)
        degenerations[s] = p.degeneration(v, code, s);
    return evaluate(degenerations, spectra.at(code));
}

double stagePairDelay(const StageFile& corner, const std::array<Degeneration, stageCount>& degenerations,
                      double hz)
{
    const StageTransfer total = [&](double f) {
        cplx h = 1.0;
        for (int s = 0; s < stageCount; ++s)
            h *= stageResponse(corner.stage[s], degenerations[s], f);
        return h;
    };
    return groupDelay(total, hz);
}

namespace {

// Delays of every code at each check corner, in ps
std::vector<std::vector<double>> cornerDelays(const Parametrization& p, const std::vector<double>& v,
                                              const FitSettings& settings, double hz)
{
    std::vector<std::vector<double>> delays;
    if (!p.geometric() || !settings.coupled)
        return delays;
    for (const StageFile* corner : settings.checkCorners) {
        std::vector<double> row;
        for (int k = 0; k < p.codes(); ++k) {
            std::array<Degeneration, stageCount> d;
            for (int s = 0; s < stageCount; ++s)
                d[s] = p.degenerationAt(v, k, s, *corner);
            row.push_back(stagePairDelay(*corner, d, hz) * 1e12);
        }
        delays.push_back(row);
    }
    return delays;
}

double rowValue(const LinearRow& row, const std::vector<double>& v)
{
    double sum = 0;
    for (const auto& [index, coefficient] : row.terms)
        sum += coefficient * v[index];
    return sum;
}

double topBoostShortfall(const CodeFigures& top, const FitSettings& settings, int s)
{
    return std::max(0.0, settings.topStageBoostDb - top.stageBoostDb[s]);
}

struct Merit {
    double isi = 0;
    double violation = 0;
    double total(double penalty) const { return isi + penalty * violation; }
};

std::vector<CodeFigures> evaluateAll(const EqualiserModel& model, const Parametrization& p,
                                     const std::vector<double>& v)
{
    std::vector<CodeFigures> figures;
    for (int k = 0; k < p.codes(); ++k)
        figures.push_back(model.evaluate(p, v, k));
    return figures;
}

Merit meritOf(const std::vector<CodeFigures>& figures, const Parametrization& p,
              const std::vector<double>& v, const FitSettings& settings)
{
    Merit merit;
    for (const auto& f : figures)
        merit.isi += f.cursors.isiSum();
    merit.violation = constraintViolation(figures, p, v, settings);
    return merit;
}

}

// Violations are counted in ps of delay step, dB of gain step or boost, and
// in each soft row's own units.
double constraintViolation(const std::vector<CodeFigures>& figures, const Parametrization& p,
                           const std::vector<double>& v, const FitSettings& settings)
{
    double violation = 0;
    for (const auto& row : p.softRows())
        violation += std::max(0.0, rowValue(row, v) - row.bound);
    if (!settings.coupled)
        return violation;
    for (std::size_t k = 0; k + 1 < figures.size(); ++k) {
        const double delayStep = std::abs(figures[k + 1].delay - figures[k].delay);
        violation += std::max(0.0, delayStep - settings.delayStepLimit) * 1e12;
        const double gainStep = std::abs(figures[k + 1].gainDb - figures[k].gainDb);
        violation += std::max(0.0, gainStep - settings.gainStepLimitDb);
    }
    for (int s = 0; s < stageCount; ++s)
        violation += topBoostShortfall(figures.back(), settings, s);
    for (const auto& f : figures)
        violation += std::max(0.0, settings.minGainDb - f.gainDb);
    for (const auto& delays : cornerDelays(p, v, settings, settings.metricFrequency))
        for (std::size_t k = 0; k + 1 < delays.size(); ++k)
            violation += std::max(0.0, std::abs(delays[k + 1] - delays[k]) - settings.delayStepLimit * 1e12);
    return violation;
}

FitResult fitElements(const EqualiserModel& model, const Parametrization& p, std::vector<double> v,
                      const FitSettings& settings)
{
    const int n = p.size();
    const int codes = p.codes();
    const int cursorCount = model.pulseSettings().lastCursor - model.pulseSettings().firstCursor;
    const auto hardRows = p.hardRows();
    const auto softRows = p.softRows();

    for (int i = 0; i < n; ++i)
        v[i] = std::clamp(v[i], p.lower(i), p.upper(i));

    auto figures = evaluateAll(model, p, v);
    Merit merit = meritOf(figures, p, v, settings);
    double radius = settings.initialRadius;
    FitResult result;

    for (int iteration = 0; iteration < settings.maxIterations && radius > 1e-5; ++iteration) {
        result.iterations = iteration + 1;

        // Sensitivities by forward differences
        std::vector<std::vector<CodeFigures>> moved(n);
        std::vector<std::vector<std::vector<double>>> movedCorners(n);
        const auto corners = cornerDelays(p, v, settings, model.metricFrequency);
        std::vector<double> steps(n);
        for (int i = 0; i < n; ++i) {
            steps[i] = 1e-4 * std::max(std::abs(v[i]), p.scale(i));
            std::vector<double> trial = v;
            trial[i] += steps[i];
            moved[i] = figures;
            for (int k : p.affectedCodes(i))
                moved[i][k] = model.evaluate(p, trial, k);
            movedCorners[i] = cornerDelays(p, trial, settings, model.metricFrequency);
        }

        glp_prob* lp = glp_create_prob();
        glp_set_obj_dir(lp, GLP_MIN);
        std::vector<int> ia{0}, ja{0};
        std::vector<double> ar{0.0};

        // Step variables inside the trust region
        glp_add_cols(lp, n);
        for (int i = 0; i < n; ++i) {
            const double reach = radius * std::max(std::abs(v[i]), p.scale(i));
            const double low = std::max(-reach, p.lower(i) - v[i]);
            const double high = std::min(reach, p.upper(i) - v[i]);
            if (high - low < 1e-15)
                glp_set_col_bnds(lp, i + 1, GLP_FX, low, low);
            else
                glp_set_col_bnds(lp, i + 1, GLP_DB, low, high);
        }

        auto addSlack = [&](double cost) {
            const int column = glp_add_cols(lp, 1);
            glp_set_col_bnds(lp, column, GLP_LO, 0.0, 0.0);
            glp_set_obj_coef(lp, column, cost);
            return column;
        };
        auto addRow = [&](int type, double low, double high) {
            const int row = glp_add_rows(lp, 1);
            glp_set_row_bnds(lp, row, type, low, high);
            return row;
        };
        auto put = [&](int row, int column, double value) {
            if (value == 0)
                return;
            ia.push_back(row);
            ja.push_back(column);
            ar.push_back(value);
        };

        // Absolute cursors split into positive and negative parts
        for (int k = 0; k < codes; ++k)
            for (int c = 0; c < cursorCount; ++c) {
                const double value = figures[k].cursors.cursor[c];
                const int row = addRow(GLP_FX, -value, -value);
                for (int i = 0; i < n; ++i) {
                    const double slope = (moved[i][k].cursors.cursor[c] - value) / steps[i];
                    put(row, i + 1, slope);
                }
                put(row, addSlack(1.0), -1.0);
                put(row, addSlack(1.0), 1.0);
            }

        for (const auto& r : hardRows) {
            const int row = addRow(GLP_UP, 0.0, r.bound - rowValue(r, v));
            for (const auto& [index, coefficient] : r.terms)
                put(row, index + 1, coefficient);
        }
        for (const auto& r : softRows) {
            const int row = addRow(GLP_UP, 0.0, r.bound - rowValue(r, v));
            for (const auto& [index, coefficient] : r.terms)
                put(row, index + 1, coefficient);
            put(row, addSlack(settings.penalty), -1.0);
        }

        // Compressed delay and gain steps, both signs
        if (settings.coupled) {
            auto addStepRows = [&](auto quantity, double limit, double weight) {
                for (int k = 0; k + 1 < codes; ++k) {
                    const double step = quantity(figures[k + 1]) - quantity(figures[k]);
                    for (int sign : {1, -1}) {
                        const int row = addRow(GLP_UP, 0.0, limit - sign * step);
                        for (int i = 0; i < n; ++i) {
                            const double slope = (quantity(moved[i][k + 1]) - quantity(figures[k + 1])
                                                  - quantity(moved[i][k]) + quantity(figures[k]))
                                / steps[i];
                            put(row, i + 1, sign * slope);
                        }
                        put(row, addSlack(settings.penalty * weight), -1.0);
                    }
                }
            };
            addStepRows([](const CodeFigures& f) { return f.delay * 1e12; },
                        settings.delayStepLimit * 1e12, 1.0);
            addStepRows([](const CodeFigures& f) { return f.gainDb; }, settings.gainStepLimitDb, 1.0);

            // The same delay limit at every check corner
            for (std::size_t c = 0; c < corners.size(); ++c)
                for (int k = 0; k + 1 < codes; ++k) {
                    const double step = corners[c][k + 1] - corners[c][k];
                    for (int sign : {1, -1}) {
                        const int row = addRow(GLP_UP, 0.0, settings.delayStepLimit * 1e12 - sign * step);
                        for (int i = 0; i < n; ++i) {
                            const double slope = (movedCorners[i][c][k + 1] - corners[c][k + 1]
                                                  - movedCorners[i][c][k] + corners[c][k])
                                / steps[i];
                            put(row, i + 1, sign * slope);
                        }
                        put(row, addSlack(settings.penalty), -1.0);
                    }
                }

            // Gain at 1 GHz above its floor at every code
            for (int k = 0; k < codes; ++k) {
                const int row = addRow(GLP_LO, settings.minGainDb - figures[k].gainDb, 0.0);
                for (int i = 0; i < n; ++i)
                    put(row, i + 1, (moved[i][k].gainDb - figures[k].gainDb) / steps[i]);
                put(row, addSlack(settings.penalty), 1.0);
            }

            if (settings.topStageBoostDb > 0)
                for (int s = 0; s < stageCount; ++s) {
                    const auto& top = figures[codes - 1];
                    const int row = addRow(GLP_LO, settings.topStageBoostDb - top.stageBoostDb[s], 0.0);
                    for (int i = 0; i < n; ++i)
                        put(row, i + 1, (moved[i][codes - 1].stageBoostDb[s] - top.stageBoostDb[s]) / steps[i]);
                    put(row, addSlack(settings.penalty), 1.0);
                }
        }

        glp_load_matrix(lp, static_cast<int>(ia.size()) - 1, ia.data(), ja.data(), ar.data());
        glp_smcp control;
        glp_init_smcp(&control);
        control.msg_lev = GLP_MSG_OFF;
        control.presolve = GLP_ON;
        const int code = glp_simplex(lp, &control);
        if (code != 0 || glp_get_status(lp) != GLP_OPT) {
            glp_delete_prob(lp);
            radius *= 0.5;
            continue;
        }

        std::vector<double> trial = v;
        for (int i = 0; i < n; ++i)
            trial[i] = std::clamp(v[i] + glp_get_col_prim(lp, i + 1), p.lower(i), p.upper(i));
        glp_delete_prob(lp);

        const auto trialFigures = evaluateAll(model, p, trial);
        const Merit trialMerit = meritOf(trialFigures, p, trial, settings);
        if (settings.verbose)
            std::fprintf(stderr, "  iteration %d radius %.3g merit %.5f -> %.5f\n", iteration + 1, radius,
                         merit.total(settings.penalty), trialMerit.total(settings.penalty));
        if (trialMerit.total(settings.penalty) < merit.total(settings.penalty) - 1e-9) {
            v = trial;
            figures = trialFigures;
            merit = trialMerit;
            radius = std::min(radius * 1.5, 0.5);
        } else {
            radius *= 0.35;
        }
    }

    result.values = v;
    result.figures = figures;
    result.merit = merit.total(settings.penalty);
    result.isiTotal = merit.isi;
    result.violation = merit.violation;
    return result;
}

}
