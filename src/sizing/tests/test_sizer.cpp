// Sizing against the committed R_on fit and the kit's inv_1: the largest input load is the drive's budget
// (the kit's x1 NMOS plus PMOS width per drive), both networks' worst-case resistances are equal, and the
// textbook's ratios (Figure 4.5) come out of it.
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

// Worst-case R may exceed the target only by what snapping to the grid costs; the largest input load is
// the budget less that.
void requireOnTarget(const SizedCell& s, const Setup& k) {
  CHECK(s.worstNOhm == Approx(s.targetNOhm).epsilon(0.02));
  CHECK(s.worstPOhm == Approx(s.targetPOhm).epsilon(0.02));
  CHECK(s.largestLoadUm <= s.budgetUm + 1e-9);
  CHECK(s.largestLoadUm >= s.budgetUm - 0.02);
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
  CHECK(k.tech.minWidthUm == Approx(k.tech.rule("Cnt_a") + 2 * k.tech.rule("Cnt_c")));  // a contact fits
  CHECK(k.tech.minWidthUm > k.tech.rule("Act_a"));
  for (const char* corner : {"tt", "ss", "ff"}) {
    INFO(corner);
    REQUIRE(k.ron.count(corner));
    CHECK(k.ron.at(corner).pmosOhmUm > k.ron.at(corner).nmosOhmUm);  // lower hole mobility
  }
  CHECK(k.ron.at("ss").nmosOhmUm > k.ron.at("tt").nmosOhmUm);
  CHECK(k.ron.at("ff").nmosOhmUm < k.ron.at("tt").nmosOhmUm);
}

TEST_CASE("drive 1: the largest input presents the kit's x1 gate width, both networks equally strong") {
  const Setup k;
  for (const char* line : {"inv drives 1 : Y = !A", "nand2 drives 1 : Y = !(A & B)", "nor2 drives 1 : Y = !(A | B)",
                           "nand4 drives 1 : Y = !(A & B & C & D)", "a22oi drives 1 : Y = !((A1 & A2) | (B1 & B2))"}) {
    INFO(line);
    const SizedCell s = sizeCell(spec(line), 1, k.ref, k.ron.at("tt"), k.rules);
    CHECK(s.budgetUm == Approx(k.ref.nmosWidthUm + k.ref.pmosWidthUm));
    requireOnTarget(s, k);
    CHECK(s.targetNOhm == Approx(s.targetPOhm));
  }
}

TEST_CASE("NAND2: NMOS over PMOS width is twice R_on N over R_on P (a 2-stack against one device)") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nand2 drives 1 : Y = !(A & B)"), 1, k.ref, k.ron.at("tt"), k.rules);
  const double ratio = 2 * k.ron.at("tt").nmosOhmUm / k.ron.at("tt").pmosOhmUm;
  CHECK(widthOf(s, N, "A") / widthOf(s, P, "A") == Approx(ratio).epsilon(0.02));
}

TEST_CASE("NOR2: PMOS over NMOS width is twice R_on P over R_on N") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nor2 drives 1 : Y = !(A | B)"), 1, k.ref, k.ron.at("tt"), k.rules);
  const double ratio = 2 * k.ron.at("tt").pmosOhmUm / k.ron.at("tt").nmosOhmUm;
  CHECK(widthOf(s, P, "B") / widthOf(s, N, "B") == Approx(ratio).epsilon(0.02));
}

TEST_CASE("the slides' f = !((A+B)C): NMOS all alike, PMOS A and B twice C") {
  const Setup k;
  const SizedCell s = sizeCell(spec("f drives 1 : Y = !((A | B) & C)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  for (const char* in : {"A", "B"}) CHECK(widthOf(s, N, in) == Approx(widthOf(s, N, "C")));
  CHECK(widthOf(s, P, "A") == Approx(2 * widthOf(s, P, "C")).margin(k.tech.gridUm));
}

TEST_CASE("widths in proportion to the depth of the worst path through them") {
  const Setup k;
  // (A1 & A2 & A3) | B1: B1's path is one device, A's three (with the NMOS twice as wide as the switch
  // model's, where B1 is above the minimum).
  const SizedCell a31 = sizeCell(spec("a31oi drives 1 : Y = !((A1 & A2 & A3) | B1)"), 1, k.ref, k.ron.at("tt"), k.rules,
                                 Resize{2.0, 1.0});
  REQUIRE(widthOf(a31, N, "B1") > k.tech.minWidthUm);
  CHECK(a31.worstNOhm == Approx(a31.targetNOhm).epsilon(0.02));
  CHECK(widthOf(a31, N, "A1") == Approx(3 * widthOf(a31, N, "B1")).margin(2 * k.tech.gridUm));
  const SizedCell x = sizeCell(spec("x drives 1 : Y = !(((A & B) | C) & D)"), 1, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(x, k);
  CHECK(widthOf(x, N, "A") == Approx(2 * widthOf(x, N, "C")).margin(2 * k.tech.gridUm));
}

TEST_CASE("the largest load is the greatest input's, whichever input it is") {
  const Setup k;
  // A21OI: B1's NMOS is a single device beside a 2-stack, so B1 is lighter than A1 and A2. In the
  // other order of the function the light input comes first.
  for (const char* line : {"a21oi drives 1 : Y = !((A1 & A2) | B1)", "a21oi drives 1 : Y = !(B1 | (A1 & A2))"}) {
    INFO(line);
    const SizedCell s = sizeCell(spec(line), 1, k.ref, k.ron.at("tt"), k.rules);
    const auto loads = inputLoads(s.netlist);
    CHECK(loads.at("B1") < loads.at("A1") - 0.1);
    CHECK(s.largestLoadUm == Approx(loads.at("A1")));
  }
}

TEST_CASE("drive X is drive 1's devices X times as wide, folded into fingers of the row's diffusion") {
  const Setup k;
  // With resize factors, which size drive 1 before it is scaled (the nor3 family's drive 1 is led by
  // its NMOS, the a222oi's by its PMOS).
  for (const auto& [line, factors] : {std::pair{"a222oi drives 1 2 4 : Y = !((A1 & A2) | (B1 & B2) | (C1 & C2))", Resize{1.0, 1.0}},
                                      std::pair{"nor3 drives 1 2 4 : Y = !(A | B | C)", Resize{2.75, 0.71}},
                                      std::pair{"nand2 drives 1 2 4 : Y = !(A & B)", Resize{0.78, 1.22}}}) {
    const logic::CellSpec c = spec(line);
    const SizedCell one = sizeCell(c, 1, k.ref, k.ron.at("tt"), k.rules, factors);
    for (int drive : {2, 4}) {
      INFO(line << " drive " << drive);
      const SizedCell x = sizeCell(c, drive, k.ref, k.ron.at("tt"), k.rules, factors);
      REQUIRE(one.netlist.devices.size() == x.netlist.devices.size());
      for (size_t i = 0; i < one.netlist.devices.size(); ++i) {
        const logic::Device &d1 = one.netlist.devices[i], &dx = x.netlist.devices[i];
        const double maxFinger = k.tech.maxFingerUm[dx.channel == N ? 0 : 1];
        CHECK(dx.fingers == static_cast<int>(std::ceil(drive * d1.width_um / maxFinger - 1e-6)));
        CHECK(dx.width_um / dx.fingers <= maxFinger + 1e-9);
        CHECK(dx.width_um <= drive * d1.width_um + 1e-9);  // snapped down, never up
        CHECK(dx.width_um >= drive * d1.width_um - dx.fingers * k.tech.gridUm);
      }
      for (const auto& [in, load] : inputLoads(one.netlist))
        CHECK(inputLoads(x.netlist).at(in) == Approx(drive * load).margin(0.02 * drive));
      CHECK(x.worstNOhm == Approx(one.worstNOhm / drive).epsilon(0.02));
      CHECK(x.worstPOhm == Approx(one.worstPOhm / drive).epsilon(0.02));
      CHECK(x.budgetUm == Approx(drive * one.budgetUm));
      // The resize loop's start at drive X is drive 1's, X times.
      CHECK(x.start.widest[0] == Approx(drive * one.start.widest[0]));
      CHECK(x.start.load[1].at(c.truth.inputs.front()) == Approx(drive * one.start.load[1].at(c.truth.inputs.front())));
    }
  }
}

TEST_CASE("the kit's x1 pair at drive 2 is two fingers of its drive-1 devices, as the kit's drive-2 cells are") {
  const Setup k;
  const SizedCell two = sizeCell(spec("inv drives 2 : Y = !A"), 2, k.ref, k.ron.at("tt"), k.rules,
                                 Resize{1.0, 1.0});
  const SizedCell one = sizeCell(spec("inv drives 1 : Y = !A"), 1, k.ref, k.ron.at("tt"), k.rules, Resize{1.0, 1.0});
  for (const logic::Device& d : two.netlist.devices) {
    const double maxFinger = k.tech.maxFingerUm[d.channel == N ? 0 : 1];
    CHECK(d.fingers == static_cast<int>(std::ceil(2 * widthOf(one, d.channel, "A") / maxFinger - 1e-6)));
    CHECK(d.width_um == Approx(2 * widthOf(one, d.channel, "A")).margin(d.fingers * k.tech.gridUm));
  }
}

TEST_CASE("devices held at the minimum width: the budget still holds and the other network takes the rest") {
  const Setup k;
  // NOR4 at drive 1: equal resistances would make each NMOS narrower than a contact allows.
  const SizedCell s = sizeCell(spec("nor4 drives 1 : Y = !(A | B | C | D)"), 1, k.ref, k.ron.at("tt"), k.rules);
  CHECK(widthOf(s, N, "A") == Approx(k.tech.minWidthUm));
  CHECK(s.largestLoadUm <= s.budgetUm + 1e-9);
  CHECK(s.largestLoadUm >= s.budgetUm - 4 * k.tech.gridUm);
  CHECK(s.worstNOhm < s.worstPOhm);
}

TEST_CASE("resize factors scale one network: N x2 halves its target resistance, the PMOS is unchanged") {
  const Setup k;
  const logic::CellSpec c = spec("nand2 drives 1 : Y = !(A & B)");
  const SizedCell one = sizeCell(c, 1, k.ref, k.ron.at("tt"), k.rules);
  const SizedCell n2 = sizeCell(c, 1, k.ref, k.ron.at("tt"), k.rules, {2.0, 1.0});
  CHECK(n2.targetNOhm == Approx(one.targetNOhm / 2));
  CHECK(n2.targetPOhm == Approx(one.targetPOhm));
  CHECK(widthOf(n2, P, "A") == Approx(widthOf(one, P, "A")));
  CHECK(n2.start.widest[0] == Approx(one.start.widest[0]));  // the start is the same cell's
}

TEST_CASE("worst case is one path: a parallel branch left on lowers R, never raises it") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nor2 drives 1 : Y = !(A | B)"), 1, k.ref, k.ron.at("tt"), k.rules);
  // Both NMOS on (vector 11) is half the single-device resistance; the worst case is one device.
  CHECK(s.worstNOhm == Approx(k.ron.at("tt").nmosOhmUm / widthOf(s, N, "A")).epsilon(0.001));
}

TEST_CASE("devices wider than the row's diffusion are folded into equal fingers") {
  const Setup k;
  const SizedCell s = sizeCell(spec("nand3 drives 2 : Y = !(A & B & C)"), 2, k.ref, k.ron.at("tt"), k.rules);
  requireOnTarget(s, k);
  for (const logic::Device& d : s.netlist.devices) {
    const double maxFinger = k.tech.maxFingerUm[d.channel == logic::Channel::N ? 0 : 1];
    CHECK(d.width_um / d.fingers <= maxFinger + 1e-9);
    CHECK(d.fingers == static_cast<int>(std::ceil(d.width_um / maxFinger - 1e-6)));
  }
  CHECK(widthOf(s, N, "A") > k.tech.maxFingerUm[0]);
}
