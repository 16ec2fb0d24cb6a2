// Ladder against the analytic line: ngspice pulse and AC response of one generated channel
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "board_trace.hpp"
#include "line_model.hpp"
#include "pulse.hpp"

namespace {

using namespace channel;

constexpr double unit_interval = 500e-12;
constexpr double sample_step = 5e-12;
constexpr int sample_count = 16384;
constexpr double max_step = 5e-12;
constexpr double analytic_band = 50e9;

// tolerances, as fractions of the analytic pulse peak where not stated
constexpr double peak_tolerance = 0.03;
constexpr double peak_time_tolerance = 10e-12;
constexpr double cursor_tolerance = 0.02;
constexpr double ac_tolerance_db = 0.5;
constexpr double far_end_tolerance = 0.2;  // of the analytic far-end crosstalk peak

struct Settings {
    std::string repository;
    std::string channel;
    std::string ngspice;
    std::string work;
};

struct PulseFigures {
    double peak = 0.0;
    double peak_time = 0.0;
    std::vector<double> cursors;  // at -1 .. +3 UI from the peak
};

double sample_at(const std::vector<double>& times, const std::vector<double>& values, double t)
{
    if (t <= times.front() || t >= times.back())
        throw std::runtime_error("cursor time outside the simulated window");
    std::size_t low = 0;
    std::size_t high = times.size() - 1;
    while (high - low > 1) {
        const std::size_t middle = (low + high) / 2;
        (times[middle] <= t ? low : high) = middle;
    }
    const double fraction = (t - times[low]) / (times[high] - times[low]);
    return values[low] + fraction * (values[high] - values[low]);
}

// Peak by a parabola through the largest sample and its neighbours, cursors by interpolation.
PulseFigures figures(const std::vector<double>& times, const std::vector<double>& values)
{
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] > values[best])
            best = i;
    if (best == 0 || best + 1 >= values.size())
        throw std::runtime_error("pulse peak at the edge of the window");

    PulseFigures result;
    const double left = values[best - 1], middle = values[best], right = values[best + 1];
    const double curvature = left - 2.0 * middle + right;
    double shift = curvature < 0.0 ? 0.5 * (left - right) / curvature : 0.0;
    const double spacing = 0.5 * (times[best + 1] - times[best - 1]);
    result.peak_time = times[best] + shift * spacing;
    result.peak = middle - 0.25 * (left - right) * shift;
    for (int k = -1; k <= 3; ++k)
        result.cursors.push_back(sample_at(times, values, result.peak_time + k * unit_interval));
    return result;
}

PulseFigures figures(const Waveform& waveform)
{
    std::vector<double> times(waveform.values.size());
    for (std::size_t i = 0; i < times.size(); ++i)
        times[i] = i * waveform.step;
    return figures(times, waveform.values);
}

// Returns the worst misfit as a multiple of its tolerance; above 1 fails.
double misfit(const PulseFigures& reference, const PulseFigures& candidate, bool report)
{
    double worst = std::abs(candidate.peak - reference.peak) / (peak_tolerance * reference.peak);
    worst = std::max(worst, std::abs(candidate.peak_time - reference.peak_time) / peak_time_tolerance);
    if (report)
        std::printf("  peak %.5f V (analytic %.5f), time %.2f ps (analytic %.2f)\n", candidate.peak, reference.peak,
                    1e12 * candidate.peak_time, 1e12 * reference.peak_time);
    for (std::size_t k = 0; k < reference.cursors.size(); ++k) {
        const double error = std::abs(candidate.cursors[k] - reference.cursors[k]) / reference.peak;
        worst = std::max(worst, error / cursor_tolerance);
        if (report)
            std::printf("  cursor %+d UI: %+.5f (analytic %+.5f) of peak\n", static_cast<int>(k) - 1,
                        candidate.cursors[k] / reference.peak, reference.cursors[k] / reference.peak);
    }
    return worst;
}

// The analytic pulse from a matched source. The spectrum stops at analytic_band, which moves the
// figures by less than 1e-6 of the peak and halves the cost.
Waveform analytic_pulse(const BoardTrace& trace, double length, Transfer transfer, const PulseShape& bit)
{
    return response_to_pulse(
        [&](double f) {
            if (f > analytic_band)
                return Complex(0.0);
            const PairResponse pair = pair_response(trace, f, length);
            return 0.5 * (transfer == Transfer::through ? pair.through : pair.far_end);
        },
        bit, sample_step, sample_count);
}

double read_length(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string hash, key;
        double value = 0.0;
        if (words >> hash >> key >> value && hash == "#" && key == "length_m")
            return value;
    }
    throw std::runtime_error(path + ": no '# length_m' line");
}

// The committed table must still be the model's answer at a few of its own frequencies.
void check_table(const BoardTrace& trace, const std::string& path, double length)
{
    std::ifstream file(path);
    std::string line;
    int checked = 0;
    int rows = 0;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        double f = 0.0, db = 0.0, phase = 0.0;
        if (!(words >> f >> db >> phase))
            throw std::runtime_error(path + ": unreadable row '" + line + "'");
        if (++rows % 100 != 0)
            continue;
        const double model = 20.0 * std::log10(std::abs(pair_response(trace, f, length).through));
        if (std::abs(model - db) > 1e-3)
            throw std::runtime_error(path + ": row at " + std::to_string(f) + " Hz differs from the model");
        ++checked;
    }
    if (checked < 5)
        throw std::runtime_error(path + ": too few rows");
}

void run_ngspice(const Settings& settings, const std::string& deck, const std::string& name)
{
    const std::string deck_path = settings.work + "/" + name + ".sp";
    {
        std::ofstream file(deck_path);
        file << deck;
        if (!file)
            throw std::runtime_error(deck_path + ": cannot write");
    }
    const std::string command = settings.ngspice + " -b " + deck_path + " > " + settings.work + "/" + name + ".log 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("ngspice failed on " + deck_path + ", see " + name + ".log");
}

std::vector<std::vector<double>> read_columns(const std::string& path, std::size_t columns, std::size_t minimum_rows)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": ngspice wrote no data");
    std::vector<std::vector<double>> data(columns);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::vector<double> row(columns);
        for (auto& value : row)
            if (!(words >> value))
                throw std::runtime_error(path + ": unreadable row '" + line + "'");
        for (std::size_t c = 0; c < columns; ++c)
            data[c].push_back(row[c]);
    }
    if (data[0].size() < minimum_rows)
        throw std::runtime_error(path + ": " + std::to_string(data[0].size()) + " rows, expected at least " +
                                 std::to_string(minimum_rows));
    return data;
}

// Sources sp and sn drive the chosen pair through 50 ohm per side; the other pair sits in 50 ohm.
std::string bench_deck(const Settings& settings, const std::string& sources, const std::string& control,
                       bool drive_aggressor = false)
{
    const std::string driven = drive_aggressor ? "agg" : "vic";
    const std::string quiet = drive_aggressor ? "vic" : "agg";
    std::ostringstream deck;
    deck << settings.channel << " against the analytic line\n"
         << ".option klu\n"
         << ".include " << settings.repository << "/benches/channel/" << settings.channel << ".spice\n"
         << sources
         << "rsp sp " << driven << "_in_p 50\nrsn sn " << driven << "_in_n 50\n"
         << "rqp " << quiet << "_in_p 0 50\nrqn " << quiet << "_in_n 0 50\n"
         << "xch vic_in_p vic_in_n agg_in_p agg_in_n vic_out_p vic_out_n agg_out_p agg_out_n 0 " << settings.channel << '\n'
         << "rvp vic_out_p 0 50\nrvn vic_out_n 0 50\nrop agg_out_p 0 50\nron agg_out_n 0 50\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames=false\n" << control << "quit 0\n.endc\n.end\n";
    return deck.str();
}

int run(const Settings& settings)
{
    const BoardTrace trace = read_board_trace(settings.repository + "/channel/board_trace.txt");
    const std::string table = settings.repository + "/benches/channel/" + settings.channel + "_s21.txt";
    const double length = read_length(table);
    check_table(trace, table, length);

    const PulseShape bit{unit_interval, 60e-12, 1e-9};
    const PulseFigures analytic = figures(analytic_pulse(trace, length, Transfer::through, bit));
    const double stop = analytic.peak_time + 5e-9;
    int failures = 0;

    // pulse
    std::ostringstream pulse_control;
    pulse_control << "tran 1p " << stop << " 0 " << max_step << "\nlet vd = v(vic_out_p) - v(vic_out_n)\n"
                  << "wrdata " << settings.work << '/' << settings.channel << "_pulse.txt vd\n";
    const std::string pulse_sources =
        "vsp sp 0 pulse(0 0.5 1n 60p 60p 440p 1)\nvsn sn 0 pulse(0 -0.5 1n 60p 60p 440p 1)\n";
    run_ngspice(settings, bench_deck(settings, pulse_sources, pulse_control.str()), settings.channel + "_pulse");
    const auto pulse = read_columns(settings.work + "/" + settings.channel + "_pulse.txt", 2, 1000);
    if (pulse[0].back() < stop * 0.999)
        throw std::runtime_error("transient ended early at " + std::to_string(pulse[0].back()) + " s");

    std::printf("%s pulse, ngspice ladder against the analytic S21:\n", settings.channel.c_str());
    const double pulse_misfit = misfit(analytic, figures(pulse[0], pulse[1]), true);
    std::printf("%s.pulse_misfit = %.3f\n", settings.channel.c_str(), pulse_misfit);
    if (!(pulse_misfit <= 1.0)) {
        std::printf("FAIL: ladder pulse outside tolerance\n");
        ++failures;
    }

    // far-end crosstalk from the aggressor pair
    std::ostringstream far_end_control;
    far_end_control << "tran 1p " << stop << " 0 " << max_step << "\nlet vd = v(vic_out_p) - v(vic_out_n)\n"
                    << "wrdata " << settings.work << '/' << settings.channel << "_far_end.txt vd\n";
    run_ngspice(settings, bench_deck(settings, pulse_sources, far_end_control.str(), true), settings.channel + "_far_end");
    const auto far_end = read_columns(settings.work + "/" + settings.channel + "_far_end.txt", 2, 1000);
    const Waveform far_end_analytic = analytic_pulse(trace, length, Transfer::far_end, bit);
    auto largest = [](const std::vector<double>& values) {
        double peak = 0.0;
        for (double value : values)
            peak = std::max(peak, std::abs(value));
        return peak;
    };
    const double far_end_peak = largest(far_end[1]);
    const double far_end_expected = largest(far_end_analytic.values);
    std::printf("%s.far_end_peak_mv = %.3f (analytic %.3f)\n", settings.channel.c_str(), 1e3 * far_end_peak,
                1e3 * far_end_expected);
    if (!(std::abs(far_end_peak - far_end_expected) <= far_end_tolerance * far_end_expected)) {
        std::printf("FAIL: far-end crosstalk peak off by more than %.0f %%\n", 100.0 * far_end_tolerance);
        ++failures;
    }

    // the same tolerance must reject doubled loss and a missing skin term
    BoardTrace doubled = trace;
    doubled.resistance_dc *= 2.0;
    doubled.skin_coefficient *= 2.0;
    doubled.loss_tangent *= 2.0;
    BoardTrace no_skin = trace;
    no_skin.skin_coefficient = 0.0;
    for (const auto& [label, variant] : {std::pair<const char*, const BoardTrace*>{"loss doubled", &doubled},
                                         std::pair<const char*, const BoardTrace*>{"skin term missing", &no_skin}}) {
        const double variant_misfit =
            misfit(analytic, figures(analytic_pulse(*variant, length, Transfer::through, bit)), false);
        std::printf("%s: misfit %.1f\n", label, variant_misfit);
        if (!(variant_misfit > 3.0)) {
            std::printf("FAIL: tolerance too loose to see '%s'\n", label);
            ++failures;
        }
    }

    // AC at 1 GHz
    std::ostringstream ac_control;
    ac_control << "ac lin 1 1e9 1e9\nlet h = (v(vic_out_p) - v(vic_out_n)) / 0.5\nlet hdb = db(h)\n"
               << "wrdata " << settings.work << '/' << settings.channel << "_ac.txt hdb\n";
    run_ngspice(settings, bench_deck(settings, "vsp sp 0 dc 0 ac 0.5\nvsn sn 0 dc 0 ac -0.5\n", ac_control.str()),
                settings.channel + "_ac");
    const auto ac = read_columns(settings.work + "/" + settings.channel + "_ac.txt", 2, 1);
    const double ladder_db = ac[1].front();
    const double analytic_db = 20.0 * std::log10(std::abs(pair_response(trace, 1e9, length).through));
    std::printf("%s.ac_1ghz_db = %.3f (analytic %.3f)\n", settings.channel.c_str(), ladder_db, analytic_db);
    if (!(std::abs(ladder_db - analytic_db) <= ac_tolerance_db)) {
        std::printf("FAIL: AC loss at 1 GHz differs by more than %.1f dB\n", ac_tolerance_db);
        ++failures;
    }

    std::printf("ladder_check: 5 checks, %d failed\n", failures);
    return failures == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::cerr << "usage: ladder_check REPOSITORY CHANNEL NGSPICE WORK_DIR\n";
        return 2;
    }
    const Settings settings{argv[1], argv[2], argv[3], argv[4]};
    try {
        return run(settings);
    } catch (const std::exception& error) {
        std::cerr << "ladder_check: " << error.what() << '\n';
        return 1;
    }
}
