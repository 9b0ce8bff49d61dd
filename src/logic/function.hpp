// A cell function as a truth table over its pins, and the properties one complementary stage needs.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "logic/expr.hpp"

namespace fsg::logic {

struct TruthTable {
  std::vector<std::string> inputs;  // input i is bit i of a vector
  std::vector<bool> out;            // out[vector]

  static TruthTable of(const Expr& e, const std::vector<std::string>& inputs);
  unsigned vectors() const { return 1u << inputs.size(); }
};

// Why one complementary stage cannot implement `t`, or nothing when it can: every input must matter
// and the function must be negative-unate in each (textbook section 4.2: a PDN of NMOS switches
// conducts for a monotone function of the inputs, and the output is its complement).
std::optional<std::string> singleStageProblem(const TruthTable& t);

// True when `a` equals `b` under some renaming of inputs (a kit cell with other pin names or order
// has the same function).
bool equalUpToPermutation(const TruthTable& a, const TruthTable& b);

}  // namespace fsg::logic
