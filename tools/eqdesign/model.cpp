#include "model.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace eqdesign {

namespace {

struct KeySpec {
    const char* name;
    bool mayBeZero;
    const char* meaning;
};

const std::vector<KeySpec>& stageKeys()
{
    static const std::vector<KeySpec> keys = {
        {"gm_s", false, "input pair transconductance per side at the slow corner, S"},
        {"load_ohm", false, "load resistance per side, ohm"},
        {"load_f", false, "load capacitance per side, next stage and wires included, F"},
        {"source_f", true, "parasitic capacitance at each source node, arrays excluded, F"},
        {"gmb_s", true, "input device body transconductance per side, S"},
        {"gds_s", true, "input device output conductance per side, S"},
        {"tail_s", true, "tail output conductance from each source node to ground, S"},
    };
    return keys;
}

const std::vector<KeySpec>& arrayKeys()
{
    static const std::vector<KeySpec> keys = {
        {"unit_res_ohm", false, "one res_high_po unit of the reference length at the slow corner, heads counted, ohm"},
        {"unit_res_ohm_per_um", false, "added resistance per um of unit length at the slow corner, ohm/um"},
        {"unit_res_w_um", false, "unit resistor width, one that Magic's generators draw, um"},
        {"unit_res_l_um", false, "reference unit resistor length, um"},
        {"unit_res_sub_f", true, "reference unit's poly-to-substrate capacitance, both ends, F"},
        {"unit_res_sub_f_per_um", true, "added poly-to-substrate capacitance per um of unit length, F/um"},
        {"unit_cap_f", false, "one cap_mim_m3_1 base unit at the slow corner, F"},
        {"unit_cap_w_um", false, "base capacitor unit width, um"},
        {"unit_cap_l_um", false, "base capacitor unit length, um"},
        {"mim_f_per_um2", false, "cap_mim_m3_1 area capacitance at the slow corner, F/um^2"},
        {"mim_grow_um", true, "growth of each cap_mim_m3_1 side at the slow corner, um"},
        {"switch_l_um", false, "switch channel length, um"},
        {"res_switch_w_um", false, "resistor-leg switch width per leg, um"},
        {"res_switch_ron_ohm_um", false, "resistor-leg switch on-resistance times width, at the source-node common mode, ohm*um"},
        {"cap_switch_w_um", false, "capacitor switch width for one base-size unit, scaled with the unit, um"},
        {"cap_switch_ron_ohm_um", false, "capacitor switch on-resistance times width, source at vss, ohm*um"},
        {"switch_off_f_per_um", true, "off switch drain capacitance per um of width, F/um"},
        {"switch_diff_um", false, "drain and source diffusion length for as, ad, ps, pd, um"},
        {"wire_f", true, "estimated wire capacitance of each array on sa and on sb, F"},
    };
    return keys;
}

double parseNumber(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw InputError(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value))
        throw InputError(where + ": '" + text + "' is not a number");
    return value;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::string plain(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

double seriesCap(double a, double b)
{
    if (a <= 0 || b <= 0)
        return 0;
    return a * b / (a + b);
}

}

bool generatorWidth(double widthUm)
{
    for (double drawn : generatorWidthsUm)
        if (std::abs(widthUm - drawn) < 1e-6)
            return true;
    return false;
}

double ArrayParams::unitRes(double lengthUm) const
{
    return unitResOhm + unitResOhmPerUm * (lengthUm - unitResLengthUm);
}

double ArrayParams::unitLengthForRes(double ohm) const
{
    return unitResLengthUm + (ohm - unitResOhm) / unitResOhmPerUm;
}

double ArrayParams::unitSubstrateCap(double lengthUm) const
{
    return std::max(0.0, unitResSubstrateCap + unitResSubstrateCapPerUm * (lengthUm - unitResLengthUm));
}

double ArrayParams::resSwitchOhm() const
{
    return resSwitchRonOhmUm / resSwitchWidthUm;
}

double ArrayParams::legConductance(int chain, double lengthUm) const
{
    return 1.0 / (2.0 * chain * unitRes(lengthUm) + resSwitchOhm());
}

double ArrayParams::baseLegConductance(double lengthUm) const
{
    return 1.0 / (2.0 * unitRes(lengthUm));
}

// The base takes as many legs as come closest to the switched legs' unit
// length, and then a unit length of its own within the drawable range.
int ArrayParams::baseLegsFor(double conductance, double legUnitUm, const UnitRange& range) const
{
    int legs = std::max(1, static_cast<int>(std::lround(conductance / baseLegConductance(legUnitUm))));
    while (legs > 1 && legs / conductance / 2.0 > unitRes(range.resMaxUm))
        --legs;
    while (legs < 1000 && legs / conductance / 2.0 < unitRes(range.resMinUm))
        ++legs;
    return legs;
}

// The capacitor base takes as many units as come closest to the base unit of
// the stage file, and none when it is below half the smallest unit.
int ArrayParams::baseCapUnitsFor(double farad, const UnitRange& range) const
{
    if (farad < 0.5 * mimCap(range.capMinUm))
        return 0;
    int units = std::max(1, static_cast<int>(std::lround(farad / unitCap)));
    while (units > 1 && farad / units < mimCap(range.capMinUm))
        --units;
    while (units < 1000 && farad / units > mimCap(range.capMaxUm))
        ++units;
    return units;
}

double ArrayParams::mimCap(double sideUm) const
{
    return mimCapPerUm2 * (sideUm + mimGrowUm) * (sideUm + mimGrowUm);
}

double ArrayParams::mimSideForCap(double farad) const
{
    return std::sqrt(std::max(farad, 0.0) / mimCapPerUm2) - mimGrowUm;
}

// The switch scales with its unit, so every unit keeps the base unit's time
// constant down to the narrowest device.
double ArrayParams::capSwitchWidth(double unitFarad) const
{
    return std::max(UnitRange{}.minSwitchWidthUm, capSwitchWidthUm * unitFarad / unitCap);
}

double ArrayParams::capSwitchOhm(double unitFarad) const
{
    return capSwitchRonOhmUm / capSwitchWidth(unitFarad);
}

double ArrayParams::offBranchCap(double unitFarad) const
{
    return seriesCap(unitFarad, capSwitchWidth(unitFarad) * switchOffCapPerUm);
}

std::string stageFileKeys()
{
    std::ostringstream out;
    for (int s = 1; s <= stageCount; ++s)
        for (const auto& key : stageKeys())
            out << "  stage" << s << "." << key.name << "  " << key.meaning << "\n";
    for (const auto& key : arrayKeys())
        out << "  " << key.name << "  " << key.meaning << "\n";
    return out.str();
}

StageFile readStageFile(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot open the stage file");

    std::map<std::string, double> values;
    std::string line;
    int lineNumber = 0;
    while (std::getline(in, line)) {
        ++lineNumber;
        const std::string where = path + ":" + std::to_string(lineNumber);
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            throw InputError(where + ": expected key = value");
        const std::string key = trim(line.substr(0, equals));
        const std::string text = trim(line.substr(equals + 1));
        if (key.empty() || text.empty())
            throw InputError(where + ": expected key = value");
        if (values.count(key))
            throw InputError(where + ": key '" + key + "' given twice");
        values[key] = parseNumber(text, where);
    }

    std::set<std::string> known;
    for (int s = 1; s <= stageCount; ++s)
        for (const auto& key : stageKeys())
            known.insert("stage" + std::to_string(s) + "." + key.name);
    for (const auto& key : arrayKeys())
        known.insert(key.name);
    for (const auto& entry : values)
        if (!known.count(entry.first))
            throw InputError(path + ": unknown key '" + entry.first + "'");

    auto take = [&](const std::string& key, bool mayBeZero) {
        const auto found = values.find(key);
        if (found == values.end())
            throw InputError(path + ": missing key '" + key + "'");
        if (found->second < 0 || (!mayBeZero && found->second == 0))
            throw InputError(path + ": key '" + key + "' must be positive");
        return found->second;
    };

    StageFile file;
    for (int s = 0; s < stageCount; ++s) {
        const std::string prefix = "stage" + std::to_string(s + 1) + ".";
        StageParams& stage = file.stage[s];
        stage.gm = take(prefix + "gm_s", false);
        stage.loadOhm = take(prefix + "load_ohm", false);
        stage.loadCap = take(prefix + "load_f", false);
        stage.sourceCap = take(prefix + "source_f", true);
        stage.bodyGm = take(prefix + "gmb_s", true);
        stage.outputConductance = take(prefix + "gds_s", true);
        stage.tailConductance = take(prefix + "tail_s", true);
    }

    ArrayParams& a = file.array;
    a.unitResOhm = take("unit_res_ohm", false);
    a.unitResOhmPerUm = take("unit_res_ohm_per_um", false);
    a.unitResWidthUm = take("unit_res_w_um", false);
    a.unitResLengthUm = take("unit_res_l_um", false);
    a.unitResSubstrateCap = take("unit_res_sub_f", true);
    a.unitResSubstrateCapPerUm = take("unit_res_sub_f_per_um", true);
    a.unitCap = take("unit_cap_f", false);
    a.unitCapWidthUm = take("unit_cap_w_um", false);
    a.unitCapLengthUm = take("unit_cap_l_um", false);
    a.mimCapPerUm2 = take("mim_f_per_um2", false);
    a.mimGrowUm = take("mim_grow_um", true);
    a.switchLengthUm = take("switch_l_um", false);
    a.resSwitchWidthUm = take("res_switch_w_um", false);
    a.resSwitchRonOhmUm = take("res_switch_ron_ohm_um", false);
    a.capSwitchWidthUm = take("cap_switch_w_um", false);
    a.capSwitchRonOhmUm = take("cap_switch_ron_ohm_um", false);
    a.switchOffCapPerUm = take("switch_off_f_per_um", true);
    a.switchDiffusionUm = take("switch_diff_um", false);
    a.wireCap = take("wire_f", true);

    if (!generatorWidth(a.unitResWidthUm))
        throw InputError(path + ": unit_res_w_um " + plain(a.unitResWidthUm)
                         + " is not a width that Magic's res_high_po generators draw (0.35, 0.69, 1.41, 2.85, 5.73)");

    return file;
}

cplx Degeneration::admittance(double omega) const
{
    if (omega == 0)
        return conductance;
    const cplx s(0.0, omega);
    cplx sideAdmittance = s * fixedSideCap;
    for (const auto& [cap, ohm] : switchedCaps)
        sideAdmittance += 1.0 / (ohm + 1.0 / (s * cap));
    return conductance + 0.5 * sideAdmittance + 0.5 * s * nodeCap;
}

double Degeneration::switchedOnCap() const
{
    double total = 0;
    for (const auto& branch : switchedCaps)
        total += branch.first;
    return total;
}

double Degeneration::effectiveCap() const
{
    return 0.5 * (switchedOnCap() + fixedSideCap) + 0.5 * nodeCap;
}

cplx stageResponse(const StageParams& stage, const Degeneration& degeneration, double frequency)
{
    const double omega = 2.0 * M_PI * frequency;
    const cplx y = degeneration.admittance(omega);
    const cplx load = stage.loadOhm / (1.0 + cplx(0.0, omega * stage.loadOhm * stage.loadCap));
    return stage.gm * load / (1.0 + stage.sourceGm() / (2.0 * y + stage.tailConductance));
}

double zeroHz(const StageParams& stage, const Degeneration& degeneration)
{
    return (degeneration.conductance + 0.5 * stage.tailConductance) / degeneration.effectiveCap() / (2.0 * M_PI);
}

double poleHz(const StageParams& stage, const Degeneration& degeneration)
{
    return (degeneration.conductance + 0.5 * (stage.tailConductance + stage.sourceGm()))
        / degeneration.effectiveCap() / (2.0 * M_PI);
}

bool ArrayDesign::capOn(int code, int bit) const
{
    const bool set = (code >> bit) & 1;
    return capOnWhenSet ? set : !set;
}

double ArrayDesign::arrayCs(int code, const ArrayParams& array) const
{
    double side = capBase * array.mimCap(capBaseUm);
    for (int b = 0; b < codeBits; ++b)
        if (capOn(code, b))
            side += capBit[b] * array.mimCap(capUnitUm);
    return 0.5 * side;
}

double ArrayDesign::sideCap(const ArrayParams& array) const
{
    double side = capBase * array.mimCap(capBaseUm);
    for (double units : capBit)
        side += units * array.mimCap(capUnitUm);
    return side;
}

double ArrayDesign::totalLegs() const
{
    double legs = baseLegs;
    for (double n : resBit)
        legs += n;
    return legs;
}

// The poly of every leg loads sa and sb. An open leg hangs its whole
// half-chain and the switch junction on each node, while a conducting leg
// swings down to a differential ground at its middle and adds about half.
Degeneration ArrayDesign::at(int code, const StageParams& stage, const ArrayParams& array) const
{
    Degeneration d;
    const double unitCap = array.unitSubstrateCap(resUnitUm);
    const double chainCap = halfLegUnits * unitCap;
    const double junctionCap = array.resSwitchWidthUm * array.switchOffCapPerUm;
    d.conductance = baseLegs * array.baseLegConductance(baseUnitUm);
    double legCap = baseLegs * 0.5 * array.unitSubstrateCap(baseUnitUm);
    for (int bit = 0; bit < codeBits; ++bit)
        if (!((code >> bit) & 1)) {
            d.conductance += resBit[bit] * array.legConductance(halfLegUnits, resUnitUm);
            legCap += resBit[bit] * 0.5 * chainCap;
        } else {
            legCap += resBit[bit] * (chainCap + junctionCap);
        }

    const double switched = array.mimCap(capUnitUm);
    d.fixedSideCap = capBase * array.mimCap(capBaseUm);
    for (int bit = 0; bit < codeBits; ++bit) {
        if (capBit[bit] <= 0)
            continue;
        if (capOn(code, bit))
            d.switchedCaps.emplace_back(capBit[bit] * switched, array.capSwitchOhm(switched) / capBit[bit]);
        else
            d.fixedSideCap += capBit[bit] * array.offBranchCap(switched);
    }

    d.nodeCap = stage.sourceCap + 2.0 * array.wireCap + legCap;
    return d;
}

std::string binaryProblem(const ArrayDesign& design, const UnitRange& range)
{
    for (int b = 0; b < codeBits; ++b) {
        const double weight = 1 << b;
        const std::string bit = "bit " + std::to_string(b);
        if (design.resBit[b] <= 0)
            return bit + " of the resistor array switches no leg";
        if (design.resBit[b] != weight)
            return bit + " of the resistor array switches " + plain(design.resBit[b]) + " legs, not "
                + std::to_string(1 << b);
        if (design.capBit[b] <= 0)
            return bit + " of the capacitor array switches no unit";
        if (design.capBit[b] != weight)
            return bit + " of the capacitor array switches " + plain(design.capBit[b]) + " units, not "
                + std::to_string(1 << b);
    }
    if (design.halfLegUnits < 1)
        return "a switched leg has no resistor";
    if (design.resUnitUm < range.resMinUm - 1e-9 || design.resUnitUm > range.resMaxUm + 1e-9)
        return "resistor unit length " + plain(design.resUnitUm) + " um is outside the drawable range";
    if (design.capUnitUm < range.capMinUm - 1e-9 || design.capUnitUm > range.capMaxUm + 1e-9)
        return "capacitor unit side " + plain(design.capUnitUm) + " um is outside the drawable range";
    return "";
}

bool validDesign(const ArrayDesign& design, const SizeLimits& limits, const ArrayParams& array)
{
    if (!binaryProblem(design, limits.range).empty())
        return false;
    if (design.baseLegs < 1 || design.capBase < 0)
        return false;
    if (design.baseUnitUm < limits.range.resMinUm - 1e-9 || design.baseUnitUm > limits.range.resMaxUm + 1e-9)
        return false;
    if (design.capBase > 0
        && (design.capBaseUm < limits.range.capMinUm - 1e-9 || design.capBaseUm > limits.range.capMaxUm + 1e-9))
        return false;
    return design.totalLegs() <= limits.maxLegs + 1e-9 && design.sideCap(array) <= limits.maxSideCap * (1 + 1e-9);
}

}
