#include "design.hpp"
#include "fit.hpp"
#include "model.hpp"
#include "netlist.hpp"
#include "response.hpp"
#include "rounding.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

using namespace eqdesign;

namespace {

std::string cases;
int failures = 0;

void check(bool condition, const std::string& what)
{
    std::printf("%s %s\n", condition ? "ok  " : "FAIL", what.c_str());
    if (!condition)
        ++failures;
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    char text[256];
    std::snprintf(text, sizeof text, "%s: %.6g, expected %.6g +- %.3g", what.c_str(), value, expected, tolerance);
    check(std::abs(value - expected) <= tolerance, text);
}

StageFile goodStages()
{
    return readStageFile(cases + "/stage_good.txt");
}

std::vector<cplx> flat(const PulseSpectrum& spectrum)
{
    return std::vector<cplx>(spectrum.frequency.size(), 1.0);
}

// A single pole of 250 ps after an ideal 500 ps pulse has its peak at the end
// of the pulse and post-cursors exp(-n T / tau); the line delay moves the peak.
void pulseKnownAnswer()
{
    const double tau = 250e-12;
    const double delay = 1e-9;
    const auto channel = channelFromFunction("pole", [&](double hz) {
        return std::exp(cplx(0, -2 * M_PI * hz * delay)) / (1.0 + cplx(0, 2 * M_PI * hz * tau));
    }, 40e9, 10e6);
    near(channel.lossAt(1e9), 10 * std::log10(1 + std::pow(2 * M_PI * 1e9 * tau, 2)), 1e-3, "loss at 1 GHz");

    PulseSettings settings;
    settings.edge = 0;
    const auto spectrum = buildSpectrum(channel, settings);
    const auto set = cursors(spectrum, flat(spectrum), settings);
    near(set.peakTime, delay + 500e-12, 10e-12, "peak at the end of the pulse");
    near(set.main, 1 - std::exp(-2.0), 0.01, "main cursor");
    near(set.cursor[0], 0.0, 0.01, "cursor -2");
    near(set.cursor[1], 0.0, 0.01, "cursor -1");
    near(set.cursor[2], std::exp(-2.0), 0.004, "cursor +1");
    near(set.cursor[3], std::exp(-4.0), 0.004, "cursor +2");
    near(set.isiSum(), std::exp(-2.0) / (1 - std::exp(-2.0)) * (1 - std::exp(-10.0)), 0.01, "ISI sum");
}

void delayKnownAnswer()
{
    const double r = 300, c = 200e-15;
    const StageTransfer pole = [&](double hz) { return 1.0 / (1.0 + cplx(0, 2 * M_PI * hz * r * c)); };
    const double omega = 2 * M_PI * 1e9;
    near(groupDelay(pole, 1e9) * 1e12, r * c / (1 + std::pow(omega * r * c, 2)) * 1e12, 0.01, "RC group delay, ps");
    near(gainDb(pole, 1e9), -10 * std::log10(1 + std::pow(omega * r * c, 2)), 1e-9, "RC gain");

    const StageTransfer lead = [&](double hz) { return 1.0 + cplx(0, 2 * M_PI * hz * r * c); };
    check(groupDelay(lead, 1e9) < 0, "a zero advances the signal");
}

// Ideal degeneration against the textbook transfer of a degenerated pair
void boostKnownAnswer()
{
    StageParams stage{16e-3, 300, 1e-18, 0};
    Degeneration d;
    d.conductance = 1.0 / 250;
    d.fixedSideCap = 2 * 0.8e-12;
    const double rs = 250, cs = 0.8e-12;
    const double dcGain = stage.gm * stage.loadOhm / (1 + stage.gm * rs / 2);
    near(std::abs(stageResponse(stage, d, 0.0)), dcGain, 1e-9, "DC gain gm RL / (1 + gm Rs / 2)");
    near(zeroHz(stage, d), 1 / (2 * M_PI * rs * cs), 1, "zero 1 / (Rs Cs)");
    near(poleHz(stage, d), (1 + stage.gm * rs / 2) / (2 * M_PI * rs * cs), 1, "pole (1 + gm Rs / 2) / (Rs Cs)");

    const double f = 1e9;
    const cplx expected = dcGain * (1.0 + cplx(0, f / zeroHz(stage, d))) / (1.0 + cplx(0, f / poleHz(stage, d)));
    near(std::abs(stageResponse(stage, d, f)), std::abs(expected), 1e-6 * std::abs(expected), "gain at 1 GHz");
    const double boost = 20 * std::log10(std::abs(stageResponse(stage, d, f)) / dcGain);
    near(boost, 3.412, 0.005, "boost at 1 GHz with the zero at 796 MHz and the pole at 2.39 GHz");

    // Body effect and output conductance add to gm at the source node, and
    // each tail's conductance shunts its half of the degeneration.
    StageParams real = stage;
    real.bodyGm = 2.4e-3;
    real.outputConductance = 0.9e-3;
    real.tailConductance = 0.47e-3;
    const double realDc = 16e-3 * 300 / (1 + (16e-3 + 2.4e-3 + 0.9e-3) / (2.0 / rs + 0.47e-3));
    near(std::abs(stageResponse(real, d, 0.0)), realDc, 1e-9, "DC gain gm RL / (1 + (gm + gmb + gds) / (2 / Rs + gtail))");
    near(realDc, 1.4641, 1e-4, "that DC gain is 1.464");
    near(zeroHz(real, d), (1 / rs + 0.5 * 0.47e-3) / (2 * M_PI * cs), 1, "tails move the zero up");
    near(poleHz(real, d), (1 / rs + 0.5 * (0.47e-3 + 19.3e-3)) / (2 * M_PI * cs), 1, "and the pole");
}

// The channel is the inverse of a known two-stage setting times a raised
// cosine, so that setting gives zero ISI and the fit must find it again.
void knownOptimum(double beta, double tolerance)
{
    // The textbook stage keeps the known setting the only one with zero ISI.
    // With the body, output and tail conductances of the stage file the fit
    // from this start leaves three of the four roots 14 to 23 % away with the
    // ISI at 1e-5.
    StageFile file = goodStages();
    for (auto& stage : file.stage)
        stage.bodyGm = stage.outputConductance = stage.tailConductance = 0;
    PulseSettings settings;
    settings.edge = 0;
    const double t = settings.unitInterval;

    FreeElements p(file, 1, false, {0, 0});
    std::vector<double> truth(p.size());
    truth[FreeElements::conductanceIndex(0, 0)] = 1e3 / 220;
    truth[FreeElements::capIndex(0, 0)] = 0.9;
    truth[FreeElements::conductanceIndex(0, 1)] = 1e3 / 110;
    truth[FreeElements::capIndex(0, 1)] = 0.35;

    PulseSpectrum spectrum;
    const double step = 1.0 / settings.window;
    for (int k = 0; k <= settings.points / 2; ++k) {
        const double hz = k * step;
        double shape = 0;
        if (hz <= (1 - beta) / (2 * t))
            shape = t;
        else if (hz <= (1 + beta) / (2 * t))
            shape = t / 2 * (1 + std::cos(M_PI * t / beta * (hz - (1 - beta) / (2 * t))));
        cplx h = 1.0;
        for (int s = 0; s < stageCount; ++s)
            h *= stageResponse(file.stage[s], p.degeneration(truth, 0, s), hz);
        spectrum.frequency.push_back(hz);
        spectrum.value.push_back(shape * std::exp(cplx(0, -2 * M_PI * hz * 2e-9)) / h);
    }

    EqualiserModel model(file, {spectrum}, settings);
    const CodeFigures atTruth = model.evaluate(p, truth, 0);
    near(atTruth.cursors.isiSum(), 0.0, 1e-3, "ISI at the known setting");

    std::vector<double> start = truth;
    start[0] *= 1.3;
    start[1] *= 0.7;
    start[2] *= 0.75;
    start[3] *= 1.3;
    FitSettings fit;
    fit.coupled = false;
    const FitResult result = fitElements(model, p, start, fit);
    check(model.evaluate(p, start, 0).cursors.isiSum() > 0.05, "the start is far from the optimum");
    near(result.isiTotal, 0.0, 1e-4, "ISI after the fit");

    auto roots = [&](const std::vector<double>& v, int s) {
        const Degeneration d = p.degeneration(v, 0, s);
        return std::make_pair(zeroHz(file.stage[s], d), poleHz(file.stage[s], d));
    };
    for (int s = 0; s < stageCount; ++s) {
        const auto expected = roots(truth, s);
        const auto found = roots(result.values, s);
        near(found.first / expected.first, 1.0, tolerance, "stage " + std::to_string(s + 1) + " zero found");
        near(found.second / expected.second, 1.0, tolerance, "stage " + std::to_string(s + 1) + " pole found");
    }
}

Candidate candidate(double score, double baseLegs)
{
    Candidate c;
    c.designs[0].baseLegs = baseLegs;
    c.score = score;
    c.cost = score;
    return c;
}

void roundingOrder()
{
    const Candidate worse = candidate(0.30, 5);
    const Candidate better = candidate(0.20, 9);
    check(pickBest({worse, better}).score == 0.20, "better candidate offered second");
    check(pickBest({better, worse}).score == 0.20, "better candidate offered first");

    Candidate invalid = candidate(0.01, 3);
    invalid.valid = false;
    check(pickBest({invalid, worse}).score == 0.30, "an invalid candidate loses, offered first");
    check(pickBest({worse, invalid}).score == 0.30, "an invalid candidate loses, offered second");

    const Candidate tieLow = candidate(0.25, 4);
    const Candidate tieHigh = candidate(0.25, 6);
    check(pickBest({tieLow, tieHigh}).designs[0].baseLegs == 4, "tie resolved by units, one order");
    check(pickBest({tieHigh, tieLow}).designs[0].baseLegs == 4, "tie resolved by units, other order");

    // Rounding from continuous counts and sizes keeps every bit binary
    const StageFile file = goodStages();
    StagePair fitted;
    for (auto& d : fitted) {
        d.baseLegs = 3.4;
        d.baseUnitUm = 1.734;
        d.resUnitUm = 1.618;
        d.capBase = 22.6;
        d.capUnitUm = 2.537;
    }
    RoundingSettings settings;
    const RoundingResult a = roundArrays(file, fitted, settings);
    check(a.best.valid, "rounded arrays are valid");
    check(a.best.cost <= a.initial.cost, "search never ends worse than plain rounding");
    for (const auto& d : a.best.designs) {
        check(d.baseLegs == std::round(d.baseLegs) && d.capBase == std::round(d.capBase), "whole base counts");
        check(std::abs(d.resUnitUm * 100 - std::round(d.resUnitUm * 100)) < 1e-6
                  && std::abs(d.capUnitUm * 100 - std::round(d.capUnitUm * 100)) < 1e-6,
              "unit sizes on the 0.01 um grid");
        check(binaryProblem(d, UnitRange{}).empty(), "rounded arrays stay binary");
    }
}

void zMappedWeight()
{
    const double t = 500e-12;
    near(matchedZ(0.0, t), 1.0, 1e-12, "z of a root at DC");
    near(matchedZ(1e9, t), std::exp(-M_PI), 1e-12, "z of a root at 1 GHz");
    near(zWeight(0.75), 4.0, 1e-12, "weight 1 / |1 - x|");
    near(zWeight(-0.5), 2.0, 1e-12, "weight 1 / |1 + x| for a negative root");

    PoleZeroSet fitted, rounded;
    fitted.zero = {{200e6, 1e9}};
    fitted.pole = {{2e9, 3e9}};
    rounded = fitted;
    rounded.zero[0][0] = 220e6;
    const double x = matchedZ(200e6, t), xr = matchedZ(220e6, t);
    near(deviationScore(fitted, rounded, t), std::abs(x - xr) / (1 - x), 1e-12, "score of one moved zero");

    PoleZeroSet movedPole = fitted;
    movedPole.pole[0][0] = 2.2e9;
    check(deviationScore(fitted, movedPole, t) < deviationScore(fitted, rounded, t),
          "a 10 % move of a high pole scores lower than of a low zero");
}

ArrayDesign sampleDesign()
{
    ArrayDesign d;
    d.resUnitUm = 1.62;
    d.baseLegs = 3;
    d.baseUnitUm = 1.63;
    d.capUnitUm = 3;
    d.capBase = 20;
    d.capOnWhenSet = false;
    return d;
}

// Conductance-binary legs make 1/Rs fall by one leg per code step, and
// binary capacitor units move Cs by one unit per step.
void arrayBinary()
{
    const StageFile file = goodStages();
    const ArrayParams& array = file.array;
    const ArrayDesign d = sampleDesign();
    check(validDesign(d, SizeLimits{}, array), "binary design is valid");

    const double leg = array.legConductance(1, d.resUnitUm);
    near(leg, 1 / (2 * (430 + 135 * (1.62 - 1.98)) + 1470.0 / 4), 1e-12, "leg conductance, units and switch");
    bool linear = true, csFalls = true;
    for (int code = 0; code + 1 < codeCount; ++code) {
        const auto a = d.at(code, file.stage[0], array);
        const auto b = d.at(code + 1, file.stage[0], array);
        linear = linear && std::abs(a.conductance - b.conductance - leg) < 1e-9;
        const double step = d.arrayCs(code, array) - d.arrayCs(code + 1, array);
        csFalls = csFalls && std::abs(step - 0.5 * array.mimCap(3)) < 1e-20;
    }
    check(linear, "every code step opens exactly one leg's conductance");
    check(csFalls, "every code step takes exactly one capacitor unit out, gates on cb");
    near(array.mimCap(3), 2.23e-15 * 3.245 * 3.245, 1e-20, "capacitor unit from the area law");
    near(1 / d.at(15, file.stage[0], array).conductance, 2 * (430 + 135 * (1.63 - 1.98)) / 3, 1e-9,
         "top code keeps the base legs alone");
    near(d.arrayCs(0, array), 0.5 * (20 * array.mimCap(10) + 15 * array.mimCap(3)), 1e-20, "code 0 has every unit on");

    ArrayDesign rising = d;
    rising.capOnWhenSet = true;
    near(rising.arrayCs(15, array) - rising.arrayCs(0, array), 0.5 * 15 * array.mimCap(3), 1e-20,
         "gates on c make Cs grow with the code");

    const double openLegs = d.at(15, file.stage[0], array).nodeCap;
    const double closedLegs = d.at(0, file.stage[0], array).nodeCap;
    near(openLegs - closedLegs,
         15 * (0.5 * array.unitSubstrateCap(1.62) + array.resSwitchWidthUm * array.switchOffCapPerUm), 1e-20,
         "open legs load the source nodes with their chain and junction");
}

void binaryDesign()
{
    const StageFile file = goodStages();
    const ArrayDesign good = sampleDesign();
    check(binaryProblem(good, UnitRange{}).empty(), "1, 2, 4, 8 legs and units pass");

    auto rejects = [&](ArrayDesign d, const std::string& message, const std::string& what) {
        const std::string problem = binaryProblem(d, UnitRange{});
        check(problem.find(message) != std::string::npos && !validDesign(d, SizeLimits{}, file.array),
              what + " is rejected ('" + problem + "')");
    };
    ArrayDesign d = good;
    d.resBit = {1, 1, 4, 8};
    rejects(d, "bit 1 of the resistor array switches 1 legs, not 2", "a bit of one leg where two belong");
    d = good;
    d.resBit = {5, 5, 12, 26};
    rejects(d, "bit 0 of the resistor array switches 5 legs, not 1", "the first lane's stage-1 legs");
    d = good;
    d.resBit[3] = 0;
    rejects(d, "bit 3 of the resistor array switches no leg", "an empty resistor bit");
    d = good;
    d.capBit = {0, 0, 0, 0};
    rejects(d, "bit 0 of the capacitor array switches no unit", "a capacitor array with no switched unit");
    d = good;
    d.capBit = {2, 4, 8, 16};
    rejects(d, "bit 0 of the capacitor array switches 2 units, not 1", "capacitor bits of twice the weight");
    d = good;
    d.capUnitUm = 1.5;
    rejects(d, "capacitor unit side", "a capacitor unit below the generator's 2 um");
    d = good;
    d.resUnitUm = 0.3;
    rejects(d, "resistor unit length", "a resistor unit below 0.5 um");
}

void netlistPorts()
{
    const StageFile file = goodStages();
    const ArrayDesign d = sampleDesign();
    const ArrayParams& array = file.array;

    const std::string r = resistorArrayNetlist("ctle1_rdeg", d, array, "test");
    const std::string c = capacitorArrayNetlist("ctle1_cdeg", d, array, "test");
    check(r.rfind("* Generated by eqdesign", 0) == 0, "first line says generated");
    check(r.find(".subckt ctle1_rdeg sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss\n") != std::string::npos, "rdeg ports");
    check(c.find(".subckt ctle1_cdeg sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss\n") != std::string::npos, "cdeg ports");
    check(r.find("est. wire") != std::string::npos && c.find("est. wire") != std::string::npos, "wire loads");
    check(c.find(" cb1 vss vss sky130_fd_pr__nfet_01v8") != std::string::npos, "cap gates on cb when on with a clear bit");

    int devices = 0, commented = 0, switches = 0, withAreas = 0, resistorLegs = 0, wide = 0;
    for (const std::string& text : {r, c}) {
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);) {
            if (line.empty() || line[0] != 'x')
                continue;
            ++devices;
            commented += line.find(" $ ") != std::string::npos;
            if (line.find("nfet_01v8") != std::string::npos) {
                ++switches;
                withAreas += line.find(" as=") != std::string::npos && line.find(" ad=") != std::string::npos
                    && line.find(" ps=") != std::string::npos && line.find(" pd=") != std::string::npos;
            }
            if (line.find("res_high_po") != std::string::npos) {
                wide += line.find(" w=2.85 ") != std::string::npos;
                if (line.find(" sa ") != std::string::npos)
                    resistorLegs += std::stoi(line.substr(line.find(" m=") + 3));
            }
        }
    }
    check(devices > 0 && commented == devices, "every device carries a reason");
    check(switches == 15 + 8 && withAreas == switches, "one switch a leg and one a bit and side, all with junction areas");
    check(resistorLegs == 3 + 15, "legs from sa add up");
    check(wide == 2 + 30, "every resistor at the unit's generator width");
}

// Arrays read back from their netlists must switch 2^k units with bit k
void netlistBinary()
{
    const StageFile file = goodStages();
    const ArrayDesign d = sampleDesign();
    const ArrayBits r = readArrayBits(resistorArrayNetlist("ctle1_rdeg", d, file.array, "test"), "written rdeg");
    const ArrayBits c = readArrayBits(capacitorArrayNetlist("ctle1_cdeg", d, file.array, "test"), "written cdeg");
    check(r.resistor && r.sideA == std::array<int, codeBits>{1, 2, 4, 8}, "written resistor array reads 1, 2, 4, 8 legs");
    check(!c.resistor && c.sideA == std::array<int, codeBits>{1, 2, 4, 8} && c.sideB == c.sideA,
          "written capacitor array reads 1, 2, 4, 8 units on each side");
    check(binaryNetlistProblem(r).empty() && binaryNetlistProblem(c).empty(), "written arrays are binary");

    auto problem = [&](const std::string& name, const std::string& message) {
        const std::string found = binaryNetlistProblem(readArrayFile(cases + "/" + name));
        check(found.find(message) != std::string::npos, name + " is not binary ('" + found + "')");
    };
    problem("array_first_lane_rdeg.spice", "bit 0 switches 5 legs, not 1");
    problem("array_first_lane_cdeg.spice", "bit 0 switches nothing on sa");
    problem("array_nonbinary_rdeg.spice", "bit 1 switches 1 legs, not 2");
    problem("array_empty_bit_cdeg.spice", "bit 2 switches nothing on sa");

    auto fails = [&](const std::string& name, const std::string& message) {
        try {
            readArrayFile(cases + "/" + name);
        } catch (const InputError& error) {
            check(std::string(error.what()).find(message) != std::string::npos,
                  name + " fails with '" + message + "' (" + error.what() + ")");
            return;
        }
        check(false, name + " must fail");
    };
    fails("array_unequal_legs_rdeg.spice", "the switched legs are not identical");
    fails("array_garbled_cdeg.spice", "'3um' is not a number");
    fails("no_such_array.spice", "cannot open the array netlist");
}

// The arrays in the tree, as make arrays wrote them
void writtenArrays(const std::string& directory)
{
    for (const char* stage : {"ctle1", "ctle2"})
        for (const char* kind : {"_rdeg", "_cdeg"}) {
            const std::string name = std::string(stage) + kind;
            const std::string path = directory + "/" + name + ".spice";
            std::ifstream in(path);
            std::string first;
            std::getline(in, first);
            check(first.rfind("* Generated by eqdesign", 0) == 0, path + " says it is generated");
            const ArrayBits bits = readArrayFile(path);
            check(bits.name == name, path + " holds " + name);
            check(bits.resistor == (std::string(kind) == "_rdeg"), path + " switches the kind its name says");
            const std::string found = binaryNetlistProblem(bits);
            check(found.empty(), path + " is binary" + (found.empty() ? "" : " ('" + found + "')"));
        }
}

void stageFileRoundTrip()
{
    const StageFile file = goodStages();
    near(file.stage[0].gm, 16e-3, 1e-12, "stage1.gm_s read");
    near(file.stage[1].loadCap, 100e-15, 1e-20, "stage2.load_f read");
    near(file.array.unitCap, 234e-15, 1e-20, "unit_cap_f read");
    near(file.array.unitResOhmPerUm, 135, 1e-12, "unit_res_ohm_per_um read");
    near(file.array.mimGrowUm, 0.245, 1e-12, "mim_grow_um read");

    auto fails = [&](const std::string& name, const std::string& message) {
        try {
            readStageFile(cases + "/" + name);
        } catch (const InputError& error) {
            check(std::string(error.what()).find(message) != std::string::npos,
                  name + " fails with '" + message + "'");
            return;
        }
        check(false, name + " must fail");
    };
    fails("stage_garbled_value.txt", "is not a number");
    fails("stage_missing_key.txt", "missing key 'stage2.gm_s'");
    fails("stage_unknown_key.txt", "unknown key 'stage1.gm'");
    fails("no_such_file.txt", "cannot open");
    fails("stage_wrong_width.txt", "is not a width that Magic's res_high_po generators draw");

    try {
        readChannelTable(cases + "/channel_garbled.txt");
        check(false, "garbled channel must fail");
    } catch (const InputError& error) {
        check(std::string(error.what()).find(":41: expected three numbers") != std::string::npos,
              "garbled channel names its line");
    }
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> tests = {
        {"pulse_known_answer", pulseKnownAnswer},
        {"delay_known_answer", delayKnownAnswer},
        {"boost_known_answer", boostKnownAnswer},
        {"known_optimum", [] { knownOptimum(1.0, 0.01); }},
        {"known_optimum_narrow_band", [] { knownOptimum(0.5, 0.03); }},
        {"rounding_order", roundingOrder},
        {"zmapped_weight", zMappedWeight},
        {"array_binary", arrayBinary},
        {"binary_design", binaryDesign},
        {"netlist_ports", netlistPorts},
        {"netlist_binary", netlistBinary},
        {"written_arrays", [] { writtenArrays(cases); }},
        {"stage_file_round_trip", stageFileRoundTrip},
    };
    if (argc != 3 || !tests.count(argv[1])) {
        std::fprintf(stderr, "usage: eqdesign_tests TEST CASES_DIR\n");
        return 2;
    }
    cases = argv[2];
    try {
        tests.at(argv[1])();
    } catch (const std::exception& error) {
        std::printf("FAIL %s threw: %s\n", argv[1], error.what());
        return 1;
    }
    return failures == 0 ? 0 : 1;
}
