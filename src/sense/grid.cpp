#include "sense/grid.h"

#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::sense {

std::string GridPoint::id() const { return fmt::format("p{:+03d}n{:+03d}", p_mv, n_mv); }

bool in_fit_set(int p_mv, int n_mv) {
  auto on = [](int x) { return x % 10 == 0 && x >= -20 && x <= 20; };
  return on(p_mv) && on(n_mv);
}

std::vector<GridPoint> grid_points() {
  std::vector<GridPoint> g;
  for (int p = -20; p <= 20; p += 5)
    for (int n = -20; n <= 20; n += 5) g.push_back({p, n, in_fit_set(p, n)});
  return g;
}

std::vector<GridPoint> fixed_points() {
  return {{0, 0, true}, {-20, -20, true}, {-20, 20, true}, {20, -20, true}, {20, 20, true}};
}

LatchRow latch_row(const LatchResult& r) {
  LatchRow row;
  row.ok = r.ok;
  row.error = r.error;
  for (int v = 0; v < 2; ++v) {
    row.cens[v] = r.v[v].censored;
    row.vdr_mv[v] = r.v[v].vdr_v * 1e3;
    row.folds[v] = r.v[v].folds;
    row.fold_mv[v] = r.v[v].fold_v * 1e3;
  }
  row.vdr_max_mv = r.vdr_v * 1e3;
  row.governing = r.governing;
  return row;
}

namespace {

const char* kLatch[2] = {"dfrbp2", "dlhq1"};

std::string fmt_vdr(const LatchRow& l, int v) {
  if (!l.ok) return "fail";
  if (l.cens[v]) return "<10";
  return fmt::format("{:.4f}", l.vdr_mv[v]);
}

std::string fmt_fold(const LatchRow& l, int v) {
  if (!l.ok) return "fail";
  if (!l.folds[v]) return "none";
  return fmt::format("{:.4f}", l.fold_mv[v]);
}

std::vector<std::string> split(const std::string& s, char c) {
  std::vector<std::string> out;
  std::string cur;
  std::istringstream in(s);
  while (std::getline(in, cur, c)) out.push_back(cur);
  if (!s.empty() && s.back() == c) out.push_back("");
  return out;
}

double num_or_fail(const std::string& t, const std::string& where) {
  char* end = nullptr;
  const double v = std::strtod(t.c_str(), &end);
  if (t.empty() || end != t.c_str() + t.size() || !std::isfinite(v))
    throw Error(where + ": '" + t + "' is not a number");
  return v;
}

}  // namespace

std::string grid_csv(const std::vector<GridRow>& rows, const std::vector<std::string>& comments) {
  std::ostringstream o;
  for (const auto& c : comments) o << "# " << c << "\n";
  o << "p_mv,n_mv,set,f_mhz";
  for (const char* l : kLatch)
    o << fmt::format(",{0}_vdr0_mv,{0}_vdr1_mv,{0}_vdr_mv,{0}_governing,{0}_fold0_mv,{0}_fold1_mv", l);
  o << ",v_ro_v\n";
  for (const auto& r : rows) {
    o << r.pt.p_mv << "," << r.pt.n_mv << "," << (r.pt.fit ? "fit" : "held-out") << ",";
    o << (r.ring_ok ? fmt::format("{:.7g}", r.f_mhz) : "fail");
    for (const auto& l : r.latch) {
      o << "," << fmt_vdr(l, 0) << "," << fmt_vdr(l, 1) << ",";
      if (!l.ok) o << "fail,fail";
      else if (l.governing < 0) o << "<10,none";
      else o << fmt::format("{:.4f},{}", l.vdr_max_mv, l.governing);
      o << "," << fmt_fold(l, 0) << "," << fmt_fold(l, 1);
    }
    if (!std::isfinite(r.v_ro_v) || !(r.v_ro_v > 0))
      throw Error("grid row " + r.pt.id() + " has no V_RO");
    o << fmt::format(",{:.4g}", r.v_ro_v) << "\n";
  }
  return o.str();
}

std::vector<GridRow> read_grid_csv(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_at(path, 0, "cannot open the sensor grid");
  std::string line;
  int ln = 0;
  bool header = false;
  std::vector<GridRow> rows;
  std::map<std::string, bool> seen;
  const size_t ncol = 4 + 2 * 6 + 1;
  while (std::getline(in, line)) {
    ++ln;
    if (line.empty() || line[0] == '#') continue;
    const auto c = split(line, ',');
    const std::string where = path + ":" + std::to_string(ln);
    if (!header) {
      if (c.size() != ncol || c[0] != "p_mv" || c[3] != "f_mhz" || c[ncol - 1] != "v_ro_v")
        fail_at(path, ln, "not the sensor grid's header (p_mv ... f_mhz ... v_ro_v)");
      header = true;
      continue;
    }
    if (c.size() != ncol) fail_at(path, ln, fmt::format("{} columns, expected {}", c.size(), ncol));
    GridRow r;
    r.pt.p_mv = static_cast<int>(num_or_fail(c[0], where));
    r.pt.n_mv = static_cast<int>(num_or_fail(c[1], where));
    if (r.pt.p_mv % 5 || r.pt.n_mv % 5 || std::abs(r.pt.p_mv) > 20 || std::abs(r.pt.n_mv) > 20)
      fail_at(path, ln, "point outside the grid");
    r.pt.fit = in_fit_set(r.pt.p_mv, r.pt.n_mv);
    if (c[2] != (r.pt.fit ? "fit" : "held-out"))
      fail_at(path, ln, "set '" + c[2] + "' is not the fixed split's");
    if (seen[r.pt.id()]) fail_at(path, ln, "point " + r.pt.id() + " given twice");
    seen[r.pt.id()] = true;
    r.v_ro_v = num_or_fail(c[ncol - 1], where);
    if (!(r.v_ro_v > 0)) fail_at(path, ln, "V_RO is not positive");
    if (!rows.empty() && r.v_ro_v != rows.front().v_ro_v)
      fail_at(path, ln, fmt::format("V_RO {} V differs from the first row's {} V", r.v_ro_v, rows.front().v_ro_v));
    if (c[3] == "fail") {
      r.ring_ok = false;
      r.ring_error = "failed in the committed run";
    } else {
      r.ring_ok = true;
      r.f_mhz = num_or_fail(c[3], where);
    }
    for (int k = 0; k < 2; ++k) {
      auto& l = r.latch[k];
      const size_t b = 4 + 6 * k;
      if (c[b] == "fail") {
        l.ok = false;
        l.error = "failed in the committed run";
        continue;
      }
      l.ok = true;
      for (int v = 0; v < 2; ++v) {
        if (c[b + v] == "<10") l.cens[v] = true;
        else l.vdr_mv[v] = num_or_fail(c[b + v], where);
        if (c[b + 4 + v] == "none") l.folds[v] = false;
        else {
          l.folds[v] = true;
          l.fold_mv[v] = num_or_fail(c[b + 4 + v], where);
        }
      }
      if (c[b + 2] == "<10") {
        if (!(l.cens[0] && l.cens[1])) fail_at(path, ln, "V_DR censored but a value is not");
      } else {
        l.vdr_max_mv = num_or_fail(c[b + 2], where);
        l.governing = static_cast<int>(num_or_fail(c[b + 3], where));
        if (l.governing != 0 && l.governing != 1) fail_at(path, ln, "governing value not 0 or 1");
      }
    }
    rows.push_back(r);
  }
  if (!header) fail_at(path, ln, "no header line");
  return rows;
}

double grid_vro(const std::vector<GridRow>& rows) {
  if (rows.empty()) throw Error("the sensor grid has no row, so no V_RO");
  for (const auto& r : rows)
    if (!(r.v_ro_v > 0) || r.v_ro_v != rows.front().v_ro_v)
      throw Error("grid row " + r.pt.id() + ": V_RO " + fmt::format("{}", r.v_ro_v) +
                  " V is not the grid's one V_RO");
  return rows.front().v_ro_v;
}

std::vector<std::string> compare_rows(const std::vector<GridRow>& committed,
                                      const std::vector<GridRow>& fresh, double tol_mv,
                                      double tol_rel) {
  std::vector<std::string> out;
  std::map<std::string, const GridRow*> byid;
  for (const auto& r : committed) byid[r.pt.id()] = &r;
  for (const auto& f : fresh) {
    auto it = byid.find(f.pt.id());
    if (it == byid.end()) {
      out.push_back(f.pt.id() + ": not in the committed grid");
      continue;
    }
    const GridRow& c = *it->second;
    if (!(f.v_ro_v == c.v_ro_v))
      out.push_back(fmt::format("{} V_RO: {} V now, {} V committed", f.pt.id(), f.v_ro_v, c.v_ro_v));
    if (!f.ring_ok) out.push_back(f.pt.id() + " ring: failed now: " + f.ring_error);
    else if (!c.ring_ok) out.push_back(f.pt.id() + " ring: failed in the committed grid");
    else if (!(std::fabs(f.f_mhz - c.f_mhz) <= tol_rel * std::fabs(c.f_mhz)))
      out.push_back(fmt::format("{} ring: F {:.7g} MHz now, {:.7g} MHz committed ({:.2e} relative, allowed {:.0e})",
                                f.pt.id(), f.f_mhz, c.f_mhz, std::fabs(f.f_mhz - c.f_mhz) / c.f_mhz, tol_rel));
    for (int k = 0; k < 2; ++k) {
      const auto& lf = f.latch[k];
      const auto& lc = c.latch[k];
      const std::string who = f.pt.id() + " " + kLatch[k];
      if (!lf.ok) { out.push_back(who + ": failed now: " + lf.error); continue; }
      if (!lc.ok) { out.push_back(who + ": failed in the committed grid"); continue; }
      for (int v = 0; v < 2; ++v) {
        if (lf.cens[v] != lc.cens[v]) {
          out.push_back(fmt::format("{} stored {}: censored {} now, {} committed", who, v, lf.cens[v], lc.cens[v]));
          continue;
        }
        if (lf.cens[v]) continue;
        if (!(std::fabs(lf.vdr_mv[v] - lc.vdr_mv[v]) <= tol_mv))
          out.push_back(fmt::format("{} stored {}: V_DR {:.4f} mV now, {:.4f} mV committed (allowed {} mV)",
                                    who, v, lf.vdr_mv[v], lc.vdr_mv[v], tol_mv));
      }
    }
  }
  return out;
}

}  // namespace arcdelay::sense
