#include <catch2/catch_test_macros.hpp>
#include <filesystem>
#include <map>
#include <sstream>

#include "logic/spec.hpp"
#include "place/place.hpp"

using namespace fsg;
using namespace fsg::place;

namespace {
logic::Netlist netlist(const std::string& line, int fingersN = 1, int fingersP = 1) {
  std::istringstream in(line);
  const logic::CellSpec c = logic::parseSpecs(in, "t.cells").at(0);
  logic::SwitchNet pdn = logic::pullDown(c.function, c.pos);
  logic::Netlist n = logic::flatten(c.name(1), c.truth.inputs, c.output, pdn, logic::dual(pdn));
  for (logic::Device& d : n.devices) d.fingers = d.channel == logic::Channel::N ? fingersN : fingersP, d.width_um = d.fingers;
  return n;
}

// Every finger placed once; slots agree with the fingers beside them; a column holds one input.
void requireLegal(const logic::Netlist& n, const Placement& pl) {
  for (int r : {kN, kP}) {
    std::map<std::string, int> want, got;
    for (const Finger& f : fingers(n, static_cast<Row>(r))) ++want[f.device];
    REQUIRE(pl.slot[r].size() == pl.columns.size() + 1);
    for (size_t k = 0; k < pl.columns.size(); ++k) {
      const auto& f = pl.columns[k].finger[r];
      if (!f) continue;
      ++got[f->device];
      CHECK(f->gate == pl.columns[k].gate);
      CHECK(pl.slot[r][k] == f->left);
      CHECK(pl.slot[r][k + 1] == f->right);
      CHECK(pl.diffusion[r][k]);
    }
    // Diffusion without a gate joins only equal nodes.
    for (size_t k = 0; k < pl.columns.size(); ++k)
      if (!pl.columns[k].finger[r] && pl.diffusion[r][k]) CHECK(pl.slot[r][k] == pl.slot[r][k + 1]);
    CHECK(got == want);
  }
}
}  // namespace

TEST_CASE("inverter: one column, the NMOS and PMOS share its poly") {
  const auto pls = EulerPlacer().place(netlist("inv drives 1 : Y = !A"));
  REQUIRE(!pls.empty());
  REQUIRE(pls[0].columns.size() == 1);
  CHECK(pls[0].columns[0].finger[kN]);
  CHECK(pls[0].columns[0].finger[kP]);
}

TEST_CASE("NAND2: two shared columns, series NMOS without a break") {
  const logic::Netlist n = netlist("nand2 drives 1 : Y = !(A & B)");
  const auto pls = EulerPlacer().place(n);
  REQUIRE(!pls.empty());
  requireLegal(n, pls[0]);
  REQUIRE(pls[0].columns.size() == 2);
  CHECK(pls[0].diffusion[kN][0]);
  CHECK(pls[0].diffusion[kN][1]);
}

TEST_CASE("fingers are placed once each and share diffusion: an inverter of 4 fingers takes 4 columns") {
  const logic::Netlist n = netlist("inv drives 4 : Y = !A", 4, 4);
  const auto pls = EulerPlacer().place(n);
  REQUIRE(!pls.empty());
  requireLegal(n, pls[0]);
  CHECK(pls[0].columns.size() == 4);
}

TEST_CASE("a network without an Euler path breaks its diffusion in a column without a finger") {
  // a22oi's pull-up: (A1|A2) in series with (B1|B2); pull-down has two separate series pairs.
  const logic::Netlist n = netlist("a222oi drives 1 : Y = !((A1 & A2) | (B1 & B2) | (C1 & C2))");
  const auto pls = EulerPlacer().place(n);
  REQUIRE(!pls.empty());
  for (size_t i = 0; i < pls.size() && i < 20; ++i) requireLegal(n, pls[i]);
  for (size_t k = 0; k < pls[0].columns.size(); ++k)
    if (pls[0].columns[k].breaks[kN]) CHECK_FALSE(pls[0].columns[k].finger[kN]);
}

TEST_CASE("every cell of the library places legally") {
  for (const char* dir : {"/cells", "/tests/cases"})
    for (const auto& e : std::filesystem::directory_iterator(std::string(FSG_SOURCE_DIR) + dir)) {
      if (e.path().extension() != ".cells") continue;
      for (const logic::CellSpec& c : logic::readSpecs({e.path().string()})) {
        INFO(c.family);
        logic::SwitchNet pdn = logic::pullDown(c.function, c.pos);
        const logic::Netlist n = logic::flatten(c.name(1), c.truth.inputs, c.output, pdn, logic::dual(pdn));
        for (const auto& pls : {EulerPlacer().place(n), InputOrderPlacer().place(n)}) {
          REQUIRE(!pls.empty());
          requireLegal(n, pls[0]);
        }
        for (const Placement& pl : FollowPlacer().place(n)) requireLegal(n, pl);  // where a row can follow
      }
    }
}

TEST_CASE("input order: one gate run per input, every order tried, breaks only where nodes differ") {
  // a22oi with 2-finger NMOS: each input's fingers side by side; the narrowest order first.
  const logic::Netlist n = netlist("a22oi drives 1 : Y = !((A1 & A2) | (B1 & B2))", 2, 1);
  const auto pls = InputOrderPlacer().place(n);
  REQUIRE(pls.size() > 1);
  for (const Placement& pl : pls) {
    requireLegal(n, pl);
    std::map<std::string, int> runs;
    for (size_t k = 0; k < pl.columns.size(); ++k)
      if (!pl.columns[k].gate.empty() && (k == 0 || pl.columns[k - 1].gate != pl.columns[k].gate)) ++runs[pl.columns[k].gate];
    for (const auto& [input, count] : runs) CHECK(count == 1);
    CHECK(std::get<0>(rank(pls.front())) <= pl.columns.size());
  }
  CHECK(pls.front().columns.size() <= 9);  // 4 blocks of 2 columns and at most one added
}

TEST_CASE("follow: a row's trail followed finger for finger by the other's, no column spent on aligning them") {
  // a22oi at drive 2: two fingers a device in both rows. The sampled trails of the two rows seldom agree
  // (the Euler placer's narrowest splits the inputs into more runs); followed, 8 columns hold 16 fingers.
  const logic::Netlist n = netlist("a22oi drives 1 : Y = !((A1 & A2) | (B1 & B2))", 2, 2);
  const auto pls = FollowPlacer().place(n);
  REQUIRE(!pls.empty());
  for (const Placement& pl : pls) requireLegal(n, pl);
  const Placement& best = pls.front();
  CHECK(best.columns.size() == 8);
  for (const Column& c : best.columns) CHECK((c.finger[kN] && c.finger[kP] && !c.breaks[kN] && !c.breaks[kP]));
  CHECK(std::get<1>(rank(best)) <= std::get<1>(rank(EulerPlacer().place(n).front())));
}

TEST_CASE("follow: where one row has fewer fingers of an input, its columns pass without them") {
  // o211ai at drive 2: the NMOS two fingers a device, the PMOS of B1 and C1 one (narrow at drive 1).
  logic::Netlist n = netlist("o211ai drives 1 : Y = !((A1 | A2) & B1 & C1)", 2, 2);
  for (logic::Device& d : n.devices)
    if (d.channel == logic::Channel::P && (d.gate == "B1" || d.gate == "C1")) d.fingers = 1, d.width_um = 1;
  const auto pls = FollowPlacer().place(n);
  REQUIRE(!pls.empty());
  for (const Placement& pl : pls) requireLegal(n, pl);
  CHECK(pls.front().columns.size() == 8);
}

TEST_CASE("follow: rows whose fingers of an input cannot be matched give no placement, not a wrong one") {
  // An inverter with two NMOS fingers and three PMOS: neither row's trail can be followed column for
  // column without the other row placing more fingers than it has.
  logic::Netlist n = netlist("inv drives 1 : Y = !A", 2, 3);
  for (const Placement& pl : FollowPlacer().place(n)) requireLegal(n, pl);
}
