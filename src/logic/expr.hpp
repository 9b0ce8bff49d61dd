// Boolean expressions of a cell spec: identifiers, !, &, | and parentheses, with the usual precedence
// (! binds tightest, then &, then |).
#pragma once
#include <string>
#include <vector>

#include "common/error.hpp"

namespace fsg::logic {

struct Expr {
  enum class Kind { Var, Not, And, Or };
  Kind kind = Kind::Var;
  std::string name;  // Var only
  std::vector<Expr> kids;
};

// Parses `text`, whose first character sits at `start`; errors name the file, line and column.
Expr parseExpr(const std::string& text, const SourcePos& start);

// Variable names in order of first appearance: this is the cell's pin order.
std::vector<std::string> variables(const Expr& e);

// Value of `e` with variable i of `vars` taken from bit i of `vector`.
bool evaluate(const Expr& e, const std::vector<std::string>& vars, unsigned vector);

// Negation normal form: negations pushed onto variables by De Morgan.
Expr negationNormalForm(const Expr& e, bool negate = false);

// How an expression is written: the spec's own syntax, Verilog's or Liberty's.
struct ExprSyntax {
  const char* notOp;
  const char* andOp;
  const char* orOp;
};
inline constexpr ExprSyntax kSpecSyntax{"!", " & ", " | "};
inline constexpr ExprSyntax kVerilogSyntax{"~", " & ", " | "};
inline constexpr ExprSyntax kLibertySyntax{"!", "*", "+"};

// Fully parenthesized, in `syntax`.
std::string toString(const Expr& e, const ExprSyntax& syntax = kSpecSyntax);

}  // namespace fsg::logic
