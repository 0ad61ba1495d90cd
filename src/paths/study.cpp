#include "paths/study.h"

#include <algorithm>
#include <filesystem>
#include <memory>

#include <fmt/format.h>

#include "common/error.h"
#include "paths/deck.h"
#include "paths/opensta.h"
#include "paths/stimulus.h"
#include "spice/runner.h"
#include "sta/timer.h"

namespace fs = std::filesystem;

namespace arcdelay::paths {

using sta::transition_name;

DesignFiles design_files(const std::string& folder) {
  DesignFiles d;
  d.name = fs::path(folder).lexically_normal().filename().string();
  if (d.name.empty()) d.name = fs::path(folder).lexically_normal().parent_path().filename().string();
  const fs::path base = fs::path(folder) / d.name;
  d.verilog = base.string() + ".v";
  d.sdc = base.string() + ".sdc";
  d.stimulus = (fs::path(folder) / "stimulus.toml").string();
  for (const std::string& f : {d.verilog, d.sdc, d.stimulus})
    if (!fs::is_regular_file(f)) fail_at(f, 0, "missing: a timed-path design holds NAME.v, NAME.sdc and stimulus.toml");
  return d;
}

namespace {

struct Measured {
  std::string name, pin;
  int edge = 0;
  double frame = 0;  // the calculator's time in the path's frame, ns
};

std::vector<Measured> measured_pins(const Segment& s, int index) {
  std::vector<Measured> out;
  const std::string prefix = fmt::format("s{}_", index);
  out.push_back({prefix + "start", s.start, s.start_edge, s.start_time});
  if (!s.latch_q.empty()) out.push_back({prefix + "q", s.latch_q, s.q_edge, s.q_time});
  out.push_back({prefix + "end", s.end, s.end_edge, s.end_time});
  if (s.latch_end)
    for (size_t j = 0; j < s.clock.size(); ++j)
      if (s.clock[j].measured || j + 1 == s.clock.size())
        out.push_back({fmt::format("{}c{}", prefix, j), s.clock[j].pin, s.clock[j].edge, s.clock[j].time});
  return out;
}

// A failed point's message, with the pins of the probes it names.
std::string with_probe_pins(const std::string& error, const std::vector<Segment>& segments) {
  std::string legend;
  for (size_t k = 0; k < segments.size(); ++k)
    for (const Measured& m : measured_pins(segments[k], static_cast<int>(k)))
      if (error.find(m.name + " ") != std::string::npos || error.find(m.name + "'") != std::string::npos)
        legend += fmt::format("{}{} is {} {}", legend.empty() ? "" : ", ", m.name, m.pin, transition_name(m.edge));
  return legend.empty() ? error : error + " (" + legend + ")";
}

}  // namespace

std::vector<Probe> probes_of(const Segment& s, int index, const TimeAxis& axis) {
  std::vector<Probe> out;
  for (const Measured& m : measured_pins(s, index))
    out.push_back({m.name, m.pin, m.edge, axis.at(s.cycle, m.frame) - axis.period / 2});
  return out;
}

SegmentTimes spice_times(const Segment& s, int index, const std::map<std::string, double>& crossings,
                         const TimeAxis& axis, const std::string& where, std::vector<std::string>* misses) {
  SegmentTimes t;
  std::map<std::string, double> at;
  for (const Measured& m : measured_pins(s, index)) {
    auto it = crossings.find(m.name);
    if (it == crossings.end()) throw Error(where + ": no SPICE value " + m.name);
    const double expected = axis.at(s.cycle, m.frame);
    if (!(std::abs(it->second - expected) < axis.period / 2)) {
      const std::string miss =
          fmt::format("{}: SPICE sees {} {} at {:.4f} ns, {:+.4f} ns from where cycle {} of the stimulus places it (path to {})",
                      where, m.pin, transition_name(m.edge), it->second * 1e9, (it->second - expected) * 1e9, s.cycle, s.name());
      misses->push_back(miss);
      if (t.missing.empty()) t.missing = miss;
      continue;
    }
    at[m.name] = it->second * 1e9;
  }
  const std::string prefix = fmt::format("s{}_", index);
  auto get = [&](const std::string& name) -> std::optional<double> {
    auto it = at.find(prefix + name);
    if (it == at.end()) return std::nullopt;
    return it->second;
  };
  t.start = get("start");
  t.end = get("end");
  if (!s.latch_q.empty()) t.q = get("q");
  if (s.latch_end) {
    for (size_t j = 0; j < s.clock.size(); ++j)
      if (auto v = get(fmt::format("c{}", j))) t.clock[s.clock[j].pin + " " + transition_name(s.clock[j].edge)] = *v;
    const auto open = get(fmt::format("c{}", s.clock.size() - 1));
    if (t.end && open) t.borrow = *t.end - *open;
  }
  return t;
}

StudyResult run_study(const StudyOptions& options, const spice::KitPaths& kit) {
  if (options.designs.empty() || options.points.empty()) throw Error("the timed-path study needs designs and points");
  const auto subckts = spice::read_subckts(kit.stdcell_spice);
  fs::create_directories(options.run_root);

  struct PerPoint {
    std::unique_ptr<sta::Timing> timing;
    std::vector<Segment> segments;
    std::vector<SegmentTimes> opensta, kit;
    std::string opensta_file, kit_file;
  };
  struct PerDesign {
    DesignFiles files;
    Stimulus stimulus;
    TimeAxis axis;
    std::vector<PerPoint> points;
  };
  std::vector<PerDesign> designs;
  std::vector<spice::Job> jobs;

  for (const DesignFiles& files : options.designs) {
    PerDesign d;
    d.files = files;
    d.stimulus = read_stimulus(files.stimulus);
    const fs::path folder = fs::path(options.run_root) / files.name;
    fs::create_directories(folder);

    // The calculator and OpenSTA at each point
    std::vector<Request> all_requests;
    std::vector<std::string> latch_pins;
    for (const Point& point : options.points) {
      PerPoint p;
      p.timing = sta::time_design(point.library, files.verilog, files.name, files.sdc);
      p.segments = segments_of(*p.timing, d.stimulus);
      const std::vector<Request> requests = requests_of(p.segments);
      std::vector<std::string> latches;
      for (const Segment& s : p.segments)
        if (s.latch_end) latches.push_back(s.end);
      p.opensta_file = (folder / (point.name + ".opensta.txt")).string();
      const std::string text = run_timed_paths(point.library, files.verilog, files.name, files.sdc, requests, p.opensta_file);
      const auto reports = read_path_reports(text, requests, latches, p.opensta_file);
      for (const Segment& s : p.segments) p.opensta.push_back(opensta_times(s, reports));
      for (const Request& r : requests)
        if (std::none_of(all_requests.begin(), all_requests.end(), [&](const Request& a) { return a.key() == r.key(); }))
          all_requests.push_back(r);
      latch_pins.insert(latch_pins.end(), latches.begin(), latches.end());
      d.points.push_back(std::move(p));
    }

    // OpenSTA on the kit's Liberty, once for every point's segments
    const std::string kit_file = (folder / "kit.opensta.txt").string();
    const std::string kit_text =
        run_timed_paths(options.kit_library, files.verilog, files.name, files.sdc, all_requests, kit_file);
    const auto kit_reports = read_path_reports(kit_text, all_requests, latch_pins, kit_file);
    for (PerPoint& p : d.points) {
      p.kit_file = kit_file;
      for (const Segment& s : p.segments) p.kit.push_back(opensta_times(s, kit_reports));
    }

    // One SPICE job over the points
    d.axis = time_axis(d.points.front().timing->sdc, d.stimulus);
    std::vector<PathPoint> path_points;
    for (size_t k = 0; k < options.points.size(); ++k) {
      PathPoint pp{options.points[k].name, options.points[k].shift, {}};
      for (size_t j = 0; j < d.points[k].segments.size(); ++j) {
        const auto probes = probes_of(d.points[k].segments[j], static_cast<int>(j), d.axis);
        pp.probes.insert(pp.probes.end(), probes.begin(), probes.end());
      }
      path_points.push_back(pp);
    }
    jobs.push_back(path_job(files.name, *d.points.front().timing, d.stimulus, subckts, path_points));
    designs.push_back(std::move(d));
  }

  spice::RunOptions run;
  run.run_root = (fs::path(options.run_root) / "spice").string();
  run.workers = options.workers;
  run.progress = options.progress;
  const std::vector<spice::JobResult> results = spice::run_jobs(jobs, run);

  StudyResult out;
  out.jobs = static_cast<int>(jobs.size());
  for (size_t i = 0; i < designs.size(); ++i) {
    PerDesign& d = designs[i];
    out.spice_cpu_seconds += results[i].cpu_seconds;
    out.transients += static_cast<int>(results[i].points.size());
    for (size_t k = 0; k < options.points.size(); ++k) {
      PerPoint& p = d.points[k];
      const spice::PointResult& r = results[i].points[k];
      const std::string where = d.files.name + " at " + options.points[k].name;
      std::vector<SegmentTimes> spice(p.segments.size());
      if (!r.ok) {
        const std::string miss = where + ": the SPICE run failed: " + with_probe_pins(r.error, p.segments);
        out.misses.push_back(miss);
        for (SegmentTimes& t : spice) t.missing = "the SPICE run failed";
      } else {
        for (size_t j = 0; j < p.segments.size(); ++j)
          spice[j] = spice_times(p.segments[j], static_cast<int>(j), r.values, d.axis, where, &out.misses);
      }
      DesignPoint dp;
      dp.design = d.files.name;
      dp.point = options.points[k].name;
      dp.segments = p.segments;
      dp.opensta_output = p.opensta_file;
      dp.kit_output = p.kit_file;
      for (const Figure& f : figures_of(p.segments, spice, p.opensta, p.kit)) {
        dp.judged.push_back(judge(dp.design, dp.point, f));
        for (const std::string& m : dp.judged.back().misses) out.misses.push_back(m);
      }
      out.runs.push_back(std::move(dp));
    }
  }
  return out;
}

}  // namespace arcdelay::paths
