#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cmath>
#include <map>

#include "common/error.hpp"
#include "opt/resize.hpp"

using namespace fsg;
using Catch::Approx;

namespace {
// A nand2-like start: each input drives 0.94 um of NMOS and 0.92 um of PMOS; the budget is 1.86 um.
sizing::Unsnapped nand2Start() {
  sizing::Unsnapped s;
  s.load[0] = {{"A", 0.94}, {"B", 0.94}};
  s.load[1] = {{"A", 0.92}, {"B", 0.92}};
  s.widest[0] = 0.94;
  s.widest[1] = 0.92;
  return s;
}
constexpr double kFinger[2] = {0.74, 1.12};

opt::Limits limits() {
  opt::Limits l;
  l.capUnitPf = 0.003;
  l.drive = 1;
  return l;  // 2.55 .. 3.45 fF
}

// Candidate i measured as given; the others fine, slow and inside every bound.
struct Table {
  std::map<double, opt::Measure> byN;
  opt::Measure operator()(const sizing::Resize& r) const {
    if (auto it = byN.find(r.n); it != byN.end()) return it->second;
    return {1.0, 0, 0.010, 10, 5, 0.003};
  }
};
}  // namespace

TEST_CASE("Resize candidates: the start first, each widest device at a whole number of fingers, the budget kept") {
  const auto c = opt::candidates(nand2Start(), 1.86, kFinger);
  REQUIRE(c.size() >= 3);
  CHECK(c[0].n == 1.0);
  CHECK(c[0].p == 1.0);
  bool kitPair = false;  // the NMOS at one finger of 0.74 um leaves 1.12 um of PMOS
  for (const auto& r : c) {
    const double n = 0.94 * r.n, p = 0.92 * r.p;
    CHECK(n + p == Approx(1.86).epsilon(1e-9));  // every candidate spends the whole budget
    kitPair |= std::abs(n - 0.74) < 1e-9 && std::abs(p - 1.12) < 1e-9;
  }
  CHECK(kitPair);
}

TEST_CASE("Resize candidates: the other network is limited by the input that runs out of budget first") {
  sizing::Unsnapped s = nand2Start();
  s.load[0]["B"] = 0.47;  // B lies on a shorter path: lighter NMOS
  s.load[1]["B"] = 1.00;  // ... and heavier PMOS
  for (const auto& r : opt::candidates(s, 1.86, kFinger)) {
    const double a = 0.94 * r.n + 0.92 * r.p, b = 0.47 * r.n + 1.00 * r.p;
    if (r.n == 1.0 && r.p == 1.0) continue;
    CHECK(std::max(a, b) == Approx(1.86).epsilon(1e-9));
    CHECK(std::min(a, b) <= 1.86 + 1e-9);
  }
}

TEST_CASE("Resize: the least delay x area is chosen, in either order of the candidates") {
  const std::vector<sizing::Resize> fwd{{1, 1}, {2, 1}, {3, 1}}, rev{{1, 1}, {3, 1}, {2, 1}};
  Table t;
  t.byN[2] = {0.5, 0, 0.010, 10, 5, 0.003};  // objective 5
  t.byN[3] = {0.6, 0, 0.010, 10, 5, 0.003};  // objective 6
  for (const auto* order : {&fwd, &rev}) {
    const auto steps = opt::search(*order, t, limits());
    CHECK(opt::choice(steps).n == 2.0);
  }
}

TEST_CASE("Resize: energy above the start's is refused, however fast; equal energy is not") {
  Table t;
  t.byN[2] = {0.1, 0, 0.0100001, 10, 5, 0.003};
  t.byN[3] = {0.2, 0, 0.0100000, 10, 5, 0.003};
  const auto steps = opt::search({{1, 1}, {2, 1}, {3, 1}}, t, limits());
  CHECK(steps[1].refused.find("energy") == 0);
  CHECK(opt::choice(steps).n == 3.0);
}

TEST_CASE("Resize: input capacitance just past either bound is refused, just inside is kept") {
  const opt::Limits l = limits();
  for (double cap : {l.capHighPf() * 1.001, l.capLowPf() * 0.999}) {
    Table t;
    t.byN[2] = {0.1, 0, 0.010, 10, 5, cap};
    const auto steps = opt::search({{1, 1}, {2, 1}}, t, l);
    CHECK(steps[1].refused.find("input capacitance") == 0);
    CHECK(opt::choice(steps).n == 1.0);
  }
  for (double cap : {l.capHighPf() * 0.999, l.capLowPf() * 1.001}) {
    Table t;
    t.byN[2] = {0.1, 0, 0.010, 10, 5, cap};
    CHECK(opt::choice(opt::search({{1, 1}, {2, 1}}, t, l)).n == 2.0);
  }
}

TEST_CASE("Resize: no candidate inside the bounds is an error, not the start") {
  Table t;
  t.byN[1] = {1.0, 0, 0.010, 10, 5, 0.0050};
  t.byN[2] = {0.1, 0, 0.020, 10, 5, 0.0030};
  CHECK_THROWS_AS(opt::search({{1, 1}, {2, 1}}, t, limits()), Error);
}

TEST_CASE("Resize: the report lists every candidate and the choice") {
  Table t;
  const auto steps = opt::search({{1, 1}, {2, 1}}, t, limits());
  const std::string r = opt::report("fsg_x_1", steps, limits());
  CHECK(r.find("# fsg_x_1: resize loop") == 0);
  size_t rows = 0;
  for (size_t at = r.find("\n| "); at != std::string::npos; at = r.find("\n| ", at + 1)) ++rows;
  CHECK(rows == steps.size() + 1);  // header row too
  CHECK(r.find("Choice: N factor") != std::string::npos);
}

TEST_CASE("Resize: a candidate the layout stage refuses is refused; an unbuilt start is an error") {
  Table t;
  t.byN[2].unbuilt = "LAY-0002: diffusion too narrow";
  t.byN[2].delayNs = 0.01;  // would win, were it built
  const auto steps = opt::search({{1, 1}, {2, 1}}, t, limits());
  CHECK(steps[1].refused.find("does not lay out") == 0);
  CHECK(opt::choice(steps).n == 1.0);
  Table u;
  u.byN[1].unbuilt = "LAY-0001: no placement routes";
  CHECK_THROWS_AS(opt::search({{1, 1}, {2, 1}}, u, limits()), Error);
}

TEST_CASE("Resize above drive 1: the start is left only for a cell no wider and faster, or as fast with less energy") {
  opt::Limits l = limits();
  l.drive = 2;
  l.capUnitPf = 0.0015;  // the same bounds at drive 2
  // The start (n = 1): 1.0 ns, 10 fJ, 5 sites. Each case's candidate n = 2, just past or just inside.
  struct Case {
    const char* what;
    opt::Measure m;
    bool chosen;
  };
  for (const Case& c : {Case{"one site wider, much faster", {0.5, 0, 0.009, 12, 6, 0.003}, false},
                        Case{"as wide, slower by a hair", {1.0000001, 0, 0.009, 10, 5, 0.003}, false},
                        Case{"as wide, as fast, as much energy", {1.0, 0, 0.010, 10, 5, 0.003}, false},
                        Case{"as wide, as fast, less energy", {1.0, 0, 0.0099999, 10, 5, 0.003}, true},
                        Case{"as wide, faster by a hair", {0.9999999, 0, 0.010, 10, 5, 0.003}, true},
                        Case{"narrower and faster", {0.9, 0, 0.010, 8, 4, 0.003}, true}}) {
    INFO(c.what);
    Table t;
    t.byN[2] = c.m;
    const auto steps = opt::search({{1, 1}, {2, 1}}, t, l);
    CHECK(opt::choice(steps).n == (c.chosen ? 2.0 : 1.0));
    CHECK(steps[1].refused.empty() == c.chosen);
  }
  // Among candidates that may leave the start, the least delay x area, in either order.
  Table t;
  t.byN[2] = {0.8, 0, 0.010, 10, 5, 0.003};  // objective 8
  t.byN[3] = {0.9, 0, 0.010, 8, 4, 0.003};   // objective 7.2
  for (const std::vector<sizing::Resize>& order : {std::vector<sizing::Resize>{{1, 1}, {2, 1}, {3, 1}},
                                                   std::vector<sizing::Resize>{{1, 1}, {3, 1}, {2, 1}}})
    CHECK(opt::choice(opt::search(order, t, l)).n == 3.0);
  // At drive 1 the wider, faster candidate wins on delay x area as before.
  Table w;
  w.byN[2] = {0.5, 0, 0.009, 12, 6, 0.003};
  CHECK(opt::choice(opt::search({{1, 1}, {2, 1}}, w, limits())).n == 2.0);
}

TEST_CASE("Resize candidates: a given step 0 comes first, then the switch model's, each pair once") {
  const sizing::Resize first{0.8, 1.1};
  const auto c = opt::candidates(nand2Start(), 1.86, kFinger, first);
  REQUIRE(c.size() >= 3);
  CHECK(c[0].n == first.n);
  CHECK(c[0].p == first.p);
  CHECK(c[1].n == 1.0);
  CHECK(c[1].p == 1.0);
  for (size_t i = 0; i < c.size(); ++i)
    for (size_t j = i + 1; j < c.size(); ++j) CHECK_FALSE((c[i].n == c[j].n && c[i].p == c[j].p));
  // A step 0 equal to one of the loop's own candidates is not measured twice.
  const auto plain = opt::candidates(nand2Start(), 1.86, kFinger);
  const auto again = opt::candidates(nand2Start(), 1.86, kFinger, plain[2]);
  CHECK(again.size() == plain.size());
  CHECK(again[0].n == plain[2].n);
}
