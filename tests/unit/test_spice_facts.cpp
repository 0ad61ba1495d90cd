// The ngspice facts of architecture §3.1 and the DELVTO-against-twin comparison of §8.3, each
// run here with ngspice 45 on the kit: DELVTO alters reach the PSP device, `reset` drops
// them, the DELVTO route equals the series-gate twin of eq. (1) on one NMOS, one PMOS and
// sg13g2_inv_1, and ngspice errors fail their points. A missing ngspice or kit fails.
#include <gtest/gtest.h>

#include "test_support.h"
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>

#include "char/bench.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using namespace arcdelay::spice;

namespace {

const std::string kOneMos = ARCDELAY_SOURCE_DIR "/tests/cases/spice/one_mos.spice";

// One device of the DC bench: source and bulk at 0 V, V_DS = pol * 1.2 V, V_GS swept from
// pol * 0.3 V to pol * 1.2 V in 0.1 V steps.
struct Dev {
  std::string cell;  // subcircuit of one_mos.spice
  double pol;        // +1 NMOS, -1 PMOS
};
const Dev kN{"one_nmos", 1}, kP{"one_pmos", -1};
const std::vector<Dev> kDevs = {kN, kP};

constexpr int kPoints = 10;  // |V_GS| = 0.3, 0.4, ..., 1.2 V
constexpr int k05 = 2, k06 = 3, k07 = 4;  // indices of |V_GS| = 0.5, 0.6, 0.7 V

std::vector<std::string> id_names() {
  std::vector<std::string> n;
  for (int k = 0; k < kPoints; ++k) n.push_back(fmt::format("id{:02d}", k + 3));
  return n;
}

const std::map<std::string, Subckt>& one_mos_lib() {
  static const auto lib = read_subckts(kOneMos);
  return lib;
}

std::vector<Mos> devices(const Dev& d) { return flatten_cell(one_mos_lib(), d.cell); }

std::string include_one_mos() { return ".include \"" + kOneMos + "\""; }

std::string twin_of(const Dev& d, const Shift& s) {
  return twin_subckt(one_mos_lib().at(d.cell), devices(d), s);
}

// "reset", then the DELVTO alters of `s` on the device: the writer's order.
std::vector<std::string> reset_alter(const Dev& d, const Shift& s) {
  std::vector<std::string> c = {"reset"};
  for (const auto& a : delvto_alters("xdut", devices(d), s)) c.push_back(a);
  return c;
}

struct MosPoint {
  std::string id;
  std::vector<std::string> cmds;  // before the sweep
};

// A mos_id.sp job: each point runs its commands, the V_GS sweep, and prints |I_D| a V_GS.
// `tail` goes after the last point.
Job mos_job(const std::string& job_id, const Dev& d, const std::string& netlist,
            const std::vector<MosPoint>& points, const std::string& tail = "") {
  std::string ctl;
  std::vector<PointSpec> specs;
  const auto names = id_names();
  for (const auto& p : points) {
    ctl += "echo \"@@ point " + p.id + "\"\n";
    for (const auto& c : p.cmds) ctl += c + "\n";
    ctl += fmt::format("dc vg {} {} {}\nlet id = abs(vd#branch)\n", num(0.3 * d.pol),
                       num(1.2 * d.pol), num(0.1 * d.pol));
    for (int k = 0; k < kPoints; ++k)
      ctl += fmt::format("let {0} = id[{1}]\necho \"@ {2} {0} $&{0}\"\n", names[k], k, p.id);
    ctl += "destroy all\n";
    specs.push_back({p.id, names});
  }
  ctl += tail;
  const std::string deck = render(read_deck_template("mos_id.sp"),
                                  {{"title", d.cell + " (job " + job_id + ")"},
                                   {"netlist", netlist},
                                   {"vds", num(1.2 * d.pol)},
                                   {"cell", d.cell},
                                   {"points", ctl}},
                                  "decks/mos_id.sp");
  return Job{job_id, deck, specs};
}

struct Runs {
  std::map<std::string, PointResult> points;  // by "job/point"
  std::map<std::string, int> exit_status;     // by job
  double cpu = 0;                             // s, all ngspice processes
};

Runs run(const std::string& tag, const std::vector<Job>& jobs) {
  const auto opt = arcdelay::testing::test_run_options("spice_facts", tag);
  Runs r;
  for (const auto& j : run_jobs(jobs, opt)) {
    r.exit_status[j.id] = j.exit_status;
    r.cpu += j.cpu_seconds;
    for (const auto& p : j.points) r.points[j.id + "/" + p.id] = p;
  }
  std::printf("[ figures  ] %s: %zu jobs, ngspice CPU %.2f s\n", tag.c_str(), jobs.size(), r.cpu);
  return r;
}

// The errors of the points that failed, one a line; "" when all stand.
std::string failures(const Runs& r) {
  std::string e;
  for (const auto& [k, p] : r.points)
    if (!p.ok) e += p.error + "\n";
  return e;
}

std::vector<double> curve(const Runs& r, const std::string& key) {
  std::vector<double> v;
  for (const auto& n : id_names()) v.push_back(r.points.at(key).values.at(n));
  return v;
}

// Largest |a/b - 1| over the sweep.
double max_rel(const std::vector<double>& a, const std::vector<double>& b) {
  double m = 0;
  for (size_t k = 0; k < a.size(); ++k) m = std::max(m, std::abs(a[k] / b[k] - 1));
  return m;
}

}  // namespace

// +20 mV DELVTO on both types lowers |I_D| at |V_GS| = 0.6 V, |V_DS| = 1.2 V by about
// g_m * 20 mV, g_m from the neighbouring points of the same sweep (0.5 and 0.7 V).
// Measured: drop / (g_m * 20 mV) = 0.908 (NMOS), 0.953 (PMOS); the bound 0.5 .. 1.5 catches
// a factor of 2 and a sign.
TEST(SpiceFacts, DelvtoAlterReachesDevice) {
  std::vector<Job> jobs;
  for (const Dev& d : kDevs)
    jobs.push_back(mos_job("reach_" + d.cell, d, include_one_mos(),
                           {{"base", {"reset"}}, {"d20", reset_alter(d, Shift{0.020, 0.020})}}));
  const Runs r = run("reach", jobs);
  ASSERT_EQ(failures(r), "");
  for (const Dev& d : kDevs) {
    const auto base = curve(r, "reach_" + d.cell + "/base");
    const auto d20 = curve(r, "reach_" + d.cell + "/d20");
    const double gm = (base[k07] - base[k05]) / 0.2;
    const double ratio = (base[k06] - d20[k06]) / (gm * 0.020);
    std::printf("[ figures  ] %s |I_D|(0.6 V) = %.6g A, +20 mV DELVTO: %.6g A, drop/(g_m*20 mV) = %.3f\n",
                d.cell.c_str(), base[k06], d20[k06], ratio);
    EXPECT_LT(d20[k06], base[k06]) << d.cell;
    EXPECT_GT(ratio, 0.5) << d.cell;
    EXPECT_LT(ratio, 1.5) << d.cell;
  }
}

// Alter +50 mV, reset, sweep: the unaltered |I_D| (equal prints: echo gives 6 digits, so
// 1e-6 asks for the same digits; measured: 0 on both). Reset, then alter, then sweep: the
// shift stays (measured drop at 0.6 V: 40.7 % NMOS, 37.5 % PMOS; asserted above 20 %).
TEST(SpiceFacts, ResetDropsAlter) {
  std::vector<Job> jobs;
  for (const Dev& d : kDevs) {
    auto alter_reset = reset_alter(d, Shift{0.050, 0.050});
    alter_reset.push_back("reset");
    jobs.push_back(mos_job("reset_" + d.cell, d, include_one_mos(),
                           {{"base", {"reset"}},
                            {"alter_reset", alter_reset},
                            {"reset_alter", reset_alter(d, Shift{0.050, 0.050})}}));
  }
  const Runs r = run("reset", jobs);
  ASSERT_EQ(failures(r), "");
  for (const Dev& d : kDevs) {
    const std::string j = "reset_" + d.cell + "/";
    const auto base = curve(r, j + "base");
    const auto dropped = curve(r, j + "alter_reset");
    const auto kept = curve(r, j + "reset_alter");
    const double drop = 1 - kept[k06] / base[k06];
    std::printf("[ figures  ] %s: alter, reset: max |rel| %.3g; reset, alter: drop at 0.6 V %.3f\n",
                d.cell.c_str(), max_rel(dropped, base), drop);
    EXPECT_LE(max_rel(dropped, base), 1e-6) << d.cell;
    EXPECT_GT(drop, 0.20) << d.cell;
  }
}

// I_D(V_GS) by DELVTO equals the series-gate twin's at |V_GS| = 0.3 .. 1.2 V. Bound 0.5 %;
// measured largest |rel| 2.8e-6 (NMOS), 2.07e-3 (PMOS, largest at 0.3 V: there +20 mV DELVTO
// matches a twin of 20.08 mV, at 1.2 V one of 20.19 mV; the PMOS card has dnsubo = 0.0397,
// the NMOS card 4.4e-16). The swapped-sign twin differs by 0.648 and more, the doubled twin
// by 0.398 and more.
TEST(SpiceFacts, DelvtoMatchesTwinOnDevices) {
  constexpr double kBound = 5e-3;
  const std::vector<Shift> shifts = {Shift{0.020, -0.020}, Shift{-0.020, 0.020}};
  auto neg = [](const Shift& s) { return Shift{-s.dvth_p, -s.dvth_n}; };
  auto dbl = [](const Shift& s) { return Shift{2 * s.dvth_p, 2 * s.dvth_n}; };
  std::vector<Job> jobs;
  for (const Dev& d : kDevs) {
    std::vector<MosPoint> pts;
    for (size_t i = 0; i < shifts.size(); ++i) {
      pts.push_back({"s" + std::to_string(i), reset_alter(d, shifts[i])});
      for (const auto& [tag, s] : {std::pair{"twin", shifts[i]}, std::pair{"neg", neg(shifts[i])},
                                   std::pair{"dbl", dbl(shifts[i])}})
        jobs.push_back(mos_job(fmt::format("{}_{}_s{}", tag, d.cell, i), d, twin_of(d, s),
                               {{"p", {"reset"}}}));
    }
    jobs.push_back(mos_job("delvto_" + d.cell, d, include_one_mos(), pts));
  }
  const Runs r = run("twin_devices", jobs);
  ASSERT_EQ(failures(r), "");
  for (const Dev& d : kDevs)
    for (size_t i = 0; i < shifts.size(); ++i) {
      const auto delvto = curve(r, fmt::format("delvto_{}/s{}", d.cell, i));
      const double same = max_rel(delvto, curve(r, fmt::format("twin_{}_s{}/p", d.cell, i)));
      const double swapped = max_rel(delvto, curve(r, fmt::format("neg_{}_s{}/p", d.cell, i)));
      const double doubled = max_rel(delvto, curve(r, fmt::format("dbl_{}_s{}/p", d.cell, i)));
      std::printf("[ figures  ] %s shift (p %+g, n %+g) V: |I_D|(0.6 V) %.6g A; DELVTO vs twin "
                  "%.3g, vs swapped-sign twin %.3g, vs doubled twin %.3g\n",
                  d.cell.c_str(), shifts[i].dvth_p, shifts[i].dvth_n, delvto[k06], same, swapped,
                  doubled);
      EXPECT_LE(same, kBound) << d.cell << " shift " << i;
      EXPECT_GT(swapped, kBound) << d.cell << " shift " << i;
      EXPECT_GT(doubled, kBound) << d.cell << " shift " << i;
    }
}

// sg13g2_inv_1 driving 10 fF at 1.2 V, ideal 50 ps ramp on A, dVth_n = +20 mV,
// dVth_p = -15 mV: rise and fall delays by DELVTO (make_job's alters) and by the twin agree
// within 0.1 % (architecture §2.1 probe: 0.03 %). Measured: 0.031 % rise, 0.001 % fall; the
// swapped-sign twin 5.2 % / 7.6 % off, the unshifted delays 2.6 % / 3.8 % off.
TEST(SpiceFacts, DelvtoMatchesTwinOnInverter) {
  using namespace arcdelay::chr;
  constexpr double kBound = 1e-3, kVdd = 1.2, kTt = 50e-12, kLoad = 10e-15;
  const Shift shift{-0.015, 0.020};
  const auto lib = read_subckts(kit_paths().stdcell_spice);
  const std::string cell = "sg13g2_inv_1";
  const auto devs = flatten_cell(lib, cell);

  const double t0 = 0.1e-9, t1 = t0 + kTt + 0.5e-9;
  BenchPoint pt;
  pt.id = "0";
  pt.edges["A"] = {{t0, kTt}, {t1, kTt}};
  pt.loads_f["Y"] = kLoad;
  pt.tstop = t1 + kTt + 0.5e-9;
  pt.tmax = 1e-12;
  pt.meas = {meas_delay("tpf", "A", true, "Y", false, t0, kVdd),
             meas_delay("tpr", "A", false, "Y", true, t1, kVdd)};
  pt.names = {"tpf", "tpr"};

  auto bench = [&](const Shift& s, const std::vector<Mos>& alter_devs) {
    Bench b;
    b.title = "inv_1 delay";
    b.cell = cell;
    b.ports = lib.at(cell).ports;
    b.drives = {{"A", false, 2}};
    b.outputs = {"Y"};
    b.vdd = kVdd;
    b.shift = s;
    b.devices = alter_devs;
    return b;
  };
  // The twin route: no alters, the kit's library include replaced by the twin subcircuit.
  auto twin_job = [&](const std::string& id, const Shift& s) {
    Job j = make_job(id, bench(Shift{}, {}), {pt});
    const std::string inc = ".include sg13g2_stdcell.spice\n";
    const auto at = j.deck.find(inc);
    EXPECT_NE(at, std::string::npos);
    EXPECT_EQ(j.deck.find(inc, at + 1), std::string::npos);
    if (at != std::string::npos) j.deck.replace(at, inc.size(), twin_subckt(lib.at(cell), devs, s));
    return j;
  };
  const Runs r = run("twin_inverter", {make_job("zero", bench(Shift{}, devs), {pt}),
                                       make_job("delvto", bench(shift, devs), {pt}),
                                       twin_job("twin", shift),
                                       twin_job("neg", Shift{-shift.dvth_p, -shift.dvth_n})});
  ASSERT_EQ(failures(r), "");
  auto v = [&](const std::string& job, const std::string& n) {
    return r.points.at(job + "/0").values.at(n);
  };
  for (const std::string n : {"tpr", "tpf"}) {
    const double zero = v("zero", n), delvto = v("delvto", n), twin = v("twin", n),
                 neg = v("neg", n);
    const double same = std::abs(delvto / twin - 1), swapped = std::abs(delvto / neg - 1),
                 moved = std::abs(delvto / zero - 1);
    std::printf("[ figures  ] inv_1 %s: unshifted %.4f ps, DELVTO %.4f ps, twin %.4f ps, "
                "swapped-sign twin %.4f ps; DELVTO vs twin %.3g, vs swapped %.3g, vs unshifted %.3g\n",
                n.c_str(), zero * 1e12, delvto * 1e12, twin * 1e12, neg * 1e12, same, swapped,
                moved);
    EXPECT_LE(same, kBound) << n;
    EXPECT_GT(swapped, kBound) << n;
    EXPECT_GT(moved, kBound) << n;
  }
}

// A bad alter (no such instance) fails its point with ngspice's error line quoted; the next
// point stands. ngspice 45 -b exits 3 on `quit 3` and 1 on an unknown subcircuit (both run
// here): a non-zero exit fails every point, results printed or not.
TEST(SpiceFacts, NgspiceErrorFailsPointAndIsListed) {
  auto bad = reset_alter(kN, Shift{0, 0.020});
  ASSERT_EQ(bad.size(), 2u);
  bad[1] = "alter @n.xdut.xm9.nsg13_lv_nmos[delvto] = 0.02";
  const std::vector<MosPoint> two = {{"p0", {"reset"}}, {"p1", {"reset"}}};
  const Runs r = run("errors", {mos_job("bad_alter", kN, include_one_mos(),
                                        {{"bad", bad}, {"good", {"reset"}}}),
                                mos_job("quit3", kN, include_one_mos(), two, "quit 3\n"),
                                mos_job("no_subckt", kN, "* no netlist", two)});
  const auto& b = r.points.at("bad_alter/bad");
  EXPECT_FALSE(b.ok);
  EXPECT_TRUE(b.values.empty());
  EXPECT_NE(b.error.find("'Error: no such device or model name n.xdut.xm9.nsg13_lv_nmos'"),
            std::string::npos)
      << b.error;
  const auto& g = r.points.at("bad_alter/good");
  EXPECT_TRUE(g.ok) << g.error;
  EXPECT_EQ(r.exit_status.at("bad_alter"), 0);
  EXPECT_EQ(r.exit_status.at("quit3"), 3);
  EXPECT_EQ(r.exit_status.at("no_subckt"), 1);
  for (const std::string job : {"quit3", "no_subckt"})
    for (const std::string p : {"p0", "p1"}) {
      const auto& x = r.points.at(job + "/" + p);
      EXPECT_FALSE(x.ok) << job << "/" << p;
      EXPECT_TRUE(x.values.empty()) << job << "/" << p;
      EXPECT_NE(x.error.find("exited with status " + std::to_string(r.exit_status.at(job))),
                std::string::npos)
          << x.error;
    }
}
