// SPICE writers for the degeneration arrays
#pragma once

#include "model.hpp"

#include <string>

namespace eqdesign {

std::string arrayPorts();
std::string resistorArrayNetlist(const std::string& name, const ArrayDesign& design, const ArrayParams& array,
                                 const std::string& origin);
std::string capacitorArrayNetlist(const std::string& name, const ArrayDesign& design, const ArrayParams& array,
                                  const std::string& origin);

}
