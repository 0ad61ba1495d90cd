#include "spice/protocol.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace arcdelay::spice {

namespace {

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

bool parse_number(const std::string& s, double* v) {
  if (s.empty()) return false;
  errno = 0;
  char* end = nullptr;
  const double x = std::strtod(s.c_str(), &end);
  if (errno != 0 || end != s.c_str() + s.size() || !std::isfinite(x)) return false;
  *v = x;
  return true;
}

}  // namespace

bool is_error_line(const std::string& raw) {
  const std::string l = lower(trim(raw));
  if (l.rfind("error", 0) == 0) return true;
  if (l.find("doanalyses:") != std::string::npos) return true;
  if (l.find("timestep too small") != std::string::npos) return true;
  if (l.find("aborted") != std::string::npos) return true;
  // An element ngspice could not read and dropped ("... is not a valid ... line, ignored!").
  if (l.find("ignored!") != std::string::npos || l.find("is not a valid") != std::string::npos)
    return true;
  if (l.rfind("meas", 0) == 0 && l.size() >= 7 && l.compare(l.size() - 7, 7, "failed!") == 0)
    return true;
  return false;
}

std::vector<PointResult> parse_output(const std::string& text, int exit_status,
                                      const std::vector<PointSpec>& points,
                                      const std::string& where) {
  std::map<std::string, size_t> index;
  for (size_t i = 0; i < points.size(); ++i) {
    if (points[i].id.empty() || points[i].id.find_first_of(" \t") != std::string::npos)
      throw Error(where + ": point id '" + points[i].id + "' is empty or has a space");
    if (!index.emplace(points[i].id, i).second)
      throw Error(where + ": point id '" + points[i].id + "' given twice");
  }
  struct State {
    bool seen = false;
    std::string error;
    std::map<std::string, double> values;
  };
  std::vector<State> st(points.size());
  std::string job_error;  // an error before the first point fails them all
  long cur = -1;
  std::istringstream in(text);
  std::string line;
  int ln = 0;
  auto fail = [&](long p, const std::string& why) {
    if (p < 0) {
      if (job_error.empty()) job_error = why;
    } else if (st[p].error.empty()) {
      st[p].error = why;
    }
  };
  while (std::getline(in, line)) {
    ++ln;
    const std::string t = trim(line);
    const std::string quoted = "line " + std::to_string(ln) + " '" + t + "'";
    if (t.rfind("@@", 0) == 0) {
      const auto tok = split_ws(t);
      if (tok.size() != 3 || tok[1] != "point") {
        fail(cur, "garbled point marker at " + quoted);
        continue;
      }
      auto it = index.find(tok[2]);
      if (it == index.end()) {
        fail(-1, "marker of an unknown point at " + quoted);
        cur = -1;
        continue;
      }
      cur = static_cast<long>(it->second);
      if (st[cur].seen) fail(cur, "point started twice at " + quoted);
      st[cur].seen = true;
      continue;
    }
    if (t.rfind("@", 0) == 0) {
      const auto tok = split_ws(t);
      if (tok.size() != 4 || tok[0] != "@") {
        fail(cur, "garbled result at " + quoted);
        continue;
      }
      auto it = index.find(tok[1]);
      if (it == index.end()) {
        fail(cur, "result of an unknown point at " + quoted);
        continue;
      }
      const long p = static_cast<long>(it->second);
      if (p != cur) {
        fail(p, "result outside its point's segment at " + quoted);
        continue;
      }
      const auto& names = points[p].names;
      if (std::find(names.begin(), names.end(), tok[2]) == names.end()) {
        fail(p, "unexpected name at " + quoted);
        continue;
      }
      if (st[p].values.count(tok[2])) {
        fail(p, "name printed twice at " + quoted);
        continue;
      }
      double v = 0;
      if (!parse_number(tok[3], &v)) {
        fail(p, "not a number at " + quoted);
        continue;
      }
      st[p].values[tok[2]] = v;
      continue;
    }
    if (is_error_line(t)) fail(cur, "ngspice error at " + quoted);
  }
  if (exit_status != 0) job_error = "ngspice exited with status " + std::to_string(exit_status) +
                                    (job_error.empty() ? "" : "; first error: " + job_error);
  std::vector<PointResult> out;
  for (size_t i = 0; i < points.size(); ++i) {
    PointResult r;
    r.id = points[i].id;
    std::string err = st[i].error;
    if (!job_error.empty()) err = job_error;
    if (err.empty() && !st[i].seen) err = "no output for the point (no '@@ point " + r.id + "')";
    if (err.empty()) {
      for (const auto& n : points[i].names)
        if (!st[i].values.count(n)) {
          err = "result '" + n + "' missing";
          break;
        }
    }
    if (err.empty()) {
      r.ok = true;
      r.values = st[i].values;
    } else {
      r.error = where + ": point " + r.id + ": " + err;
    }
    out.push_back(std::move(r));
  }
  return out;
}

}  // namespace arcdelay::spice
