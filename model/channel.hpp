// Board channel: victim S21 from chgen's table, far-end crosstalk from the coupled trace itself
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "board_trace.hpp"

namespace tristeq {

struct S21Table {
    std::string path;
    double length_m = 0.0;
    double loss_db_at_1ghz = 0.0;
    std::vector<double> freq_hz;
    std::vector<double> magnitude;   // linear
    std::vector<double> phase_rad;   // unwrapped, delay included
};

S21Table read_s21_table(const std::string& path);

// Board AC-coupling capacitor between the channel and the pad, per side (benches/parts/ac_couple.spice)
struct CouplingCapacitor {
    double capacitance_f = 100e-9;
    double esr_ohm = 0.03;
    double esl_h = 0.4e-9;
    double load_ohm = 50.0;          // receiver termination per side

    // pad voltage over the voltage a direct 50 ohm load would see, line matched at 50 ohm
    std::complex<double> transfer(double f_hz) const;
};

class BoardChannel {
public:
    BoardChannel(const std::string& s21_path, const std::string& trace_path);

    // victim far end over victim near end, and victim far end over aggressor near end; both
    // 50 ohm per side at every port
    std::complex<double> through(double f_hz) const;
    std::complex<double> far_end_crosstalk(double f_hz) const;

    double length_m() const { return table_.length_m; }
    double loss_db_at_1ghz() const { return table_.loss_db_at_1ghz; }
    const std::string& name() const { return table_.path; }

private:
    S21Table table_;
    channel::BoardTrace trace_;
};

}  // namespace tristeq
