#include "sizing/sizer.hpp"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fstream>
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
      net.fingers = std::max(1, static_cast<int>(std::ceil(ideal / rules.maxFingerUm - 1e-9)));
      const double finger = std::round(ideal / net.fingers / rules.gridUm) * rules.gridUm;
      net.width_um = std::max(finger, rules.minWidthUm) * net.fingers;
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

SizedCell sizeCell(const logic::CellSpec& spec, int drive, const ReferenceInverter& ref, const RonFit& ron,
                   const Rules (&rules)[2], const Resize& resize) {
  SizedCell s{};
  s.targetNOhm = ron.nmosOhmUm / (ref.nmosWidthUm * drive * resize.n);
  s.targetPOhm = ron.pmosOhmUm / (ref.pmosWidthUm * drive * resize.p);
  SwitchNet pdn = logic::pullDown(spec.function, spec.pos);
  SwitchNet pun = logic::dual(pdn);
  sizeNetwork(pdn, s.targetNOhm, ron.nmosOhmUm, rules[0]);
  sizeNetwork(pun, s.targetPOhm, ron.pmosOhmUm, rules[1]);
  s.netlist = logic::flatten(spec.name(drive), spec.truth.inputs, spec.output, pdn, pun);
  s.worstNOhm = worstCaseResistance(s.netlist, Channel::N, ron.nmosOhmUm);
  s.worstPOhm = worstCaseResistance(s.netlist, Channel::P, ron.pmosOhmUm);
  return s;
}

}  // namespace fsg::sizing
