// Switch networks of one complementary stage: the pull-down network from the complement of the output
// (AND -> series, OR -> parallel), the pull-up as its dual (textbook eq. 4.1-4.2), and the transistor
// netlist they flatten into.
#pragma once
#include <string>
#include <vector>

#include "logic/expr.hpp"

namespace fsg::logic {

enum class Channel { N, P };

// Series-parallel tree; a Device leaf is one transistor gated by `input`, sized by the sizing stage.
struct SwitchNet {
  enum class Kind { Device, Series, Parallel };
  Kind kind = Kind::Device;
  std::string input;
  double width_um = 0;  // total over all fingers
  int fingers = 1;       // parallel fingers of width_um / fingers, folded to the row's diffusion height
  std::vector<SwitchNet> kids;  // Series: kids[0] sits at the upper node (output of a PDN, VDD of a PUN)
};

// Pull-down network of `output = f`; `f` must be a single-stage function (see singleStageProblem),
// and is written so that its complement has only uncomplemented inputs once De Morgan is applied.
SwitchNet pullDown(const Expr& f, const SourcePos& where);
SwitchNet dual(const SwitchNet& n);

// Devices on the longest series path through `n`.
int seriesDepth(const SwitchNet& n);

struct Device {
  std::string name;
  Channel channel;
  std::string drain, gate, source;
  double width_um;  // total over all fingers
  int fingers;
};

struct Netlist {
  std::string cell;
  std::vector<std::string> inputs;
  std::string output;
  std::vector<Device> devices;
};

// Flattens both networks: NMOS from output to VSS, PMOS from VDD to output; internal nodes net1, net2 ...
Netlist flatten(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output,
                const SwitchNet& pdn, const SwitchNet& pun);

// Whether the devices of `channel` that `vector` turns on connect node `a` to node `b`.
bool conducts(const Netlist& n, Channel channel, unsigned vector, const std::string& a, const std::string& b);

inline const char* rail(Channel c) { return c == Channel::N ? "VSS" : "VDD"; }

}  // namespace fsg::logic
