// The process kit as the project reads it at run time: paths under $PDK_ROOT/ihp-sg13g2 and
// the cells' subcircuits from sg13g2_stdcell.spice (never copied into the repository).
#pragma once
#include <map>
#include <string>
#include <vector>

namespace arcdelay::spice {

struct KitPaths {
  std::string root;            // $PDK_ROOT/ihp-sg13g2
  std::string spiceinit;       // libs.tech/ngspice/.spiceinit
  std::string models_dir;      // libs.tech/ngspice/models
  std::string stdcell_spice;   // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
  std::string typ_liberty;     // libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
  std::string lef;             // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
};

// Reads PDK_ROOT; fails if it is unset or any of the files is missing. `kit` must be
// "ihp-sg13g2", the only kit on this machine; any other name fails.
KitPaths kit_paths(const std::string& kit = "ihp-sg13g2");

// One instance line of a subcircuit: name, nodes and model (the last non-parameter token),
// and its parameters as written.
struct Instance {
  std::string name;                 // as written, e.g. XN0
  std::vector<std::string> nodes;
  std::string model;                // e.g. sg13_lv_nmos, or another subcircuit
  std::string params;               // "w=740.00n l=130.00n ..."
  int line = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Instance> instances;
  std::string file;
  int line = 0;
};

// Reads every .subckt of a SPICE file (continuation lines joined; comments skipped).
// A .subckt without .ends, an instance line with too few tokens: Error with file and line.
std::map<std::string, Subckt> read_subckts(const std::string& path);

// A MOS device of a flattened cell.
struct Mos {
  std::string path;      // instance path inside the cell, lower case, e.g. "xn0" or "x1.xn0"
  char type = 0;         // 'n' or 'p'
  std::string model;     // sg13_lv_nmos, sg13_lv_pmos
  std::string d, g, s, b;  // nets, flattened: a cell port, or an inner net as "x1.net4"
  std::string params;
};

// Flattens `cell` to its MOS devices, in the order of the kit's file. A cell that is not
// in the file, or a leaf model that is neither a known MOS nor a subcircuit: Error.
std::vector<Mos> flatten_cell(const std::map<std::string, Subckt>& lib, const std::string& cell);

// The name of the PSP device inside the kit's MOS wrapper (sg13_lv_nmos -> nsg13_lv_nmos).
std::string psp_device_name(const std::string& model);

}  // namespace arcdelay::spice
