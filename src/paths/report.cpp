#include "paths/report.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace arcdelay::paths {

using sta::transition_name;

namespace {

bool is_delay(FigureKind kind) { return kind != FigureKind::borrow && kind != FigureKind::largest; }

std::string ns(const std::optional<double>& v) { return v ? fmt::format("{:.4f}", *v) : "none"; }

std::string error(double e, FigureKind kind) {
  if (std::isnan(e)) return "";
  return is_delay(kind) ? fmt::format("{:+.2f} %", e * 100) : fmt::format("{:+.2f} ps", e * 1000);
}

std::string share(const std::optional<double>& borrow, double largest) {
  return borrow ? fmt::format("{:.0f} %", *borrow / largest * 100) : "none";
}

void figure_table(std::ostream& out, const DesignPoint& run) {
  out << "| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |\n"
      << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const Judged& j : run.judged) {
    const Figure& f = j.figure;
    out << fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", figure_kind_name(f.kind), f.pin,
                       transition_name(f.edge), f.from, ns(f.calculator),
                       f.kind == FigureKind::largest ? "" : ns(f.spice), error(j.error_spice, f.kind), ns(f.opensta),
                       error(j.error_opensta, f.kind), ns(f.kit), f.kind == FigureKind::largest ? "" : error(j.error_kit, f.kind));
  }
}

void band_table(std::ostream& out, const DesignPoint& run) {
  bool any = false;
  for (const Judged& j : run.judged) {
    const Figure& f = j.figure;
    if (f.kind != FigureKind::borrow) continue;
    if (!any)
      out << "\n| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |\n"
          << "|---|---|---|---|---|---|---|\n";
    any = true;
    out << fmt::format("| {} | {} | {:.4f} | {} | {} | {} | {} |\n", f.pin, transition_name(f.edge), f.largest,
                       ns(f.calculator), share(f.calculator, f.largest), ns(f.spice), share(f.spice, f.largest));
  }
}

void worst_line(std::ostream& out, const std::vector<Judged>& judged, const std::string& reference, const char* label,
                const std::vector<FigureKind>& kinds) {
  const Judged* w = worst_error(judged, reference, kinds);
  if (!w) {
    out << fmt::format("| {} | none | | |\n", label);
    return;
  }
  const double e = reference == "spice" ? w->error_spice : w->error_opensta;
  out << fmt::format("| {} | {} | {} at {}: {} {} {} | {} |\n", label, error(e, w->figure.kind), w->design, w->point,
                     figure_kind_name(w->figure.kind), w->figure.pin, transition_name(w->figure.edge),
                     is_delay(w->figure.kind) ? "10 %" : "5 ps");
}

}  // namespace

void write_report(std::ostream& out, const StudyOptions& options, const StudyResult& result, const RunRecord& run) {
  out << "# Timed paths against SPICE and OpenSTA\n\n"
      << fmt::format("Written by `{}` at commit {} on {} ({} cores, {} ngspice workers, {:.0f} s wall). SPICE ran {} "
                     "jobs, {} transients, {:.0f} s of ngspice CPU.\n\n",
                     run.command, run.commit, run.date, run.cores, run.workers, run.wall_seconds, result.jobs,
                     result.transients, result.spice_cpu_seconds);
  out << "Each design is timed at each point by the calculator with the point's Liberty, by OpenSTA on the same "
         "files (sta/timed_paths.tcl), and simulated whole in ngspice at the point's true offsets. Figures are "
         "segment delays (from a segment's start to its end, or to the starting latch's Q, or from the clock's "
         "source to a clock pin), the sums of the segments along each whole path, and each latch's borrow and "
         "largest allowed borrow. Errors are the calculator's, against SPICE and against OpenSTA. The gate holds "
         "delays to 10 %, borrow to 5 ps of both and the largest allowed borrow to 5 ps of OpenSTA, and every "
         "latch's borrow, by the calculator and by SPICE, between 30 % and 70 % of its largest allowed borrow.\n\n"
         "The kit column is OpenSTA on the kit's shipped typical Liberty (sg13g2_stdcell_typ_1p20V_25C) with the "
         "same netlist and SDC, set beside SPICE at each point and not gated. It is the error that a user of the "
         "shipped tables would make on this die, and it carries the kit's wiring parasitics as well as the "
         "offset.\n\n";

  out << "| point | Liberty | SPICE at ΔV_TH,p | ΔV_TH,n |\n|---|---|---|---|\n";
  for (const Point& p : options.points)
    out << fmt::format("| {} | {} | {:+.1f} mV | {:+.1f} mV |\n", p.name, p.library, p.shift.dvth_p * 1e3,
                       p.shift.dvth_n * 1e3);

  out << "\n## Verdict\n\n";
  if (result.passed()) {
    out << "Every figure is within its bound and every latch inside its band.\n";
  } else {
    out << fmt::format("{} misses:\n\n", result.misses.size());
    for (const std::string& m : result.misses) out << "- " << m << "\n";
  }

  std::vector<Judged> all;
  for (const DesignPoint& r : result.runs) all.insert(all.end(), r.judged.begin(), r.judged.end());
  const std::vector<FigureKind> delays = {FigureKind::segment, FigureKind::partial, FigureKind::clock, FigureKind::sum};
  out << "\n| largest error | value | where | bound |\n|---|---|---|---|\n";
  worst_line(out, all, "spice", "delay against SPICE", delays);
  worst_line(out, all, "opensta", "delay against OpenSTA", delays);
  worst_line(out, all, "spice", "borrow against SPICE", {FigureKind::borrow});
  worst_line(out, all, "opensta", "borrow against OpenSTA", {FigureKind::borrow});
  worst_line(out, all, "opensta", "largest borrow against OpenSTA", {FigureKind::largest});

  std::string design;
  for (const DesignPoint& r : result.runs) {
    if (r.design != design) {
      design = r.design;
      out << "\n## " << design << "\n";
    }
    out << "\n### " << r.point << "\n\n";
    figure_table(out, r);
    band_table(out, r);
  }
}

}  // namespace arcdelay::paths
