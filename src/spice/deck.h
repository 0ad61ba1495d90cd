// Deck writing: SPICE deck templates with {{name}} placeholders, the DELVTO alters of a
// point, and (separate code) the series-gate twin netlist of eq. (1).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "spice/kit.h"

namespace arcdelay::spice {

// Replaces every {{name}} of `text` by vars.at(name). A placeholder with no value, or a
// value never used, is an Error naming the template (`where`). Single braces are left to
// ngspice, whose parameter expressions use them.
std::string render(const std::string& text, const std::map<std::string, std::string>& vars,
                   const std::string& where);

// Reads decks/NAME from the source tree (ARCDELAY_SOURCE_DIR) or from $ARCDELAY_DECKS.
std::string read_deck_template(const std::string& name);

// Threshold shifts of architecture §2.1, in volts: positive is weaker for both types.
struct Shift {
  double dvth_p = 0;  // increase of |V_TH| of every PMOS
  double dvth_n = 0;  // increase of V_TH of every NMOS
};

// The .control lines that set DELVTO on every MOS of `devices`, instantiated as `top`
// (e.g. "xdut"). They must follow the point's last `reset`, which drops instance alters.
std::vector<std::string> delvto_alters(const std::string& top, const std::vector<Mos>& devices,
                                       const Shift& shift);

// Series-gate twin of a cell (eq. 1): the cell's subcircuit, same name and ports, each MOS
// gate driven through an ideal DC source: v(g_int) = v(g) - dVth_n (NMOS), v(g) + dVth_p
// (PMOS). Returns the netlist text (a .subckt ... .ends block with a header comment).
std::string twin_subckt(const Subckt& cell, const std::vector<Mos>& devices, const Shift& shift);

// Writes build/CORNER/CELL.sp (the netlist signoff simulates at an offset corner).
std::string write_twin_file(const std::string& build_dir, const std::string& corner,
                            const Subckt& cell, const std::vector<Mos>& devices,
                            const Shift& shift);

// Formats a number for a deck: %.9g.
std::string num(double v);

// The deck lines that bring in the cell under test: the kit's netlist, or `netlist` in its place
// (a subcircuit of the same name and ports, such as a twin).
std::string cell_netlist(const std::string& netlist);

// The DELVTO alters of a bench. A bench on a netlist of its own gets none, because its offsets
// are built into it, and its shift must then be zero.
std::vector<std::string> bench_alters(const std::string& top, const std::vector<Mos>& devices,
                                      const Shift& shift, const std::string& netlist);

}  // namespace arcdelay::spice
