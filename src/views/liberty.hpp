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
  // The input's shape: voltage fractions and their times in units of the slew (from the edge's start).
  std::string waveformName;
  std::vector<double> waveformVoltages, waveformTimes;
  struct PinCap {
    double rise = 0, fall = 0;                            // pF, the mean over the pin's arcs' states
    std::pair<double, double> riseRange{}, fallRange{};  // their least and largest
  };
  std::map<std::string, PinCap> pinCap;
  std::map<std::string, double> leakage;              // input state -> pW
  std::vector<MeasuredArc> arcs;
};

MeasuredCell readMeasuredCell(const std::string& path);

struct LibertyCell {
  const logic::CellSpec* spec;
  double areaUm2;
  MeasuredCell measured;
};

// The library: units and thresholds as the kit's, the input's shape (normalized_driver_waveform), one
// delay and one power template per load index, and per cell its area, leakage per state, input
// capacitances with their ranges and for every input a timing group and an internal_power group per
// sensitizing state (when, sdf_cond; the conditions of the Verilog model's specify block) plus a
// default group where there is more than one: for timing the element-wise worst of the states, for
// power their mean.
std::string liberty(const std::string& library, double temperatureC, const std::vector<LibertyCell>& cells);

}  // namespace fsg::views
