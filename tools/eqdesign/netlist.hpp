// SPICE writers for the degeneration arrays, and a reader that checks them
#pragma once

#include "model.hpp"

#include <array>
#include <string>

namespace eqdesign {

std::string arrayPorts();
// A drawn stage's arrays leave out the estimated wire loads, which its
// extraction replaces.
std::string resistorArrayNetlist(const std::string& name, const ArrayDesign& design, const ArrayParams& array,
                                 const std::string& origin, bool drawn = false);
std::string capacitorArrayNetlist(const std::string& name, const ArrayDesign& design, const ArrayParams& array,
                                  const std::string& origin, bool drawn = false);

// What each code bit of an array netlist switches, read back from its
// devices: identical legs between sa and sb for a resistor array, identical
// capacitor units on sa and on sb for a capacitor array.
struct ArrayBits {
    std::string name;
    bool resistor = false;
    std::array<int, codeBits> sideA{};
    std::array<int, codeBits> sideB{};
};

ArrayBits readArrayBits(const std::string& text, const std::string& where);
ArrayBits readArrayFile(const std::string& path);

// Empty when bit k switches exactly 2^k units (on each side)
std::string binaryNetlistProblem(const ArrayBits& bits);

}
