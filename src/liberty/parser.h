// Generic Liberty parser: groups, simple attributes (name : value ;) and complex attributes
// (name (a, b, ...) ;). Comments, backslash-newline continuations and quoted strings are handled.
// Every error names the file and line.
#pragma once
#include <string>
#include <vector>

namespace arcdelay::liberty {

struct Attr {
  std::string name;
  std::vector<std::string> values;  // quotes removed
  bool complex = false;             // name (a, b, ...) ; rather than name : value ;
  int line = 0;
  std::vector<bool> quoted;         // quoted[i]: values[i] was a quoted string
};

struct Group {
  std::string type;                 // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> args;    // quotes removed
  std::vector<Attr> attrs;          // in file order
  std::vector<Group> groups;        // in file order
  int line = 0;
  std::vector<bool> args_quoted;

  // First simple or complex attribute of that name, or nullptr.
  const Attr* attr(const std::string& name) const;
};

// Parses a file holding exactly one top-level group (library or cell).
Group parse_file(const std::string& path);
// Same, from text; name_for_errors stands for the file in messages.
Group parse_string(const std::string& text, const std::string& name_for_errors);

// Parses one number; fails with file:line naming `what` if the whole text is not a number.
double parse_number(const std::string& text, const std::string& file, int line,
                    const std::string& what);
// Splits a quoted number list ("0.1, 0.2, 0.3") into numbers; fails on an empty item or a
// non-number.
std::vector<double> parse_number_list(const std::string& text, const std::string& file, int line,
                                      const std::string& what);

// Liberty text of a group, indented by `indent` spaces, quotes restored where the source had them.
std::string format_group(const Group& g, int indent);
// Value as it stands in the source: quoted again if it was quoted.
std::string value_as_written(const Attr& a, size_t i);

}  // namespace arcdelay::liberty
