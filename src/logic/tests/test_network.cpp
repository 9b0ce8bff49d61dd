// Every cell of cells/ and tests/cases/ over all 2^n input vectors: exactly one network conducts and
// the output is the function.
#include <catch2/catch_test_macros.hpp>
#include <algorithm>
#include <filesystem>

#include "logic/network.hpp"
#include "logic/spec.hpp"

using namespace fsg;
using namespace fsg::logic;

namespace {
std::vector<std::string> specFiles() {
  std::vector<std::string> files;
  for (const char* dir : {"/cells", "/tests/cases"})
    for (const auto& e : std::filesystem::directory_iterator(std::string(FSG_SOURCE_DIR) + dir))
      if (e.path().extension() == ".cells") files.push_back(e.path().string());
  std::sort(files.begin(), files.end());
  return files;
}

Netlist build(const CellSpec& c) {
  const SwitchNet pdn = pullDown(c.function, c.pos);
  return flatten(c.name(1), c.truth.inputs, c.output, pdn, dual(pdn));
}
}  // namespace

TEST_CASE("every spec cell: exactly one network conducts, the output equals the function") {
  const auto files = specFiles();
  REQUIRE(files.size() >= 5);
  for (const std::string& file : files) {
    for (const CellSpec& c : readSpecs({file})) {
      const Netlist n = build(c);
      INFO(c.family);
      for (unsigned v = 0; v < c.truth.vectors(); ++v) {
        const bool down = conducts(n, Channel::N, v, c.output, "VSS");
        const bool up = conducts(n, Channel::P, v, "VDD", c.output);
        REQUIRE(down != up);
        REQUIRE(up == c.truth.out[v]);
      }
    }
  }
}

TEST_CASE("pull-down is series for AND, parallel for OR; pull-up is its dual") {
  const Expr f = parseExpr("!((A1 & A2) | B1)", SourcePos{"t", 1, 1});
  const SwitchNet pdn = pullDown(f, SourcePos{});
  REQUIRE(pdn.kind == SwitchNet::Kind::Parallel);
  CHECK(pdn.kids[0].kind == SwitchNet::Kind::Series);
  const SwitchNet pun = dual(pdn);
  CHECK(pun.kind == SwitchNet::Kind::Series);
  CHECK(pun.kids[0].kind == SwitchNet::Kind::Parallel);
}

TEST_CASE("a network with a swapped gate is caught by the exhaustive check") {
  const CellSpec c = readSpecs({std::string(FSG_SOURCE_DIR) + "/tests/cases/aoi21_swap.cells"}).at(0);
  Netlist n = build(c);
  for (Device& d : n.devices)  // swap A and C in the pull-down only
    if (d.channel == Channel::N && (d.gate == "A" || d.gate == "C")) d.gate = d.gate == "A" ? "C" : "A";
  bool wrong = false;
  for (unsigned v = 0; v < c.truth.vectors(); ++v)
    wrong |= conducts(n, Channel::N, v, c.output, "VSS") == conducts(n, Channel::P, v, "VDD", c.output);
  CHECK(wrong);
}

TEST_CASE("an input written in both polarities is refused") {
  const Expr f = parseExpr("!A | (!A & !B)", SourcePos{"t", 1, 1});
  CHECK_NOTHROW(pullDown(f, SourcePos{}));
  const Expr g = parseExpr("!(A & !(!B))", SourcePos{"t", 1, 1});
  CHECK_NOTHROW(pullDown(g, SourcePos{}));
  const Expr h = parseExpr("!(A & !B)", SourcePos{"t", 1, 1});
  CHECK_THROWS_AS(pullDown(h, SourcePos{"t", 1, 1}), Error);
}
