// The resize loop: from the switch-model sizes, a few candidates that move the P/N split and the widths
// to where an extra finger would begin (the wide end of a plateau of equal area), each rebuilt, laid out,
// extracted and measured (an Evaluator does that); the choice is the candidate with the least slowest-arc
// delay times area whose internal energy is no higher than the start's and whose largest input
// capacitance keeps the drive's bound. At drive 2 and above the start is drive 1's devices times the
// drive, and the loop leaves it only for a cell that is no wider and faster (see search).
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
  double inputCapPf = 0;   // the largest input pin's capacitance
  std::string unbuilt;     // the layout stage's refusal (LAY-...) where the candidate cannot be laid out
};

// What a candidate must keep: the largest input capacitance within `tolerance` of drive x unit, where
// the unit is the input capacitance of the kit's x1 device pair on the same bench.
struct Limits {
  double capUnitPf = 0;
  int drive = 1;
  double tolerance = 0.15;
  double capLowPf() const { return (1 - tolerance) * drive * capUnitPf; }
  double capHighPf() const { return (1 + tolerance) * drive * capUnitPf; }
};

struct Step {
  sizing::Resize size;
  Measure measure;
  std::string refused;  // why the candidate cannot be chosen ("" if it can)
  bool chosen = false;
};

using Evaluator = std::function<Measure(const sizing::Resize&)>;

inline double objective(const Measure& m) { return m.delayNs * m.areaUm2; }

// The candidates, `first` first (the loop's step 0: the switch model's sizes at drive 1, drive 1's
// choice above it), then the switch model's (1, 1): for each network and each k from half its widest
// device's fingers at the start (rounded up) to one more than them, the factor that makes that device
// exactly k fingers of the row's diffusion, with the other network scaled so that the largest input load
// is the budget again. `maxFingerUm` is [NMOS, PMOS]. Each distinct pair once.
std::vector<sizing::Resize> candidates(const sizing::Unsnapped& start, double budgetUm, const double (&maxFingerUm)[2],
                                       const sizing::Resize& first = {});

// Every candidate measured, in order, and the choice marked; OPT-0005 when none can be chosen, OPT-0007
// when the start cannot be laid out (its energy is every candidate's bound). Above drive 1 a candidate
// other than the start (the first) is chosen only if it is no wider than the start and has a lower
// slowest-arc delay, or the same delay and less energy: a drive-X cell then keeps drive 1's P/N split and
// X times its input capacitance unless leaving them gains delay at no cost in width.
std::vector<Step> search(const std::vector<sizing::Resize>& candidates, const Evaluator& evaluate, const Limits& limits);

// The chosen size of a search.
sizing::Resize choice(const std::vector<Step>& steps);

// Markdown report of a search for one cell.
std::string report(const std::string& cell, const std::vector<Step>& steps, const Limits& limits);

}  // namespace fsg::opt
