#include "model_params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace tristeq {

namespace {

struct Line {
    int number = 0;
    std::vector<std::string> fields;
};

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        std::ostringstream text;
        text << path_;
        if (line > 0)
            text << ":" << line;
        text << ": " << message;
        throw std::runtime_error(text.str());
    }

    double number(const Line& line, std::size_t index) const
    {
        const std::string& text = line.fields.at(index);
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line.number, "'" + text + "' is not a number");
        return value;
    }

    int integer(const Line& line, std::size_t index) const
    {
        const std::string& text = line.fields.at(index);
        char* end = nullptr;
        errno = 0;
        const long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || errno == ERANGE)
            fail(line.number, "'" + text + "' is not an integer");
        return static_cast<int>(value);
    }

    std::vector<double> values(const Line& line, std::size_t first, std::size_t count, const std::string& what) const
    {
        if (line.fields.size() != first + count) {
            std::ostringstream text;
            text << what << " needs " << count << " values, got " << line.fields.size() - first;
            fail(line.number, text.str());
        }
        std::vector<double> result;
        result.reserve(count);
        for (std::size_t i = first; i < line.fields.size(); ++i)
            result.push_back(number(line, i));
        return result;
    }

    std::vector<double> any_values(const Line& line, std::size_t first) const
    {
        std::vector<double> result;
        for (std::size_t i = first; i < line.fields.size(); ++i)
            result.push_back(number(line, i));
        return result;
    }

    const std::string& path() const { return path_; }

private:
    std::string path_;
};

template <std::size_t N>
std::array<double, N> to_array(const std::vector<double>& values)
{
    std::array<double, N> result{};
    for (std::size_t i = 0; i < N; ++i)
        result[i] = values[i];
    return result;
}

bool strictly_rising(const std::vector<double>& values)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

const std::set<std::string> single_keys = {
    "corner", "vdd_v", "temp_c", "fe_freq_hz", "vga_gain_db", "stage_dc_in_v", "slicer_offset_mv",
    "slicer_trim_step_mv", "slicer_trim_table_mv", "slicer_noise_mv_rms", "thr_dac_mv", "pi_phase_ps",
    "clock_delay_ps", "half_rate_spacing_ps", "supply_push_ps_per_mv", "supply_offset_mv_per_mv", "supply_ripple_mvpp"};

}  // namespace

double ModelParams::trim_offset_mv(int trim_code) const
{
    if (trim_code < -32 || trim_code > 31)
        throw std::out_of_range("trim code " + std::to_string(trim_code) + " outside -32..31");
    if (slicer_trim_table_mv)
        return (*slicer_trim_table_mv)[trim_code + 32];
    return slicer_trim_step_mv * trim_code;
}

double ModelParams::thr_mv(int thr_code) const
{
    if (thr_code < -64 || thr_code > 63)
        throw std::out_of_range("threshold code " + std::to_string(thr_code) + " outside -64..63");
    return thr_dac_mv[thr_code + 64];
}

ModelParams read_model_params(const std::string& path)
{
    Reader reader(path);
    std::ifstream file(path);
    if (!file)
        reader.fail(0, "cannot read the parameter file");

    // Lines by key
    std::map<std::string, Line> singles;
    std::map<int, Line> fe_lines;
    std::map<std::pair<std::string, int>, Line> stage_lines;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        Line line;
        line.number = number;
        std::istringstream words(text);
        for (std::string word; words >> word;)
            line.fields.push_back(word);
        if (line.fields.empty())
            continue;

        const std::string& key = line.fields[0];
        if (line.fields.size() < 2)
            reader.fail(number, "'" + key + "' has no value");
        if (key == "fe_code") {
            const int code = reader.integer(line, 1);
            if (code < 0 || code >= ctle_code_count)
                reader.fail(number, "fe_code " + std::to_string(code) + " outside 0..15");
            if (fe_lines.count(code))
                reader.fail(number, "fe_code " + std::to_string(code) + " given twice");
            fe_lines[code] = line;
        } else if (key == "stage_dc") {
            if (line.fields.size() < 3)
                reader.fail(number, "stage_dc needs a stage, a code and values");
            const std::string& stage = line.fields[1];
            const int code = reader.integer(line, 2);
            if (stage != "ctle1" && stage != "ctle2" && stage != "vga")
                reader.fail(number, "unknown stage '" + stage + "'");
            if (stage == "vga" ? code != 0 : (code < 0 || code >= ctle_code_count))
                reader.fail(number, "stage_dc " + stage + " has no code " + std::to_string(code));
            if (stage_lines.count({stage, code}))
                reader.fail(number, "stage_dc " + stage + " " + std::to_string(code) + " given twice");
            stage_lines[{stage, code}] = line;
        } else if (single_keys.count(key)) {
            if (singles.count(key))
                reader.fail(number, "'" + key + "' given twice");
            singles[key] = line;
        } else {
            reader.fail(number, "unknown key '" + key + "'");
        }
    }

    for (const std::string& key : single_keys)
        if (key != "slicer_trim_table_mv" && !singles.count(key))
            reader.fail(0, "'" + key + "' is missing");
    for (int code = 0; code < ctle_code_count; ++code) {
        if (!fe_lines.count(code))
            reader.fail(0, "fe_code " + std::to_string(code) + " is missing");
        for (const char* stage : {"ctle1", "ctle2"})
            if (!stage_lines.count({stage, code}))
                reader.fail(0, std::string("stage_dc ") + stage + " " + std::to_string(code) + " is missing");
    }
    if (!stage_lines.count({"vga", 0}))
        reader.fail(0, "stage_dc vga 0 is missing");

    ModelParams params;

    // Corner
    const Line& corner = singles["corner"];
    if (corner.fields.size() != 2)
        reader.fail(corner.number, "corner takes one name");
    params.corner = corner.fields[1];
    params.vdd_v = reader.values(singles["vdd_v"], 1, 1, "vdd_v")[0];
    params.temp_c = reader.values(singles["temp_c"], 1, 1, "temp_c")[0];
    if (!(params.vdd_v > 0.0))
        reader.fail(singles["vdd_v"].number, "vdd_v must be positive");

    // Front end, small signal
    const Line& frequencies = singles["fe_freq_hz"];
    params.fe_freq_hz = reader.any_values(frequencies, 1);
    if (params.fe_freq_hz.size() < 64)
        reader.fail(frequencies.number, "fe_freq_hz needs at least 64 frequencies, got " +
                                            std::to_string(params.fe_freq_hz.size()));
    if (!strictly_rising(params.fe_freq_hz) || params.fe_freq_hz.front() <= 0.0)
        reader.fail(frequencies.number, "fe_freq_hz must be positive and rising");
    if (params.fe_freq_hz.front() > 10.0001e6 || params.fe_freq_hz.back() < 8e9)
        reader.fail(frequencies.number, "fe_freq_hz must span 10 MHz to at least 8 GHz");
    const std::size_t n = params.fe_freq_hz.size();
    for (const auto& [code, line] : fe_lines) {
        const std::vector<double> parts = reader.values(line, 2, 2 * n, "fe_code " + std::to_string(code));
        auto& response = params.fe_response[code];
        for (std::size_t k = 0; k < n; ++k)
            response.emplace_back(parts[2 * k], parts[2 * k + 1]);
    }
    params.vga_gain_db = to_array<vga_gain_count>(reader.values(singles["vga_gain_db"], 1, vga_gain_count, "vga_gain_db"));

    // Stage DC transfers
    const Line& inputs = singles["stage_dc_in_v"];
    params.stage_dc_in_v = reader.any_values(inputs, 1);
    const std::size_t m = params.stage_dc_in_v.size();
    if (m < 21)
        reader.fail(inputs.number, "stage_dc_in_v needs at least 21 points, got " + std::to_string(m));
    if (!strictly_rising(params.stage_dc_in_v))
        reader.fail(inputs.number, "stage_dc_in_v must be rising");
    if (params.stage_dc_in_v.front() > -0.6 + 1e-9 || params.stage_dc_in_v.back() < 0.6 - 1e-9)
        reader.fail(inputs.number, "stage_dc_in_v must span -0.6 V to +0.6 V");
    for (const auto& [stage_code, line] : stage_lines) {
        const auto& [stage, code] = stage_code;
        std::vector<double> outputs = reader.values(line, 3, m, "stage_dc " + stage + " " + std::to_string(code));
        if (stage == "ctle1")
            params.ctle1_dc_out_v[code] = std::move(outputs);
        else if (stage == "ctle2")
            params.ctle2_dc_out_v[code] = std::move(outputs);
        else
            params.vga_dc_out_v = std::move(outputs);
    }

    // Slicers and threshold DAC
    params.slicer_offset_mv = to_array<slicer_count>(reader.values(singles["slicer_offset_mv"], 1, slicer_count, "slicer_offset_mv"));
    params.slicer_trim_step_mv = reader.values(singles["slicer_trim_step_mv"], 1, 1, "slicer_trim_step_mv")[0];
    if (singles.count("slicer_trim_table_mv"))
        params.slicer_trim_table_mv =
            to_array<trim_code_count>(reader.values(singles["slicer_trim_table_mv"], 1, trim_code_count, "slicer_trim_table_mv"));
    params.slicer_noise_mv_rms = reader.values(singles["slicer_noise_mv_rms"], 1, 1, "slicer_noise_mv_rms")[0];
    if (params.slicer_noise_mv_rms < 0.0)
        reader.fail(singles["slicer_noise_mv_rms"].number, "slicer_noise_mv_rms must not be negative");
    params.thr_dac_mv = to_array<thr_code_count>(reader.values(singles["thr_dac_mv"], 1, thr_code_count, "thr_dac_mv"));

    // Clock path
    params.pi_phase_ps = to_array<pi_code_count>(reader.values(singles["pi_phase_ps"], 1, pi_code_count, "pi_phase_ps"));
    // The model turns the circle from code 127 to code 0, so the table must span one period less a code.
    const double span_ps = params.pi_phase_ps[pi_code_count - 1] - params.pi_phase_ps[0];
    if (std::abs(params.pi_phase_ps[0]) > 0.5 || span_ps < 850.0 || span_ps >= 1000.0)
        reader.fail(singles["pi_phase_ps"].number, "pi_phase_ps must start at 0 and rise by 850 to 1000 ps to code 127");
    params.clock_delay_ps = reader.values(singles["clock_delay_ps"], 1, 1, "clock_delay_ps")[0];
    if (!(params.clock_delay_ps >= 0.0 && params.clock_delay_ps < 1000.0))
        reader.fail(singles["clock_delay_ps"].number, "clock_delay_ps must lie in 0 to 1000 (one period)");
    params.half_rate_spacing_ps = reader.values(singles["half_rate_spacing_ps"], 1, 1, "half_rate_spacing_ps")[0];
    if (!(params.half_rate_spacing_ps > 250.0 && params.half_rate_spacing_ps < 750.0))
        reader.fail(singles["half_rate_spacing_ps"].number, "half_rate_spacing_ps must lie between 250 and 750");

    // Supply
    params.supply_push_ps_per_mv = reader.values(singles["supply_push_ps_per_mv"], 1, 1, "supply_push_ps_per_mv")[0];
    params.supply_offset_mv_per_mv = reader.values(singles["supply_offset_mv_per_mv"], 1, 1, "supply_offset_mv_per_mv")[0];
    params.supply_ripple_mvpp = reader.values(singles["supply_ripple_mvpp"], 1, 1, "supply_ripple_mvpp")[0];
    if (params.supply_ripple_mvpp < 0.0)
        reader.fail(singles["supply_ripple_mvpp"].number, "supply_ripple_mvpp must not be negative");

    return params;
}

}  // namespace tristeq
