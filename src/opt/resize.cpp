#include "opt/resize.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <utility>

#include "common/error.hpp"

namespace fsg::opt {

std::vector<Step> descend(const Evaluator& evaluate, const Options& options) {
  // Candidates on a grid of exponents of `factor`, so that a size reached twice is measured once.
  using Key = std::pair<int, int>;
  std::map<Key, size_t> seen;
  std::vector<Step> steps;
  auto visit = [&](Key k) -> const Step* {
    if (std::abs(k.first) > options.maxExponent || std::abs(k.second) > options.maxExponent) return nullptr;
    if (auto it = seen.find(k); it != seen.end()) return &steps[it->second];
    const sizing::Resize size{std::pow(options.factor, k.first), std::pow(options.factor, k.second)};
    steps.push_back({size, evaluate(size), false});
    seen[k] = steps.size() - 1;
    return &steps.back();
  };
  Key best{0, 0};
  visit(best);
  steps.back().kept = true;
  // Widths change the area in whole sites only: the double steps reach past a plateau of equal area.
  const Key moves[] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}, {1, 1}, {-1, -1}, {2, 0}, {-2, 0}, {0, 2}, {0, -2}};
  // The start's delay at the drive's load is what the drive name promises: no change may slow it.
  const double driveDelay = steps.front().measure.delayNs;
  while (true) {
    const Measure current = steps[seen.at(best)].measure;
    Key next = best;
    double bestObjective = objective(current);
    for (const Key& m : moves) {
      const Key k{best.first + m.first, best.second + m.second};
      const Step* s = visit(k);
      if (!s) continue;
      // Power no worse than the current best's, delay no worse than the start's; a tie in the objective
      // keeps the current size.
      if (s->measure.energyPj <= current.energyPj && s->measure.delayNs <= driveDelay &&
          objective(s->measure) < bestObjective) {
        bestObjective = objective(s->measure);
        next = k;
      }
    }
    if (next == best) break;
    best = next;
    steps[seen.at(best)].kept = true;
  }
  return steps;
}

sizing::Resize choice(const std::vector<Step>& steps) {
  for (auto it = steps.rbegin(); it != steps.rend(); ++it)
    if (it->kept) return it->size;
  throw Error("OPT-0001", "a descent without a kept step");
}

std::string report(const std::string& cell, const std::vector<Step>& steps) {
  const sizing::Resize chosen = choice(steps);
  std::string r = "# " + cell + ": resize loop\n\n";
  r += "Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks "
       "each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the "
       "internal energy no higher than the best so far and the delay no higher than step 0's (the drive "
       "strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the "
       "extracted delay.\n\n";
  r += "| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |\n";
  r += "|---|---|---|---|---|---|---|---|---|---|\n";
  char buf[256];
  for (size_t i = 0; i < steps.size(); ++i) {
    const Step& s = steps[i];
    std::snprintf(buf, sizeof buf, "| %zu | %.3f | %.3f | %d | %.2f | %.1f | %.1f | %.2f | %.1f | %s |\n", i,
                  s.size.n, s.size.p, s.measure.sites, s.measure.areaUm2, s.measure.delayNs * 1e3,
                  s.measure.predictedNs * 1e3, s.measure.energyPj * 1e3, objective(s.measure) * 1e3,
                  s.kept ? "yes" : "");
    r += buf;
  }
  std::snprintf(buf, sizeof buf, "\nChoice: N factor %.3f, P factor %.3f.\n", chosen.n, chosen.p);
  return r + buf;
}

}  // namespace fsg::opt
