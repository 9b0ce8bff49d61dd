#include "logic/expr.hpp"

#include <algorithm>
#include <cctype>

namespace fsg::logic {
namespace {

class Parser {
 public:
  Parser(const std::string& text, const SourcePos& start) : text_(text), start_(start) {}

  Expr parse() {
    skipSpace();
    if (pos_ == text_.size()) fail(pos_, "LOG-0002", "empty function");
    Expr e = parseOr();
    skipSpace();
    if (pos_ != text_.size()) unexpected();
    return e;
  }

 private:
  [[noreturn]] void fail(size_t at, const std::string& id, const std::string& msg) const {
    SourcePos p = start_;
    p.col += static_cast<int>(at);
    throw Error(id, p, msg);
  }

  [[noreturn]] void unexpected() const {
    if (pos_ == text_.size()) fail(pos_, "LOG-0001", "unexpected end of function");
    const char c = text_[pos_];
    if (std::ispunct(static_cast<unsigned char>(c)) && c != '(' && c != ')' && c != '_')
      fail(pos_, "LOG-0003", std::string("unknown operator '") + c + "' (use &, | and !)");
    fail(pos_, "LOG-0001", std::string("syntax error at '") + c + "'");
  }

  void skipSpace() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }

  bool accept(char c) {
    skipSpace();
    if (pos_ < text_.size() && text_[pos_] == c) {
      ++pos_;
      return true;
    }
    return false;
  }

  Expr parseBinary(Expr::Kind kind, char op, Expr (Parser::*operand)()) {
    Expr first = (this->*operand)();
    if (!accept(op)) return first;
    Expr e{kind, "", {std::move(first)}};
    do e.kids.push_back((this->*operand)());
    while (accept(op));
    return e;
  }

  Expr parseOr() { return parseBinary(Expr::Kind::Or, '|', &Parser::parseAnd); }
  Expr parseAnd() { return parseBinary(Expr::Kind::And, '&', &Parser::parseFactor); }

  Expr parseFactor() {
    if (accept('!')) return Expr{Expr::Kind::Not, "", {parseFactor()}};
    if (accept('(')) {
      Expr e = parseOr();
      if (!accept(')')) {
        skipSpace();
        if (pos_ == text_.size()) fail(pos_, "LOG-0001", "missing ')'");
        unexpected();
      }
      return e;
    }
    skipSpace();
    const size_t begin = pos_;
    if (pos_ < text_.size() && (std::isalpha(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_')) {
      while (pos_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_'))
        ++pos_;
      return Expr{Expr::Kind::Var, text_.substr(begin, pos_ - begin), {}};
    }
    unexpected();
  }

  const std::string& text_;
  SourcePos start_;
  size_t pos_ = 0;
};

void collect(const Expr& e, std::vector<std::string>& out) {
  if (e.kind == Expr::Kind::Var) {
    if (std::find(out.begin(), out.end(), e.name) == out.end()) out.push_back(e.name);
    return;
  }
  for (const Expr& k : e.kids) collect(k, out);
}

}  // namespace

Expr parseExpr(const std::string& text, const SourcePos& start) { return Parser(text, start).parse(); }

std::vector<std::string> variables(const Expr& e) {
  std::vector<std::string> out;
  collect(e, out);
  return out;
}

bool evaluate(const Expr& e, const std::vector<std::string>& vars, unsigned vector) {
  switch (e.kind) {
    case Expr::Kind::Var: {
      const auto it = std::find(vars.begin(), vars.end(), e.name);
      return (vector >> (it - vars.begin())) & 1u;
    }
    case Expr::Kind::Not:
      return !evaluate(e.kids[0], vars, vector);
    case Expr::Kind::And:
      return std::all_of(e.kids.begin(), e.kids.end(), [&](const Expr& k) { return evaluate(k, vars, vector); });
    case Expr::Kind::Or:
      return std::any_of(e.kids.begin(), e.kids.end(), [&](const Expr& k) { return evaluate(k, vars, vector); });
  }
  return false;
}

Expr negationNormalForm(const Expr& e, bool negate) {
  switch (e.kind) {
    case Expr::Kind::Var:
      return negate ? Expr{Expr::Kind::Not, "", {e}} : e;
    case Expr::Kind::Not:
      return negationNormalForm(e.kids[0], !negate);
    case Expr::Kind::And:
    case Expr::Kind::Or: {
      const bool isAnd = (e.kind == Expr::Kind::And) != negate;
      Expr out{isAnd ? Expr::Kind::And : Expr::Kind::Or, "", {}};
      for (const Expr& k : e.kids) {
        Expr n = negationNormalForm(k, negate);
        // Flatten (a & (b & c)) so that series and parallel groups come out maximal.
        if (n.kind == out.kind)
          for (Expr& g : n.kids) out.kids.push_back(std::move(g));
        else
          out.kids.push_back(std::move(n));
      }
      return out;
    }
  }
  return e;
}

std::string toString(const Expr& e, const ExprSyntax& syntax) {
  switch (e.kind) {
    case Expr::Kind::Var:
      return e.name;
    case Expr::Kind::Not:
      return syntax.notOp + toString(e.kids[0], syntax);
    case Expr::Kind::And:
    case Expr::Kind::Or: {
      std::string s = "(";
      for (size_t i = 0; i < e.kids.size(); ++i) {
        if (i) s += e.kind == Expr::Kind::And ? syntax.andOp : syntax.orOp;
        s += toString(e.kids[i], syntax);
      }
      return s + ")";
    }
  }
  return "";
}

}  // namespace fsg::logic
