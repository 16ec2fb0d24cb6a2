// Codes file of the transistor lane (codes/lane_codes.txt): name value, unsigned register fields
#pragma once

#include <string>

#include "lane.hpp"

namespace tristeq {

// Two's complement field of the given width as a signed integer
int signed_field(unsigned value, int width);

LaneCodes read_lane_codes(const std::string& path);
void write_lane_codes(const std::string& path, const LaneCodes& codes, const std::string& origin);

}  // namespace tristeq
