#include "paths/opensta.h"

#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "sta/types.h"

namespace arcdelay::paths {

std::string Request::key() const { return how + " " + pin + " " + sta::transition_name(edge); }

const PathLine* PathReport::find(const std::vector<PathLine>& section, const std::string& pin, int edge) const {
  const PathLine* found = nullptr;
  for (const PathLine& l : section)
    if (l.pin == pin && l.edge == edge) found = &l;
  return found;
}

namespace {

enum class Section { arrival, required, summary, borrowing };

void keep_first(std::optional<double>* kept, double value) {
  if (!*kept) *kept = value;
}

}  // namespace

std::map<std::string, PathReport> read_path_reports(const std::string& text, const std::vector<Request>& requests,
                                                    const std::vector<std::string>& latch_pins,
                                                    const std::string& name_for_errors) {
  static const std::regex marker(R"(^path (to|through) (\S+) (rise|fall)$)");
  static const std::regex heading(
      R"(^(Startpoint|Endpoint|Path Group): .+$|^Path Type: max$|^\s*Delay\s+Time\s+Description$|^-+$)");
  static const std::regex pin_line(R"(^([\^v]) (\S+) \([^()]+\)$)");
  static const std::regex delay_time(R"(^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(.*\S)\s*$)");
  static const std::regex time_only(R"(^\s*(-?\d+\.\d+)\s+(.*\S)\s*$)");
  static const std::regex step(
      R"(^clock \S+ \((rise|fall) edge\)$|^clock network delay \((ideal|propagated)\)$|^clock source latency$|)"
      R"(^clock reconvergence pessimism$|^([\^v] )?input external delay$|^output external delay$|)"
      R"(^time given to startpoint$|^library setup time$|^time borrowed from endpoint$)");
  static const std::regex borrow_line(
      R"(^(\S+ pulse width|\S+ nominal pulse width|clock latency difference|library setup time|max time borrow|actual time borrow)\s+(-?\d+\.\d+)$)");

  std::map<std::string, const Request*> wanted;
  for (const Request& r : requests) wanted[r.key()] = &r;
  std::map<std::string, PathReport> out;
  PathReport* report = nullptr;
  Section section = Section::arrival;
  std::istringstream lines(text);
  int number = 0;
  std::smatch m;
  auto fail = [&](const std::string& why) { fail_at(name_for_errors, number, why); };
  for (std::string line; std::getline(lines, line);) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    if (std::regex_match(line, m, marker)) {
      const std::string key = m[1].str() + " " + m[2].str() + " " + m[3].str();
      auto it = wanted.find(key);
      if (it == wanted.end()) fail("a report that was not asked for: " + line);
      if (out.count(key)) fail("a second report of " + key);
      report = &out[key];
      report->request = *it->second;
      report->line = number;
      section = Section::arrival;
      continue;
    }
    if (!report) fail("a line before any report is named: " + line);
    if (line == "No paths found.") fail("OpenSTA finds no path for " + report->request.key());
    if (std::regex_match(line, heading)) continue;
    if (line == "Time Borrowing Information") {
      section = Section::borrowing;
      continue;
    }
    if (section == Section::borrowing) {
      if (!std::regex_match(line, m, borrow_line)) fail("a line of OpenSTA's report that is not understood: " + line);
      if (m[1] == "max time borrow") keep_first(&report->largest, std::stod(m[2]));
      if (m[1] == "actual time borrow") keep_first(&report->actual, std::stod(m[2]));
      continue;
    }
    std::string description;
    double time = 0;
    if (std::regex_match(line, m, delay_time)) {
      description = m[3];
      time = std::stod(m[2]);
      if (description == "time borrowed from endpoint") keep_first(&report->borrowed, std::stod(m[1]));
    } else if (std::regex_match(line, m, time_only)) {
      description = m[2];
      time = std::stod(m[1]);
    } else {
      fail("a line of OpenSTA's report that is not understood: " + line);
    }
    std::smatch p;
    if (description == "data arrival time") {
      if (section == Section::arrival) report->arrival_time = time;
      section = section == Section::arrival ? Section::required : section;
    } else if (description == "data required time") {
      if (section == Section::required) report->required_time = time;
      section = Section::summary;
    } else if (description == "slack (MET)" || description == "slack (VIOLATED)") {
      keep_first(&report->slack, time);
    } else if (std::regex_match(description, p, pin_line) && section != Section::summary) {
      const PathLine l{p[2], p[1] == "^" ? sta::kRise : sta::kFall, time, number};
      (section == Section::arrival ? report->arrival : report->required).push_back(l);
    } else if (!std::regex_match(description, step) || section == Section::summary) {
      fail("a line of OpenSTA's report that is not understood: " + line);
    }
  }

  // Every report, whole
  for (const Request& r : requests) {
    auto it = out.find(r.key());
    if (it == out.end()) fail_at(name_for_errors, 0, "OpenSTA's output holds no report for " + r.key());
    const PathReport& p = it->second;
    auto need = [&](const std::optional<double>& value, const char* figure) {
      if (!value) fail_at(name_for_errors, p.line, "OpenSTA's report for " + r.key() + " has no " + figure);
    };
    need(p.arrival_time, "data arrival time");
    need(p.required_time, "data required time");
    need(p.slack, "slack");
    if (p.arrival.empty()) fail_at(name_for_errors, p.line, "OpenSTA's report for " + r.key() + " has no data path");
    if (r.how == "to" && std::find(latch_pins.begin(), latch_pins.end(), r.pin) != latch_pins.end()) {
      need(p.borrowed, "time borrowed from endpoint");
      need(p.largest, "max time borrow");
      need(p.actual, "actual time borrow");
    }
  }
  return out;
}

namespace {

int run_with_environment(const std::vector<std::string>& args, const std::map<std::string, std::string>& environment,
                         const std::string& out) {
  pid_t pid = fork();
  if (pid < 0) throw Error("fork failed");
  if (pid == 0) {
    int fd = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0) _exit(126);
    dup2(fd, 1);
    dup2(fd, 2);
    close(fd);
    int devnull = open("/dev/null", O_RDONLY);
    if (devnull >= 0) {
      dup2(devnull, 0);
      close(devnull);
    }
    for (const auto& [name, value] : environment) setenv(name.c_str(), value.c_str(), 1);
    std::vector<char*> argv;
    for (const auto& a : args) argv.push_back(const_cast<char*>(a.c_str()));
    argv.push_back(nullptr);
    execvp(argv[0], argv.data());
    _exit(127);
  }
  int status = 0;
  if (waitpid(pid, &status, 0) < 0) throw Error("waitpid failed for " + args[0]);
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

std::string tail(const std::string& text, int lines) {
  size_t at = text.size();
  for (int k = 0; k <= lines && at > 0; ++k) at = text.rfind('\n', at - 1);
  return at == std::string::npos ? text : text.substr(at + 1);
}

}  // namespace

std::string run_timed_paths(const std::string& library, const std::string& verilog, const std::string& top,
                            const std::string& sdc, const std::vector<Request>& requests, const std::string& out_file) {
  std::string list;
  for (const Request& r : requests) list += fmt::format("{{{} {} {}}} ", r.how, r.pin, sta::transition_name(r.edge));
  const std::string script = ARCDELAY_SOURCE_DIR "/sta/timed_paths.tcl";
  const int status = run_with_environment(
      {"sta", "-no_init", "-no_splash", "-exit", script},
      {{"ARCDELAY_LIB", library}, {"ARCDELAY_VERILOG", verilog}, {"ARCDELAY_TOP", top}, {"ARCDELAY_SDC", sdc},
       {"ARCDELAY_PATHS", list}},
      out_file);
  std::ifstream in(out_file);
  std::stringstream text;
  text << in.rdbuf();
  if (status == 127) throw Error("OpenSTA (sta) could not be run: is it on PATH?");
  if (status != 0)
    throw Error(fmt::format("OpenSTA exited with status {} on {} with {} ({}): {}", status, top, library, out_file,
                            tail(text.str(), 5)));
  return text.str();
}

}  // namespace arcdelay::paths
