// The arcdelay command on die files (architecture §5.5; first review of landed work, R3, R5,
// R6): `arcdelay locate` and `arcdelay run --die` make the same checks of a die against the
// committed grid (fit::check_die), so a die that one refuses the other refuses too, with the
// same message, and `run` writes nothing for it. And the project's scripts of CI.
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <tuple>

#include <nlohmann/json.hpp>

namespace fs = std::filesystem;

namespace {

std::string src() { return ARCDELAY_SOURCE_DIR; }

std::string arcdelay() {
  const char* b = std::getenv("ARCDELAY_BUILD");
  return std::string(b && *b ? b : ".") + "/arcdelay";
}

// Exit status and output (stdout and stderr together) of a shell command.
std::pair<int, std::string> run(const std::string& cmd) {
  std::string out;
  FILE* p = popen((cmd + " 2>&1").c_str(), "r");
  if (!p) return {-1, "popen failed"};
  std::array<char, 4096> buf;
  size_t n;
  while ((n = fread(buf.data(), 1, buf.size(), p)) > 0) out.append(buf.data(), n);
  const int rc = pclose(p);
  return {WIFEXITED(rc) ? WEXITSTATUS(rc) : -1, out};
}

fs::path scratch(const std::string& tag) {
  const fs::path d = fs::temp_directory_path() / ("arcdelay_cli_" + tag + "_" + std::to_string(getpid()));
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

// The message after "arcdelay: error: " (the first line of it).
std::string error_line(const std::string& out) {
  const auto at = out.find("arcdelay: error: ");
  if (at == std::string::npos) return "";
  const auto end = out.find('\n', at);
  return out.substr(at, end == std::string::npos ? std::string::npos : end - at);
}

}  // namespace

// The default pair locates die_a; die_a's dlhq_1 file is refused, naming the pair and its
// held-out result, and no number is printed.
TEST(Cli, LocateAnswersOnlyThroughACalibratedPair) {
  ASSERT_TRUE(fs::exists(arcdelay())) << arcdelay();
  const auto good = run(arcdelay() + " locate " + src() + "/tests/cases/dies/die_a.toml");
  EXPECT_EQ(good.first, 0) << good.second;
  EXPECT_NE(good.second.find("dVth_p = "), std::string::npos) << good.second;
  const auto bad = run(arcdelay() + " locate " + src() + "/tests/cases/dies/die_a-dlhq1.toml");
  EXPECT_NE(bad.first, 0) << bad.second;
  EXPECT_NE(bad.second.find("sensor pair dlhq1 and ring is not calibrated"), std::string::npos) << bad.second;
  EXPECT_NE(bad.second.find("of 56 points, largest error"), std::string::npos) << bad.second;
  EXPECT_EQ(bad.second.find("dVth_p = "), std::string::npos) << bad.second;
}

// The same garbled dies through locate and through run: both fail with the same message, and
// run writes no store and no library.
TEST(Cli, RunAndLocateRefuseTheSameDies) {
  ASSERT_TRUE(fs::exists(arcdelay())) << arcdelay();
  const std::string dies = src() + "/tests/cases/dies/";
  const std::pair<std::string, std::string> cases[] = {
      {"refused/vro_040.toml", "V_RO 0.4 V is not the grid's 0.45 V"},
      {"die_a-dlhq1.toml", "is not calibrated on this grid"},
      {"refused/dfrbp2_governing_0.toml", "governed by stored 0"},
      {"refused/f_out_of_range.toml", "lies outside the grid's range"},
      {"bad/missing_governing.toml", "missing key [retention] governing"},
      {"bad/syntax_error.toml", "TOML syntax"},
      {"bad/no_such_die.toml", "no such die file"},
  };
  for (const auto& [file, says] : cases) {
    const auto build = scratch("run");
    const auto loc = run(arcdelay() + " locate " + dies + file);
    const auto rn = run(arcdelay() + " run --workers 1 --build " + build.string() + " --die " + dies + file);
    EXPECT_NE(loc.first, 0) << file << ": " << loc.second;
    EXPECT_NE(rn.first, 0) << file << ": " << rn.second;
    EXPECT_NE(error_line(loc.second).find(says), std::string::npos) << file << ": " << loc.second;
    EXPECT_EQ(error_line(loc.second), error_line(rn.second)) << file;
    EXPECT_FALSE(fs::exists(build / "char")) << file;
    EXPECT_FALSE(fs::exists(build / "liberty")) << file;
    fs::remove_all(build);
  }
}

// scripts/check-pending-gates.sh: a gate row may only say "not built yet".
TEST(Scripts, PendingGateRowsMayOnlySayNotBuiltYet) {
  const auto d = scratch("pending");
  const std::string script = src() + "/scripts/check-pending-gates.sh ";
  auto write = [&](const std::string& name, const std::string& text) {
    std::ofstream(d / name) << text;
    return (d / name).string();
  };
  const std::string other = "# comment\nproject:calculator   not built\narcdelay:arcs:x/y   2 % off\n";
  EXPECT_EQ(run(script + write("ok", other + "project:gate:borrow   not built yet: borrow gate (§8.2)\n")).first, 0);
  const auto miss = run(script + write("miss", other + "project:gate:borrow   borrow 6 ps, over 5 ps\n"));
  EXPECT_NE(miss.first, 0);
  EXPECT_NE(miss.second.find(":4: project:gate:borrow"), std::string::npos) << miss.second;
  EXPECT_NE(run(script + write("bare", "project:gate:timed-paths\n")).first, 0);
  EXPECT_NE(run(script + write("late", "project:gate:x   gate: not built yet\n")).first, 0);
  EXPECT_NE(run(script + (d / "absent").string()).first, 0);
  fs::remove_all(d);
}

// scripts/require-committed.sh: refuses uncommitted or untracked files under the named folders,
// and only there.
TEST(Scripts, RequireCommittedRefusesADirtyTree) {
  const auto d = scratch("git");
  const std::string script = src() + "/scripts/require-committed.sh";
  const std::string in = "cd " + d.string() + " && ";
  ASSERT_EQ(run(in + "git init -q . && git config user.email t@t && git config user.name t && "
                     "mkdir -p src doc && echo a > src/a.cpp && echo b > doc/b.md && git add . && "
                     "git commit -q -m init").first, 0);
  EXPECT_EQ(run(in + script + " src").first, 0);
  run(in + "echo c >> doc/b.md");
  EXPECT_EQ(run(in + script + " src").first, 0);  // doc/ is not named
  run(in + "echo c >> src/a.cpp");
  EXPECT_NE(run(in + script + " src").first, 0);
  run(in + "git checkout -q src/a.cpp && echo n > src/new.cpp");
  EXPECT_NE(run(in + script + " src").first, 0);  // untracked
  run(in + "rm src/new.cpp && echo s >> src/a.cpp && git add src/a.cpp");
  EXPECT_NE(run(in + script + " src").first, 0);  // staged, not committed
  EXPECT_NE(run("cd / && " + script + " src").first, 0);  // no work tree
  fs::remove_all(d);
}

// `arcdelay liberty --leave-out` (architecture §8.5): a timing group whose model misses is left
// out of the written library and listed; a name that no skeleton holds fails. The store is the
// committed case tests/cases/stores/char/typ/sg13g2_inv_1.json (written by arcdelay
// characterise at typ).
TEST(Cli, LeaveOutOmitsTheNamedTimingGroupAndRefusesAnUnknownOne) {
  ASSERT_TRUE(fs::exists(arcdelay())) << arcdelay();
  const fs::path d = scratch("leaveout");
  const std::string base = arcdelay() + " liberty --corner typ --cells sg13g2_inv_1 --build " + src() +
                           "/tests/cases/stores --name x ";
  auto whole = run(base + "--out " + (d / "whole.lib").string());
  ASSERT_EQ(whole.first, 0) << whole.second;
  std::ifstream w(d / "whole.lib");
  const std::string wt((std::istreambuf_iterator<char>(w)), std::istreambuf_iterator<char>());
  EXPECT_NE(wt.find("related_pin : \"A\""), std::string::npos);

  auto left = run(base + "--leave-out sg13g2_inv_1/Y/A/combinational --out " + (d / "left.lib").string());
  ASSERT_EQ(left.first, 0) << left.second;
  EXPECT_NE(left.second.find("left out: sg13g2_inv_1/Y/A/combinational: left out (--leave-out"), std::string::npos)
      << left.second;
  std::ifstream l(d / "left.lib");
  const std::string lt((std::istreambuf_iterator<char>(l)), std::istreambuf_iterator<char>());
  EXPECT_EQ(lt.find("related_pin : \"A\""), std::string::npos);
  EXPECT_NE(lt.find("cell (sg13g2_inv_1)"), std::string::npos);

  auto bad = run(base + "--leave-out sg13g2_inv_1/Y/B/combinational --out " + (d / "bad.lib").string());
  EXPECT_NE(bad.first, 0) << bad.second;
  EXPECT_NE(error_line(bad.second).find("no skeleton of --cells holds this timing group"), std::string::npos)
      << bad.second;
  EXPECT_FALSE(fs::exists(d / "bad.lib"));
  fs::remove_all(d);
}

// `arcdelay liberty --constraints-from` (architecture §6.6): a store of delay arcs and
// capacitances only, with every constraint group taken from a committed library as it stands; a
// group that the store measured is the store's. The store is written here: sg13g2_dlhq_1 on a
// 1 x 2 grid.
TEST(Cli, ConstraintsFromAnotherLibraryJoinTheStoresDelayTables) {
  ASSERT_TRUE(fs::exists(arcdelay())) << arcdelay();
  const fs::path d = scratch("consfrom");
  using nlohmann::json;
  auto point = [](int j, double base) {
    return json{{"job", "j"}, {"point", "p"}, {"i", 0}, {"j", j}, {"side", "-"}, {"ok", true},
                {"values", {{"da", base}, {"sa", base * 1.1}, {"db", base * 1.2}, {"sb", base * 1.3}}}};
  };
  auto arc = [&](const std::string& pin, const std::string& type, double base) {
    return json{{"key", {{"cell", "sg13g2_dlhq_1"}, {"pin", "Q"}, {"related_pin", pin}, {"timing_type", type}, {"when", ""}}},
                {"kind", type == "combinational" ? "combinational" : "edge"}, {"inverting", false},
                {"points", {point(0, base), point(1, 2 * base)}}};
  };
  auto cap = [](double q) {
    return json{{"points", {{{"i", 0}, {"j", 0}, {"ok", true}, {"values", {{"qr", -q}, {"qf", q}}}}}}};
  };
  json store = {{"cell", "sg13g2_dlhq_1"}, {"corner", "typ"}, {"vdd", 1.2}, {"index_1_ns", {0.0186}},
                {"index_2_pf", {0.001, 0.0234}}, {"template", "TIMING_DELAY_7x7ds1"},
                {"shift_v", {{"dvth_p", 0.0}, {"dvth_n", 0.0}}},
                {"arcs", {{"sg13g2_dlhq_1/Q/D/combinational", arc("D", "combinational", 50e-12)},
                          {"sg13g2_dlhq_1/Q/GATE/rising_edge", arc("GATE", "rising_edge", 60e-12)}}},
                {"caps", {{"D", cap(2.4e-15)}, {"GATE", cap(3.6e-15)}}},
                {"constraints", json::object()}};
  fs::create_directories(d / "char" / "typ");
  std::ofstream(d / "char" / "typ" / "sg13g2_dlhq_1.json") << store.dump();
  const std::string base = arcdelay() + " liberty --corner typ --cells sg13g2_dlhq_1 --build " + d.string() +
                           " --name x --constraints-from " + src() + "/liberty/typ/arcdelay_typ.lib ";
  auto ok = run(base + "--out " + (d / "x.lib").string());
  ASSERT_EQ(ok.first, 0) << ok.second;
  EXPECT_EQ(ok.second.find("left out"), std::string::npos) << ok.second;
  std::ifstream f(d / "x.lib");
  const std::string t((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
  for (const char* type : {"setup_falling", "hold_falling", "min_pulse_width", "combinational", "rising_edge"})
    EXPECT_NE(t.find(std::string("timing_type : ") + type), std::string::npos) << type;
  EXPECT_NE(t.find("index_2 (\"0.001, 0.0234\")"), std::string::npos);
  EXPECT_NE(t.find("Constraint tables (setup, hold, recovery, removal, pulse width) not in the stores"), std::string::npos);

  // A group the store measured is its own; the library's stands in for the others.
  json setup = {{"key", {{"cell", "sg13g2_dlhq_1"}, {"pin", "D"}, {"related_pin", "GATE"}, {"timing_type", "setup_falling"}, {"when", ""}}},
                {"kind", "setup"}, {"template", "CONSTRAINT_4x4"}, {"index_1_ns", {0.0186}}, {"index_2_ns", {0.0186, 0.5}},
                {"tables", {"rise_constraint", "fall_constraint"}}, {"points", json::array()}};
  for (const char* table : {"rise_constraint", "fall_constraint"})
    for (int j = 0; j < 2; ++j)
      setup["points"].push_back({{"table", table}, {"i", 0}, {"j", j}, {"side", "-"}, {"ok", true}, {"value_s", 0.123456e-9}});
  store["constraints"]["sg13g2_dlhq_1/D/GATE/setup_falling"] = setup;
  std::ofstream(d / "char" / "typ" / "sg13g2_dlhq_1.json") << store.dump();
  auto mixed = run(base + "--out " + (d / "mixed.lib").string());
  ASSERT_EQ(mixed.first, 0) << mixed.second;
  std::ifstream m(d / "mixed.lib");
  const std::string mt((std::istreambuf_iterator<char>(m)), std::istreambuf_iterator<char>());
  EXPECT_NE(mt.find("0.123456"), std::string::npos);
  EXPECT_NE(mt.find("timing_type : hold_falling"), std::string::npos);
  EXPECT_NE(mt.find("timing_type : min_pulse_width"), std::string::npos);
  fs::remove_all(d);
}

// `arcdelay liberty --tables-from`: a store of one constraint group, re-run alone, with every
// other timing group and the pin capacitances from a committed library as it stands; a group or
// capacitance that neither holds is still left out and listed.
TEST(Cli, TablesFromAnotherLibraryJoinAReRunOfOneGroup) {
  ASSERT_TRUE(fs::exists(arcdelay())) << arcdelay();
  const fs::path d = scratch("tablesfrom");
  using nlohmann::json;
  json hold = {{"key", {{"cell", "sg13g2_dlhq_1"}, {"pin", "D"}, {"related_pin", "GATE"}, {"timing_type", "hold_falling"}, {"when", ""}}},
               {"kind", "hold"}, {"template", "CONSTRAINT_4x4"}, {"index_1_ns", {0.0186}}, {"index_2_ns", {0.0186, 0.5}},
               {"tables", {"rise_constraint", "fall_constraint"}}, {"points", json::array()}};
  for (const char* table : {"rise_constraint", "fall_constraint"})
    for (int j = 0; j < 2; ++j)
      hold["points"].push_back({{"table", table}, {"i", 0}, {"j", j}, {"side", "-"}, {"ok", true}, {"value_s", -0.0654321e-9}});
  json store = {{"cell", "sg13g2_dlhq_1"}, {"corner", "typ"}, {"vdd", 1.2}, {"index_1_ns", {0.0186}},
                {"index_2_pf", {0.001, 0.0234}}, {"template", "TIMING_DELAY_7x7ds1"},
                {"shift_v", {{"dvth_p", 0.0}, {"dvth_n", 0.0}}}, {"arcs", json::object()}, {"caps", json::object()},
                {"constraints", {{"sg13g2_dlhq_1/D/GATE/hold_falling", hold}}}};
  fs::create_directories(d / "char" / "typ");
  std::ofstream(d / "char" / "typ" / "sg13g2_dlhq_1.json") << store.dump();
  const std::string committed = src() + "/liberty/typ/arcdelay_typ.lib";
  const std::string base = arcdelay() + " liberty --corner typ --cells sg13g2_dlhq_1 --build " + d.string() + " --name x ";
  auto ok = run(arcdelay() + " liberty --corner typ --cells sg13g2_dlhq_1,sg13g2_inv_1 --build " + d.string() +
                " --name x --tables-from " + committed + " --out " + (d / "x.lib").string());
  ASSERT_EQ(ok.first, 0) << ok.second;
  EXPECT_EQ(ok.second.find("left out"), std::string::npos) << ok.second;
  std::ifstream f(d / "x.lib");
  const std::string t((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
  // The cell with no store, whole from the library.
  EXPECT_NE(t.find("cell (sg13g2_inv_1)"), std::string::npos);
  EXPECT_NE(t.find("related_pin : \"A\""), std::string::npos);
  EXPECT_NE(t.find("0.0654321"), std::string::npos);
  for (const char* type : {"setup_falling", "min_pulse_width", "combinational", "rising_edge"})
    EXPECT_NE(t.find(std::string("timing_type : ") + type), std::string::npos) << type;
  // The pins' capacitance lines of the cell, as the committed library has them.
  auto cap_lines = [](const std::string& text) {
    std::string out;
    const size_t cell = text.find("cell (sg13g2_dlhq_1)");
    for (const char* pin : {"pin (D)", "pin (GATE)"}) {
      const size_t at = text.find("capacitance : ", text.find(pin, cell));
      out += text.substr(at, text.find('\n', at) - at) + "\n";
    }
    return out;
  };
  std::ifstream c(committed);
  const std::string ct((std::istreambuf_iterator<char>(c)), std::istreambuf_iterator<char>());
  EXPECT_EQ(cap_lines(t), cap_lines(ct));
  EXPECT_NE(t.find("Timing groups and pin capacitances not in the stores: as " + committed), std::string::npos);

  // Without a library the store's one group is all there is; both options at once are refused.
  auto alone = run(base + "--out " + (d / "alone.lib").string());
  ASSERT_EQ(alone.first, 0) << alone.second;
  EXPECT_NE(alone.second.find("left out: sg13g2_dlhq_1: input pin D has no measured capacitance"), std::string::npos)
      << alone.second;
  auto both = run(base + "--tables-from " + committed + " --constraints-from " + committed + " --out " +
                  (d / "both.lib").string());
  EXPECT_NE(both.first, 0);
  EXPECT_NE(error_line(both.second).find("take one library between them"), std::string::npos) << both.second;
  fs::remove_all(d);
}

// `arcdelay twin --truth FILE --die-name DIE` writes the twin at the die's true offsets and
// refuses a missing file or row, writing nothing.
TEST(Cli, TwinAtTrueOffsetsRefusesAMissingFileOrRow) {
  ASSERT_TRUE(fs::exists(arcdelay())) << arcdelay();
  const fs::path d = scratch("twin");
  const std::string base = arcdelay() + " twin --corner die --cells sg13g2_inv_1 --build " + d.string();
  const auto good = run(base + " --truth " + src() + "/tests/cases/dies/truth.csv --die-name die_a");
  ASSERT_EQ(good.first, 0) << good.second;
  std::ifstream in(d / "die" / "sg13g2_inv_1.sp");
  std::stringstream text;
  text << in.rdbuf();
  EXPECT_NE(text.str().find("with dVth_p = 0.0073 V, dVth_n = -0.0121 V"), std::string::npos) << text.str();

  fs::remove_all(d / "die");
  const auto no_row = run(base + " --truth " + src() + "/tests/cases/dies/truth.csv --die-name nodie");
  EXPECT_NE(no_row.first, 0);
  EXPECT_NE(error_line(no_row.second).find("no row of die nodie"), std::string::npos) << no_row.second;
  const auto no_file = run(base + " --truth " + (d / "absent.csv").string() + " --die-name die_a");
  EXPECT_NE(no_file.first, 0);
  EXPECT_NE(error_line(no_file.second).find("cannot open the truth file"), std::string::npos) << no_file.second;
  const auto no_name = run(base + " --truth " + src() + "/tests/cases/dies/truth.csv");
  EXPECT_NE(no_name.first, 0);
  EXPECT_FALSE(fs::exists(d / "die" / "sg13g2_inv_1.sp"));
  fs::remove_all(d);
}

// The constraint sweep's options, refused before anything runs.
TEST(Cli, BetweenPointsConstraintOptionsAreRefusedBeforeAnyRun) {
  const auto d = scratch("between");
  const std::string sweep = " --sweep typ:" + src() + "/liberty/typ/arcdelay_typ.lib:sg13g2_dlhq_1 --build " + d.string();
  auto [rc, out] = run(arcdelay() + " between-points" + sweep + " --arc sg13g2_dlhq_1/D/GATE/setup_falling");
  EXPECT_EQ(rc, 2) << out;
  EXPECT_NE(error_line(out).find("they need --constraints"), std::string::npos) << out;
  std::tie(rc, out) = run(arcdelay() + " between-points --constraints" + sweep + " --interval 'last'");
  EXPECT_EQ(rc, 2) << out;
  EXPECT_NE(error_line(out).find("interval 'last': expected I,J"), std::string::npos) << out;
  std::tie(rc, out) = run(arcdelay() + " between-points --constraints --sweep typ:" + (d / "absent.lib").string() +
                          ":sg13g2_dlhq_1 --build " + d.string());
  EXPECT_EQ(rc, 2) << out;
  EXPECT_NE(error_line(out).find("absent.lib"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(d / "between-constraints"));
  fs::remove_all(d);
}
