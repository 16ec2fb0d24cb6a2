#include "model.hpp"

#include <cmath>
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
    };
    return keys;
}

const std::vector<KeySpec>& arrayKeys()
{
    static const std::vector<KeySpec> keys = {
        {"unit_res_ohm", false, "one res_high_po unit at the slow corner, heads counted, ohm"},
        {"unit_res_w_um", false, "unit resistor width, um"},
        {"unit_res_l_um", false, "unit resistor length, um"},
        {"unit_res_sub_f", true, "unit resistor poly-to-substrate capacitance, both ends, F"},
        {"unit_cap_f", false, "one cap_mim_m3_1 unit at the slow corner, F"},
        {"unit_cap_w_um", false, "unit capacitor width, um"},
        {"unit_cap_l_um", false, "unit capacitor length, um"},
        {"switch_l_um", false, "switch channel length, um"},
        {"res_switch_w_um", false, "resistor-leg switch width per leg, um"},
        {"res_switch_ron_ohm_um", false, "resistor-leg switch on-resistance times width, at the source-node common mode, ohm*um"},
        {"cap_switch_w_um", false, "capacitor switch width per unit capacitor, um"},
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

double seriesCap(double a, double b)
{
    if (a <= 0 || b <= 0)
        return 0;
    return a * b / (a + b);
}

}

double ArrayParams::legConductance(int chain) const
{
    return 1.0 / (2.0 * chain * unitResOhm + resSwitchRonOhmUm / resSwitchWidthUm);
}

double ArrayParams::baseLegConductance(int chain) const
{
    return 1.0 / (2.0 * chain * unitResOhm);
}

double ArrayParams::offBranchCapPerUnit() const
{
    return seriesCap(unitCap, capSwitchWidthUm * switchOffCapPerUm);
}

double ArrayParams::capSwitchOhmPerUnit() const
{
    return capSwitchRonOhmUm / capSwitchWidthUm;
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
    }

    ArrayParams& a = file.array;
    a.unitResOhm = take("unit_res_ohm", false);
    a.unitResWidthUm = take("unit_res_w_um", false);
    a.unitResLengthUm = take("unit_res_l_um", false);
    a.unitResSubstrateCap = take("unit_res_sub_f", true);
    a.unitCap = take("unit_cap_f", false);
    a.unitCapWidthUm = take("unit_cap_w_um", false);
    a.unitCapLengthUm = take("unit_cap_l_um", false);
    a.switchLengthUm = take("switch_l_um", false);
    a.resSwitchWidthUm = take("res_switch_w_um", false);
    a.resSwitchRonOhmUm = take("res_switch_ron_ohm_um", false);
    a.capSwitchWidthUm = take("cap_switch_w_um", false);
    a.capSwitchRonOhmUm = take("cap_switch_ron_ohm_um", false);
    a.switchOffCapPerUm = take("switch_off_f_per_um", true);
    a.switchDiffusionUm = take("switch_diff_um", false);
    a.wireCap = take("wire_f", true);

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
    return stage.gm * load / (1.0 + stage.gm / (2.0 * y));
}

double zeroHz(const Degeneration& degeneration)
{
    return degeneration.conductance / degeneration.effectiveCap() / (2.0 * M_PI);
}

double poleHz(const StageParams& stage, const Degeneration& degeneration)
{
    return (degeneration.conductance + 0.5 * stage.gm) / degeneration.effectiveCap() / (2.0 * M_PI);
}

bool ArrayDesign::capOn(int code, int bit) const
{
    const bool set = (code >> bit) & 1;
    return capOnWhenSet ? set : !set;
}

double ArrayDesign::arrayCs(int code, const ArrayParams& array) const
{
    double side = capBase;
    for (int b = 0; b < codeBits; ++b)
        if (capOn(code, b))
            side += capBit[b];
    return 0.5 * side * array.unitCap;
}

double ArrayDesign::totalLegs() const
{
    double legs = resBase;
    for (double n : resBit)
        legs += n;
    return legs;
}

// The poly of every leg loads sa and sb. An open leg hangs its whole
// half-chain and the switch junction on each node, while a conducting leg
// swings down to a differential ground at its switch and adds about half.
Degeneration ArrayDesign::at(int code, const StageParams& stage, const ArrayParams& array) const
{
    Degeneration d;
    const double chainCap = halfLegUnits * array.unitResSubstrateCap;
    const double junctionCap = array.resSwitchWidthUm * array.switchOffCapPerUm;
    d.conductance = resBase * array.baseLegConductance(halfLegUnits);
    double legCap = resBase * 0.5 * chainCap;
    for (int bit = 0; bit < codeBits; ++bit)
        if (!((code >> bit) & 1)) {
            d.conductance += resBit[bit] * array.legConductance(halfLegUnits);
            legCap += resBit[bit] * 0.5 * chainCap;
        } else {
            legCap += resBit[bit] * (chainCap + junctionCap);
        }

    d.fixedSideCap = capBase * array.unitCap;
    for (int bit = 0; bit < codeBits; ++bit) {
        if (capBit[bit] <= 0)
            continue;
        if (capOn(code, bit))
            d.switchedCaps.emplace_back(capBit[bit] * array.unitCap,
                                        array.capSwitchOhmPerUnit() / capBit[bit]);
        else
            d.fixedSideCap += capBit[bit] * array.offBranchCapPerUnit();
    }

    d.nodeCap = stage.sourceCap + 2.0 * array.wireCap + legCap;
    return d;
}

double totalSideCapUnits(const ArrayDesign& design)
{
    double units = design.capBase;
    for (double n : design.capBit)
        units += n;
    return units;
}

bool validDesign(const ArrayDesign& design, const SizeLimits& limits)
{
    if (design.resBase < 1 || design.capBase < 0)
        return false;
    for (int b = 0; b < codeBits; ++b)
        if (design.resBit[b] < 0 || design.capBit[b] < 0)
            return false;
    if (design.totalLegs() > limits.maxLegs + 1e-9 || totalSideCapUnits(design) > limits.maxSideCapUnits + 1e-9)
        return false;
    return superIncreasing(design.resBit) && superIncreasing(design.capBit);
}

bool superIncreasing(const std::array<double, codeBits>& weights)
{
    double below = 0;
    for (double w : weights) {
        if (w < below - 1e-9)
            return false;
        below += w;
    }
    return true;
}

}
