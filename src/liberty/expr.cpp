#include "liberty/expr.h"

#include <cctype>

#include "common/error.h"

namespace arcdelay::liberty {

struct Expr::Node {
  char op = 0;  // 'v' variable, 'c' constant, '!' not, '&', '|', '^'
  std::string name;
  bool value = false;
  std::shared_ptr<const Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<const Expr::Node>;

struct Parser {
  const std::string& s;
  const std::string& where;
  size_t i = 0;

  [[noreturn]] void fail(const std::string& why) {
    throw Error(where + ": expression '" + s + "': " + why + " at character " + std::to_string(i + 1));
  }
  void ws() {
    while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
  }
  static NodeP mk(char op, NodeP a, NodeP b) {
    auto n = std::make_shared<Expr::Node>();
    n->op = op;
    n->a = std::move(a);
    n->b = std::move(b);
    return n;
  }
  NodeP parse_or() {
    NodeP l = parse_xor();
    for (;;) {
      ws();
      if (i < s.size() && (s[i] == '|' || s[i] == '+')) {
        ++i;
        l = mk('|', l, parse_xor());
      } else {
        return l;
      }
    }
  }
  NodeP parse_xor() {
    NodeP l = parse_and();
    for (;;) {
      ws();
      if (i < s.size() && s[i] == '^') {
        ++i;
        l = mk('^', l, parse_and());
      } else {
        return l;
      }
    }
  }
  bool starts_primary() {
    ws();
    return i < s.size() &&
           (s[i] == '!' || s[i] == '(' || std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '_');
  }
  NodeP parse_and() {
    NodeP l = parse_unary();
    for (;;) {
      ws();
      if (i < s.size() && (s[i] == '&' || s[i] == '*')) {
        ++i;
        l = mk('&', l, parse_unary());
      } else if (starts_primary()) {  // juxtaposition is and
        l = mk('&', l, parse_unary());
      } else {
        return l;
      }
    }
  }
  NodeP parse_unary() {
    ws();
    if (i < s.size() && s[i] == '!') {
      ++i;
      return mk('!', parse_unary(), nullptr);
    }
    NodeP p = parse_primary();
    for (;;) {
      ws();
      if (i < s.size() && s[i] == '\'') {
        ++i;
        p = mk('!', p, nullptr);
      } else {
        return p;
      }
    }
  }
  NodeP parse_primary() {
    ws();
    if (i >= s.size()) fail("unexpected end");
    if (s[i] == '(') {
      ++i;
      NodeP e = parse_or();
      ws();
      if (i >= s.size() || s[i] != ')') fail("missing ')'");
      ++i;
      return e;
    }
    size_t j = i;
    while (j < s.size() && (std::isalnum(static_cast<unsigned char>(s[j])) || s[j] == '_')) ++j;
    if (j == i) fail("unexpected character '" + std::string(1, s[i]) + "'");
    auto n = std::make_shared<Expr::Node>();
    const std::string w = s.substr(i, j - i);
    i = j;
    if (w == "0" || w == "1") {
      n->op = 'c';
      n->value = (w == "1");
    } else {
      if (std::isdigit(static_cast<unsigned char>(w[0]))) fail("name starts with a digit");
      n->op = 'v';
      n->name = w;
    }
    return n;
  }
};

bool ev(const Expr::Node& n, const std::map<std::string, bool>& v, const std::string& text) {
  switch (n.op) {
    case 'c': return n.value;
    case 'v': {
      auto it = v.find(n.name);
      if (it == v.end()) throw Error("expression '" + text + "': no value for " + n.name);
      return it->second;
    }
    case '!': return !ev(*n.a, v, text);
    case '&': return ev(*n.a, v, text) && ev(*n.b, v, text);
    case '|': return ev(*n.a, v, text) || ev(*n.b, v, text);
    case '^': return ev(*n.a, v, text) != ev(*n.b, v, text);
  }
  throw Error("expression '" + text + "': bad node");
}

Logic ev3(const Expr::Node& n, const std::map<std::string, Logic>& v) {
  switch (n.op) {
    case 'c': return n.value ? Logic::one : Logic::zero;
    case 'v': {
      auto it = v.find(n.name);
      return it == v.end() ? Logic::unknown : it->second;
    }
    case '!': {
      const Logic a = ev3(*n.a, v);
      return a == Logic::unknown ? a : (a == Logic::one ? Logic::zero : Logic::one);
    }
    case '&': {
      const Logic a = ev3(*n.a, v), b = ev3(*n.b, v);
      if (a == Logic::zero || b == Logic::zero) return Logic::zero;
      return a == Logic::one && b == Logic::one ? Logic::one : Logic::unknown;
    }
    case '|': {
      const Logic a = ev3(*n.a, v), b = ev3(*n.b, v);
      if (a == Logic::one || b == Logic::one) return Logic::one;
      return a == Logic::zero && b == Logic::zero ? Logic::zero : Logic::unknown;
    }
    case '^': {
      const Logic a = ev3(*n.a, v), b = ev3(*n.b, v);
      if (a == Logic::unknown || b == Logic::unknown) return Logic::unknown;
      return a == b ? Logic::zero : Logic::one;
    }
  }
  return Logic::unknown;
}

void collect(const Expr::Node& n, std::set<std::string>& out) {
  if (n.op == 'v') out.insert(n.name);
  if (n.a) collect(*n.a, out);
  if (n.b) collect(*n.b, out);
}

}  // namespace

Expr Expr::parse(const std::string& text, const std::string& where) {
  Parser p{text, where};
  Expr e;
  e.text_ = text;
  e.root_ = p.parse_or();
  p.ws();
  if (p.i != text.size()) p.fail("trailing text");
  return e;
}

bool Expr::eval(const std::map<std::string, bool>& values) const { return ev(*root_, values, text_); }

Logic Expr::eval3(const std::map<std::string, Logic>& values) const { return ev3(*root_, values); }

std::set<std::string> Expr::names() const {
  std::set<std::string> out;
  collect(*root_, out);
  return out;
}

}  // namespace arcdelay::liberty
