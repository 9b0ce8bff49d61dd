#include "sizing/sizer.hpp"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <regex>

#include "common/error.hpp"

namespace fsg::sizing {

using logic::Channel;
using logic::SwitchNet;

namespace {

double parseSpiceLength(const std::string& value) {
  static const std::map<char, double> scaleToUm{{'n', 1e-3}, {'u', 1.0}, {'m', 1e3}};
  const char unit = value.back();
  const auto it = scaleToUm.find(unit);
  return it == scaleToUm.end() ? std::stod(value) * 1e6 : std::stod(value.substr(0, value.size() - 1)) * it->second;
}


// A device of `totalUm` in equal fingers no wider than the row's diffusion, each snapped down to the
// grid (so that no input's load grows past its budget) and kept at or above the minimum.
void fold(SwitchNet& device, double totalUm, const Rules& rules) {
  device.fingers = std::max(1, static_cast<int>(std::ceil(totalUm / rules.maxFingerUm - 1e-6)));
  const double finger = rules.gridUm > 0 ? std::floor(totalUm / device.fingers / rules.gridUm + 1e-6) * rules.gridUm
                                         : totalUm / device.fingers;
  device.width_um = std::max(finger, rules.minWidthUm) * device.fingers;
}

}  // namespace

ReferenceInverter readReferenceInverter(const std::string& cdlPath, const std::string& cell) {
  std::ifstream in(cdlPath);
  if (!in) throw Error("SIZ-0010", "cannot read the kit's CDL " + cdlPath);
  static const std::regex device(R"(^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s.*\bw=(\S+))");
  ReferenceInverter ref{0, 0};
  bool inside = false;
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind(".SUBCKT " + cell + " ", 0) == 0) inside = true;
    else if (inside && line.rfind(".ENDS", 0) == 0) break;
    std::smatch m;
    if (inside && std::regex_search(line, m, device)) {
      const bool isN = m[1].str().find("nmos") != std::string::npos;
      (isN ? ref.nmosWidthUm : ref.pmosWidthUm) = parseSpiceLength(m[2]);
    }
  }
  if (ref.nmosWidthUm <= 0 || ref.pmosWidthUm <= 0)
    throw Error("SIZ-0011", "no NMOS and PMOS found for " + cell + " in " + cdlPath);
  return ref;
}

void sizeNetwork(SwitchNet& net, double targetOhm, double ronOhmUm, const Rules& rules) {
  switch (net.kind) {
    case SwitchNet::Kind::Device: {
      const double ideal = ronOhmUm / targetOhm;
      fold(net, ideal, rules);
      return;
    }
    case SwitchNet::Kind::Parallel:  // worst case: only one branch conducts
      for (SwitchNet& k : net.kids) sizeNetwork(k, targetOhm, ronOhmUm, rules);
      return;
    case SwitchNet::Kind::Series: {
      // Each part gets the share of the resistance budget of its longest series path.
      const int depth = logic::seriesDepth(net);
      for (SwitchNet& k : net.kids) sizeNetwork(k, targetOhm * logic::seriesDepth(k) / depth, ronOhmUm, rules);
      return;
    }
  }
}

void scaleNetwork(SwitchNet& net, int drive, const Rules& rules) {
  if (net.kind != SwitchNet::Kind::Device) {
    for (SwitchNet& k : net.kids) scaleNetwork(k, drive, rules);
    return;
  }
  fold(net, drive * net.width_um, rules);
}

double worstCaseResistance(const logic::Netlist& n, Channel channel, double ronOhmUm) {
  const std::string top = channel == Channel::N ? n.output : "VDD";
  const std::string bottom = channel == Channel::N ? "VSS" : n.output;
  std::map<std::string, int> index;  // node -> row; `bottom` is ground
  for (const logic::Device& d : n.devices)
    if (d.channel == channel)
      for (const std::string& node : {d.drain, d.source})
        if (node != bottom && !index.count(node)) index.emplace(node, static_cast<int>(index.size()));
  double worst = 0;
  for (unsigned v = 0; v < 1u << n.inputs.size(); ++v) {
    if (!logic::conducts(n, channel, v, top, bottom)) continue;
    // Nodal analysis: inject 1 A at `top`; its voltage is the resistance. A tiny leak to ground keeps
    // nodes cut off by open devices from making the matrix singular.
    Eigen::MatrixXd g = Eigen::MatrixXd::Identity(index.size(), index.size()) * 1e-12;
    for (const logic::Device& d : n.devices) {
      if (d.channel != channel) continue;
      const size_t pin = std::find(n.inputs.begin(), n.inputs.end(), d.gate) - n.inputs.begin();
      if (((v >> pin) & 1u) != (channel == Channel::N ? 1u : 0u)) continue;
      const double c = d.width_um / ronOhmUm;
      const int a = d.drain == bottom ? -1 : index.at(d.drain);
      const int b = d.source == bottom ? -1 : index.at(d.source);
      if (a >= 0) g(a, a) += c;
      if (b >= 0) g(b, b) += c;
      if (a >= 0 && b >= 0) g(a, b) -= c, g(b, a) -= c;
    }
    Eigen::VectorXd i = Eigen::VectorXd::Zero(index.size());
    i(index.at(top)) = 1.0;
    worst = std::max(worst, g.ldlt().solve(i)(index.at(top)));
  }
  return worst;
}

std::map<std::string, double> inputLoads(const logic::Netlist& n) {
  std::map<std::string, double> load;
  for (const std::string& in : n.inputs) load[in] = 0;
  for (const logic::Device& d : n.devices) load.at(d.gate) += d.width_um;
  return load;
}

SizedCell sizeCell(const logic::CellSpec& spec, int drive, const ReferenceInverter& ref, const RonFit& ron,
                   const Rules (&rules)[2], const Resize& resize) {
  SizedCell s{};
  const double unitBudgetUm = ref.nmosWidthUm + ref.pmosWidthUm;  // drive 1's
  s.budgetUm = drive * unitBudgetUm;
  SwitchNet pdn = logic::pullDown(spec.function, spec.pos);
  SwitchNet pun = logic::dual(pdn);
  const std::string name = spec.name(drive);
  auto flat = [&] { return logic::flatten(name, spec.truth.inputs, spec.output, pdn, pun); };
  auto sized = [&](double nOhm, double pOhm) {
    sizeNetwork(pdn, nOhm, ron.nmosOhmUm, rules[0]);
    sizeNetwork(pun, pOhm, ron.pmosOhmUm, rules[1]);
    return flat();
  };
  auto largestLoad = [](const logic::Netlist& n) {
    double largest = 0;
    for (const auto& [in, load] : inputLoads(n)) largest = std::max(largest, load);
    return largest;
  };
  // Drive 1. Widths go as 1/R: at worst-case resistances R_N and R_P an input's load is a/R_N + b/R_P, a
  // and b its NMOS and PMOS widths at 1 ohm. The worst-case delay at the reference load C, 0.69 max(R_N,
  // R_P) C, is least under the budget max(a/R_N + b/R_P) <= B at R_N = R_P = R = max(a + b) / B: were one
  // resistance lower, raising it to the other's would lighten every input and let both fall.
  const Rules unsnapped[2] = {{0, 0, std::numeric_limits<double>::infinity()}, {0, 0, std::numeric_limits<double>::infinity()}};
  sizeNetwork(pdn, 1.0, ron.nmosOhmUm, unsnapped[0]);
  sizeNetwork(pun, 1.0, ron.pmosOhmUm, unsnapped[1]);
  double equalOhm = largestLoad(flat()) / unitBudgetUm;
  // Devices held at the minimum width do not shrink with R: the least R whose snapped sizes keep the
  // budget, by bisection (a width never grows with R).
  if (largestLoad(sized(equalOhm, equalOhm)) > unitBudgetUm + 1e-9) {
    double lo = equalOhm, hi = 2 * equalOhm;
    for (int doublings = 0; largestLoad(sized(hi, hi)) > unitBudgetUm + 1e-9; ++doublings, lo = hi, hi *= 2)
      if (doublings == 60)
        throw Error("SIZ-0012", name + ": its devices at their minimum width already load an input past the budget");
    for (int i = 0; i < 40; ++i) {
      const double mid = (lo + hi) / 2;
      (largestLoad(sized(mid, mid)) > unitBudgetUm + 1e-9 ? lo : hi) = mid;
    }
    equalOhm = hi;
  }
  sizeNetwork(pdn, equalOhm, ron.nmosOhmUm, unsnapped[0]);
  sizeNetwork(pun, equalOhm, ron.pmosOhmUm, unsnapped[1]);
  for (const logic::Device& d : flat().devices) {
    const int r = d.channel == Channel::N ? 0 : 1;
    s.start.load[r][d.gate] += drive * d.width_um;
    s.start.widest[r] = std::max(s.start.widest[r], drive * d.width_um);
  }
  sized(equalOhm / resize.n, equalOhm / resize.p);
  // Drive X: drive 1's devices, each X times as wide.
  if (drive > 1) {
    scaleNetwork(pdn, drive, rules[0]);
    scaleNetwork(pun, drive, rules[1]);
  }
  s.targetNOhm = equalOhm / resize.n / drive;
  s.targetPOhm = equalOhm / resize.p / drive;
  s.netlist = flat();
  s.largestLoadUm = largestLoad(s.netlist);
  s.worstNOhm = worstCaseResistance(s.netlist, Channel::N, ron.nmosOhmUm);
  s.worstPOhm = worstCaseResistance(s.netlist, Channel::P, ron.pmosOhmUm);
  return s;
}

}  // namespace fsg::sizing
