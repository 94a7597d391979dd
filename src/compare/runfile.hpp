#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterise/config.hpp"

namespace crossrun::compare {

using characterise::Config;

// A run file: one reference configuration and the candidates that change it.
struct RunFile {
  std::string path;
  Config reference;
  std::vector<Config> candidates;
  std::map<std::string, double> corner_temperature;   // nom_temperature of each kit header in use
};

RunFile read_run_file(const std::string& path, const characterise::Environment& env);

double temperature_of(const RunFile& run, const Config& config);

// same simulation whatever the name
bool same_simulation(const RunFile& run, const Config& a, const Config& b);

// the reference rerun with reltol / 10, with the other integration method, with half the step and
// with leakage holds twice as long
std::vector<Config> floor_variants(const Config& config);

// A configuration whose floors are run: the reference options at a corner with its own model card
// and temperature, which is what a written Liberty corner is made from.
bool is_corner_reference(const RunFile& run, const Config& config, const characterise::Environment& env);

// One change at a time from the reference to a candidate, in the order model file, temperature,
// VDD with its kit header, options. Each step names what it changed; the last step is the candidate.
struct Step {
  Config config;
  std::string change;   // models, temperature, corner or options
};
std::vector<Step> split(const RunFile& run, const Config& candidate);

// every configuration that the run file needs simulated, each once, in a fixed order
std::vector<Config> all_configs(const RunFile& run, const characterise::Environment& env);
Config find_config(const RunFile& run, const characterise::Environment& env, const std::string& name);

}  // namespace crossrun::compare
