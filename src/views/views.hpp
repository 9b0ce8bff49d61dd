// Views written from the sized networks (never from a layout).
#pragma once
#include <map>
#include <string>

#include "logic/network.hpp"
#include "logic/spec.hpp"

namespace fsg::views {

// CDL in the kit's style: ports output, inputs, VDD, VSS; a PININFO line; one M line per device.
std::string cdl(const logic::Netlist& n, const std::map<char, std::string>& deviceModel, double gateLengthUm,
                const std::string& function);

// Verilog model in the style of the kit's sg13g2_stdcell.v: a functional assign and a specify block
// with a path from every input; where more than one side-input state sensitizes an input, one
// conditional path per state plus an ifnone path.
std::string verilog(const std::string& cell, const logic::CellSpec& spec);

// The spec's truth table, one line per vector: input bits in pin order, a space, the output bit.
std::string truthTable(const logic::TruthTable& t);

}  // namespace fsg::views
