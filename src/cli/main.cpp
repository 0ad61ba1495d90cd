// arcdelay: the command line of zerooffset-arcdelay (architecture §11).
//   arcdelay characterise  simulate a corner's arcs and capacitances into the store
//   arcdelay liberty       write a Liberty library from the stores (no simulation)
//   arcdelay reproduce     re-simulate fixed arcs and compare with a committed Liberty
//   arcdelay twin          write the series-gate twin netlist build/CORNER/CELL.sp
#include <sys/resource.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "char/characterise.h"
#include "char/reproduce.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/lef.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"
#include "liberty/writer.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace arcdelay;

namespace {

std::string source_dir() { return ARCDELAY_SOURCE_DIR; }

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open");
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

json read_json(const std::string& path) {
  try {
    return json::parse(read_text(path));
  } catch (const json::exception& e) {
    throw Error(path + ": not a JSON store: " + e.what());
  }
}

spice::Shift shift_mv(double p_mv, double n_mv) { return {p_mv * 1e-3, n_mv * 1e-3}; }

std::string git_commit() {
  FILE* f = popen("git describe --always --dirty --abbrev=12 2>/dev/null", "r");
  if (!f) return "unknown";
  char buf[64] = {0};
  std::string s = fgets(buf, sizeof buf, f) ? buf : "";
  pclose(f);
  while (!s.empty() && (s.back() == '\n' || s.back() == ' ')) s.pop_back();
  return s.empty() ? "unknown" : s;
}

std::string now_utc() {
  std::time_t t = std::time(nullptr);
  char buf[32];
  std::strftime(buf, sizeof buf, "%Y-%m-%d %H:%M UTC", std::gmtime(&t));
  return buf;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"arcdelay: threshold-space location and latch/clock-gate characterisation on IHP SG13G2"};
  app.require_subcommand(1);
  std::string cmdline;
  for (int i = 0; i < argc; ++i) cmdline += (i ? " " : "") + std::string(argv[i]);

  // characterise
  auto* ch = app.add_subcommand("characterise", "simulate arcs and capacitances into build/char/CORNER");
  std::string corner = "typ", build = "build", cells_dir = source_dir() + "/cells";
  std::vector<std::string> cells;
  std::string record;
  double dp = 0, dn = 0;
  int workers = 0;
  std::vector<std::string> arcs;
  std::vector<int> rows;
  bool no_caps = false;
  ch->add_option("--corner", corner, "corner name");
  ch->add_option("--cells", cells, "cells (skeletons in cells/)")->required()->delimiter(',');
  ch->add_option("--dvth-p", dp, "increase of |V_TH| of every PMOS, mV");
  ch->add_option("--dvth-n", dn, "increase of V_TH of every NMOS, mV");
  ch->add_option("--workers", workers, "ngspice workers (default: cores)");
  ch->add_option("--arc", arcs, "only these arcs (CELL/PIN/RELATED/TYPE)");
  ch->add_option("--row", rows, "only these index_1 rows");
  ch->add_flag("--no-caps", no_caps, "skip input capacitances");
  ch->add_option("--build", build, "build folder");
  ch->add_option("--record", record, "write a run record (JSON) here");

  // liberty
  auto* lb = app.add_subcommand("liberty", "write Liberty from the stores; runs no simulation");
  std::string out, libname;
  lb->add_option("--corner", corner, "corner name");
  lb->add_option("--cells", cells, "cells")->required()->delimiter(',');
  lb->add_option("--out", out, "Liberty file to write")->required();
  lb->add_option("--name", libname, "library name")->required();
  lb->add_option("--record", record, "run record that the library names");
  lb->add_option("--build", build, "build folder");

  // reproduce
  auto* rp = app.add_subcommand("reproduce",
                                "re-simulate arcs and compare them with a committed Liberty");
  std::string lib;
  double tol_pct = 1.0, tol_ps = 0.5;
  rp->add_option("--lib", lib, "committed Liberty")->required();
  rp->add_option("--corner", corner, "corner name");
  rp->add_option("--arc", arcs, "arcs to re-simulate (CELL/PIN/RELATED/TYPE)")->required();
  rp->add_option("--dvth-p", dp, "mV");
  rp->add_option("--dvth-n", dn, "mV");
  rp->add_option("--workers", workers, "ngspice workers");
  rp->add_option("--build", build, "build folder");

  // twin
  auto* tw = app.add_subcommand("twin", "write the series-gate twin build/CORNER/CELL.sp");
  tw->add_option("--corner", corner, "corner name");
  tw->add_option("--cells", cells, "cells")->required()->delimiter(',');
  tw->add_option("--dvth-p", dp, "mV");
  tw->add_option("--dvth-n", dn, "mV");
  tw->add_option("--build", build, "build folder");

  CLI11_PARSE(app, argc, argv);

  try {
    const auto kit = spice::kit_paths();
    if (ch->parsed()) {
      const auto hdr = liberty::read_header(kit.typ_liberty);
      const auto sks = liberty::read_skeletons(cells_dir, cells);
      double cpu = 0;
      const auto t0 = std::chrono::steady_clock::now();
      int failed = 0;
      for (const auto& sk : sks) {
        chr::CharOptions o;
        o.corner = corner;
        o.shift = shift_mv(dp, dn);
        o.workers = workers;
        o.build_dir = build;
        o.arcs = arcs;
        o.rows = rows;
        o.caps = !no_caps;
        const auto store = chr::characterise_cell(sk, hdr, kit, o);
        cpu += store.at("cpu_seconds").get<double>();
        std::vector<std::string> missing;
        chr::cell_data_from_store(store, hdr, &missing);
        for (const auto& m : missing) std::cerr << "arcdelay: not built: " << m << "\n";
        failed += static_cast<int>(missing.size());
      }
      const double wall =
          std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      std::cout << fmt::format("characterise {}: ngspice CPU {:.1f} s, wall {:.1f} s, {} part(s) not built\n",
                               corner, cpu, wall, failed);
      if (!record.empty()) {
        struct rusage self {}, kids {};
        getrusage(RUSAGE_SELF, &self);
        getrusage(RUSAGE_CHILDREN, &kids);
        auto sec = [](const struct rusage& r) {
          return r.ru_utime.tv_sec + r.ru_utime.tv_usec * 1e-6 + r.ru_stime.tv_sec + r.ru_stime.tv_usec * 1e-6;
        };
        json rec = {{"generator", "arcdelay characterise --record (src/cli/main.cpp)"},
                    {"commit", git_commit()},
                    {"date", now_utc()},
                    {"command", cmdline},
                    {"cores", spice::default_workers()},
                    {"workers", workers > 0 ? workers : spice::default_workers()},
                    {"corner", corner},
                    {"cells", cells},
                    {"shift_mv", {{"dvth_p", dp}, {"dvth_n", dn}}},
                    {"ngspice_cpu_s", cpu},
                    {"process_cpu_s", sec(self) + sec(kids)},
                    {"wall_s", wall},
                    {"parts_not_built", failed}};
        fs::create_directories(fs::path(record).parent_path());
        std::ofstream rf(record);
        rf << rec.dump(1) << "\n";
        if (!rf) throw Error(record + ": write failed");
      }
      return 0;
    }
    if (lb->parsed()) {
      const auto hdr = liberty::read_header(kit.typ_liberty);
      const auto sks = liberty::read_skeletons(cells_dir, cells);
      std::map<std::string, liberty::CellData> data;
      std::vector<std::string> left_out;
      for (const auto& sk : sks) {
        const std::string sp = chr::store_path(build, corner, sk.cell);
        if (!fs::exists(sp)) {
          left_out.push_back(sk.cell + ": no store " + sp);
          continue;
        }
        auto cd = chr::cell_data_from_store(read_json(sp), hdr, &left_out);
        cd.area_um2 = liberty::lef_cell_area_um2(kit.lef, sk.cell);
        data[sk.cell] = cd;
      }
      std::vector<std::string> comment = {
          "Generated by zerooffset-arcdelay: `arcdelay liberty` (src/cli/main.cpp) from the",
          "measurement stores of `arcdelay characterise` at corner " + corner + "; do not edit.",
          "Every table is the project's own ngspice runs on the kit's sg13g2_stdcell.spice",
          "(cornerMOSlv.lib mos_tt, 25 C); the header's units, thresholds and templates are",
          "read from the kit's typical library; no table of it is read."};
      if (!record.empty()) comment.push_back("Run record: " + record + ".");
      const std::string text =
          liberty::write_library(hdr, libname, comment, sks, data, &left_out);
      fs::create_directories(fs::path(out).parent_path());
      std::ofstream f(out);
      f << text;
      if (!f) throw Error(out + ": write failed");
      for (const auto& m : left_out) std::cout << "left out: " << m << "\n";
      std::cout << "wrote " << out << "\n";
      return 0;
    }
    if (rp->parsed()) {
      const auto hdr = liberty::read_header(kit.typ_liberty);
      const auto committed = liberty::read_library_tables(lib);
      std::map<std::string, std::vector<std::string>> by_cell;
      for (const auto& a : arcs) {
        const auto slash = a.find('/');
        if (slash == std::string::npos) throw Error("--arc " + a + ": not CELL/PIN/RELATED/TYPE");
        by_cell[a.substr(0, slash)].push_back(a);
      }
      int bad = 0, compared = 0;
      double worst_pct = 0;
      for (const auto& [cell, list] : by_cell) {
        const auto sk = liberty::read_skeleton(cells_dir + "/" + cell + ".lib");
        chr::CharOptions o;
        o.corner = corner;
        o.shift = shift_mv(dp, dn);
        o.workers = workers;
        o.build_dir = build + "/reproduce";
        o.arcs = list;
        o.caps = false;
        o.run_tag = "reproduce-" + corner;
        const auto store = chr::characterise_cell(sk, hdr, kit, o);
        std::vector<std::string> missing;
        const auto fresh = chr::cell_data_from_store(store, hdr, &missing);
        auto cit = committed.find(cell);
        if (cit == committed.end()) {
          std::cout << "FAIL " << cell << ": not in " << lib << "\n";
          ++bad;
          continue;
        }
        for (const auto& a : list) {
          const liberty::ArcTables* f = nullptr;
          for (const auto& [k, v] : fresh.arcs)
            if (k.str() == a) f = &v;
          const liberty::ArcTables* c = nullptr;
          for (const auto& [k, v] : cit->second.arcs)
            if (k.str() == a) c = &v;
          if (!f || !c) {
            std::cout << "FAIL " << a << ": " << (!f ? "not re-simulated" : "not in the committed library")
                      << "\n";
            for (const auto& m : missing) std::cout << "  " << m << "\n";
            ++bad;
            continue;
          }
          const auto cr = chr::compare_arc(*c, *f, hdr.time_scale(), tol_pct, tol_ps);
          compared += cr.compared;
          worst_pct = std::max(worst_pct, cr.worst_pct);
          for (const auto& line : cr.failures) std::cout << "FAIL " << line << "\n";
          bad += static_cast<int>(cr.failures.size());
        }
      }
      std::cout << fmt::format("reproduce {}: {} values compared, largest difference {:.3f} %, {} failed\n",
                               corner, compared, worst_pct, bad);
      return bad == 0 && compared > 0 ? 0 : 1;
    }
    if (tw->parsed()) {
      const auto libsc = spice::read_subckts(kit.stdcell_spice);
      for (const auto& c : cells) {
        const auto devs = spice::flatten_cell(libsc, c);
        std::cout << spice::write_twin_file(build, corner, libsc.at(c), devs, shift_mv(dp, dn)) << "\n";
      }
      return 0;
    }
  } catch (const std::exception& e) {
    std::cerr << "arcdelay: error: " << e.what() << "\n";
    return 2;
  }
  return 0;
}
