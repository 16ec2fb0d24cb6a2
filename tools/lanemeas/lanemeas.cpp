#include "measure.hpp"
#include "options.hpp"

#include <fstream>
#include <iomanip>
#include <iostream>
#include <stdexcept>

using namespace lanemeas;

namespace {

std::ifstream open_input(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    return in;
}

void run(const Options& options)
{
    Settings settings;
    settings.vdd = options.number("vdd");
    settings.sample_delay = options.number("sample-delay-ps", 50) * 1e-12;
    settings.bit_rate = options.number("bit-rate", 2e9);

    auto record_file = open_input(options.text("record"));
    LaneRecord record = read_lane_record(record_file);
    auto sent_file = open_input(options.text("sent"));
    SentBits sent = read_sent_bits(sent_file);

    Result result = measure_lane(record, sent, settings);

    if (options.has("eye")) {
        std::ofstream eye(options.text("eye"));
        if (!eye)
            throw std::runtime_error("cannot write " + options.text("eye"));
        write_eye_traces(eye, record, result, sent.ui);
        if (!eye)
            throw std::runtime_error("writing " + options.text("eye") + " failed");
    }

    std::cout << std::fixed;
    std::cout << "lane.errors = " << result.errors << "\n";
    std::cout << "lane.bits = " << result.bits << "\n";
    std::cout << std::setprecision(2);
    std::cout << "lane.eye_height_mv = " << result.eye_height * 1e3 << "\n";
    std::cout << "lane.sampling_margin_ps = " << result.margin * 1e12 << "\n";
    std::cout << std::setprecision(3);
    std::cout << "lane.energy_pj_per_bit = " << result.energy_per_bit * 1e12 << "\n";
    std::cout << std::setprecision(2);
    std::cout << "lane.eye_centre_offset_ps = " << result.centre_offset * 1e12 << "\n";
    std::cout << "lane.margin_left_ps = " << result.margin_left * 1e12 << "\n";
    std::cout << "lane.margin_right_ps = " << result.margin_right * 1e12 << "\n";
    std::cout << "lane.supply_current_ma = " << result.mean_current * 1e3 << "\n";
    std::cout << "lane.latency_bits = " << result.latency << "\n";
    std::cout << "lane.data_marginal_samples = " << result.marginal_samples << "\n";
}

}

int main(int argc, char** argv)
{
    try {
        run(Options(argc, argv, {"record", "sent", "vdd", "eye", "sample-delay-ps", "bit-rate"}));
    } catch (const std::exception& error) {
        std::cerr << "lanemeas: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
