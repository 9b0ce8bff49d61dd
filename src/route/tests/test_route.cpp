#include <catch2/catch_test_macros.hpp>
#include <map>

#include "route/route.hpp"

using namespace fsg::route;

namespace {
Problem grid(int columns, int rows) {
  Problem p;
  for (int k = 0; k < columns; ++k) p.xs.push_back(450 + 510 * k);
  for (int j = 0; j < rows; ++j) p.ys.push_back(570 + 170 * j);
  p.halfWidth = 80;
  p.spacing = 180;
  return p;
}

void fix(Problem& p, const std::string& net, std::vector<Node> nodes) {
  p.groups[net].push_back({nodes});
  p.fixed[net].push_back(wireRect(p, nodes.front(), nodes.back()));
}

// Net A's two terminals on either side of net B's wall across every row; Metal2 rules are set, and
// Metal2 is allowed only with `metal2`.
Problem walledIn(bool metal2) {
  Problem p = grid(3, 5);
  fix(p, "A", {{0, 2}});
  fix(p, "A", {{2, 2}});
  fix(p, "B", {{1, 0}, {1, 1}, {1, 2}, {1, 3}, {1, 4}});
  p.m2 = {100, 210, 95, 220, {145, 160}, {145, 100}};
  p.metal2 = metal2;
  return p;
}

// Every routed shape keeps the spacing from every shape of another net.
void requireSpaced(const Problem& p, const Result& r) {
  std::map<std::string, std::vector<Rect>> all = p.fixed;
  for (const auto& [net, pieces] : r.wires)
    for (const Piece& q : pieces)
      if (q.layer == kMetal1) all[net].push_back(q.r);
  for (const auto& [a, ra] : all)
    for (const auto& [b, rb] : all)
      if (a < b)
        for (const Rect& x : ra)
          for (const Rect& y : rb) REQUIRE_FALSE(tooClose(x, y, p.spacing));
}
}  // namespace

TEST_CASE("a net routes around another net's fixed shapes, keeping the spacing") {
  Problem p = grid(4, 9);
  fix(p, "A", {{0, 0}});
  fix(p, "A", {{3, 8}});
  fix(p, "B", {{3, 0}, {3, 1}, {3, 2}, {3, 3}, {3, 4}});
  fix(p, "B", {{1, 4}});
  const Result r = route(p);
  CHECK(r.failed.empty());
  CHECK(r.wires.count("A"));
  CHECK(r.wires.count("B"));
  requireSpaced(p, r);
}

TEST_CASE("a net walled in by another net's fixed shapes fails and is named; Metal2 stays off unless allowed") {
  const Result r = route(walledIn(false));
  REQUIRE(r.failed == std::vector<std::string>{"A"});
}


TEST_CASE("a choose-one terminal is reached at one of its places, and that place is reported") {
  Problem p = grid(3, 6);
  fix(p, "A", {{0, 0}});
  p.groups["A"].push_back({{{2, 3}, {2, 4}, {2, 5}}, true});
  fix(p, "B", {{1, 0}, {1, 1}, {1, 2}, {1, 3}});  // A must go over B
  const Result r = route(p);
  REQUIRE(r.failed.empty());
  const Node picked = r.chosen.at("A").at(1);
  CHECK(picked.k == 2);
  CHECK(picked.j >= 3);
  requireSpaced(p, r);
}

TEST_CASE("with Metal2 allowed, a net walled in on Metal1 goes over the wall through Via1") {
  const Problem p = walledIn(true);
  const Result r = route(p);
  REQUIRE(r.failed.empty());
  int vias = 0, metal2 = 0;
  for (const Piece& q : r.wires.at("A")) {
    vias += q.layer == kVia1;
    metal2 += q.layer == kMetal2;
    if (q.layer == kMetal2) CHECK(q.r.y2 - q.r.y1 == 200);  // horizontal only, as wide as the rule
  }
  CHECK(vias == 2);
  CHECK(metal2 >= 1);
  requireSpaced(p, r);  // the vias' Metal1 pads keep M1 spacing from the wall
}

TEST_CASE("a Metal2 window blocks every net's Metal2 within Mn.b, the net's own too") {
  Problem p = walledIn(true);
  // Over the wall's middle, where the only way over it would cross.
  const Rect window{p.xs[1] - 145, p.ys[0] - 145, p.xs[1] + 145, p.ys[4] + 145};
  p.metal2Windows.push_back(window);
  const Result r = route(p);
  CHECK(r.failed == std::vector<std::string>{"A"});
  p.metal2Windows[0].y2 = p.ys[3] - 145;  // the top row left free
  const Result over = route(p);
  REQUIRE(over.failed.empty());
  for (const Piece& q : over.wires.at("A"))
    if (q.layer == kMetal2) CHECK_FALSE(tooClose(q.r, p.metal2Windows[0], p.m2.spacing));
}
