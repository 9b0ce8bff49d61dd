#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/tech.hpp"
#include "layout/layout.hpp"
#include "logic/spec.hpp"
#include "route/route.hpp"
#include "sizing/sizer.hpp"

using namespace fsg;

namespace {
// The first drive of the spec `line`, sized at `resize`.
sizing::SizedCell sized(const Tech& tech, const std::string& line, const sizing::Resize& resize = {}) {
  std::istringstream in(line);
  const logic::CellSpec c = logic::parseSpecs(in, "t.cells").at(0);
  const sizing::Rules rules[2] = {{tech.gridUm, tech.minWidthUm, tech.maxFingerUm[0]},
                                  {tech.gridUm, tech.minWidthUm, tech.maxFingerUm[1]}};
  return sizing::sizeCell(c, c.drives[0], sizing::readReferenceInverter(tech.kitCdl, tech.referenceInverter),
                          sizing::readRonTable(tech.ronTablePath()).at("tt"), rules, resize);
}

struct Built {
  Tech tech = loadTech(std::string(FSG_SOURCE_DIR) + "/tech/sg13g2");
  layout::CellLayout cell;
  // The tool's placers unless `eulerOnly`.
  explicit Built(const std::string& line, bool eulerOnly = false, const sizing::Resize& resize = {}) {
    const auto s = sized(tech, line, resize);
    const place::EulerPlacer euler;
    const place::FollowPlacer follow;
    const place::InputOrderPlacer inputOrder;
    cell = eulerOnly ? layout::build(s.netlist, tech, {&euler})
                     : layout::build(s.netlist, tech, {&euler, &follow, &inputOrder});
  }
};

route::Rect rect(const layout::Shape& s) { return {s.x1, s.y1, s.x2, s.y2}; }

// Factors that put each network's widest device at one finger of the row's diffusion (the kit's x1
// devices), as one of the resize loop's candidates does.
sizing::Resize oneFinger(const std::string& line) {
  const Tech tech = loadTech(std::string(FSG_SOURCE_DIR) + "/tech/sg13g2");
  const auto s = sized(tech, line);
  return {tech.maxFingerUm[0] / s.start.widest[0], tech.maxFingerUm[1] / s.start.widest[1]};
}
}  // namespace

TEST_CASE("at the kit's x1 devices the inverter and NAND2 are as narrow as the kit's (3 and 4 sites)") {
  // The resize loop's candidates that put the widest NMOS at one finger of 0.74 um (the PMOS then 1.12 um).
  for (const auto& [line, sites] : {std::pair{"inv drives 1 : Y = !A", 3}, {"nand2 drives 1 : Y = !(A & B)", 4}}) {
    INFO(line);
    CHECK(Built(line, false, oneFinger(line)).cell.sites == sites);
  }
}

TEST_CASE("Metal1 of different nets keeps M1.b; every pin is labelled") {
  const Built b("nand2 drives 1 : Y = !(A & B)");
  const int64_t space = std::llround(b.tech.rule("M1_b") * 1000);
  for (const auto& x : b.cell.shapes)
    for (const auto& y : b.cell.shapes)
      if (x.layer == "Metal1" && y.layer == "Metal1" && x.net < y.net) REQUIRE_FALSE(route::tooClose(rect(x), rect(y), space));
  std::set<std::string> labels;
  for (const auto& l : b.cell.labels) labels.insert(l.text);
  CHECK(labels == std::set<std::string>{"A", "B", "Y", "VDD", "VSS"});
}

TEST_CASE("the geometry stays inside the cell's boundary, wells and implants aside") {
  const Built b("nor2 drives 1 : Y = !(A | B)");
  for (const auto& s : b.cell.shapes) {
    if (s.layer == "NWell" || s.layer == "pSD") continue;
    INFO(s.layer << " " << s.net);
    CHECK(s.x1 >= 0);
    CHECK(s.x2 <= b.cell.width);
  }
}

TEST_CASE("a cell Metal1 cannot wire takes Metal2: spaced by Mn.b and V1.b, and its nets reported") {
  // O22AI's Euler placements do not route in Metal1 alone.
  const Built b("o22ai drives 1 : Y = !((A1 | A2) & (B1 | B2))", true);
  REQUIRE_FALSE(b.cell.metal2Nets.empty());
  const std::map<std::string, int64_t> space{{"Metal2", std::llround(b.tech.rule("Mn_b") * 1000)},
                                             {"Via1", std::llround(b.tech.rule("V1_b") * 1000)}};
  std::set<std::string> onMetal2;
  for (const auto& x : b.cell.shapes) {
    if (x.layer == "Metal2") onMetal2.insert(x.net);
    for (const auto& y : b.cell.shapes)
      if (x.layer == y.layer && space.count(x.layer) && x.net < y.net)
        REQUIRE_FALSE(route::tooClose(rect(x), rect(y), space.at(x.layer)));
  }
  CHECK(onMetal2 == std::set<std::string>(b.cell.metal2Nets.begin(), b.cell.metal2Nets.end()));
}

TEST_CASE("every pin keeps a window for one Via1 on its labelled bar: no Metal2 within Mn.b of its pad") {
  // O22AI takes Metal2 (above); a window is its Metal2 pad either way it turns, V1.c1 inside the bar's end.
  const Built b("o22ai drives 1 : Y = !((A1 | A2) & (B1 | B2))", true);
  auto nm = [&](const char* rule) { return static_cast<int64_t>(std::llround(b.tech.rule(rule) * 1000)); };
  const int64_t inside = nm("V1_a") / 2 + nm("V1_c1");
  const int64_t reach = std::max({nm("V1_a") / 2 + nm("M2_c1"), nm("V1_a") / 2 + nm("Mn_c"), nm("Mn_a") / 2});
  // Some Via1 on the labelled column of the pin, V1.c1 inside its Metal1, has its Metal2 pad clear.
  auto covered = [&](const std::string& net, int64_t x, int64_t y) {
    for (const auto& s : b.cell.shapes)
      if (s.layer == "Metal1" && s.net == net && s.x1 <= x && s.x2 >= x && s.y1 <= y && s.y2 >= y) return true;
    return false;
  };
  for (const auto& label : b.cell.labels) {
    if (label.text == "VDD" || label.text == "VSS") continue;
    bool window = false;
    for (int64_t y = label.y; !window && covered(label.text, label.x, y + inside); y += 5) {
      if (!covered(label.text, label.x, y - inside)) continue;
      const route::Rect pad{label.x - reach, y - reach, label.x + reach, y + reach};
      window = true;
      for (const auto& s : b.cell.shapes)
        if (s.layer == "Metal2" && route::tooClose(rect(s), pad, nm("Mn_b"))) window = false;
    }
    INFO(label.text);
    CHECK(window);
  }
}

TEST_CASE("with every placer a cell is never wider than with one; another placer's is kept where it ranks first") {
  bool inputOrderKept = false;
  for (const char* line : {"o22ai drives 1 : Y = !((A1 | A2) & (B1 | B2))", "a22oi drives 1 : Y = !((A1 & A2) | (B1 & B2))",
                           "a211oi drives 1 : Y = !((A1 & A2) | B1 | C1)"}) {
    INFO(line);
    const Built both(line), euler(line, true);
    CHECK(both.cell.sites <= euler.cell.sites);
    inputOrderKept |= both.cell.placer == "input-order";
  }
  CHECK(inputOrderKept);
}

TEST_CASE("a width step between fingers of unequal width keeps Act.c and Gat.d") {
  // A31OI_2 at the resize loop's N x0.8: the A stack's fingers are wider than B1's, beside them.
  const Built b("a31oi drives 2 : Y = !((A1 & A2 & A3) | B1)", false, {0.8, 1.0});
  const int64_t sdExtension = std::llround(b.tech.rule("Act_c") * 1000);
  const int64_t polyToActiv = std::llround(b.tech.rule("Gat_d") * 1000);
  int steps = 0;
  for (const auto& wide : b.cell.shapes)
    for (const auto& narrow : b.cell.shapes) {
      if (wide.layer != "Activ" || narrow.layer != "Activ" || wide.y2 - wide.y1 <= narrow.y2 - narrow.y1) continue;
      const bool sameRow = narrow.y1 >= wide.y1 && narrow.y2 <= wide.y2;
      if (!sameRow || narrow.x1 >= wide.x2 || narrow.x2 <= wide.x1) continue;
      const bool stepOnRight = narrow.x2 > wide.x2;
      const int64_t stepX = stepOnRight ? wide.x2 : wide.x1;
      ++steps;
      for (const auto& g : b.cell.shapes) {
        if (g.layer != "GatPoly" || g.y1 > wide.y1 || g.y2 < wide.y2) continue;  // gates across the row only
        INFO("step at x " << stepX << ", gate " << g.x1 << ".." << g.x2);
        if (g.x2 <= stepX && stepOnRight && g.x1 >= wide.x1) CHECK(stepX - g.x2 >= sdExtension);
        if (g.x1 >= stepX && !stepOnRight && g.x2 <= wide.x2) CHECK(g.x1 - stepX >= sdExtension);
        if (g.x1 >= stepX && stepOnRight) CHECK(g.x1 - stepX >= polyToActiv);
        if (g.x2 <= stepX && !stepOnRight) CHECK(stepX - g.x2 >= polyToActiv);
      }
    }
  CHECK(steps > 0);
}

TEST_CASE("each net's metal is closed: no gap between two of its pieces is narrower than the spacing rule") {
  // Pieces: the connected polygons of the net's Metal1 (a gap between two of its rectangles that a third
  // fills is no gap).
  namespace gtl = boost::polygon;
  const Built b("a211oi drives 1 : Y = !((A1 & A2) | B1 | C1)");
  const int64_t space = std::llround(b.tech.rule("M1_b") * 1000);
  std::map<std::string, gtl::polygon_90_set_data<int64_t>> byNet;
  for (const auto& s : b.cell.shapes)
    if (s.layer == "Metal1") byNet[s.net].insert(gtl::rectangle_data<int64_t>(s.x1, s.y1, s.x2, s.y2));
  for (auto& [net, region] : byNet) {
    std::vector<gtl::polygon_90_data<int64_t>> pieces;
    region.get_polygons(pieces);
    std::vector<std::vector<gtl::rectangle_data<int64_t>>> rects(pieces.size());
    for (size_t i = 0; i < pieces.size(); ++i) {
      gtl::polygon_90_set_data<int64_t> one;
      one.insert(pieces[i]);
      one.get_rectangles(rects[i]);
    }
    for (size_t i = 0; i < pieces.size(); ++i)
      for (size_t j = i + 1; j < pieces.size(); ++j)
        for (const auto& x : rects[i])
          for (const auto& y : rects[j]) {
            const int64_t dx = std::max({int64_t{0}, gtl::xl(y) - gtl::xh(x), gtl::xl(x) - gtl::xh(y)});
            const int64_t dy = std::max({int64_t{0}, gtl::yl(y) - gtl::yh(x), gtl::yl(x) - gtl::yh(y)});
            INFO(net);
            CHECK((dx >= space || dy >= space));
          }
  }
}

TEST_CASE("source and drain diffusion is assigned to its nodes, all of it") {
  const Built b("nand2 drives 1 : Y = !(A & B)");
  std::set<std::string> nodes;
  int64_t assigned = 0;
  for (const auto& [net, area] : b.cell.diffusionArea) nodes.insert(net), assigned += area;
  CHECK(nodes == std::set<std::string>{"VDD", "VSS", "Y", "net1"});
  // All device diffusion (the taps are not devices) less the gates.
  namespace gtl = boost::polygon;
  using namespace gtl::operators;
  gtl::polygon_90_set_data<int64_t> activ, gates;
  for (const auto& s : b.cell.shapes) {
    if (s.layer == "Activ" && s.net.empty()) activ.insert(gtl::rectangle_data<int64_t>(s.x1, s.y1, s.x2, s.y2));
    if (s.layer == "GatPoly") gates.insert(gtl::rectangle_data<int64_t>(s.x1, s.y1, s.x2, s.y2));
  }
  CHECK(assigned == static_cast<int64_t>(gtl::area(activ - gates)));
}

TEST_CASE("the narrowest device the row can contact lays out; 5 nm narrower is refused (LAY-0002)") {
  // The PMOS row's contact rows leave it wider than the kit's minimum; the NMOS row's is the minimum.
  const Tech tech = loadTech(std::string(FSG_SOURCE_DIR) + "/tech/sg13g2");
  const auto narrowest = layout::narrowestContacted(tech);
  const char* line = "inv drives 1 : Y = !A";
  const sizing::Resize one = oneFinger(line);  // widest devices at 0.74 and 1.12 um
  for (int r : {0, 1}) {
    INFO((r == 0 ? "NMOS" : "PMOS") << " at " << narrowest[r] << " um");
    CHECK(narrowest[r] >= tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c") - 1e-9);
    sizing::Resize at = one, under = one;
    (r == 0 ? at.n : at.p) *= narrowest[r] / tech.maxFingerUm[r];
    (r == 0 ? under.n : under.p) *= (narrowest[r] - tech.gridUm) / tech.maxFingerUm[r];
    CHECK_NOTHROW(Built(line, false, at));
    if (narrowest[r] - tech.gridUm < tech.minWidthUm) continue;  // the sizing's minimum already holds it
    try {
      Built(line, false, under);
      FAIL("a device narrower than the row can contact was laid out");
    } catch (const Error& e) {
      CHECK(std::string(e.what()).find("LAY-0002") != std::string::npos);
    }
  }
}

TEST_CASE("no Metal1 but the rails within M1.b of the left and right edges, routed vias' pads included") {
  // A222OI_2 takes Metal2, with vias in the outer slots.
  const Built b("a222oi drives 2 : Y = !((A1 & A2) | (B1 & B2) | (C1 & C2))");
  REQUIRE_FALSE(b.cell.metal2Nets.empty());
  const int64_t space = std::llround(b.tech.rule("M1_b") * 1000);
  for (const auto& s : b.cell.shapes) {
    if (s.layer != "Metal1" || s.net == "VDD" || s.net == "VSS") continue;
    INFO(s.net << " " << s.x1 << ".." << s.x2);
    CHECK(s.x1 >= space);
    CHECK(b.cell.width - s.x2 >= space);
  }
}
