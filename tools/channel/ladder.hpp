// ngspice subcircuit of the coupled trace: lumped RLGC sections between lossless T networks
#pragma once

#include <ostream>
#include <string>

#include "board_trace.hpp"
#include "pole_fit.hpp"

namespace channel {

struct LadderPlan {
    std::string name;
    std::string source;          // trace file as named on the command line
    double length = 0.0;         // m
    double loss_db = 0.0;        // analytic differential loss at 1 GHz
    int sections = 12;
    double lumped_fraction = 0.01;
    PoleFit skin;
    PoleFit dielectric;
};

void write_ladder(std::ostream& out, const BoardTrace& trace, const LadderPlan& plan);

// One-way delay of the T networks, the bulk of the line's delay.
double ladder_bulk_delay(const BoardTrace& trace, const LadderPlan& plan);

}  // namespace channel
