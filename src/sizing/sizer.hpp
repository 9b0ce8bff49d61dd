// Switch-model sizing (textbook section 4.2, Figure 4.5): every path of series devices is sized so that
// the network's worst-case resistance, over all input patterns that make it conduct, equals that of
// the reference inverter's device at the requested drive.
#pragma once
#include <string>

#include "common/tech.hpp"
#include "logic/network.hpp"
#include "logic/spec.hpp"
#include "sizing/ron.hpp"

namespace fsg::sizing {

struct ReferenceInverter {
  double nmosWidthUm;
  double pmosWidthUm;
};

// Device widths of `cell` in the kit's CDL (its one NMOS and one PMOS).
ReferenceInverter readReferenceInverter(const std::string& cdlPath, const std::string& cell);

struct Rules {
  double gridUm;
  double minWidthUm;
  double maxFingerUm;  // wider devices are folded into equal fingers no wider than this
};

// Sets the width of every device of `net` so that its worst-case resistance is `targetOhm`, with each
// device's R_on = ronOhmUm / width; finger widths are snapped to the grid and kept at or above the
// minimum.
void sizeNetwork(logic::SwitchNet& net, double targetOhm, double ronOhmUm, const Rules& rules);

// Largest resistance from the output to the rail of `channel` over every input vector that makes the
// network conduct (each conducting device a resistor ronOhmUm / width).
double worstCaseResistance(const logic::Netlist& n, logic::Channel channel, double ronOhmUm);

struct SizedCell {
  logic::Netlist netlist;
  double targetNOhm, targetPOhm;      // the reference inverter's at this drive
  double worstNOhm, worstPOhm;        // of the sized networks, after snapping
};

// Width factors on the switch-model sizes of each network, as the resize loop (src/opt) chose them:
// the target resistance of that network is divided by the factor.
struct Resize {
  double n = 1.0;
  double p = 1.0;
};

// `rules[0]` for the NMOS, `rules[1]` for the PMOS network.
SizedCell sizeCell(const logic::CellSpec& spec, int drive, const ReferenceInverter& ref, const RonFit& ron,
                   const Rules (&rules)[2], const Resize& resize = {});

}  // namespace fsg::sizing
