// Liberty Boolean expressions (function, when, next_state, enable): parsing and evaluation.
// Operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or), ^ (xor),
// parentheses, constants 0 and 1. Names are pin or state names.
#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>

namespace arcdelay::liberty {

// A signal's value where some may be unknown (constant propagation).
enum class Logic { zero, one, unknown };

class Expr {
 public:
  // Parses `text`; a syntax error is an Error naming `where` and the text.
  static Expr parse(const std::string& text, const std::string& where);
  // Evaluates with `values`; a name without a value is an Error.
  bool eval(const std::map<std::string, bool>& values) const;
  // Evaluates in three values; a name without a value is unknown. An unknown operand decides
  // nothing unless the other one does (0 & X is 0, 1 | X is 1).
  Logic eval3(const std::map<std::string, Logic>& values) const;
  std::set<std::string> names() const;
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

}  // namespace arcdelay::liberty
