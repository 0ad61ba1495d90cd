// Liberty Boolean expressions (function, when, next_state, enable): parsing and evaluation.
// Operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or), ^ (xor),
// parentheses, constants 0 and 1. Names are pin or state names.
#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace arcdelay::chr {

class Expr {
 public:
  // Parses `text`; a syntax error is an Error naming `where` and the text.
  static Expr parse(const std::string& text, const std::string& where);
  // Evaluates with `values`; a name without a value is an Error.
  bool eval(const std::map<std::string, bool>& values) const;
  std::set<std::string> names() const;
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

// Every assignment of `names` (in the given order, first name the most significant bit).
std::vector<std::map<std::string, bool>> all_assignments(const std::vector<std::string>& names);

// True where the Boolean difference of `f` with respect to `pin` is true under `side`.
bool sensitive(const Expr& f, const std::string& pin, std::map<std::string, bool> side);

}  // namespace arcdelay::chr
