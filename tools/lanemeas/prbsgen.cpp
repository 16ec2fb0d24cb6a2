#include "options.hpp"
#include "prbs.hpp"
#include "stimulus.hpp"

#include <fstream>
#include <iostream>
#include <stdexcept>

using namespace lanemeas;

namespace {

constexpr std::uint32_t data_seed = 0x7f;
constexpr std::uint32_t aggressor_seed = 0x2d5a;

std::ofstream open_output(const std::string& path)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    return out;
}

void run(const Options& options)
{
    std::string directory = options.text("out");
    int preamble = options.count("preamble", 48);
    int tail = options.count("tail", 40);
    double ui = options.number("ui-ps", 500) * 1e-12;
    double edge = options.number("edge-ps", 60) * 1e-12;
    // Open-circuit swing behind 50 ohm a side, so a matched 100 ohm load sees 800 mVppd
    double swing = options.number("swing", 1.6);
    double start = options.number("start-ps", 100) * 1e-12;

    // The lane run is paid for bit by bit, so the settling preamble is capped
    if (preamble > 64)
        throw std::runtime_error("--preamble must be at most 64 bits");
    if (!(swing > 0))
        throw std::runtime_error("--swing must be positive");

    SentBits sent;
    sent.pattern = "prbs7";
    sent.ui = ui;
    sent.start = start;
    sent.preamble = preamble;
    sent.compared = 127;
    int total = preamble + sent.compared + tail;
    sent.bits = Prbs(7, data_seed).take(total);
    std::vector<int> aggressor = Prbs(15, aggressor_seed).take(total);

    auto far_end = open_output(directory + "/far_end_pwl.spice");
    far_end << "* far-end data, PRBS7, written by prbsgen\n";
    write_pwl_pair(far_end, "far", "far_src_p", "far_src_n", nrz_pwl(sent.bits, ui, edge, swing / 2, start));

    auto aggressor_file = open_output(directory + "/aggressor_pwl.spice");
    aggressor_file << "* aggressor data, PRBS15, written by prbsgen\n";
    write_pwl_pair(aggressor_file, "agg", "agg_src_p", "agg_src_n",
                   nrz_pwl(aggressor, ui, edge, swing / 2, start));

    auto sent_file = open_output(directory + "/sent_bits.txt");
    sent_file << "# far-end bits, written by prbsgen\n";
    write_sent_bits(sent_file, sent);

    if (!far_end || !aggressor_file || !sent_file)
        throw std::runtime_error("writing the stimulus files failed");
}

}

int main(int argc, char** argv)
{
    try {
        run(Options(argc, argv, {"out", "preamble", "tail", "ui-ps", "edge-ps", "swing", "start-ps"}));
    } catch (const std::exception& error) {
        std::cerr << "prbsgen: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
