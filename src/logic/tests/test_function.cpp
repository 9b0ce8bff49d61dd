#include <catch2/catch_test_macros.hpp>

#include "logic/function.hpp"

using namespace fsg;
using namespace fsg::logic;

namespace {
TruthTable table(const std::string& s) {
  const Expr e = parseExpr(s, SourcePos{"t", 1, 1});
  return TruthTable::of(e, variables(e));
}
}  // namespace

TEST_CASE("negative-unate functions are single-stage") {
  CHECK_FALSE(singleStageProblem(table("!((A1 & A2) | B1)")));
  CHECK_FALSE(singleStageProblem(table("!A | !B")));
}

TEST_CASE("what one stage cannot do is named") {
  CHECK(*singleStageProblem(table("A & B")) == "function is non-inverting in A: one complementary stage only "
                                               "implements functions that fall as an input rises");
  CHECK(singleStageProblem(table("!((A & !B) | (!A & B))"))->find("not unate in A") != std::string::npos);
  CHECK(*singleStageProblem(table("!(A | (A & B))")) == "output does not depend on input B");
}

TEST_CASE("equality up to a renaming of inputs") {
  CHECK(equalUpToPermutation(table("!((A1 & A2) | B1)"), table("!(C | (X & Y))")));
  CHECK_FALSE(equalUpToPermutation(table("!((A1 & A2) | B1)"), table("!((A1 | A2) & B1)")));
  CHECK_FALSE(equalUpToPermutation(table("!(A & B)"), table("!(A & B & C)")));
}
