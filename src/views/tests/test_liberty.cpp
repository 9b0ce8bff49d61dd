#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <sstream>

#include "logic/spec.hpp"
#include "views/liberty.hpp"

using namespace fsg;

namespace {
logic::CellSpec a21oi() {
  std::istringstream in("a21oi drives 1 : Y = !((A1 & A2) | B1)\n");
  return logic::parseSpecs(in, "test.cells").at(0);
}

// A 2x2 measurement whose every table holds `v` (B1's states differ by `v`).
views::MeasuredArc arc(const std::string& pin, const std::string& state, double v) {
  views::MeasuredArc a{pin, state, {}};
  for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"})
    a.tables[t] = {{v, v}, {v, 2 * v}};
  return a;
}

views::MeasuredCell measured() {
  views::MeasuredCell m;
  m.name = "fsg_a21oi_1";
  m.inputs = {"A1", "A2", "B1"};
  m.vdd = 1.2;
  m.slews = {0.01, 1};
  m.loads = {0.001, 0.3};
  m.thresholds = {{"input_threshold_pct_rise", 0.5}, {"slew_lower_threshold_pct_rise", 0.2}};
  for (const char* p : {"A1", "A2", "B1"}) m.pinCap[p] = {0.002, 0.004, {0.0015, 0.0025}, {0.0035, 0.0045}};
  m.waveformName = "shape";
  m.waveformVoltages = {0, 0.5, 1};
  m.waveformTimes = {0, 0.8, 2};
  for (unsigned v = 0; v < 8; ++v) m.leakage[std::string{char('0' + (v & 1)), char('0' + (v >> 1 & 1)), char('0' + (v >> 2))}] = v;
  m.arcs = {arc("A1", "010", 0.1), arc("A2", "100", 0.1), arc("B1", "000", 0.1), arc("B1", "100", 0.3),
            arc("B1", "010", 0.2)};
  return m;
}
}  // namespace

TEST_CASE("Liberty: function, area, capacitance, leakage and thresholds") {
  const logic::CellSpec spec = a21oi();
  const std::string lib = views::liberty("lib_tt", 25, {{&spec, 9.5, measured()}});
  CHECK(lib.find("library (lib_tt) {") == lib.find("library ("));
  CHECK(lib.find("function : \"!((A1*A2)+B1)\";") != std::string::npos);
  CHECK(lib.find("area : 9.5;") != std::string::npos);
  CHECK(lib.find("capacitance : 0.003;\n      rise_capacitance : 0.002;\n      rise_capacitance_range (0.0015, 0.0025);\n"
                 "      fall_capacitance : 0.004;\n      fall_capacitance_range (0.0035, 0.0045);") != std::string::npos);
  CHECK(lib.find("cell_leakage_power : 3.5;") != std::string::npos);
  CHECK(lib.find("value : 6;\n      when : \"A1&!A2&B1\";") == std::string::npos);  // state bits are in pin order
  CHECK(lib.find("value : 6;\n      when : \"!A1&A2&B1\";") != std::string::npos);
  CHECK(lib.find("input_threshold_pct_rise : 50;") != std::string::npos);
  CHECK(lib.find("max_capacitance : 0.3;") != std::string::npos);
}

TEST_CASE("Liberty: one timing group per state where side inputs matter, and a worst-case default") {
  const logic::CellSpec spec = a21oi();
  const std::string lib = views::liberty("lib_tt", 25, {{&spec, 9.5, measured()}});
  auto count = [&](const std::string& s) {
    size_t n = 0;
    for (size_t at = lib.find(s); at != std::string::npos; at = lib.find(s, at + 1)) ++n;
    return n;
  };
  CHECK(count("related_pin : \"A1\"") == 2);  // one timing and one internal power (single state, no when)
  CHECK(count("related_pin : \"B1\"") == 8);  // timing and internal power: three states and the default each
  CHECK(lib.find("when : \"(A1 * !A2)\";") != std::string::npos);
  CHECK(lib.find("sdf_cond : \"(A1 == 1'b1 && A2 == 1'b0)\";") != std::string::npos);
  // B1's default takes the largest of its states at every point: 0.3 and 0.6.
  const size_t deflt = lib.find("related_pin : \"B1\";\n        timing_sense");
  REQUIRE(deflt != std::string::npos);
  CHECK(lib.find("\"0.3, 0.6\"", deflt) < lib.find("internal_power", deflt));
  // Internal power: each state's own tables under its when; the default averages the states,
  // (0.1 + 0.3 + 0.2) / 3.
  const size_t state = lib.find("related_pin : \"B1\";\n        when : \"(A1 * !A2)\";\n        rise_power");
  REQUIRE(state != std::string::npos);
  CHECK(lib.find("\"0.3, 0.6\"", state) < lib.find("internal_power", state));
  const size_t power = lib.find("related_pin : \"B1\";\n        rise_power");
  REQUIRE(power != std::string::npos);
  CHECK(lib.find("\"0.2, 0.2\"", power) != std::string::npos);
}

TEST_CASE("Liberty: the input's shape is the library's driver waveform, its times scaled by each slew") {
  const logic::CellSpec spec = a21oi();
  const std::string lib = views::liberty("lib_tt", 25, {{&spec, 9.5, measured()}});
  const size_t wave = lib.find("normalized_driver_waveform (driver_waveform_7) {");
  REQUIRE(wave != std::string::npos);
  CHECK(wave < lib.find("cell ("));
  CHECK(lib.find("index_2 (\"0, 0.5, 1\");\n    values ( \\\n      \"0, 0.008, 0.02\", \\\n      \"0, 0.8, 2\" \\", wave) !=
        std::string::npos);
}

TEST_CASE("Liberty: cells measured with different input shapes are refused") {
  const logic::CellSpec spec = a21oi();
  views::MeasuredCell other = measured();
  other.waveformTimes = {0, 0.7, 2};
  CHECK_THROWS_WITH(views::liberty("lib_tt", 25, {{&spec, 9.5, measured()}, {&spec, 9.5, other}}),
                    Catch::Matchers::StartsWith("LIB-0005: fsg_a21oi_1 was measured"));
}

TEST_CASE("Liberty: a cell without a measured arc from an input is refused") {
  const logic::CellSpec spec = a21oi();
  views::MeasuredCell m = measured();
  m.arcs.erase(m.arcs.begin());  // A1's only arc
  CHECK_THROWS_WITH(views::liberty("lib_tt", 25, {{&spec, 9.5, m}}), "LIB-0002: fsg_a21oi_1: no measured arc from A1");
}
