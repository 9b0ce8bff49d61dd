#include "views/liberty.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace fsg::views {
namespace {

using Matrix = std::vector<std::vector<double>>;
const char* const kTimingTables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string number(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.5g", v);
  return buf;
}

std::string list(const std::vector<double>& v) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + number(v[i]);
  return s;
}

// Side inputs of `pin` in `state`: the Liberty when and the SDF condition (as in the Verilog model).
std::pair<std::string, std::string> conditions(const std::vector<std::string>& inputs, const std::string& pin,
                                               const std::string& state) {
  std::string when, sdf;
  for (size_t j = 0; j < inputs.size(); ++j) {
    if (inputs[j] == pin) continue;
    const bool one = state[j] == '1';
    when += (when.empty() ? "" : " * ") + std::string(one ? "" : "!") + inputs[j];
    sdf += (sdf.empty() ? "" : " && ") + inputs[j] + " == 1'b" + (one ? "1" : "0");
  }
  return {"(" + when + ")", "(" + sdf + ")"};
}

std::string stateWhen(const std::vector<std::string>& inputs, const std::string& state) {
  std::string s;
  for (size_t j = 0; j < inputs.size(); ++j) s += (j ? "&" : "") + std::string(state[j] == '1' ? "" : "!") + inputs[j];
  return s;
}

std::string templateName(const char* kind, const MeasuredCell& m) {
  return std::string(kind) + "_7x7_d" + std::to_string(m.drive);
}

void table(std::ostringstream& o, const std::string& group, const std::string& tmpl, const MeasuredCell& m,
           const Matrix& v, const char* indent) {
  o << indent << group << " (" << tmpl << ") {\n";
  o << indent << "  index_1 (\"" << list(m.slews) << "\");\n";
  o << indent << "  index_2 (\"" << list(m.loads) << "\");\n";
  o << indent << "  values ( \\\n";
  for (size_t i = 0; i < v.size(); ++i)
    o << indent << "    \"" << list(v[i]) << "\"" << (i + 1 < v.size() ? ", \\\n" : " \\\n");
  o << indent << "  );\n" << indent << "}\n";
}

Matrix elementwise(const std::vector<const Matrix*>& ms, bool worst) {
  Matrix r = *ms.front();
  for (size_t i = 0; i < r.size(); ++i)
    for (size_t j = 0; j < r[i].size(); ++j) {
      double acc = worst ? r[i][j] : 0;
      for (const Matrix* m : ms) acc = worst ? std::max(acc, (*m)[i][j]) : acc + (*m)[i][j] / ms.size();
      r[i][j] = acc;
    }
  return r;
}

void cell(std::ostringstream& o, const LibertyCell& c) {
  const MeasuredCell& m = c.measured;
  const logic::CellSpec& spec = *c.spec;
  o << "  cell (" << m.name << ") {\n";
  o << "    area : " << number(c.areaUm2) << ";\n";
  o << "    cell_footprint : \"" << spec.family << "\";\n";
  double total = 0;
  for (const auto& [state, pw] : m.leakage) total += pw;
  o << "    cell_leakage_power : " << number(total / m.leakage.size()) << ";\n";
  for (const auto& [state, pw] : m.leakage) {
    // State strings list input bits in pin order; Liberty's when reads them by name.
    o << "    leakage_power () {\n      value : " << number(pw) << ";\n      when : \"" << stateWhen(m.inputs, state)
      << "\";\n    }\n";
  }
  o << "    pin (" << spec.output << ") {\n";
  o << "      direction : \"output\";\n";
  o << "      function : \"" << logic::toString(spec.function, logic::kLibertySyntax) << "\";\n";
  o << "      min_capacitance : " << number(m.loads.front()) << ";\n";
  o << "      max_capacitance : " << number(m.loads.back()) << ";\n";
  for (const std::string& pin : m.inputs) {
    std::vector<const MeasuredArc*> arcs;
    for (const MeasuredArc& a : m.arcs)
      if (a.pin == pin) arcs.push_back(&a);
    if (arcs.empty()) throw Error("LIB-0002", m.name + ": no measured arc from " + pin);
    auto timing = [&](const MeasuredArc* state, const std::map<std::string, Matrix>& tables) {
      o << "      timing () {\n        related_pin : \"" << pin << "\";\n";
      if (state) {
        const auto [when, sdf] = conditions(m.inputs, pin, state->state);
        o << "        sdf_cond : \"" << sdf << "\";\n";
      }
      o << "        timing_sense : negative_unate;\n        timing_type : combinational;\n";
      if (state) o << "        when : \"" << conditions(m.inputs, pin, state->state).first << "\";\n";
      for (const char* t : kTimingTables) table(o, t, templateName("delay", m), m, tables.at(t), "        ");
      o << "      }\n";
    };
    if (arcs.size() > 1)
      for (const MeasuredArc* a : arcs) timing(a, a->tables);
    std::map<std::string, Matrix> fallback;
    for (const char* t : kTimingTables) {
      std::vector<const Matrix*> ms;
      for (const MeasuredArc* a : arcs) ms.push_back(&a->tables.at(t));
      fallback[t] = elementwise(ms, true);
    }
    timing(nullptr, arcs.size() > 1 ? fallback : arcs.front()->tables);
  }
  for (const std::string& pin : m.inputs) {
    std::vector<const MeasuredArc*> arcs;
    for (const MeasuredArc& a : m.arcs)
      if (a.pin == pin) arcs.push_back(&a);
    auto power = [&](const MeasuredArc* state, const std::vector<const MeasuredArc*>& over) {
      o << "      internal_power () {\n        related_pin : \"" << pin << "\";\n";
      if (state) o << "        when : \"" << conditions(m.inputs, pin, state->state).first << "\";\n";
      for (const auto& [group, key] : {std::pair{"rise_power", "rise_energy"}, std::pair{"fall_power", "fall_energy"}}) {
        std::vector<const Matrix*> ms;
        for (const MeasuredArc* a : over) ms.push_back(&a->tables.at(key));
        table(o, group, templateName("power", m), m, elementwise(ms, false), "        ");
      }
      o << "      }\n";
    };
    if (arcs.size() > 1)
      for (const MeasuredArc* a : arcs) power(a, {a});
    power(nullptr, arcs);
  }
  o << "    }\n";
  for (const std::string& pin : m.inputs) {
    const MeasuredCell::PinCap& c = m.pinCap.at(pin);
    o << "    pin (" << pin << ") {\n      direction : \"input\";\n";
    o << "      capacitance : " << number((c.rise + c.fall) / 2) << ";\n";
    o << "      rise_capacitance : " << number(c.rise) << ";\n";
    o << "      rise_capacitance_range (" << number(c.riseRange.first) << ", " << number(c.riseRange.second) << ");\n";
    o << "      fall_capacitance : " << number(c.fall) << ";\n";
    o << "      fall_capacitance_range (" << number(c.fallRange.first) << ", " << number(c.fallRange.second) << ");\n    }\n";
  }
  o << "  }\n";
}

// The input's shape the cells were measured with, as the library's default driver waveform: per slew of
// the index, the time (from the edge's start) at which each normalized voltage is reached.
void driverWaveform(std::ostringstream& o, const MeasuredCell& m) {
  if (m.waveformVoltages.size() < 2 || m.waveformVoltages.size() != m.waveformTimes.size())
    throw Error("LIB-0006", m.name + ": no input waveform in the measurement");
  o << "  lu_table_template (driver_waveform_7) {\n    variable_1 : input_net_transition;\n"
    << "    variable_2 : normalized_voltage;\n    index_1 (\"" << list(m.slews) << "\");\n    index_2 (\""
    << list(m.waveformVoltages) << "\");\n  }\n";
  o << "  /* the input's shape in characterization: " << m.waveformName << " */\n";
  o << "  normalized_driver_waveform (driver_waveform_7) {\n    index_1 (\"" << list(m.slews) << "\");\n"
    << "    index_2 (\"" << list(m.waveformVoltages) << "\");\n    values ( \\\n";
  for (size_t i = 0; i < m.slews.size(); ++i) {
    std::vector<double> times;
    for (double t : m.waveformTimes) times.push_back(t * m.slews[i]);
    o << "      \"" << list(times) << "\"" << (i + 1 < m.slews.size() ? ", \\\n" : " \\\n");
  }
  o << "    );\n  }\n";
}

}  // namespace

MeasuredCell readMeasuredCell(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("LIB-0001", "cannot read measurement " + path);
  nlohmann::json j;
  try {
    in >> j;
    MeasuredCell m;
    m.name = j.at("cell");
    m.inputs = j.at("inputs").get<std::vector<std::string>>();
    m.drive = j.at("drive");
    m.vdd = j.at("vdd");
    for (const auto& [pin, c] : j.at("pins").items())
      m.pinCap[pin] = {c.at("rise_capacitance"), c.at("fall_capacitance"),
                       c.at("rise_capacitance_range").get<std::pair<double, double>>(),
                       c.at("fall_capacitance_range").get<std::pair<double, double>>()};
    const auto& wave = j.at("driver_waveform");
    m.waveformName = wave.at("name");
    m.waveformVoltages = wave.at("voltages").get<std::vector<double>>();
    m.waveformTimes = wave.at("times").get<std::vector<double>>();
    for (const auto& [state, pw] : j.at("leakage_pw").items()) m.leakage[state] = pw;
    for (const auto& [name, fraction] : j.at("thresholds").items()) m.thresholds[name] = fraction;
    for (const auto& a : j.at("arcs")) {
      MeasuredArc arc{a.at("pin"), a.at("state"), {}};
      m.slews = a.at("slews").get<std::vector<double>>();
      m.loads = a.at("loads").get<std::vector<double>>();
      for (const auto& [point, values] : a.at("points").items()) {
        const size_t sep = point.find('_');
        const size_t i = std::stoul(point.substr(0, sep)), k = std::stoul(point.substr(sep + 1));
        for (const auto& [key, v] : values.items()) {
          Matrix& t = arc.tables[key];
          t.resize(m.slews.size(), std::vector<double>(m.loads.size(), 0.0));
          t.at(i).at(k) = v;
        }
      }
      if (arc.tables.size() != 6) throw Error("LIB-0003", path + ": arc " + arc.pin + " " + arc.state + " is incomplete");
      m.arcs.push_back(std::move(arc));
    }
    return m;
  } catch (const nlohmann::json::exception& e) {
    throw Error("LIB-0001", "malformed measurement " + path + ": " + e.what());
  }
}

std::string liberty(const std::string& library, double temperatureC, const std::vector<LibertyCell>& cells) {
  if (cells.empty()) throw Error("LIB-0004", "no cells for library " + library);
  const double vdd = cells.front().measured.vdd;
  std::ostringstream o;
  o << "/* " << library << ": cells of fitsize-gates for IHP SG13G2, characterized with ngspice on their\n"
    << "   klayout-pex (2.5D, RC) netlists; index, units and thresholds as sg13g2_stdcell's. */\n";
  o << "library (" << library << ") {\n";
  o << "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
    << "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n"
    << "  voltage_unit : \"1V\";\n  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n"
    << "  default_inout_pin_cap : 0.006;\n  default_input_pin_cap : 0.006;\n  default_output_pin_cap : 0;\n"
    << "  default_max_transition : " << number(cells.front().measured.slews.back()) << ";\n"
    << "  in_place_swap_mode : match_footprint;\n  slew_derate_from_library : 1;\n";
  // The thresholds the cells were measured with (the kit's, read by the characterization).
  for (const auto& [name, fraction] : cells.front().measured.thresholds)
    o << "  " << name << " : " << number(fraction * 100) << ";\n";
  o << "  nom_process : 1;\n  nom_temperature : " << number(temperatureC) << ";\n  nom_voltage : " << number(vdd) << ";\n";
  o << "  operating_conditions (" << library << ") {\n    process : 1;\n    temperature : " << number(temperatureC)
    << ";\n    voltage : " << number(vdd) << ";\n  }\n";
  o << "  default_operating_conditions : " << library << ";\n";
  driverWaveform(o, cells.front().measured);
  std::set<int> drives;
  for (const LibertyCell& c : cells) {
    const MeasuredCell& first = cells.front().measured;
    if (c.measured.vdd != vdd || c.measured.thresholds != first.thresholds ||
        c.measured.waveformVoltages != first.waveformVoltages || c.measured.waveformTimes != first.waveformTimes)
      throw Error("LIB-0005", c.measured.name + " was measured at another supply, with other thresholds or another input shape");
    if (drives.insert(c.measured.drive).second) {
      for (const char* kind : {"delay", "power"}) {
        o << "  " << (kind[0] == 'd' ? "lu_table_template" : "power_lut_template") << " (" << templateName(kind, c.measured)
          << ") {\n    variable_1 : " << (kind[0] == 'd' ? "input_net_transition" : "input_transition_time")
          << ";\n    variable_2 : total_output_net_capacitance;\n";
        o << "    index_1 (\"" << list(c.measured.slews) << "\");\n    index_2 (\"" << list(c.measured.loads) << "\");\n  }\n";
      }
    }
  }
  for (const LibertyCell& c : cells) cell(o, c);
  o << "}\n";
  return o.str();
}

}  // namespace fsg::views
