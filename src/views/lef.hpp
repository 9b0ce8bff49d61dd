// LEF view of a laid-out cell, in the style of the kit's sg13g2_stdcell.lef: the pins' Metal1 exactly as
// the GDS draws it (the layout's closed shapes), every other net's metal as obstruction, and the
// antenna areas a router's antenna check needs.
#pragma once
#include <string>
#include <vector>

#include "layout/layout.hpp"
#include "logic/network.hpp"

namespace fsg::views {

// One MACRO. Gate area per input: the width times the length of every gate it drives; diffusion
// area of the output: its source and drain pieces in the layout.
std::string lefMacro(const layout::CellLayout& l, const logic::Netlist& n, double gateLengthUm);

// The library: a header and the macros in the order given. The site (CoreSite) is the kit's, defined
// in the kit's LEF, which a flow reads first.
std::string lefLibrary(const std::vector<std::string>& macros);

}  // namespace fsg::views
