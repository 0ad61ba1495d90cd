// arcdelay retention: the retention search of one latch at one point
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cli/common.h"
#include "sense/retention.h"
#include "spice/runner.h"

namespace arcdelay::cli {

namespace {

struct Retention {
  std::string latch = "dfrbp2", build = "build";
  double dp = 0, dn = 0;
  bool doubled = false;
  double hold_ms = 100, step_us = 20;

  int run();
};

int Retention::run() {
  sense::RetentionSettings rs;
  rs.doubled_hold = doubled;
  rs.t_hold_s = hold_ms * 1e-3;
  rs.step_bound_s = step_us * 1e-6;
  const auto& l = sense::latch_by_name(latch);
  const auto job = sense::retention_job("retention-" + latch, l, shift_mv(dp, dn), rs);
  spice::RunOptions ro;
  ro.run_root = build + "/run/retention";
  ro.workers = 1;
  const auto res = spice::run_jobs({job}, ro);
  const auto v0 = sense::value_result(res[0].points[0], rs);
  const auto v1 = sense::value_result(res[0].points[1], rs);
  for (const auto* v : {&v0, &v1}) {
    const int k = v == &v0 ? 0 : 1;
    std::cout << fmt::format("stored {}: {} fold {} V_DR {} trials {}{}\n", k,
                             v->ok ? "ok" : "FAILED", v->folds ? fmt::format("{:.4f} mV", v->fold_v * 1e3) : "none",
                             v->censored ? "< V_floor" : fmt::format("{:.4f} mV", v->vdr_v * 1e3),
                             v->trials.size(), v->ok ? "" : " : " + v->error);
    for (const auto& t : v->trials)
      std::cout << fmt::format("   {:.5f} mV x{} {}\n", t.v * 1e3, t.hold_mult, t.pass ? "pass" : "fail");
  }
  const auto c = sense::combine(v0, v1);
  std::cout << fmt::format("{}: V_DR {} governing {}; CPU {:.1f} s\n", latch,
                           c.ok ? (c.censored ? "< V_floor" : fmt::format("{:.4f} mV", c.vdr_v * 1e3)) : "FAILED",
                           c.governing, res[0].cpu_seconds);
  return c.ok ? 0 : 1;
}

}  // namespace

Command add_retention(CLI::App& app, Context&) {
  auto command = std::make_shared<Retention>();
  auto* sub = app.add_subcommand("retention", "retention search of one latch at one point (§4.2)");
  sub->add_option("--latch", command->latch, "dfrbp2 (master latch of sg13g2_dfrbp_2) or dlhq1");
  sub->add_option("--dvth-p", command->dp, "mV");
  sub->add_option("--dvth-n", command->dn, "mV");
  sub->add_flag("--doubled-hold", command->doubled, "also search with t_hold doubled");
  sub->add_option("--hold-ms", command->hold_ms, "t_hold, ms");
  sub->add_option("--step-us", command->step_us, "transient step bound, us");
  sub->add_option("--build", command->build, "build folder");
  return {sub, [command] { return command->run(); }};
}

}  // namespace arcdelay::cli
