#include "codes_file.hpp"

#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>


namespace tristeq {

namespace {

const std::map<std::string, int> field_widths = {
    {"ctle_code", 4}, {"vga_gain", 3}, {"mute", 1}, {"thr_a", 7}, {"thr_b", 7}, {"trim_d0", 6},
    {"trim_d1", 6}, {"trim_e0", 6}, {"trim_e1", 6}, {"pi_code_d", 7}, {"pi_code_m", 7}};

unsigned field(int value, int width)
{
    return static_cast<unsigned>(value) & ((1u << width) - 1u);
}

}  // namespace

int signed_field(unsigned value, int width)
{
    const unsigned mask = (1u << width) - 1u;
    value &= mask;
    return value & (1u << (width - 1)) ? static_cast<int>(value) - (1 << width) : static_cast<int>(value);
}

LaneCodes read_lane_codes(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read the codes file");

    std::map<std::string, unsigned> values;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (fields.size() != 2)
            throw std::runtime_error(where + "expected 'name value'");
        const auto width = field_widths.find(fields[0]);
        if (width == field_widths.end())
            throw std::runtime_error(where + "unknown code '" + fields[0] + "'");
        if (values.count(fields[0]))
            throw std::runtime_error(where + "'" + fields[0] + "' given twice");
        char* end = nullptr;
        const long value = std::strtol(fields[1].c_str(), &end, 10);
        if (fields[1].empty() || *end != '\0' || value < 0 || value >= (1L << width->second))
            throw std::runtime_error(where + "'" + fields[1] + "' is not an unsigned " + std::to_string(width->second) + "-bit value");
        values[fields[0]] = static_cast<unsigned>(value);
    }
    for (const auto& [name, width] : field_widths)
        if (!values.count(name))
            throw std::runtime_error(path + ": '" + name + "' is missing");

    LaneCodes codes;
    codes.ctle_code = static_cast<int>(values["ctle_code"]);
    codes.vga_gain = static_cast<int>(values["vga_gain"]);
    if (codes.vga_gain >= vga_gain_count)
        throw std::runtime_error(path + ": vga_gain above 6");
    codes.mute = values["mute"] != 0;
    codes.thr_a = signed_field(values["thr_a"], 7);
    codes.thr_b = signed_field(values["thr_b"], 7);
    codes.trim[slicer_d0] = signed_field(values["trim_d0"], 6);
    codes.trim[slicer_d1] = signed_field(values["trim_d1"], 6);
    codes.trim[slicer_e0] = signed_field(values["trim_e0"], 6);
    codes.trim[slicer_e1] = signed_field(values["trim_e1"], 6);
    codes.pi_code_d = static_cast<int>(values["pi_code_d"]);
    codes.pi_code_m = static_cast<int>(values["pi_code_m"]);
    return codes;
}

void write_lane_codes(const std::string& path, const LaneCodes& codes, const std::string& origin)
{
    std::ostringstream out;
    out << "# Codes found by rx_logic on the model, written by tristeq_model (" << origin << ")\n";
    out << "# Values are register fields as unsigned integers, bit 0 the LSB; each block reads its own sign.\n";
    out << "ctle_code " << field(codes.ctle_code, 4) << "\n";
    out << "vga_gain " << field(codes.vga_gain, 3) << "\n";
    out << "mute " << (codes.mute ? 1 : 0) << "\n";
    out << "thr_a " << field(codes.thr_a, 7) << "    # " << codes.thr_a << "\n";
    out << "thr_b " << field(codes.thr_b, 7) << "    # " << codes.thr_b << "\n";
    out << "trim_d0 " << field(codes.trim[slicer_d0], 6) << "    # " << codes.trim[slicer_d0] << "\n";
    out << "trim_d1 " << field(codes.trim[slicer_d1], 6) << "    # " << codes.trim[slicer_d1] << "\n";
    out << "trim_e0 " << field(codes.trim[slicer_e0], 6) << "    # " << codes.trim[slicer_e0] << "\n";
    out << "trim_e1 " << field(codes.trim[slicer_e1], 6) << "    # " << codes.trim[slicer_e1] << "\n";
    out << "pi_code_d " << field(codes.pi_code_d, 7) << "    # the lane bench's clock frame\n";
    out << "pi_code_m " << field(codes.pi_code_m, 7) << "\n";

    std::ofstream file(path);
    if (!file || !(file << out.str()) || !file.flush())
        throw std::runtime_error(path + ": cannot write the codes file");
}

}  // namespace tristeq
