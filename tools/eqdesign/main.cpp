#include "design.hpp"
#include "netlist.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

using namespace eqdesign;

namespace {

const char* usage = R"(usage: eqdesign --stage FILE --channel FILE [--channel FILE ...] [options]

Fits the two CTLE stages' source degeneration for 16 codes by iterated linear
programming on the summed ISI cursors, with binary-weighted arrays (bit k
switches 2^k legs or capacitor units beside a fixed base), rounds them to
whole units and drawable sizes, and writes their netlists and a summary table.

options:
  --stage FILE              stage model, key = value (see below)
  --check-stage FILE        the same figures at another corner, where the arrays
                            must also keep the delay step (repeatable)
  --channel FILE            channel S21 table, one per length; codes between the
                            tabulated losses blend log magnitude and phase
  --output-dir DIR          write ctle1_rdeg, ctle1_cdeg, ctle2_rdeg, ctle2_cdeg .spice
  --summary FILE            write the per-code summary table
  --loss-range LOW:HIGH     channel loss at 1 GHz of code 0 and code 15, dB (4:16)
  --delay-step-ps X         largest group-delay step at 1 GHz between codes (10)
  --gain-step-db X          largest gain step at 1 GHz between codes (1.0)
  --top-stage-boost-db X    least boost of each stage at the top code (8.0)
  --min-gain-db X           least gain at 1 GHz of both stages at any code (none)
  --edge-ps X               transmit edge, linear ramp 0 to 100 % (60)
  --reach N                 rounding search, +-N units on each element (3)
  --gain-tolerance-db X     rounding keeps the 1 GHz gain within X of the fit (0.3)
  --realise-tolerance X     relative Rs, Cs error that the arrays must meet (0.05)
  --max-legs N              resistor legs in one array, base included (400)
  --max-side-cap-pf X       capacitance of one array on sa or on sb, pF (6)
  --drawn-stage N           stage N (1 or 2) is drawn, so its array netlists
                            carry no estimated wire loads (repeatable)
  --half-leg-units N        units in series on each side of a leg switch (0: the
                            fewest that keep the unit within its drawable length)
  --iterations N            most LP iterations in each fit (300)
  --verbose                 print the iterations
  --help                    this text

channel table: '#' lines are comments, data lines hold three numbers. A
comment naming the columns sets their meaning: 'freq_hz re im' (the default)
for S21 as real and imaginary parts, or 'freq_hz mag_db phase_deg' (also
'freq_hz sdd21_db sdd21_phase_deg') for magnitude in dB and phase in degrees.
Frequencies rise and reach at least 4 GHz.

stage file: '#' starts a comment, every key below is required, all values in
SI units or as named, at the slow corner (ss_105C_1v71):
)";

double numberOption(const std::string& option, const char* text)
{
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0')
        throw InputError("option " + option + ": '" + text + "' is not a number");
    return value;
}

void writeFile(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream out(path);
    if (!out || !(out << text))
        throw std::runtime_error(path.string() + ": cannot write");
}

}

int main(int argc, char** argv)
{
    try {
        std::string stagePath, outputDir, summaryPath;
        std::vector<std::string> channelPaths, checkPaths;
        std::vector<int> drawnStages;
        DesignSettings settings;
        settings.fit.topStageBoostDb = 8.0;
        bool verbose = false;
        std::string commandLine = "eqdesign";

        for (int i = 1; i < argc; ++i) {
            const std::string option = argv[i];
            auto value = [&]() -> const char* {
                if (i + 1 >= argc)
                    throw InputError("option " + option + " needs a value");
                return argv[++i];
            };
            if (option == "--help") {
                std::cout << usage << stageFileKeys();
                return 0;
            } else if (option == "--stage") {
                stagePath = value();
            } else if (option == "--check-stage") {
                checkPaths.push_back(value());
            } else if (option == "--channel") {
                channelPaths.push_back(value());
            } else if (option == "--output-dir") {
                outputDir = value();
            } else if (option == "--summary") {
                summaryPath = value();
            } else if (option == "--loss-range") {
                const std::string range = value();
                const auto colon = range.find(':');
                if (colon == std::string::npos)
                    throw InputError("option --loss-range: expected LOW:HIGH");
                settings.lossLowDb = numberOption(option, range.substr(0, colon).c_str());
                settings.lossHighDb = numberOption(option, range.substr(colon + 1).c_str());
                if (!(settings.lossHighDb > settings.lossLowDb && settings.lossLowDb > 0))
                    throw InputError("option --loss-range: need 0 < LOW < HIGH");
            } else if (option == "--delay-step-ps") {
                settings.fit.delayStepLimit = numberOption(option, value()) * 1e-12;
            } else if (option == "--gain-step-db") {
                settings.fit.gainStepLimitDb = numberOption(option, value());
            } else if (option == "--min-gain-db") {
                settings.fit.minGainDb = numberOption(option, value());
            } else if (option == "--top-stage-boost-db") {
                settings.fit.topStageBoostDb = numberOption(option, value());
            } else if (option == "--edge-ps") {
                settings.pulse.edge = numberOption(option, value()) * 1e-12;
            } else if (option == "--reach") {
                settings.rounding.reach = static_cast<int>(numberOption(option, value()));
                if (settings.rounding.reach < 0 || settings.rounding.reach > 5)
                    throw InputError("option --reach: 0 to 5 units");
            } else if (option == "--gain-tolerance-db") {
                settings.rounding.gainToleranceDb = numberOption(option, value());
            } else if (option == "--realise-tolerance") {
                settings.realiseTolerance = numberOption(option, value());
            } else if (option == "--max-legs") {
                settings.maxLegs = numberOption(option, value());
            } else if (option == "--max-side-cap-pf") {
                settings.maxSideCap = numberOption(option, value()) * 1e-12;
            } else if (option == "--drawn-stage") {
                const int stage = static_cast<int>(numberOption(option, value()));
                if (stage < 1 || stage > stageCount)
                    throw InputError("option --drawn-stage: 1 or 2");
                drawnStages.push_back(stage);
            } else if (option == "--half-leg-units") {
                settings.halfLegUnits = static_cast<int>(numberOption(option, value()));
                if (settings.halfLegUnits < 0 || settings.halfLegUnits > 64)
                    throw InputError("option --half-leg-units: 0 to 64");
            } else if (option == "--iterations") {
                settings.fit.maxIterations = static_cast<int>(numberOption(option, value()));
                if (settings.fit.maxIterations < 1)
                    throw InputError("option --iterations: at least 1");
            } else if (option == "--verbose") {
                verbose = true;
                continue;
            } else {
                throw InputError("unknown option '" + option + "' (see --help)");
            }
            commandLine += " " + option + " " + argv[i];
        }
        if (stagePath.empty())
            throw InputError("no --stage file given");
        if (channelPaths.empty())
            throw InputError("no --channel table given");

        const StageFile stages = readStageFile(stagePath);
        std::vector<StageFile> checks;
        for (const auto& path : checkPaths)
            checks.push_back(readStageFile(path));
        for (std::size_t c = 0; c < checks.size(); ++c) {
            const ArrayParams& a = checks[c].array;
            const ArrayParams& b = stages.array;
            if (a.unitResWidthUm != b.unitResWidthUm || a.unitResLengthUm != b.unitResLengthUm
                || a.unitCapWidthUm != b.unitCapWidthUm || a.unitCapLengthUm != b.unitCapLengthUm
                || a.resSwitchWidthUm != b.resSwitchWidthUm || a.capSwitchWidthUm != b.capSwitchWidthUm
                || a.switchLengthUm != b.switchLengthUm)
                throw InputError(checkPaths[c] + ": the units and switches differ from those of " + stagePath);
            settings.fit.checkCorners.push_back(&checks[c]);
            settings.checkNames.push_back(checkPaths[c]);
        }
        std::vector<ChannelTable> channels;
        for (const auto& path : channelPaths)
            channels.push_back(readChannelTable(path));

        const DesignOutcome outcome = designEqualiser(stages, channels, settings, verbose);
        const std::string summary = summaryText(outcome, settings, commandLine);
        std::cout << summary;

        if (!summaryPath.empty()) {
            const auto parent = std::filesystem::path(summaryPath).parent_path();
            if (!parent.empty())
                std::filesystem::create_directories(parent);
            writeFile(summaryPath, summary);
        }
        // Every netlist is read back and must be binary before it is written
        std::string origin = stagePath;
        for (const auto& path : checkPaths)
            origin += ", " + path;
        origin += " and the channel tables";
        std::vector<std::pair<std::string, std::string>> netlists;
        for (int s = 0; s < stageCount; ++s) {
            const std::string prefix = "ctle" + std::to_string(s + 1);
            const ArrayDesign& design = outcome.rounding.best.designs[s];
            const bool drawn = std::find(drawnStages.begin(), drawnStages.end(), s + 1) != drawnStages.end();
            netlists.emplace_back(prefix + "_rdeg",
                                  resistorArrayNetlist(prefix + "_rdeg", design, stages.array, origin, drawn));
            netlists.emplace_back(prefix + "_cdeg",
                                  capacitorArrayNetlist(prefix + "_cdeg", design, stages.array, origin, drawn));
        }
        for (const auto& [name, text] : netlists) {
            const std::string problem = binaryNetlistProblem(readArrayBits(text, name));
            if (!problem.empty())
                throw std::runtime_error("the written array is not binary: " + problem);
        }
        if (!outputDir.empty()) {
            const std::filesystem::path dir(outputDir);
            std::filesystem::create_directories(dir);
            for (const auto& [name, text] : netlists)
                writeFile(dir / (name + ".spice"), text);
        }

        if (outcome.realisation.worst > settings.realiseTolerance)
            std::cerr << "eqdesign: the binary arrays miss the fitted values by "
                      << 100 * outcome.realisation.worst << " % (" << outcome.realisation.element << ", code "
                      << outcome.realisation.code << ", stage " << outcome.realisation.stage + 1 << ")\n";
        return 0;
    } catch (const InputError& error) {
        std::cerr << "eqdesign: error: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "eqdesign: failed: " << error.what() << "\n";
        return 1;
    }
}
