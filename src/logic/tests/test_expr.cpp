#include <catch2/catch_test_macros.hpp>

#include "logic/expr.hpp"

using namespace fsg;
using namespace fsg::logic;

namespace {
Expr parse(const std::string& s) { return parseExpr(s, SourcePos{"t.cells", 3, 10}); }

std::string errorOf(const std::string& s) {
  try {
    parse(s);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}
}  // namespace

TEST_CASE("& binds tighter than |, ! tighter than &") {
  CHECK(toString(parse("A | B & C")) == "(A | (B & C))");
  CHECK(toString(parse("!A & B")) == "(!A & B)");
  CHECK(toString(parse("!(A | B) & C")) == "(!(A | B) & C)");
  CHECK(toString(parse("A1 & A2 & A3 | B1")) == "((A1 & A2 & A3) | B1)");
}

TEST_CASE("variables come in order of first appearance") {
  CHECK(variables(parse("!((B & A) | B | C)")) == std::vector<std::string>{"B", "A", "C"});
}

TEST_CASE("evaluate follows the vector's bits in pin order") {
  const Expr e = parse("!((A & B) | C)");
  const std::vector<std::string> pins{"A", "B", "C"};
  CHECK(evaluate(e, pins, 0b000));
  CHECK_FALSE(evaluate(e, pins, 0b011));
  CHECK_FALSE(evaluate(e, pins, 0b100));
  CHECK(evaluate(e, pins, 0b001));
}

TEST_CASE("negation normal form applies De Morgan and flattens") {
  CHECK(toString(negationNormalForm(parse("!((A & B) | C)"), true)) == "((A & B) | C)");
  CHECK(toString(negationNormalForm(parse("!(A & (B & C))"))) == "(!A | !B | !C)");
}

TEST_CASE("errors carry file, line, column and an ID") {
  CHECK(errorOf("A & ") == "t.cells:3:14: LOG-0001: unexpected end of function");
  CHECK(errorOf("A ^ B") == "t.cells:3:12: LOG-0003: unknown operator '^' (use &, | and !)");
  CHECK(errorOf("   ") == "t.cells:3:13: LOG-0002: empty function");
  CHECK(errorOf("(A & B") == "t.cells:3:16: LOG-0001: missing ')'");
  CHECK(errorOf("A B") == "t.cells:3:12: LOG-0001: syntax error at 'B'");
}
