#include "record.hpp"

#include <cmath>
#include <cstdlib>
#include <istream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace lanemeas {

void LaneRecord::append(const std::array<double, column_count>& row)
{
    time.push_back(row[column_time]);
    vdiff.push_back(row[column_vdiff]);
    clock_d.push_back(row[column_clock_d]);
    clock_d_b.push_back(row[column_clock_d_b]);
    clock_250.push_back(row[column_clock_250]);
    for (int bit = 0; bit < 8; ++bit)
        data[bit].push_back(row[column_data0 + bit]);
    supply.push_back(row[column_supply]);
}

namespace {

bool parse_field(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0';
}

}

LaneRecord read_lane_record(std::istream& in)
{
    LaneRecord record;
    std::string line;
    int number = 0;
    bool seen_data = false;

    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::string token;
        std::array<double, column_count> row{};
        int count = 0;
        bool numeric = true;

        while (fields >> token) {
            double value = 0;
            if (!parse_field(token, value)) {
                numeric = false;
                break;
            }
            if (count < column_count)
                row[count] = value;
            ++count;
        }

        if (!numeric) {
            // wrdata with wr_vecnames puts the vector names on the first line
            if (!seen_data && number == 1)
                continue;
            throw std::runtime_error("lane record: line " + std::to_string(number) + " is not numeric");
        }
        if (count == 0)
            continue;
        if (count != column_count)
            throw std::runtime_error("lane record: line " + std::to_string(number) + " has " +
                                     std::to_string(count) + " columns, expected " +
                                     std::to_string(column_count));
        for (double value : row)
            if (!std::isfinite(value))
                throw std::runtime_error("lane record: line " + std::to_string(number) +
                                         " holds a value that is not finite");
        if (!record.time.empty() && row[column_time] < record.time.back())
            throw std::runtime_error("lane record: time runs backwards at line " + std::to_string(number));

        record.append(row);
        seen_data = true;
    }

    if (record.size() < 2)
        throw std::runtime_error("lane record: no data rows");
    return record;
}

}
