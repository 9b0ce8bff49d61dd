// The kit's combinational cells and their functions, as OpenSTA read them from the kit's Liberty
// (scripts/sta/kit_functions.tcl), to keep our library from duplicating a kit cell.
#pragma once
#include <string>
#include <vector>

#include "logic/function.hpp"
#include "logic/spec.hpp"

namespace fsg::logic {

struct KitCell {
  std::string name;
  int drive;  // the trailing _N of the kit's name
  TruthTable function;
};

std::vector<KitCell> readKitFunctions(const std::string& path);

// The kit cells with the function of `spec`, at any drive.
std::vector<std::string> sameFunction(const CellSpec& spec, const std::vector<KitCell>& kit);

// Throws at the spec's line when one of its cells has the function and drive of a kit cell.
void rejectKitDuplicates(const std::vector<CellSpec>& specs, const std::vector<KitCell>& kit);

}  // namespace fsg::logic
