#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "line_model.hpp"

namespace tristeq {

namespace {

double parse_number(const std::string& path, int line, const std::string& text)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(path + ":" + std::to_string(line) + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

S21Table read_s21_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read the S21 table");

    S21Table table;
    table.path = path;
    bool have_length = false;
    bool have_loss = false;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields[0][0] == '#') {
            if (fields.size() == 3 && fields[1] == "length_m") {
                table.length_m = parse_number(path, number, fields[2]);
                have_length = true;
            } else if (fields.size() == 3 && fields[1] == "loss_db_at_1ghz") {
                table.loss_db_at_1ghz = parse_number(path, number, fields[2]);
                have_loss = true;
            }
            continue;
        }
        if (fields.size() != 3)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'freq_hz sdd21_db sdd21_phase_deg'");
        const double f_hz = parse_number(path, number, fields[0]);
        const double db = parse_number(path, number, fields[1]);
        const double degrees = parse_number(path, number, fields[2]);
        if (!table.freq_hz.empty() && !(f_hz > table.freq_hz.back()))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": frequencies must rise");
        table.freq_hz.push_back(f_hz);
        table.magnitude.push_back(std::pow(10.0, db / 20.0));
        table.phase_rad.push_back(degrees * M_PI / 180.0);
    }
    if (!have_length || !(table.length_m > 0.0))
        throw std::runtime_error(path + ": no '# length_m' line in the header");
    if (!have_loss)
        throw std::runtime_error(path + ": no '# loss_db_at_1ghz' line in the header");
    if (table.freq_hz.size() < 100 || table.freq_hz.front() > 100e6 || table.freq_hz.back() < 10e9)
        throw std::runtime_error(path + ": the table must run from 100 MHz or below to 10 GHz or above");
    return table;
}

std::complex<double> CouplingCapacitor::transfer(double f_hz) const
{
    if (f_hz <= 0.0)
        return 0.0;
    const double omega = 2.0 * M_PI * f_hz;
    const std::complex<double> z_series(esr_ohm, omega * esl_h - 1.0 / (omega * capacitance_f));
    // the line sees load + Z; the pad gets load / (load + Z) of (1 + reflection) times the wave
    return 2.0 * load_ohm / (2.0 * load_ohm + z_series);
}

BoardChannel::BoardChannel(const std::string& s21_path, const std::string& trace_path)
    : table_(read_s21_table(s21_path)), trace_(channel::read_board_trace(trace_path))
{
    // The table and the trace must describe the same line: compare where the table begins.
    const double f_hz = table_.freq_hz.front();
    const double table_db = 20.0 * std::log10(table_.magnitude.front());
    const double trace_db = 20.0 * std::log10(std::abs(channel::pair_response(trace_, f_hz, table_.length_m).through));
    if (std::abs(table_db - trace_db) > 0.05)
        throw std::runtime_error(s21_path + ": S21 at " + std::to_string(f_hz * 1e-6) + " MHz is " +
                                 std::to_string(table_db) + " dB, the board trace at the table's length gives " +
                                 std::to_string(trace_db) + " dB");
}

std::complex<double> BoardChannel::through(double f_hz) const
{
    const auto& f = table_.freq_hz;
    if (f_hz > f.back())
        return 0.0;

    // Below the table the skin effect fades into the DC resistance, so the analytic line answers.
    if (f_hz < f.front())
        return channel::pair_response(trace_, std::max(f_hz, 1e3), table_.length_m).through;

    const auto upper = std::upper_bound(f.begin(), f.end(), f_hz);
    const std::size_t k = upper == f.end() ? f.size() - 1 : static_cast<std::size_t>(upper - f.begin());
    const std::size_t j = k - 1;
    const double a = (f_hz - f[j]) / (f[k] - f[j]);
    const double magnitude = table_.magnitude[j] + a * (table_.magnitude[k] - table_.magnitude[j]);
    const double phase = table_.phase_rad[j] + a * (table_.phase_rad[k] - table_.phase_rad[j]);
    return std::polar(magnitude, phase);
}

std::complex<double> BoardChannel::far_end_crosstalk(double f_hz) const
{
    if (f_hz > table_.freq_hz.back())
        return 0.0;
    return channel::pair_response(trace_, std::max(f_hz, 1e3), table_.length_m).far_end;
}

}  // namespace tristeq
