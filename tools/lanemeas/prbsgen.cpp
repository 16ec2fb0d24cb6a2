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
    std::string shape = options.has("edges") ? options.text("edges") : "linear";

    // The lane run is paid for bit by bit, so the settling preamble is capped
    if (preamble > 64)
        throw std::runtime_error("--preamble must be at most 64 bits");
    if (!(swing > 0))
        throw std::runtime_error("--swing must be positive");
    if (shape != "linear" && shape != "smooth")
        throw std::runtime_error("--edges must be linear or smooth");

    SentBits sent;
    sent.pattern = "prbs7";
    sent.ui = ui;
    sent.start = start;
    sent.preamble = preamble;
    sent.compared = 127;
    int total = preamble + sent.compared + tail;
    sent.bits = Prbs(7, data_seed).take(total);
    std::vector<int> aggressor = Prbs(15, aggressor_seed).take(total);

    // Smooth edges carry no breakpoints, which would each cut the lane's time step
    auto write_pair = [&](std::ostream& out, const std::string& name, const std::vector<int>& bits) {
        std::string node_p = name + "_src_p";
        std::string node_n = name + "_src_n";
        if (shape == "smooth")
            write_smooth_pair(out, name, node_p, node_n, nrz_edges(bits, ui, swing / 2, start), edge);
        else
            write_pwl_pair(out, name, node_p, node_n, nrz_pwl(bits, ui, edge, swing / 2, start));
    };

    auto far_end = open_output(directory + "/far_end_source.spice");
    far_end << "* far-end data, PRBS7, " << shape << " edges, written by prbsgen\n";
    write_pair(far_end, "far", sent.bits);

    auto aggressor_file = open_output(directory + "/aggressor_source.spice");
    aggressor_file << "* aggressor data, PRBS15, " << shape << " edges, written by prbsgen\n";
    write_pair(aggressor_file, "agg", aggressor);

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
        run(Options(argc, argv,
                    {"out", "preamble", "tail", "ui-ps", "edge-ps", "swing", "start-ps", "edges"}));
    } catch (const std::exception& error) {
        std::cerr << "prbsgen: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
