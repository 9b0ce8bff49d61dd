#include "logic/function.hpp"

#include <algorithm>
#include <numeric>

namespace fsg::logic {

TruthTable TruthTable::of(const Expr& e, const std::vector<std::string>& inputs) {
  TruthTable t{inputs, {}};
  t.out.resize(t.vectors());
  for (unsigned v = 0; v < t.vectors(); ++v) t.out[v] = evaluate(e, inputs, v);
  return t;
}

std::optional<std::string> singleStageProblem(const TruthTable& t) {
  for (size_t i = 0; i < t.inputs.size(); ++i) {
    const unsigned bit = 1u << i;
    bool rises = false, falls = false;  // output as input i goes 0 -> 1
    for (unsigned v = 0; v < t.vectors(); ++v) {
      if (v & bit) continue;
      rises |= !t.out[v] && t.out[v | bit];
      falls |= t.out[v] && !t.out[v | bit];
    }
    const std::string& name = t.inputs[i];
    if (!rises && !falls) return "output does not depend on input " + name;
    if (rises && falls)
      return "function is not unate in " + name + ": it needs " + name +
             " in both polarities, which one complementary stage cannot give";
    if (rises)
      return "function is non-inverting in " + name +
             ": one complementary stage only implements functions that fall as an input rises";
  }
  return std::nullopt;
}

bool equalUpToPermutation(const TruthTable& a, const TruthTable& b) {
  const size_t n = a.inputs.size();
  if (n != b.inputs.size()) return false;
  if (std::count(a.out.begin(), a.out.end(), true) != std::count(b.out.begin(), b.out.end(), true)) return false;
  std::vector<size_t> perm(n);  // input i of a is input perm[i] of b
  std::iota(perm.begin(), perm.end(), 0);
  do {
    bool same = true;
    for (unsigned v = 0; same && v < a.vectors(); ++v) {
      unsigned w = 0;
      for (size_t i = 0; i < n; ++i)
        if (v >> i & 1u) w |= 1u << perm[i];
      same = a.out[v] == b.out[w];
    }
    if (same) return true;
  } while (std::next_permutation(perm.begin(), perm.end()));
  return false;
}

}  // namespace fsg::logic
