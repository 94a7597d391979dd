#include <cmath>
#include <ctime>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/config.hpp"
#include "characterise/constraint.hpp"
#include "characterise/devices.hpp"
#include "characterise/inputs.hpp"
#include "characterise/simulate.hpp"
#include "characterise/pending.hpp"
#include "characterise/playback.hpp"
#include "characterise/constraint_gate.hpp"
#include "compare/constraint_report.hpp"
#include "compare/delta_report.hpp"
#include "compare/plan.hpp"
#include "compare/register_power.hpp"
#include "compare/kit_power.hpp"
#include "compare/sc_report.hpp"
#include "compare/supply_report.hpp"
#include "compare/runfile.hpp"
#include "characterise/tables.hpp"
#include "characterise/writer.hpp"
#include "liberty/lef.hpp"
#include "liberty/table.hpp"

namespace fs = std::filesystem;
using namespace crossrun;
using namespace crossrun::characterise;

namespace {

const char* const usage =
    "usage:\n"
    "  crossrun simulate --cell CELL (--corner CORNER | --run RUN.toml --config NAME) --group GROUP\n"
    "                    --out TABLES.json [--run-dir DIR] [--slews 5,40] [--loads 0.72] [--start REFERENCE.json]\n"
    "  crossrun configs --run RUN.toml\n"
    "  crossrun arcs --cell CELL\n"
    "  crossrun floors --run RUN.toml --config NAME --cell CELL --tables DIR --report FILE --sensitive FILE\n"
    "  crossrun report --run RUN.toml --cells CELL,CELL --tables DIR --out FILE\n"
    "  crossrun write --cell CELL --corner CORNER --tables DIR --constraints DIR --out CELL.lib --excluded CELL.excluded\n"
    "                 [--gate-misses FILE] [--signoff-misses FILE] [--playback-misses FILE]\n"
    "  crossrun merge --corner CORNER --out LIB CELL.lib...\n"
    "  crossrun pending-check --pending signoff/pending [--sensitive LIST] EXCLUDED...\n"
    "  crossrun summary TABLES.json...\n"
    "  crossrun playback --corner CORNER --cell CELL --lib LIB --points N --seed S --report FILE\n"
    "  crossrun kit-median --corner CORNER --lib LIB --report FILE\n"
    "  crossrun devices --cell CELL (--corner CORNER | --run RUN.toml --config NAME) --out DEVICES.json [--report FILE]\n"
    "                   [--run-dir DIR]\n"
    "  crossrun sc-report --tables DIR --devices DIR --cells CELL,CELL --configs NAME,NAME --out FILE [--target MAKE]\n"
    "  crossrun leakage-report --run RUN.toml --tables DIR --cells CELL,CELL --corners NAME,NAME --out FILE [--target MAKE]\n"
    "  crossrun side-report --tables DIR --cells CELL,CELL --configs NAME,NAME --out FILE [--target MAKE]\n"
    "  crossrun history-report --tables DIR --cells CELL,CELL --configs NAME,NAME --out FILE [--target MAKE]\n"
    "  crossrun constraint-jobs --cell CELL\n"
    "  crossrun constraint-gate --corner CORNER --cell CELL --lib LIB --excluded CELL.excluded --points N --seed S\n"
    "                           --report FILE [--misses FILE] [--constraints DIR]\n"
    "  crossrun constraint-floors --run RUN.toml --config NAME --cell CELL --tables DIR --slews 5,40,320 --report FILE\n"
    "                             --sensitive FILE [--kept DIR]\n"
    "  crossrun register-power --folder DIR --corners tt,ss,ff --out FILE [--target MAKE]\n"
    "  crossrun plan --cell CELL (--corner CORNER | --run RUN.toml --config NAME) --group GROUP [--slews 5,40]\n"
    "                [--loads 0.72] --history DIR[,DIR]\n";

struct Arguments {
  std::string command;
  std::map<std::string, std::string> options;
  std::vector<std::string> files;
  std::string line;

  std::string get(const std::string& name) const {
    auto found = options.find(name);
    if (found == options.end()) throw std::runtime_error("missing --" + name);
    return found->second;
  }
  std::string get_or(const std::string& name, const std::string& fallback) const {
    auto found = options.find(name);
    return found == options.end() ? fallback : found->second;
  }
};

Arguments parse_arguments(int argc, char** argv) {
  if (argc < 2) throw std::runtime_error(usage);
  Arguments arguments;
  arguments.command = argv[1];
  arguments.line = "crossrun";
  for (int k = 1; k < argc; ++k) arguments.line += std::string(" ") + argv[k];
  for (int k = 2; k < argc; ++k) {
    std::string word = argv[k];
    if (word.rfind("--", 0) == 0) {
      if (k + 1 >= argc) throw std::runtime_error("option " + word + " needs a value");
      arguments.options[word.substr(2)] = argv[++k];
    } else {
      arguments.files.push_back(word);
    }
  }
  return arguments;
}

// the standard configuration of a corner, or a named one of a run file
Config chosen_config(const Arguments& arguments, const Environment& env) {
  if (arguments.options.count("run")) {
    if (arguments.options.count("corner")) throw std::runtime_error("give --corner or --run with --config, not both");
    auto run = compare::read_run_file(arguments.get("run"), env);
    return compare::find_config(run, env, arguments.get("config"));
  }
  return reference_config(env, "asap7", arguments.get("corner"));
}

int simulate(const Arguments& arguments) {
  auto env = environment();
  auto config = chosen_config(arguments, env);
  auto setup = make_setup(env, config, arguments.get("cell"));
  setup.cache = std::make_shared<cache::Store>(cache::Store::from_environment());
  Sweep sweep;
  if (arguments.options.count("slews")) sweep.slews = liberty::parse_numbers(arguments.get("slews"));
  if (arguments.options.count("loads")) sweep.loads = liberty::parse_numbers(arguments.get("loads"));

  const std::string out = arguments.get("out");
  const std::string group = arguments.get("group");
  const std::string run_dir = arguments.get_or("run-dir", "build/run/" + config.name + "/" + arguments.get("cell") + "/" + group);
  std::optional<TableSet> starts;
  if (arguments.options.count("start")) starts = load_tables(arguments.get("start"));
  auto tables = simulate_cell(setup, group, run_dir, sweep, starts ? &*starts : nullptr);
  tables.command = arguments.line;
  fs::create_directories(fs::path(out).parent_path());
  save_tables(tables, out);
  setup.cache->evict();
  std::printf("%s %s %s: %ld runs, %ld from the cache, %ld time points, %.1f s in ngspice, %.1f s CPU, %zu failed points\n",
              short_cell_name(tables.cell).c_str(), tables.config.c_str(), group.c_str(), tables.runs, tables.cache_hits,
              tables.time_points, tables.spice_seconds, tables.cpu_seconds, tables.failures.size());
  return 0;
}

// the stimuli that the cell's skeleton gives, job by job, without simulating
int arcs(const Arguments& arguments) {
  auto env = environment();
  const std::string path = env.source_dir + "/cells/" + arguments.get("cell") + ".lib";
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(path)));
  std::map<std::string, int> counts;
  for (const auto& stimulus : derive_stimuli(cell)) {
    std::string line = stimulus.group + "  " + stimulus.arc;
    if (stimulus.side_states.size() > 1) line += "  (" + std::to_string(stimulus.side_states.size()) + " side states)";
    if (stimulus.kind == ArcKind::hidden && state_histories(cell, stimulus.state).size() > 1) line += "  (and functional)";
    std::cout << line << "\n";
    for (const auto& power : stimulus.power)
      if (power.arc != stimulus.arc || power.states.size() > 1)
        std::cout << "    power  " << power.arc << "  (" << power.states.size() << (power.states.size() > 1 ? " states)" : " state)") << "\n";
    ++counts[stimulus.group];
  }
  for (const auto& states : tables_of(constraint_stimuli(cell))) {
    const auto& stimulus = states.front();
    std::cout << stimulus.group << "  " << stimulus.arc << "  (" << stimulus.kind
              << (states.size() > 1 ? ", " + std::to_string(states.size()) + " states" : "") << ")\n";
    if (states.size() > 1)
      for (const auto& state : states)
        std::cout << "    state  " << (state.state_name.empty() ? state_when(cell, state.state) : state.state_name) << "\n";
    ++counts[stimulus.group];
  }
  for (const auto& [group, count] : counts) std::cout << "# " << group << ": " << count << "\n";
  return 0;
}

int configs(const Arguments& arguments) {
  auto env = environment();
  auto run = compare::read_run_file(arguments.get("run"), env);
  for (const auto& config : compare::all_configs(run, env)) std::cout << config.name << "\n";
  return 0;
}

// The constraint groups that a cell's skeleton uses, in the order of constraint_groups().
std::vector<std::string> used_constraint_groups(const Environment& env, const std::string& cell) {
  const auto skeleton = liberty::parse_file(env.source_dir + "/cells/" + cell + ".lib");
  const auto stimuli = constraint_stimuli(read_cell(skeleton_cell(skeleton)));
  std::vector<std::string> groups;
  for (const auto& group : constraint_groups())
    for (const auto& job : {group, functional_job(group)})
      for (const auto& stimulus : stimuli)
        if (stimulus.group == job) {
          groups.push_back(job);
          break;
        }
  return groups;
}

int write(const Arguments& arguments) {
  auto env = environment();
  const std::string corner = arguments.get("corner");
  auto config = reference_config(env, "asap7", corner);
  auto header = liberty::read_kit_header(liberty::kit_header_path(env.flow_home, config.kit, corner));
  auto skeleton = liberty::parse_file(env.source_dir + "/cells/" + arguments.get("cell") + ".lib");
  const auto& cell = skeleton_cell(skeleton);

  // only the corner's standard configuration makes its Liberty
  const std::string expected = describe(config, header);
  std::vector<TableSet> sets;
  auto load = [&](const std::string& path) {
    sets.push_back(load_tables(path));
    if (sets.back().configuration != expected)
      throw std::runtime_error(path + " was made by " + sets.back().configuration + ", not by the " + corner +
                               " reference " + expected);
  };
  for (const auto& group : cell_groups()) load(arguments.get("tables") + "/" + group + ".json");
  // the constraint batches, kept in the repository, of a cell whose skeleton has constraint arcs
  for (const auto& group : used_constraint_groups(env, arguments.get("cell")))
    load(arguments.get("constraints") + "/" + group + ".json");
  // tables that missed the constraint gate when the cell was written, that signoff showed wrong
  // (kept in constraints/signoff), or that the off-grid playback found past its bound (kept beside the
  // cell's Liberty) are left out with their error
  for (const char* option : {"gate-misses", "signoff-misses", "playback-misses"})
    if (arguments.options.count(option)) sets.push_back(read_misses(arguments.get(option), cell.names.front()));
  const std::string lef = env.flow_home + "/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef";
  auto build = build_cell(cell, sets, header, liberty::lef_cell_area(lef, cell.names.front()));

  const std::string name = "crossrun_asap7_" + corner + "_" + arguments.get("cell");
  write_file(arguments.get("excluded"), excluded_text(corner, build.excluded));
  write_file(arguments.get("out"), library_text(header, name, {build.cell}, "Written by crossrun-power: " + arguments.line));
  std::printf("%s: %zu arcs left out\n", arguments.get("out").c_str(), build.excluded.size());
  return 0;
}

// the option floors of a corner reference: a short summary and the list of arcs past the bound
// the configuration of --config in --run, which must be a corner's reference to have floors
Config floor_reference_config(const Arguments& arguments, const Environment& env) {
  auto run = compare::read_run_file(arguments.get("run"), env);
  auto config = compare::find_config(run, env, arguments.get("config"));
  if (!compare::is_corner_reference(run, config, env))
    throw std::runtime_error(config.name + " is not the standard configuration of a corner, so it has no floors");
  return config;
}

int floors(const Arguments& arguments) {
  auto env = environment();
  auto config = floor_reference_config(arguments, env);
  auto set = compare::floors_of(arguments.get("tables"), config, arguments.get("cell"));
  const std::string summary = compare::floor_summary(set);
  write_file(arguments.get("report"), "# " + arguments.line + "\n" + summary);
  write_file(arguments.get("sensitive"), compare::sensitive_list(set, config.corner));
  std::cout << summary;
  return 0;
}

// a comma-separated list, which must name something
std::vector<std::string> split_list(const std::string& text) {
  std::vector<std::string> items;
  std::stringstream list(text);
  for (std::string item; std::getline(list, item, ',');) {
    if (!item.empty()) items.push_back(item);
  }
  if (items.empty()) throw std::runtime_error("empty list '" + text + "'");
  return items;
}

int report(const Arguments& arguments) {
  auto env = environment();
  auto run = compare::read_run_file(arguments.get("run"), env);
  const auto cells = split_list(arguments.get("cells"));
  const std::string text = compare::delta_report(run, env, cells, arguments.get("tables"), arguments.line);
  write_file(arguments.get("out"), text);
  std::cout << text;
  return 0;
}

int merge(const Arguments& arguments) {
  const std::string corner = arguments.get("corner");
  write_file(arguments.get("out"),
             merge_libraries(arguments.files, "crossrun_asap7_" + corner, "Merged by crossrun-power: " + arguments.line));
  return 0;
}

int pending_check(const Arguments& arguments) {
  std::string excluded;
  for (const auto& path : arguments.files) excluded += read_file(path);
  const std::string sensitive = arguments.options.count("sensitive") ? read_file(arguments.get("sensitive")) : "";
  auto problems = pending_problems(read_file(arguments.get("pending")), excluded, sensitive);
  for (const auto& problem : problems) std::cerr << "pending-check: " << problem << "\n";
  if (!problems.empty()) return 1;
  std::cout << "pending-check: every excluded and every option-sensitive arc is listed\n";
  return 0;
}

int summary(const Arguments& arguments) {
  if (arguments.files.empty()) throw std::runtime_error("summary needs table files");
  long runs = 0, points = 0, failures = 0;
  double spice = 0, cpu = 0;
  std::printf("%-14s %-10s %6s %10s %9s %9s %7s\n", "group", "cell", "runs", "points", "spice s", "cpu s", "failed");
  for (const auto& path : arguments.files) {
    auto tables = load_tables(path);
    std::printf("%-14s %-10s %6ld %10ld %9.1f %9.1f %7zu\n", tables.group.c_str(), short_cell_name(tables.cell).c_str(),
                tables.runs, tables.time_points, tables.spice_seconds, tables.cpu_seconds, tables.failures.size());
    runs += tables.runs;
    points += tables.time_points;
    spice += tables.spice_seconds;
    cpu += tables.cpu_seconds;
    failures += tables.failures.size();
  }
  std::printf("%-25s %6ld %10ld %9.1f %9.1f %7ld\n", "total", runs, points, spice, cpu, failures);
  std::printf("outside ngspice: %.1f %% of CPU time\n", cpu > 0 ? 100.0 * (cpu - spice) / cpu : 0.0);
  return 0;
}

const liberty::Group& library_cell(const liberty::Group& library, const std::string& name) {
  const auto* cell = library.child("cell", name);
  if (!cell) throw std::runtime_error("the library has no cell " + name);
  return *cell;
}

int playback(const Arguments& arguments) {
  auto env = environment();
  auto config = reference_config(env, "asap7", arguments.get("corner"));
  auto setup = make_setup(env, config, arguments.get("cell"));
  auto library = liberty::parse_file(arguments.get("lib"));
  const int points = std::stoi(arguments.get("points"));
  const unsigned seed = static_cast<unsigned>(std::stoul(arguments.get("seed")));
  if (points < 1) throw std::runtime_error("--points must be at least 1");

  const std::string run_dir = "build/run/" + config.name + "/" + arguments.get("cell") + "/playback";
  const std::clock_t started = std::clock();
  long runs = 0;
  auto results = playback_cell(setup, library_cell(library, setup.cell.name), run_dir, points, seed, &runs);
  std::string report = "# " + arguments.line + "\n";
  for (const auto& [arc, slews] : setup.added_slews) {
    report += "# the slews of " + arc + " add";
    for (double slew : slews) report += " " + liberty::format_numbers({slew});
    report += " ps to the kit's passive grid (cells/added_slews.tsv)\n";
  }
  report += playback_report(results);
  write_file(arguments.get("report"), report);
  std::cout << report;
  // the count goes to stderr, which make shows while the report goes to a file
  std::fprintf(stderr, "playback %s %s: %zu points, %ld runs, %.1f s CPU\n", config.name.c_str(),
               arguments.get("cell").c_str(), results.size(), runs, double(std::clock() - started) / CLOCKS_PER_SEC);
  const double worst = worst_ratio(results);
  if (!(worst <= 1.0)) {
    std::cerr << "playback: worst point misses 5 % or 0.05 fJ (ratio " << worst << ")\n";
    return 1;
  }
  return 0;
}

// The accuracy gate of the written constraint tables at drawn unseen points; a miss fails.
int constraint_gate(const Arguments& arguments) {
  auto env = environment();
  auto config = reference_config(env, "asap7", arguments.get("corner"));
  auto setup = make_setup(env, config, arguments.get("cell"));
  setup.cache = std::make_shared<cache::Store>(cache::Store::from_environment());
  auto library = liberty::parse_file(arguments.get("lib"));
  const int points = std::stoi(arguments.get("points"));
  const unsigned seed = static_cast<unsigned>(std::stoul(arguments.get("seed")));
  if (points < 1) throw std::runtime_error("--points must be at least 1");

  // the arcs that the cell's exclusion list names, with the corner before them
  const auto left_out = read_left_out(arguments.get("excluded"), config.name);
  // the kept batches, from which a table searched in several states takes the state to try
  std::vector<ConstraintPoint> kept;
  if (arguments.options.count("constraints"))
    for (const auto& group : used_constraint_groups(env, arguments.get("cell"))) {
      const auto batch = load_tables(arguments.get("constraints") + "/" + group + ".json");
      kept.insert(kept.end(), batch.constraint_points.begin(), batch.constraint_points.end());
    }
  const std::string run_dir = "build/run/" + config.name + "/" + arguments.get("cell") + "/constraint-gate";
  const std::clock_t started = std::clock();
  long runs = 0;
  auto results = gate_cell(setup, library_cell(library, setup.cell.name), run_dir, points, seed, left_out, kept, &runs);
  std::string report = "# " + arguments.line + "\n" + gate_report(results);
  write_file(arguments.get("report"), report);
  if (arguments.options.count("misses")) write_file(arguments.get("misses"), gate_misses(results));
  std::cout << report;
  std::fprintf(stderr, "constraint gate %s %s: %zu points, %ld runs, %.1f s CPU\n", config.name.c_str(),
               arguments.get("cell").c_str(), results.size(), runs, double(std::clock() - started) / CLOCKS_PER_SEC);
  setup.cache->evict();
  for (const auto& point : results)
    if (!point.ok) {
      std::cerr << "constraint gate: " << point.table << " misses at " << point.constrained << "/" << point.related << ": "
                << point.message << "\n";
      return 1;
    }
  return 0;
}

// The floors of a corner's constraint tables on the sub-grid, the cost of its batches and, with
// --kept, a fresh sub-grid rerun of the reference against the tables kept in the repository.
int constraint_floors(const Arguments& arguments) {
  auto env = environment();
  auto config = floor_reference_config(arguments, env);
  const std::string cell = arguments.get("cell");
  const std::string root = arguments.get("tables");
  const auto groups = used_constraint_groups(env, cell);
  if (groups.empty()) throw std::runtime_error(cell + " has no constraint arcs");
  auto load = [&](const std::string& dir, const std::string& name) {
    std::vector<TableSet> sets;
    for (const auto& group : groups) {
      sets.push_back(load_tables(dir + "/" + name + "/" + cell + "/" + group + ".json"));
      if (sets.back().config != name) throw std::runtime_error(dir + "/" + name + "/" + cell + "/" + group + ".json holds " + sets.back().config);
    }
    return sets;
  };
  const auto reference = load(root, config.name);
  std::vector<std::pair<std::string, std::vector<TableSet>>> variants;
  std::vector<TableSet> every = reference;
  for (const auto& variant : compare::floor_variants(config)) {
    // the leakage hold does not enter a constraint run
    if (variant.hold_scale != config.hold_scale) continue;
    variants.emplace_back(variant.name, load(root, variant.name));
    every.insert(every.end(), variants.back().second.begin(), variants.back().second.end());
  }
  auto floors = compare::constraint_floors(reference, variants, liberty::parse_numbers(arguments.get("slews")));
  std::string report = "# " + arguments.line + "\n" + compare::floor_summary(floors) + compare::constraint_cost(every);
  if (arguments.options.count("kept")) {
    auto comparison = compare::compare_rerun(load(arguments.get("kept"), config.name), reference, 0.01, 0.5);
    report += comparison.text;
  }
  write_file(arguments.get("report"), report);
  write_file(arguments.get("sensitive"), compare::constraint_sensitive(floors, config.corner, search_end_width / 1e-12));
  std::cout << report;
  return 0;
}

// The runs and CPU time of a batch before it starts: its entries from the skeleton, and the runs per
// entry and CPU time per run of the batches of the same group already made (the history).
int plan(const Arguments& arguments) {
  auto env = environment();
  auto config = chosen_config(arguments, env);
  const std::string cell = arguments.get("cell");
  const std::string group = arguments.get("group");
  auto header = liberty::read_kit_header(liberty::kit_header_path(env.flow_home, config.kit, config.corner));
  const auto skeleton = liberty::parse_file(env.source_dir + "/cells/" + cell + ".lib");
  const auto sequential = read_cell(skeleton_cell(skeleton));
  const auto added = read_added_slews(env.source_dir + "/cells/added_slews.tsv", config.corner, kit_cell_name(config.kit, cell));
  std::vector<double> slews, loads;
  if (arguments.options.count("slews")) slews = liberty::parse_numbers(arguments.get("slews"));
  if (arguments.options.count("loads")) loads = liberty::parse_numbers(arguments.get("loads"));
  auto count = [&](const std::vector<double>& grid) { return slews.empty() ? grid.size() : slews.size(); };
  const std::size_t load_count = loads.empty() ? header.delay_loads.size() : loads.size();

  std::size_t entries = 0;
  const bool constraint = !job_group(group).empty();
  if (constraint) {
    for (const auto& stimulus : constraint_stimuli(sequential))
      if (stimulus.group == group)
        entries += stimulus.timing_type == "min_pulse_width" ? count(header.pulse_slews)
                                                             : count(header.constrained_slews) * count(header.related_slews);
  } else {
    bool known = false;
    for (const auto& name : cell_groups()) known = known || name == group;
    if (!known) throw std::runtime_error("unknown arc group " + group);
    for (const auto& stimulus : derive_stimuli(sequential)) {
      if (stimulus.group != group) continue;
      if (stimulus.kind == ArcKind::output)
        entries += count(header.delay_slews) * load_count * std::max<std::size_t>(1, stimulus.power.size());
      else if (stimulus.kind == ArcKind::hidden) {
        auto extra = added.find(stimulus.arc);
        entries += slews.empty() && extra != added.end() ? with_added_slews(header.passive_slews, extra->second).size()
                                                         : count(header.passive_slews);
      }
      else entries += 1;
    }
  }

  // the history: every batch file of the group under the given folders that was made by the same
  // kind of configuration (a corner's reference, or the same floor rerun of another corner)
  auto kind_of = [](const std::string& name, const std::string& corner) {
    return name.rfind(corner, 0) == 0 ? name.substr(corner.size()) : name;
  };
  const std::string kind = kind_of(config.name, config.corner);
  std::vector<TableSet> history;
  for (const auto& dir : split_list(arguments.get("history"))) {
    if (!fs::is_directory(dir)) throw std::runtime_error("no history folder " + dir);
    for (const auto& item : fs::recursive_directory_iterator(dir)) {
      // a functional job is planned from its group's batches as well
      const std::string file = item.path().filename().string();
      if (file != group + ".json" && !(constraint && file == job_group(group) + ".json")) continue;
      auto batch = load_tables(item.path().string());
      if (kind_of(batch.config, batch.corner) == kind) history.push_back(batch);
    }
  }
  const auto estimate = compare::plan_estimate(entries, constraint ? job_group(group) : group, history);
  std::cout << compare::plan_text(estimate, cell + " " + config.name + " " + group);
  return estimate.fits ? 0 : 1;
}

int kit_median(const Arguments& arguments) {
  auto env = environment();
  const std::string corner = arguments.get("corner");
  auto ours = liberty::parse_file(arguments.get("lib"));
  auto kit = liberty::parse_file(liberty::kit_header_path(env.flow_home, "asap7", corner));
  auto result = compare::compare_power_with_kit(ours, kit);
  std::string report = "# " + arguments.line + "\n" + compare::report(result, 0.40) +
                       compare::leakage_report(compare::leakage_against_kit(ours, kit));
  write_file(arguments.get("report"), report);
  std::cout << report;
  return compare::passes(result, 0.40) ? 0 : 1;
}

// the nth-power fit of the output-stage devices of one cell in one configuration
int devices(const Arguments& arguments) {
  auto env = environment();
  auto config = chosen_config(arguments, env);
  auto setup = make_setup(env, config, arguments.get("cell"));
  setup.cache = std::make_shared<cache::Store>(cache::Store::from_environment());
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const auto fingers = netlist::output_stage(setup.cell, "xdut", cell.output);
  const std::string run_dir = arguments.get_or("run-dir", "build/run/devices/" + config.name + "/" + arguments.get("cell"));
  auto set = fit_devices(setup, fingers, run_dir);
  save_devices(set, arguments.get("out"));
  setup.cache->evict();

  char line[512];
  std::snprintf(line, sizeof line, "%s %s: %zu output-stage fingers, %g V, %g C\n", arguments.get("cell").c_str(),
                config.name.c_str(), fingers.size(), set.vdd, set.temperature);
  std::string text = line;
  for (const auto& device : set.devices) {
    double worst = 0;
    for (const auto& point : device.playback)
      worst = std::max(worst, std::fabs(point.modelled - point.simulated) / device.largest_current);
    const auto& model = device.fit.model;
    std::snprintf(line, sizeof line,
                  "  %s nfin=%g: V_T %.4f V, n %.3f, B %.4g, K %.4f, m %.3f, lambda %.4f; residuals rms %.2f %%, largest "
                  "%.2f %% of %.4g A over %d points; %zu unseen biases within %.2f %%\n",
                  device.pmos ? "pmos" : "nmos", device.fins, model.vt, model.n, model.b, model.k, model.m, model.lambda,
                  100 * device.fit.rms / device.largest_current, 100 * device.fit.largest / device.largest_current,
                  device.largest_current, device.fit.points, device.playback.size(), 100 * worst);
    text += line;
  }
  if (arguments.options.count("report")) write_file(arguments.get("report"), "# " + arguments.line + "\n" + text);
  std::cout << text;
  return 0;
}

std::string made_by(const Arguments& arguments) {
  return arguments.options.count("target") ? "make " + arguments.get("target") + ": " + arguments.line : arguments.line;
}

// the short-circuit share of every output arc of the given cells and configurations
int sc_report(const Arguments& arguments) {
  std::vector<compare::ShareSummary> summaries;
  for (const auto& cell : split_list(arguments.get("cells")))
    for (const auto& config : split_list(arguments.get("configs")))
      for (const std::string group : {"clk_q_rise", "clk_q_fall"}) {
        auto tables = load_tables(arguments.get("tables") + "/" + config + "/" + cell + "/" + group + ".json");
        auto devices = load_devices(arguments.get("devices") + "/" + config + "/" + cell + ".json");
        auto found = compare::summarize_shares(tables, devices);
        summaries.insert(summaries.end(), found.begin(), found.end());
      }
  const std::string text = compare::share_report(summaries, made_by(arguments));
  write_file(arguments.get("out"), text);
  std::cout << text;
  return 0;
}

// both sides of every leakage state of the corners' references, with their floors
int leakage_report(const Arguments& arguments) {
  auto env = environment();
  auto run = compare::read_run_file(arguments.get("run"), env);
  std::vector<compare::LeakageState> states;
  const std::string folder = arguments.get("tables");
  for (const auto& corner : split_list(arguments.get("corners")))
    for (const auto& cell : split_list(arguments.get("cells"))) {
      auto config = compare::find_config(run, env, corner);
      if (!compare::is_corner_reference(run, config, env))
        throw std::runtime_error(config.name + " is not the standard configuration of a corner, so it has no floors");
      auto reference = load_tables(folder + "/" + config.name + "/" + cell + "/leakage.json");
      std::vector<TableSet> floors;
      for (const auto& variant : compare::floor_variants(config))
        floors.push_back(load_tables(folder + "/" + variant.name + "/" + cell + "/leakage.json"));
      auto found = compare::leakage_states(reference, floors);
      states.insert(states.end(), found.begin(), found.end());
    }
  const std::string text = compare::leakage_sides_report(states, made_by(arguments));
  write_file(arguments.get("out"), text);
  std::cout << text;
  return 0;
}

// report_power of the register with our libraries and the kit's, from DIR/CORNER/power_ours.txt and
// DIR/CORNER/power_kit.txt
int register_power(const Arguments& arguments) {
  std::vector<compare::CornerPower> corners;
  for (const auto& corner : split_list(arguments.get("corners"))) {
    const std::string folder = arguments.get("folder") + "/" + corner;
    corners.push_back({corner, compare::parse_power_report(read_file(folder + "/power_ours.txt")),
                       compare::parse_power_report(read_file(folder + "/power_kit.txt"))});
  }
  const std::string text = compare::register_power_report(corners, made_by(arguments));
  write_file(arguments.get("out"), text);
  std::cout << text;
  return 0;
}

// the side checks of the output arcs of the given cells and configurations
int history_report(const Arguments& arguments) {
  std::vector<TableSet> sets;
  for (const auto& config : split_list(arguments.get("configs")))
    for (const auto& cell : split_list(arguments.get("cells")))
      for (const std::string group : {"hidden_clock", "hidden_data"})
        sets.push_back(load_tables(arguments.get("tables") + "/" + config + "/" + cell + "/" + group + ".json"));
  const std::string text = compare::history_report(sets, made_by(arguments));
  write_file(arguments.get("out"), text);
  std::cout << text;
  return 0;
}

// the constraint jobs of a cell, for the Makefile
int constraint_jobs(const Arguments& arguments) {
  for (const auto& job : used_constraint_groups(environment(), arguments.get("cell"))) std::cout << job << "\n";
  return 0;
}

int side_report(const Arguments& arguments) {
  std::vector<TableSet> sets;
  for (const auto& config : split_list(arguments.get("configs")))
    for (const auto& cell : split_list(arguments.get("cells")))
      for (const std::string group : {"clk_q_rise", "clk_q_fall"})
        sets.push_back(load_tables(arguments.get("tables") + "/" + config + "/" + cell + "/" + group + ".json"));
  const std::string text = compare::side_input_report(sets, made_by(arguments));
  write_file(arguments.get("out"), text);
  std::cout << text;
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    auto arguments = parse_arguments(argc, argv);
    if (arguments.command == "simulate") return simulate(arguments);
    if (arguments.command == "configs") return configs(arguments);
    if (arguments.command == "arcs") return arcs(arguments);
    if (arguments.command == "floors") return floors(arguments);
    if (arguments.command == "report") return report(arguments);
    if (arguments.command == "write") return write(arguments);
    if (arguments.command == "merge") return merge(arguments);
    if (arguments.command == "pending-check") return pending_check(arguments);
    if (arguments.command == "summary") return summary(arguments);
    if (arguments.command == "playback") return playback(arguments);
    if (arguments.command == "kit-median") return kit_median(arguments);
    if (arguments.command == "devices") return devices(arguments);
    if (arguments.command == "sc-report") return sc_report(arguments);
    if (arguments.command == "leakage-report") return leakage_report(arguments);
    if (arguments.command == "side-report") return side_report(arguments);
    if (arguments.command == "history-report") return history_report(arguments);
    if (arguments.command == "constraint-jobs") return constraint_jobs(arguments);
    if (arguments.command == "constraint-gate") return constraint_gate(arguments);
    if (arguments.command == "constraint-floors") return constraint_floors(arguments);
    if (arguments.command == "plan") return plan(arguments);
    if (arguments.command == "register-power") return register_power(arguments);
    std::cerr << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "crossrun: " << error.what() << "\n";
    return 1;
  }
}
