// We split the trace into a lossless backbone and a small lossy remainder. The backbone is a
// homogeneous coupled line at the fastest mode's velocity, built from ngspice T elements, and it
// carries almost all of the delay. Between its blocks sit lumped sections with the conductor loss
// (R_dc and R-L skin branches), the dielectric branches, and whatever inductance and capacitance
// the backbone leaves over, including the coupling that makes far-end crosstalk.
#include "ladder.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "line_model.hpp"

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;

const std::array<std::string, conductor_count> labels = {"vp", "vn", "ap", "an"};
const std::array<std::string, conductor_count> input_ports = {"vic_in_p", "vic_in_n", "agg_in_p", "agg_in_n"};
const std::array<std::string, conductor_count> output_ports = {"vic_out_p", "vic_out_n", "agg_out_p", "agg_out_n"};

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string node(int conductor, int section, const std::string& tag)
{
    return labels[conductor] + std::to_string(section) + tag;
}

struct Backbone {
    double velocity = 0.0;               // fastest mode of the lossless line
    Matrix high_frequency_capacitance;   // Maxwell, F/m
    Matrix lumped_inductance;            // H/m left to the sections
};

// The T networks form a homogeneous line of velocity v_max holding (1 - s) of C_inf. Its inductance,
// (1 - s) C_inf^-1 / v_max^2, never exceeds L, so the inductance left to the sections stays positive definite.
Backbone backbone(const BoardTrace& trace, const LadderPlan& plan)
{
    Backbone line;
    line.high_frequency_capacitance = Complex(plan.dielectric.constant) * trace.maxwell_capacitance();
    const Matrix l = trace.inductance_matrix();
    line.velocity = fastest_mode_velocity(l, line.high_frequency_capacitance);
    const double scale = (1.0 - plan.lumped_fraction) / (line.velocity * line.velocity);
    line.lumped_inductance = l - Complex(scale) * inverse(line.high_frequency_capacitance);
    return line;
}

void write_t_network(std::ostream& out, const BoardTrace& trace, const Backbone& line, double delay, int block, const std::array<std::string, conductor_count>& from,
                     const std::array<std::string, conductor_count>& to, double dielectric_constant)
{
    // A homogeneous line has Yc = v C, so one T element per capacitor of the C network reproduces it.
    for (int i = 0; i < conductor_count; ++i)
        for (int j = i; j < conductor_count; ++j) {
            const double capacitance = trace.capacitance[i][j] * dielectric_constant;
            if (capacitance == 0.0)
                continue;
            const double impedance = 1.0 / (line.velocity * capacitance);
            const std::string name = i == j ? "T_" + labels[i] + "_" + std::to_string(block)
                                            : "T_" + labels[i] + "_" + labels[j] + "_" + std::to_string(block);
            const std::string low_in = i == j ? "ref" : from[j];
            const std::string low_out = i == j ? "ref" : to[j];
            out << name << ' ' << from[i] << ' ' << low_in << ' ' << to[i] << ' ' << low_out << " z0="
                << number(impedance) << " td=" << number(delay) << " rel=10\n";
        }
}

void write_half_series(std::ostream& out, const BoardTrace& trace, const LadderPlan& plan, const Backbone& line,
                       int section, const std::string& half, const std::string& from_tag,
                       const std::string& to_tag)
{
    const double dz = 0.5 * plan.length / plan.sections;
    for (int c = 0; c < conductor_count; ++c) {
        const std::string id = labels[c] + std::to_string(section) + half;
        std::string at = node(c, section, from_tag);
        std::string next = node(c, section, half + "0");
        out << "Rdc_" << id << ' ' << at << ' ' << next << ' ' << number(trace.resistance_dc * dz) << '\n';
        at = next;

        for (std::size_t k = 0; k < plan.skin.residues.size(); ++k) {
            const double resistance = trace.skin_coefficient * plan.skin.residues[k] * dz;
            if (resistance <= 0.0)
                continue;
            const double inductance = resistance / (2.0 * pi * plan.skin.pole_frequencies[k]);
            next = node(c, section, half + std::to_string(k + 1));
            out << "Rs" << k + 1 << '_' << id << ' ' << at << ' ' << next << ' ' << number(resistance) << '\n';
            out << "Ls" << k + 1 << '_' << id << ' ' << at << ' ' << next << ' ' << number(inductance) << '\n';
            at = next;
        }

        const double self = line.lumped_inductance(c, c).real() * dz;
        out << "L_" << id << ' ' << at << ' ' << node(c, section, to_tag) << ' ' << number(self) << '\n';
    }

    for (int i = 0; i < conductor_count; ++i)
        for (int j = i + 1; j < conductor_count; ++j) {
            const double mutual = line.lumped_inductance(i, j).real();
            const double coupling = mutual / std::sqrt(line.lumped_inductance(i, i).real() *
                                                       line.lumped_inductance(j, j).real());
            if (std::abs(coupling) >= 1.0)
                throw std::runtime_error("lumped coupling factor reaches 1");
            const std::string suffix = std::to_string(section) + half;
            out << "K_" << labels[i] << '_' << labels[j] << '_' << suffix << " L_" << labels[i] << suffix << " L_"
                << labels[j] << suffix << ' ' << number(coupling) << '\n';
        }
}

void write_shunt(std::ostream& out, const BoardTrace& trace, const LadderPlan& plan, int section)
{
    const double dz = plan.length / plan.sections;
    for (int i = 0; i < conductor_count; ++i)
        for (int j = i; j < conductor_count; ++j) {
            const double capacitance = trace.capacitance[i][j] * dz;
            if (capacitance == 0.0)
                continue;
            const std::string id = (i == j ? labels[i] : labels[i] + "_" + labels[j]) + "_" + std::to_string(section);
            const std::string top = node(i, section, "m");
            const std::string bottom = i == j ? "ref" : node(j, section, "m");
            out << "C_" << id << ' ' << top << ' ' << bottom << ' '
                << number(plan.lumped_fraction * plan.dielectric.constant * capacitance) << '\n';

            for (std::size_t k = 0; k < plan.dielectric.residues.size(); ++k) {
                const double branch = plan.dielectric.residues[k] * capacitance;
                if (branch <= 0.0)
                    continue;
                const double resistance = 1.0 / (2.0 * pi * plan.dielectric.pole_frequencies[k] * branch);
                const std::string inner = id + "d" + std::to_string(k + 1);
                out << "Cd" << k + 1 << '_' << id << ' ' << top << ' ' << inner << ' ' << number(branch) << '\n';
                out << "Rd" << k + 1 << '_' << id << ' ' << inner << ' ' << bottom << ' ' << number(resistance)
                    << '\n';
            }
        }
}

}  // namespace

double ladder_bulk_delay(const BoardTrace& trace, const LadderPlan& plan)
{
    return (1.0 - plan.lumped_fraction) * plan.length / backbone(trace, plan).velocity;
}

void write_ladder(std::ostream& out, const BoardTrace& trace, const LadderPlan& plan)
{
    if (plan.sections < 1 || !(plan.lumped_fraction > 0.0 && plan.lumped_fraction < 1.0))
        throw std::invalid_argument("ladder needs at least one section and a lumped fraction in (0, 1)");

    const Backbone line = backbone(trace, plan);
    const double block_delay = (1.0 - plan.lumped_fraction) * plan.length / plan.sections / line.velocity;

    out << "* " << plan.name << " generated by chgen from " << plan.source << ", do not edit\n";
    out << "* " << number(plan.length) << " m, " << number(plan.loss_db) << " dB differential loss at 1 GHz (analytic), "
        << plan.sections << " sections, T network delay " << number(ladder_bulk_delay(trace, plan)) << " s\n";
    out << ".subckt " << plan.name;
    for (const auto& port : input_ports)
        out << ' ' << port;
    for (const auto& port : output_ports)
        out << ' ' << port;
    out << " ref\n";

    for (int block = 0; block <= plan.sections; ++block) {
        std::array<std::string, conductor_count> from;
        std::array<std::string, conductor_count> to;
        for (int c = 0; c < conductor_count; ++c) {
            from[c] = block == 0 ? input_ports[c] : node(c, block, "o");
            to[c] = block == plan.sections ? output_ports[c] : node(c, block + 1, "i");
        }
        // The end blocks hold half a block's delay, so each section sits at the middle of its share of the line.
        const bool end_block = block == 0 || block == plan.sections;

        out << "\n* delay block " << block << '\n';
        write_t_network(out, trace, line, end_block ? 0.5 * block_delay : block_delay, block, from, to,
                        plan.dielectric.constant);
        if (block == plan.sections)
            break;

        const int section = block + 1;
        out << "\n* section " << section << '\n';
        write_half_series(out, trace, plan, line, section, "a", "i", "m");
        write_shunt(out, trace, plan, section);
        write_half_series(out, trace, plan, line, section, "b", "m", "o");
    }
    out << "\n.ends " << plan.name << '\n';
}

}  // namespace channel
