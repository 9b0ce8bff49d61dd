#include "opt/resize.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include "common/error.hpp"

namespace fsg::opt {

std::vector<sizing::Resize> candidates(const sizing::Unsnapped& start, double budgetUm, const double (&maxFingerUm)[2],
                                       const sizing::Resize& first) {
  std::vector<sizing::Resize> out;
  auto add = [&](sizing::Resize r) {
    for (const sizing::Resize& o : out)
      if (std::abs(o.n / r.n - 1) < 1e-9 && std::abs(o.p / r.p - 1) < 1e-9) return;
    out.push_back(r);
  };
  add(first);
  add({1.0, 1.0});
  for (int led : {0, 1}) {
    const int other = 1 - led;
    if (start.widest[led] <= 0) continue;
    const int fingers = static_cast<int>(std::ceil(start.widest[led] / maxFingerUm[led] - 1e-6));
    for (int k = (fingers + 1) / 2; k <= fingers + 1; ++k) {
      const double f = k * maxFingerUm[led] / start.widest[led];
      // The other network takes what the budget leaves on the input that runs out of it first.
      double g = std::numeric_limits<double>::infinity();
      for (const auto& [in, w] : start.load[led])
        g = std::min(g, (budgetUm - f * w) / start.load[other].at(in));
      if (!(g > 0) || std::isinf(g)) continue;
      add(led == 0 ? sizing::Resize{f, g} : sizing::Resize{g, f});
    }
  }
  return out;
}

std::vector<Step> search(const std::vector<sizing::Resize>& candidates, const Evaluator& evaluate, const Limits& limits) {
  if (candidates.empty()) throw Error("OPT-0006", "no candidate to measure");
  std::vector<Step> steps;
  for (const sizing::Resize& c : candidates) steps.push_back({c, evaluate(c), "", false});
  const Measure& start = steps.front().measure;
  if (!start.unbuilt.empty()) throw Error("OPT-0007", "the switch model's sizes do not lay out: " + start.unbuilt);
  char buf[400];
  Step* best = nullptr;
  for (Step& s : steps) {
    if (!s.measure.unbuilt.empty()) {
      s.refused = "does not lay out: " + s.measure.unbuilt;
    } else if (s.measure.energyPj > start.energyPj) {
      std::snprintf(buf, sizeof buf, "energy %.2f fJ above the start's %.2f", s.measure.energyPj * 1e3, start.energyPj * 1e3);
      s.refused = buf;
    } else if (s.measure.inputCapPf > limits.capHighPf() || s.measure.inputCapPf < limits.capLowPf()) {
      std::snprintf(buf, sizeof buf, "input capacitance %.2f fF outside %.2f..%.2f", s.measure.inputCapPf * 1e3,
                    limits.capLowPf() * 1e3, limits.capHighPf() * 1e3);
      s.refused = buf;
    } else if (limits.drive > 1 && &s != &steps.front() &&
               (s.measure.sites > start.sites ||
                !(s.measure.delayNs < start.delayNs ||
                  (s.measure.delayNs == start.delayNs && s.measure.energyPj < start.energyPj)))) {
      if (s.measure.sites > start.sites)
        std::snprintf(buf, sizeof buf, "wider than step 0's %d sites", start.sites);
      else
        std::snprintf(buf, sizeof buf, "not faster than step 0's %.1f ps, nor as fast with less energy", start.delayNs * 1e3);
      s.refused = buf;
    } else if (!best || objective(s.measure) < objective(best->measure) ||
               (limits.drive > 1 && best == &steps.front())) {
      best = &s;  // a tie keeps the earlier candidate; above drive 1 the start only where nothing else may be
    }
  }
  if (!best) throw Error("OPT-0005", "no candidate keeps the energy and input capacitance bounds");
  best->chosen = true;
  return steps;
}

sizing::Resize choice(const std::vector<Step>& steps) {
  for (const Step& s : steps)
    if (s.chosen) return s.size;
  throw Error("OPT-0001", "a search without a chosen candidate");
}

std::string report(const std::string& cell, const std::vector<Step>& steps, const Limits& limits) {
  const sizing::Resize chosen = choice(steps);
  char buf[512];
  std::string r = "# " + cell + ": resize loop\n\n";
  std::snprintf(buf, sizeof buf,
                "Each row is one candidate (step 0: %s), rebuilt, laid out, extracted "
                "(klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among "
                "those whose internal energy is no higher than step 0's and whose largest input capacitance lies "
                "within %.0f %% of %d x %.2f fF (the kit's x1 input on the same bench): %.2f..%.2f fF. The switch "
                "model's prediction (0.69 R_worst C_load) stands next to the extracted delay.\n\n",
                limits.drive > 1 ? "the family's drive 1, times the drive" : "the switch model's sizes",
                limits.tolerance * 100, limits.drive, limits.capUnitPf * 1e3, limits.capLowPf() * 1e3,
                limits.capHighPf() * 1e3);
  r += buf;
  if (limits.drive > 1) {
    std::snprintf(buf, sizeof buf,
                  "At drive %d, step 0 is the family's drive 1 (its resize choice) with every device %d times as "
                  "wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or "
                  "the same delay and less energy).\n\n",
                  limits.drive, limits.drive);
    r += buf;
  }
  r += "| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | "
       "delay x area | verdict |\n";
  r += "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (size_t i = 0; i < steps.size(); ++i) {
    const Step& s = steps[i];
    if (!s.measure.unbuilt.empty())
      std::snprintf(buf, sizeof buf, "| %zu | %.3f | %.3f | - | - | - | - | - | - | - | %s |\n", i, s.size.n, s.size.p,
                    s.refused.c_str());
    else
      std::snprintf(buf, sizeof buf, "| %zu | %.3f | %.3f | %d | %.2f | %.1f | %.1f | %.2f | %.2f | %.1f | %s |\n", i,
                    s.size.n, s.size.p, s.measure.sites, s.measure.areaUm2, s.measure.delayNs * 1e3,
                    s.measure.predictedNs * 1e3, s.measure.energyPj * 1e3, s.measure.inputCapPf * 1e3,
                    objective(s.measure) * 1e3, s.chosen ? "chosen" : s.refused.c_str());
    r += buf;
  }
  std::snprintf(buf, sizeof buf, "\nChoice: N factor %.4f, P factor %.4f.\n", chosen.n, chosen.p);
  return r + buf;
}

}  // namespace fsg::opt
