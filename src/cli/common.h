// Context, command registration and helpers shared by the arcdelay commands
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/between.h"
#include "char/characterise.h"
#include "fit/newton.h"
#include "liberty/model.h"
#include "sense/ring.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace CLI {
class App;
}

namespace arcdelay::cli {

// What every command sees: the command line as typed, and the kit, found once the command line
// has been parsed.
struct Context {
  std::string cmdline;
  spice::KitPaths kit;
};

// A registered subcommand and the handler that main calls when it was parsed. The kit is found
// before the handler runs unless needs_kit is false.
struct Command {
  CLI::App* sub = nullptr;
  std::function<int()> run;
  bool needs_kit = true;
};

// Commands, in the order of `arcdelay --help`
Command add_characterise(CLI::App& app, Context& context);
Command add_liberty(CLI::App& app, Context& context);
Command add_twin(CLI::App& app, Context& context);
Command add_retention(CLI::App& app, Context& context);
Command add_sense(CLI::App& app, Context& context);
Command add_fit(CLI::App& app, Context& context);
Command add_locate(CLI::App& app, Context& context);
Command add_run(CLI::App& app, Context& context);
Command add_unseen_gate(CLI::App& app, Context& context);
Command add_skeleton_check(CLI::App& app, Context& context);
Command add_between_points(CLI::App& app, Context& context);
Command add_step_study(CLI::App& app, Context& context);
Command add_time(CLI::App& app, Context& context);
Command add_paths(CLI::App& app, Context& context);

// Ring supply of the grid: the choice of the ring-supply study (reports/ring-supply.md).
inline constexpr double kDefaultVro = 0.45;

std::string source_dir();
std::string default_grid();
std::string default_cells_dir();

// The tables' axes: each template's points in the kit's header and the points added between them
// in CELLS_DIR/index_points.toml (architecture §6.1), by template name.
std::map<std::string, chr::TableGrid> index_points(const liberty::Header& hdr, const std::string& cells_dir);

// The delay axes and the constraint axes of `grids` set on a characterisation's options.
void set_axes(const std::map<std::string, chr::TableGrid>& grids, chr::CharOptions* o);

// The added points of every template, for a run record.
nlohmann::json added_points_json(const std::map<std::string, chr::TableGrid>& grids);

// Writes a Liberty library from measurement stores (cell -> store): the tables of each store,
// the area from the kit's LEF; a missing store or table is left out and listed. With `base`,
// every constraint group that a store did not measure (no points) comes from that library's cell
// as it stands, and with `every_group` so does every delay group and input pin capacitance, and
// a cell that has no store is taken whole.
void write_liberty_file(const liberty::Header& hdr, const spice::KitPaths& kit,
                        const std::string& libname, const std::vector<std::string>& comment,
                        const std::vector<liberty::Skeleton>& sks,
                        const std::map<std::string, nlohmann::json>& stores, const std::string& out,
                        std::vector<std::string>* left_out,
                        const std::vector<std::string>& leave_out = {},
                        const std::map<std::string, liberty::CellData>* base = nullptr, bool every_group = false);

// A timing group whose tables are all rise_constraint or fall_constraint (setup, hold,
// recovery, removal, pulse width).
bool is_constraint_group(const liberty::ArcTables& at);

// Ring settings at V_RO with the expected period from the zero-point chain (§4.1).
sense::RingSettings ring_at(double vro, spice::RunOptions ro);

std::string read_text(const std::string& path);
nlohmann::json read_json(const std::string& path);
spice::Shift shift_mv(double p_mv, double n_mv);

// A die located on a grid: every check of fit::check_die, then the Newton solve; an Error when
// either fails. locate, run, characterise --die and twin --die all come through here.
fit::Solution located(const std::string& die_file, const std::string& grid);

std::string git_commit();
std::string now_utc();

}  // namespace arcdelay::cli
