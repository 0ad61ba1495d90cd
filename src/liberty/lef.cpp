#include "liberty/lef.h"

#include <fstream>
#include <sstream>
#include <vector>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"

namespace arcdelay::liberty {

std::string kit_lef() { return kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"); }

double lef_cell_area_um2(const std::string& lef_path, const std::string& cell) {
  std::ifstream in(lef_path);
  if (!in) fail_at(lef_path, 0, "cannot open LEF file");
  // Whitespace-separated tokens with their lines; # starts a comment to the end of the line.
  struct Tok {
    std::string text;
    int line;
  };
  std::vector<Tok> toks;
  std::string text;
  int line = 0;
  while (std::getline(in, text)) {
    ++line;
    size_t hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    std::istringstream ss(text);
    std::string w;
    while (ss >> w) toks.push_back({w, line});
  }
  for (size_t i = 0; i + 1 < toks.size(); ++i) {
    if (toks[i].text != "MACRO" || toks[i + 1].text != cell) continue;
    int macro_line = toks[i].line;
    for (size_t j = i + 2; j < toks.size(); ++j) {
      if (toks[j].text == "END" && j + 1 < toks.size() && toks[j + 1].text == cell) break;
      if (toks[j].text != "SIZE") continue;
      if (j + 4 >= toks.size() || toks[j + 2].text != "BY" || toks[j + 4].text != ";")
        fail_at(lef_path, toks[j].line, "SIZE of " + cell + " is not SIZE w BY h ;");
      double w = parse_number(toks[j + 1].text, lef_path, toks[j].line, "SIZE width");
      double h = parse_number(toks[j + 3].text, lef_path, toks[j].line, "SIZE height");
      if (w <= 0 || h <= 0) fail_at(lef_path, toks[j].line, "SIZE of " + cell + " is not positive");
      return w * h;
    }
    fail_at(lef_path, macro_line, "MACRO " + cell + " has no SIZE");
  }
  fail_at(lef_path, line, "no MACRO " + cell + " (end of file)");
}

}  // namespace arcdelay::liberty
