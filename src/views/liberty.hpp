// Liberty view of measured cells (NLDM), in the style of the kit's sg13g2_stdcell Liberty files.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "logic/spec.hpp"

namespace fsg::views {

// One arc (an input in one sensitizing state of the other inputs) over the 7x7 index: tables keyed
// cell_rise, cell_fall, rise_transition, fall_transition (ns) and rise_energy, fall_energy (pJ, the
// output's edge), values[slew][load].
struct MeasuredArc {
  std::string pin;
  std::string state;  // every input's bit in pin order; the pin's own bit is 0
  std::map<std::string, std::vector<std::vector<double>>> tables;
};

// One cell at one corner as scripts/char/characterize.py measured it on the extracted netlist.
struct MeasuredCell {
  std::string name;
  std::vector<std::string> inputs;
  int drive = 1;
  double vdd = 0;
  std::vector<double> slews, loads;                   // ns, pF
  std::map<std::string, double> thresholds;           // Liberty's *_threshold_pct_* as fractions
  std::map<std::string, std::pair<double, double>> pinCap;  // pin -> (rise, fall) pF
  std::map<std::string, double> leakage;              // input state -> pW
  std::vector<MeasuredArc> arcs;
};

MeasuredCell readMeasuredCell(const std::string& path);

struct LibertyCell {
  const logic::CellSpec* spec;
  double areaUm2;
  MeasuredCell measured;
};

// The library: units and thresholds as the kit's, one delay and one power template per load index,
// and per cell its area, leakage per state, input capacitances and for every input a timing group
// per sensitizing state (when, sdf_cond; the conditions of the Verilog model's specify block) plus a
// default group, the element-wise worst of the states, where there is more than one.
std::string liberty(const std::string& library, double temperatureC, const std::vector<LibertyCell>& cells);

}  // namespace fsg::views
