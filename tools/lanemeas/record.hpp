#pragma once

#include <array>
#include <iosfwd>
#include <vector>

namespace lanemeas {

// One row a time point, in the column order that benches/lane.sh writes with wrdata
enum Column {
    column_time,
    column_vdiff,
    column_clock_d,
    column_clock_d_b,
    column_clock_250,
    column_data0,
    column_supply = column_data0 + 8,
    column_count
};

struct LaneRecord {
    std::vector<double> time;
    std::vector<double> vdiff;
    std::vector<double> clock_d;
    std::vector<double> clock_d_b;
    std::vector<double> clock_250;
    std::array<std::vector<double>, 8> data;
    std::vector<double> supply;

    std::size_t size() const { return time.size(); }
    void append(const std::array<double, column_count>& row);
};

LaneRecord read_lane_record(std::istream& in);

}
