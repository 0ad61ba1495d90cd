#include "liberty/parser.h"

#include <cerrno>
#include <cmath>
#include <cctype>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

#include "common/error.h"

namespace arcdelay::liberty {

namespace {

enum class Tok { Word, String, Punct, End };

struct Token {
  Tok kind = Tok::End;
  std::string text;  // word, string contents, or the punctuation character
  int line = 0;
};

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : s_(text), file_(file) {}

  Token next() {
    skip_space();
    Token t;
    t.line = line_;
    if (pos_ >= s_.size()) return t;
    char c = s_[pos_];
    if (is_punct(c)) {
      t.kind = Tok::Punct;
      t.text = std::string(1, c);
      ++pos_;
      return t;
    }
    if (c == '"') return string_token();
    if (!word_char(c)) {
      std::ostringstream m;
      m << "unexpected character ";
      if (c >= 0x21 && c < 0x7f) m << "'" << c << "'";
      else m << "0x" << std::hex << (static_cast<unsigned>(c) & 0xff);
      fail_at(file_, line_, m.str());
    }
    size_t b = pos_;
    while (pos_ < s_.size() && word_char(s_[pos_]) &&
           !(s_[pos_] == '/' && pos_ + 1 < s_.size() && s_[pos_ + 1] == '*'))
      ++pos_;
    t.kind = Tok::Word;
    t.text = s_.substr(b, pos_ - b);
    return t;
  }

 private:
  // Characters of names, numbers and unquoted expressions (!A, A&B, 1.2e-3, 0_1k).
  static bool word_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || (c != 0 && std::strchr("_.+-!&|*'^[]/~<>=$%", c));
  }

  // A backslash, optional blanks and a newline: a continuation. Returns its length or 0.
  size_t continuation_at(size_t p) const {
    if (s_[p] != '\\') return 0;
    size_t q = p + 1;
    while (q < s_.size() && (s_[q] == ' ' || s_[q] == '\t' || s_[q] == '\r')) ++q;
    if (q < s_.size() && s_[q] == '\n') return q + 1 - p;
    return 0;
  }

  void skip_space() {
    while (pos_ < s_.size()) {
      char c = s_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < s_.size() && s_[pos_ + 1] == '*') {
        int start = line_;
        size_t end = s_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail_at(file_, start, "comment /* is not closed");
        for (size_t i = pos_; i < end; ++i)
          if (s_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (size_t n = continuation_at(pos_)) {
        pos_ += n;
        ++line_;
      } else {
        return;
      }
    }
  }

  Token string_token() {
    Token t;
    t.kind = Tok::String;
    t.line = line_;
    ++pos_;  // opening quote
    std::string out;
    while (true) {
      if (pos_ >= s_.size()) fail_at(file_, t.line, "quoted string is not closed");
      char c = s_[pos_];
      if (c == '"') {
        ++pos_;
        break;
      }
      if (size_t n = continuation_at(pos_)) {
        pos_ += n;
        ++line_;
        continue;
      }
      if (c == '\n') ++line_;
      out += c;
      ++pos_;
    }
    t.text = std::move(out);
    return t;
  }

  const std::string& s_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
};

std::string describe(const Token& t) {
  switch (t.kind) {
    case Tok::End: return "end of file";
    case Tok::Punct: return "'" + t.text + "'";
    case Tok::String: return "\"" + t.text.substr(0, 40) + "\"";
    case Tok::Word: return t.text;
  }
  return "";
}

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : lex_(text, file), file_(file) {
    advance();
  }

  Group top() {
    Group root;
    bool have = false;
    while (cur_.kind != Tok::End) {
      if (is(Tok::Punct, "}")) fail_at(file_, cur_.line, "unbalanced braces: '}' with no open group");
      Group holder;
      statement(holder);
      if (!holder.attrs.empty())
        fail_at(file_, holder.attrs[0].line,
                "attribute " + holder.attrs[0].name + " outside any group");
      if (have)
        fail_at(file_, holder.groups[0].line,
                "second top-level group " + holder.groups[0].type + "; a file holds one");
      root = std::move(holder.groups[0]);
      have = true;
    }
    if (!have) fail_at(file_, 0, "no Liberty group in the file");
    return root;
  }

 private:
  void advance() { cur_ = lex_.next(); }
  bool is(Tok k, const char* text) const { return cur_.kind == k && cur_.text == text; }

  // name : value ;  |  name (a, ...) ;  |  name (a, ...) { ... }
  void statement(Group& parent) {
    if (cur_.kind != Tok::Word)
      fail_at(file_, cur_.line, "expected an attribute or group name, found " + describe(cur_));
    std::string name = cur_.text;
    int line = cur_.line;
    advance();
    if (is(Tok::Punct, ":")) {
      advance();
      if (cur_.kind != Tok::Word && cur_.kind != Tok::String)
        fail_at(file_, line, "expected a value after " + name + " :, found " + describe(cur_));
      Attr a;
      a.name = name;
      a.line = line;
      a.values.push_back(cur_.text);
      a.quoted.push_back(cur_.kind == Tok::String);
      advance();
      if (!is(Tok::Punct, ";"))
        fail_at(file_, line, "expected ';' after the value of " + name + ", found " + describe(cur_));
      advance();
      parent.attrs.push_back(std::move(a));
      return;
    }
    if (!is(Tok::Punct, "("))
      fail_at(file_, line, "expected ':' or '(' after " + name + ", found " + describe(cur_));
    advance();
    std::vector<std::string> args;
    std::vector<bool> quoted;
    if (!is(Tok::Punct, ")")) {
      while (true) {
        if (cur_.kind != Tok::Word && cur_.kind != Tok::String)
          fail_at(file_, cur_.line, "expected a value in " + name + " (...), found " + describe(cur_));
        args.push_back(cur_.text);
        quoted.push_back(cur_.kind == Tok::String);
        advance();
        if (is(Tok::Punct, ")")) break;
        if (!is(Tok::Punct, ","))
          fail_at(file_, cur_.line, "expected ',' or ')' in " + name + " (...), found " + describe(cur_));
        advance();
      }
    }
    advance();  // ')'
    if (is(Tok::Punct, ";")) {
      advance();
      Attr a;
      a.name = name;
      a.values = std::move(args);
      a.quoted = std::move(quoted);
      a.complex = true;
      a.line = line;
      parent.attrs.push_back(std::move(a));
      return;
    }
    if (!is(Tok::Punct, "{"))
      fail_at(file_, line, "expected ';' or '{' after " + name + " (...), found " + describe(cur_));
    advance();
    Group g;
    g.type = name;
    g.args = std::move(args);
    g.args_quoted = std::move(quoted);
    g.line = line;
    while (!is(Tok::Punct, "}")) {
      if (cur_.kind == Tok::End)
        fail_at(file_, line, "unbalanced braces: group " + name + " is not closed");
      statement(g);
    }
    advance();  // '}'
    parent.groups.push_back(std::move(g));
  }

  Lexer lex_;
  const std::string& file_;
  Token cur_;
};

std::string trim(const std::string& s) {
  size_t b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  size_t e = s.find_last_not_of(" \t\r\n");
  return s.substr(b, e + 1 - b);
}

std::string quote_if(const std::string& v, bool q) { return q ? "\"" + v + "\"" : v; }

}  // namespace

const Attr* Group::attr(const std::string& name) const {
  for (const Attr& a : attrs)
    if (a.name == name) return &a;
  return nullptr;
}

Group parse_string(const std::string& text, const std::string& name_for_errors) {
  Parser p(text, name_for_errors);
  return p.top();
}

Group parse_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) fail_at(path, 0, "cannot open Liberty file");
  std::ostringstream ss;
  ss << in.rdbuf();
  return parse_string(ss.str(), path);
}

double parse_number(const std::string& text, const std::string& file, int line,
                    const std::string& what) {
  std::string t = trim(text);
  if (t.empty()) fail_at(file, line, what + ": empty where a number is expected");
  errno = 0;
  char* end = nullptr;
  double v = std::strtod(t.c_str(), &end);
  if (end != t.c_str() + t.size() || errno == ERANGE || !std::isfinite(v))
    fail_at(file, line, what + ": \"" + t + "\" is not a number");
  return v;
}

std::vector<double> parse_number_list(const std::string& text, const std::string& file, int line,
                                      const std::string& what) {
  std::vector<double> out;
  size_t b = 0;
  while (true) {
    size_t e = text.find(',', b);
    out.push_back(parse_number(text.substr(b, e == std::string::npos ? e : e - b), file, line, what));
    if (e == std::string::npos) break;
    b = e + 1;
  }
  return out;
}

std::string value_as_written(const Attr& a, size_t i) {
  return quote_if(a.values.at(i), i < a.quoted.size() && a.quoted[i]);
}

std::string format_group(const Group& g, int indent) {
  std::string pad(indent, ' ');
  std::string out = pad + g.type + " (";
  for (size_t i = 0; i < g.args.size(); ++i)
    out += (i ? ", " : "") + quote_if(g.args[i], i < g.args_quoted.size() && g.args_quoted[i]);
  out += ") {\n";
  for (const Attr& a : g.attrs) {
    out += pad + "  " + a.name;
    if (a.complex) {
      out += " (";
      for (size_t i = 0; i < a.values.size(); ++i) out += (i ? ", " : "") + value_as_written(a, i);
      out += ");\n";
    } else if (a.name == "table" && !a.quoted.empty() && a.quoted[0]) {
      // statetable rows, one a line: "L L : - : L ,\ <newline> L H : - : H"
      std::string rows, row;
      std::istringstream in(a.values[0]);
      std::string cont = " ,\\\n" + pad + std::string(a.name.size() + 6, ' ');
      while (std::getline(in, row, ',')) rows += (rows.empty() ? "" : cont) + trim(row);
      out += " : \"" + rows + "\";\n";
    } else {
      out += " : " + value_as_written(a, 0) + ";\n";
    }
  }
  for (const Group& c : g.groups) out += format_group(c, indent + 2);
  out += pad + "}\n";
  return out;
}

}  // namespace arcdelay::liberty
