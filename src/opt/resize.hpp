// The resize loop: starting from the switch-model sizes, scale the widths of the pull-down and the
// pull-up network, rebuild and measure the cell after extraction (an Evaluator does that), and keep a
// change only where it lowers the worst arc's delay times the area without raising the internal energy
// or the worst delay above the start's (a drive-2 cell must not shrink into a drive-1 cell), until no
// change does.
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "sizing/sizer.hpp"

namespace fsg::opt {

// One measured candidate, after layout and extraction.
struct Measure {
  double delayNs = 0;      // the slowest arc's delay at the loop's probe point
  double predictedNs = 0;  // the switch model's prediction of the same (0.69 R_worst C_load)
  double energyPj = 0;     // internal energy per output edge, mean over the arcs
  double areaUm2 = 0;
  int sites = 0;
};

struct Step {
  sizing::Resize size;
  Measure measure;
  bool kept = false;  // became the new best
};

struct Options {
  double factor = 1.25;   // one move multiplies or divides a network's widths by this
  int maxExponent = 3;    // factors stay within factor^-max .. factor^max
};

using Evaluator = std::function<Measure(const sizing::Resize&)>;

inline double objective(const Measure& m) { return m.delayNs * m.areaUm2; }

// Every candidate evaluated, in order; the last kept step is the choice. From each best, the moves
// are: N up, N down, P up, P down, both up, both down, and N or P up or down by two steps; the best
// improving one is kept. A candidate is evaluated once.
std::vector<Step> descend(const Evaluator& evaluate, const Options& options = {});

// The kept size of a descent.
sizing::Resize choice(const std::vector<Step>& steps);

// Markdown report of a descent for one cell.
std::string report(const std::string& cell, const std::vector<Step>& steps);

}  // namespace fsg::opt
