// Sizing against the committed R_on fit and the kit's inv_1: every worst-case resistance must equal the
// reference inverter's, and the textbook's ratios (Figure 4.5) must come out of it.
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cmath>
#include <sstream>

#include "common/tech.hpp"
#include "logic/spec.hpp"
#include "sizing/sizer.hpp"

using namespace fsg;
using namespace fsg::sizing;
using Catch::Approx;

namespace {
struct Setup {
  Tech tech = loadTech(std::string(FSG_SOURCE_DIR) + "/tech/sg13g2");
  RonTable ron = readRonTable(tech.ronTablePath());
  ReferenceInverter ref = readReferenceInverter(tech.kitCdl, tech.referenceInverter);
  Rules rules[2] = {{tech.gridUm, tech.minWidthUm, tech.maxFingerUm[0]},
                    {tech.gridUm, tech.minWidthUm, tech.maxFingerUm[1]}};
};

logic::CellSpec spec(const std::string& line) {
  std::istringstream in(line);
  return logic::parseSpecs(in, "test.cells").at(0);
}

double widthOf(const SizedCell& s, logic::Channel ch, const std::string& gate) {
  for (const logic::Device& d : s.netlist.devices)
    if (d.channel == ch && d.gate == gate) return d.width_um;
  FAIL("no device for " << gate);
  return 0;
}

// Worst-case R may exceed the target only by what snapping to the grid costs.
void requireOnTarget(const SizedCell& s, const Setup& k) {
  CHECK(s.worstNOhm == Approx(s.targetNOhm).epsilon(0.01));
  CHECK(s.worstPOhm == Approx(s.targetPOhm).epsilon(0.01));
  for (const logic::Device& d : s.netlist.devices) {
    CHECK(d.width_um >= k.tech.minWidthUm);
    CHECK(std::abs(d.width_um / k.tech.gridUm - std::round(d.width_um / k.tech.gridUm)) < 1e-6);
  }
}

constexpr auto N = logic::Channel::N;
constexpr auto P = logic::Channel::P;
}  // namespace

TEST_CASE("tech data and the kit's inv_1 are read, not typed") {
  const Setup k;
  CHECK(k.ref.nmosWidthUm == Approx(0.74));
  CHECK(k.ref.pmosWidthUm == Approx(1.12));
  CHECK(k.tech.gridUm == Approx(0.005));
  CHECK(k.tech.minWidthUm == Approx(0.15));
  for (const char* corner : {"tt", "ss", "ff"}) {
    INFO(corner);
    REQUIRE(k.ron.count(corner));
    CHECK(k.ron.at(corner).pmosOhmUm > k.ron.at(corner).nmosOhmUm);  // lower hole mobility
  }
  CHECK(k.ron.at("ss").nmosOhmUm > k.ron.at("tt").nmosOhmUm);
  CHECK(k.ron.at("ff").nmosOhmUm < k.ron.at("tt").nmosOhmUm);
}

TEST_CASE("NAND2: series NMOS about twice the inverter's, PMOS as the inverter's") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nand2 drives 1 : Y = !(A & B)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  CHECK(widthOf(s, N, "A") == Approx(2 * k.ref.nmosWidthUm));
  CHECK(widthOf(s, P, "A") == Approx(k.ref.pmosWidthUm));
}

TEST_CASE("NOR2: series PMOS about twice the inverter's") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nor2 drives 1 : Y = !(A | B)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  CHECK(widthOf(s, P, "B") == Approx(2 * k.ref.pmosWidthUm));
  CHECK(widthOf(s, N, "B") == Approx(k.ref.nmosWidthUm));
}

TEST_CASE("the slides' f = !((A+B)C): NMOS all 2x, PMOS A and B 2x, C 1x") {
  // 001_ec1fbc28b5cbbf26.txt line 196
  const Setup k;
  const SizedCell s = sizeCell(spec("f drives 1 : Y = !((A | B) & C)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  for (const char* in : {"A", "B", "C"}) CHECK(widthOf(s, N, in) == Approx(2 * k.ref.nmosWidthUm));
  CHECK(widthOf(s, P, "A") == Approx(2 * k.ref.pmosWidthUm));
  CHECK(widthOf(s, P, "C") == Approx(k.ref.pmosWidthUm));
}

TEST_CASE("3- and 4-stacks: width times stack height within the grid") {
  const Setup k;
  const SizedCell s3 = sizeCell(spec("nand3 drives 1 : Y = !(A & B & C)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s3, k);
  CHECK(widthOf(s3, N, "C") == Approx(3 * k.ref.nmosWidthUm).margin(k.tech.gridUm));
  const SizedCell s4 = sizeCell(spec("nor4 drives 1 : Y = !(A | B | C | D)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s4, k);
  CHECK(widthOf(s4, P, "D") == Approx(4 * k.ref.pmosWidthUm).margin(k.tech.gridUm));
  // An uneven stack: (A1 & A2 & A3) | B1 in series with nothing; B1 only needs the inverter's width.
  const SizedCell a31 = sizeCell(spec("a31oi drives 1 : Y = !((A1 & A2 & A3) | B1)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(a31, k);
  CHECK(widthOf(a31, N, "B1") == Approx(k.ref.nmosWidthUm));
}

TEST_CASE("an unbalanced series-parallel stack still meets the worst case") {
  const Setup k;
  const SizedCell s = sizeCell(spec("x drives 1 : Y = !(((A & B) | C) & D)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  CHECK(widthOf(s, N, "A") == Approx(3 * k.ref.nmosWidthUm).margin(k.tech.gridUm));
  CHECK(widthOf(s, N, "C") == Approx(1.5 * k.ref.nmosWidthUm).margin(k.tech.gridUm));
}

TEST_CASE("drive 2 doubles every width") {
  const Setup k;
  const logic::CellSpec c = spec("a222oi drives 1 2 : Y = !((A1 & A2) | (B1 & B2) | (C1 & C2))");
  const SizedCell one = sizeCell(c, 1, k.ref, k.ron.at("tt"), k.rules);
  const SizedCell two = sizeCell(c, 2, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(two, k);
  REQUIRE(one.netlist.devices.size() == two.netlist.devices.size());
  for (size_t i = 0; i < one.netlist.devices.size(); ++i)
    CHECK(two.netlist.devices[i].width_um == Approx(2 * one.netlist.devices[i].width_um).margin(k.tech.gridUm));
}

TEST_CASE("worst case is one path: a parallel branch left on lowers R, never raises it") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nor2 drives 1 : Y = !(A | B)"), 1, k.ref, k.ron.at("tt"), k.rules);
  // Both NMOS on (vector 11) is half the single-device resistance; the worst case is one device.
  CHECK(s.worstNOhm == Approx(k.ron.at("tt").nmosOhmUm / k.ref.nmosWidthUm).epsilon(0.001));
}

TEST_CASE("devices wider than the row's diffusion are folded into equal fingers") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nand3 drives 2 : Y = !(A & B & C)"), 2, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  for (const logic::Device& d : s.netlist.devices) {
    const double maxFinger = k.tech.maxFingerUm[d.channel == logic::Channel::N ? 0 : 1];
    CHECK(d.width_um / d.fingers <= maxFinger + 1e-9);
    CHECK(d.fingers == static_cast<int>(std::ceil(d.width_um / maxFinger - 1e-9)));
  }
  CHECK(widthOf(s, N, "A") == Approx(6 * k.ref.nmosWidthUm));  // 3-stack at drive 2: 6 fingers of inv_1's
}
