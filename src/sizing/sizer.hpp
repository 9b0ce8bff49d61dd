// Switch-model sizing (Static CMOS Design, section 4.2.1, the worst-case input pattern and Figure 4.5)
// within the kit's meaning of a drive: at drive 1 the input with the largest load presents the gate
// width of the kit's x1 device pair (its inv_1: NMOS plus PMOS width). Every series path of a network is
// sized against its worst-case input pattern (widths in proportion to the depth of the worst path
// through them), and the P/N split is the one that minimizes the worst-case delay at the reference load:
// with both networks' worst-case resistances equal (see sizeCell). Drive X is drive 1 with every device
// X times as wide, as the kit's drive-2 cells are its drive-1 devices doubled (see scaleNetwork).
#pragma once
#include <map>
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
// device's R_on = ronOhmUm / width; finger widths are snapped down to the grid (so that no input's load
// grows past its budget) and kept at or above the minimum.
void sizeNetwork(logic::SwitchNet& net, double targetOhm, double ronOhmUm, const Rules& rules);

// Every device of `net` (sized at drive 1) made `drive` times as wide and folded again into fingers no
// wider than the row's diffusion, each snapped down to the grid: the P/N split stays drive 1's and each
// input's load becomes `drive` times drive 1's (less what snapping takes).
void scaleNetwork(logic::SwitchNet& net, int drive, const Rules& rules);

// Largest resistance from the output to the rail of `channel` over every input vector that makes the
// network conduct (each conducting device a resistor ronOhmUm / width).
double worstCaseResistance(const logic::Netlist& n, logic::Channel channel, double ronOhmUm);

// Gate width (NMOS plus PMOS, um) that each input of `n` drives.
std::map<std::string, double> inputLoads(const logic::Netlist& n);

// Each network's widths at factors of 1 before snapping (at the cell's drive), which the resize loop's
// candidates scale.
struct Unsnapped {
  std::map<std::string, double> load[2];  // per input: its NMOS [0] and PMOS [1] gate width
  double widest[2] = {0, 0};              // the widest device of each network (all its fingers)
};

struct SizedCell {
  logic::Netlist netlist;
  Unsnapped start;
  double budgetUm;                    // drive x the kit's x1 gate width per input
  double largestLoadUm;               // the largest input load, after snapping
  double targetNOhm, targetPOhm;      // the worst-case resistances asked of each network
  double worstNOhm, worstPOhm;        // of the sized networks, after snapping
};

// Width factors on the switch-model sizes of each network, as the resize loop (src/opt) chose them:
// the target resistance of that network is divided by the factor.
struct Resize {
  double n = 1.0;
  double p = 1.0;
};

// `rules[0]` for the NMOS, `rules[1]` for the PMOS network. The factors size drive 1, which drive X
// then scales (scaleNetwork). At factors of 1 the largest input load is the budget (less what snapping
// takes) and the two worst-case resistances are equal.
SizedCell sizeCell(const logic::CellSpec& spec, int drive, const ReferenceInverter& ref, const RonFit& ron,
                   const Rules (&rules)[2], const Resize& resize = {});

}  // namespace fsg::sizing
