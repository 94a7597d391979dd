#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "cache/cache.hpp"
#include "liberty/header.hpp"
#include "netlist/netlist.hpp"

namespace crossrun::characterise {

struct Environment {
  std::string pdk_root;
  std::string flow_home;
  std::string source_dir;   // the project's root, for decks/ and cells/
};

// the project's folder: CROSSRUN_SOURCE_DIR from the environment, else the folder it was built from
std::string source_folder();
Environment environment();

// One simulation configuration: a corner's kit header (VDD, grids, thresholds and its temperature)
// with a model card and simulator options.
struct Config {
  std::string name = "tt";
  std::string kit = "asap7";
  std::string corner = "tt";
  std::optional<double> temperature;   // the corner's nom_temperature when absent
  std::string models;
  std::string osdi;
  double reltol = 1e-4;
  double abstol = 1e-11;      // amperes; ngspice's 1 pA stalled leakage holds on nodes between off devices
  std::string method = "gear";
  double step_divisor = 20;   // maximum step = fastest edge of the event / step_divisor
  double max_step_scale = 1;  // scales that step and the step of conditioning runs and leakage holds
  double hold_scale = 1;      // scales the length of leakage holds

  bool same_options(const Config& other) const;
};

Config reference_config(const Environment& env, const std::string& kit, const std::string& corner);
std::string corner_models(const Environment& env, const std::string& kit, const std::string& corner);

// What every job of one cell at one configuration shares.
struct Setup {
  Environment env;
  Config config;
  liberty::Header header;
  netlist::PreparedCell cell;                 // with a source probe on every output-stage finger
  std::vector<netlist::OutputFinger> fingers;
  std::string skeleton_path;
  std::vector<double> output_loads;      // the kit's grid scaled to the cell's drive; empty: the kit's
  std::map<std::string, std::vector<double>> added_slews;   // by hidden arc, in ps: cells/added_slews.tsv at this corner
  std::shared_ptr<cache::Store> cache;   // none: every run goes to ngspice

  double temperature() const { return config.temperature.value_or(header.temperature); }
  const std::vector<double>& loads() const { return output_loads.empty() ? header.delay_loads : output_loads; }
};

Setup make_setup(const Environment& env, const Config& config, const std::string& cell);

// The slews that the file adds to the kit's passive grid at `corner` for the hidden arcs of
// `kit_cell`, by arc, in ps. Each line is a corner, an arc, its slews separated by commas and a
// reason, tab-separated; # starts a comment. Throws on a missing file, a line of other fields, a
// corner the kit lacks, a slew that is not a positive number, an empty reason, or an arc named
// twice at a corner.
std::map<std::string, std::vector<double>> read_added_slews(const std::string& path, const std::string& corner,
                                                            const std::string& kit_cell);

// The grid with the added slews in order. Throws on a slew on the grid, outside its first and last
// points, or added twice.
std::vector<double> with_added_slews(const std::vector<double>& grid, const std::vector<double>& added);

std::vector<double> drive_loads(const liberty::Header& header, const std::string& max_capacitance);

// one line that tells two configurations apart by what they simulate
std::string describe(const Config& config, const liberty::Header& header);

std::string short_cell_name(const std::string& kit_name);
std::string kit_cell_name(const std::string& kit, const std::string& short_name);

}  // namespace crossrun::characterise
