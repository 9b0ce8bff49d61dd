// Cell specs (cells/*.cells, tests/cases/*.cells). One cell family per line:
//   <family> drives <d> [<d> ...] : <OUTPUT> = <function>
// e.g. `a211oi drives 1 2 : Y = !((A1 & A2) | B1 | C1)`; '#' starts a comment.
#pragma once
#include <istream>
#include <string>
#include <vector>

#include "logic/expr.hpp"
#include "logic/function.hpp"

namespace fsg::logic {

inline constexpr const char* kCellPrefix = "fsg_";

struct CellSpec {
  std::string family;
  std::vector<int> drives;
  std::string output;
  Expr function;
  TruthTable truth;
  SourcePos pos;

  std::string name(int drive) const { return kCellPrefix + family + "_" + std::to_string(drive); }
};

// Reads and validates every file; a family defined twice (in one file or across files) is an error.
std::vector<CellSpec> readSpecs(const std::vector<std::string>& paths);

// Throws at the spec's line when its pull-down or pull-up stacks more than `maxStack` devices in series.
void rejectDeepStacks(const std::vector<CellSpec>& specs, int maxStack);

// The same for spec text that `file` names in messages.
std::vector<CellSpec> parseSpecs(std::istream& in, const std::string& file);

}  // namespace fsg::logic
