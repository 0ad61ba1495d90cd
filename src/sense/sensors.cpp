#include "sense/sensors.h"

#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::sense {

bool is_fixed_point(const GridPoint& p) {
  for (const auto& f : fixed_points())
    if (f.p_mv == p.p_mv && f.n_mv == p.n_mv) return true;
  return false;
}

RetentionSettings retention_for(const GridPoint& p, const SensorSettings& s) {
  RetentionSettings r = s.retention;
  r.doubled_hold = s.doubled_hold_on_fixed_points && is_fixed_point(p);
  return r;
}

namespace {

spice::Shift shift_of(const GridPoint& p) { return {p.p_mv * 1e-3, p.n_mv * 1e-3}; }

}  // namespace

std::vector<spice::Job> sensor_jobs(const std::vector<GridPoint>& points, const SensorSettings& s) {
  std::vector<spice::Job> jobs;
  for (const auto& p : points) {
    jobs.push_back(ring_job("ring." + p.id(), {{"f", shift_of(p)}}, s.ring));
    jobs.push_back(retention_job("dfrbp2." + p.id(), dfrbp2_master(), shift_of(p), retention_for(p, s)));
    jobs.push_back(retention_job("dlhq1." + p.id(), dlhq1(), shift_of(p), retention_for(p, s)));
  }
  return jobs;
}

std::vector<GridRow> assemble_rows(const std::vector<GridPoint>& points,
                                   const std::vector<spice::JobResult>& results,
                                   const SensorSettings& s, std::vector<std::string>* failures) {
  if (results.size() != 3 * points.size())
    throw Error(fmt::format("{} job results for {} points (3 a point expected)", results.size(), points.size()));
  std::vector<GridRow> rows;
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& p = points[k];
    GridRow row;
    row.pt = p;
    row.v_ro_v = s.ring.vro;
    const auto& ring = results[3 * k];
    if (ring.id != "ring." + p.id()) throw Error("job " + ring.id + " out of order at " + p.id());
    if (ring.points.size() != 1) {
      row.ring_error = "ring job " + ring.id + " has no point";
    } else {
      const auto rr = ring_result(ring.points[0], s.ring);
      row.ring_ok = rr.ok;
      row.f_mhz = rr.ok ? rr.f_hz * 1e-6 : NAN;
      row.ring_error = rr.error;
    }
    if (!row.ring_ok && failures) failures->push_back(p.id() + " ring: " + row.ring_error);
    for (int l = 0; l < 2; ++l) {
      const auto& jr = results[3 * k + 1 + l];
      const std::string name = l == 0 ? "dfrbp2" : "dlhq1";
      if (jr.id != name + "." + p.id()) throw Error("job " + jr.id + " out of order at " + p.id());
      LatchResult lr;
      if (jr.points.size() != 2) {
        lr.error = "retention job " + jr.id + " has no points";
      } else {
        const auto rs = retention_for(p, s);
        lr = combine(value_result(jr.points[0], rs), value_result(jr.points[1], rs));
      }
      row.latch[l] = latch_row(lr);
      if (!lr.ok && failures) failures->push_back(p.id() + " " + name + ": " + lr.error);
    }
    rows.push_back(row);
  }
  return rows;
}

void rerun_latch(std::vector<GridRow>& rows, int latch, const SensorSettings& s,
                 const spice::RunOptions& opt, std::vector<std::string>* failures, double* cpu_s) {
  if (latch != 0 && latch != 1) throw Error("rerun_latch: latch index must be 0 or 1");
  const LatchSensor& l = latch == 0 ? dfrbp2_master() : dlhq1();
  std::vector<spice::Job> jobs;
  for (const auto& r : rows) jobs.push_back(retention_job(l.name + "." + r.pt.id(), l, shift_of(r.pt), retention_for(r.pt, s)));
  const auto res = spice::run_jobs(jobs, opt);
  for (size_t k = 0; k < rows.size(); ++k) {
    if (cpu_s) *cpu_s += res[k].cpu_seconds;
    LatchResult lr;
    if (res[k].points.size() != 2) {
      lr.error = "retention job " + res[k].id + " has no points";
    } else {
      const auto rs = retention_for(rows[k].pt, s);
      lr = combine(value_result(res[k].points[0], rs), value_result(res[k].points[1], rs));
    }
    rows[k].latch[latch] = latch_row(lr);
    if (!lr.ok && failures) failures->push_back(rows[k].pt.id() + " " + l.name + ": " + lr.error);
  }
}

std::vector<spice::Job> die_jobs(const std::string& name, const spice::Shift& shift,
                                 const SensorSettings& s) {
  RetentionSettings rs = s.retention;
  rs.doubled_hold = false;
  return {ring_job("die." + name + ".ring", {{"f", shift}}, s.ring),
          retention_job("die." + name + ".dfrbp2", dfrbp2_master(), shift, rs),
          retention_job("die." + name + ".dlhq1", dlhq1(), shift, rs)};
}

GridRow assemble_die(const std::string& name, const std::vector<spice::JobResult>& results,
                     const SensorSettings& s, std::vector<std::string>* failures) {
  if (results.size() != 3) throw Error("die " + name + ": 3 job results expected");
  GridRow row;
  row.v_ro_v = s.ring.vro;
  const auto rr = results[0].points.size() == 1 ? ring_result(results[0].points[0], s.ring)
                                                : RingResult{false, NAN, NAN, "no point"};
  row.ring_ok = rr.ok;
  row.f_mhz = rr.ok ? rr.f_hz * 1e-6 : NAN;
  row.ring_error = rr.error;
  if (!rr.ok && failures) failures->push_back("die " + name + " ring: " + rr.error);
  RetentionSettings rs = s.retention;
  rs.doubled_hold = false;
  for (int l = 0; l < 2; ++l) {
    const auto& jr = results[1 + l];
    LatchResult lr;
    if (jr.points.size() != 2) lr.error = "job " + jr.id + " has no points";
    else lr = combine(value_result(jr.points[0], rs), value_result(jr.points[1], rs));
    row.latch[l] = latch_row(lr);
    if (!lr.ok && failures) failures->push_back("die " + name + (l ? " dlhq1: " : " dfrbp2: ") + lr.error);
  }
  return row;
}

}  // namespace arcdelay::sense
