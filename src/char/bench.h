// Transient benches of one kit cell: ideal ramp drivers and ideal capacitive loads, rendered
// from decks/cell_tran.sp. A bench has a fixed set of named edges; each point gives the
// edges' times and full-swing durations, the loads, the window and its own measurements.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace arcdelay::chr {

// One input pin's waveform shape: its level at t = 0 and its number of edges. Edge k of
// pin P has the deck parameters tP_k (start, s) and ttP_k (0-100 % duration, s); the
// level alternates at each edge.
struct DriveShape {
  std::string pin;
  bool start_high = false;
  int edges = 0;
};

struct BenchPoint {
  std::string id;
  std::map<std::string, std::vector<std::pair<double, double>>> edges;  // pin -> (t, tt) each
  std::map<std::string, double> loads_f;  // output pin -> load, F
  double tstop = 0, tmax = 0;             // transient stop time and step bound, s
  std::vector<std::string> meas;          // ngspice meas commands (after the tran)
  std::vector<std::string> names;         // results printed, each a meas name
};

struct Bench {
  std::string title;
  std::string cell;
  std::vector<std::string> ports;  // the kit subcircuit's port order
  std::vector<DriveShape> drives;  // every input pin
  std::vector<std::string> outputs;
  double vdd = 1.2;
  spice::Shift shift;
  std::vector<spice::Mos> devices;  // from flatten_cell: the DELVTO alter list
  std::string netlist;              // in place of the kit's cell, with no alter; empty: the kit's
};

// Renders the job: one ngspice session for all `points`, in order. Fails (Error) on a
// point whose edges do not match the bench's shapes or whose PWL times do not increase.
spice::Job make_job(const std::string& job_id, const Bench& bench,
                    const std::vector<BenchPoint>& points);

// Step bound of a transient: a twentieth of the faster of the input ramp `tt` (0-100 %) and the
// output transition expected at `load_f` (10 ps + 5 kOhm times the load), within 0.5 to 10 ps.
// Bounding by the input ramp alone let a 17 ps output edge at 1 fF be taken in 10 ps steps.
double step_bound(double tt, double load_f);

// Meas helpers, on node names as ngspice sees them (lower case is fine).
// Delay: 50 % of `in` (its `in_rise` edge after td) to 50 % of `out`.
std::string meas_delay(const std::string& name, const std::string& in, bool in_rise,
                       const std::string& out, bool out_rise, double td, double vdd);
// Transition: 20 % to 80 % of `out` (slew thresholds of the kit header), after td.
std::string meas_slew(const std::string& name, const std::string& out, bool out_rise, double td,
                      double vdd, double lo_pct, double hi_pct);
// Value of v(node) at time t.
std::string meas_at(const std::string& name, const std::string& node, double t);
// Integral of the current through the source driving `pin` from t0 to t1.
std::string meas_charge(const std::string& name, const std::string& pin, double t0, double t1);

}  // namespace arcdelay::chr
