#include "compare/runfile.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "liberty/header.hpp"

namespace crossrun::compare {

namespace fs = std::filesystem;

namespace {

const std::set<std::string> reference_keys = {"name", "kit", "corner", "temperature", "models", "osdi",
                                              "reltol", "method", "max_step_scale"};
const std::set<std::string> candidate_keys = {"name", "corner", "temperature", "models", "reltol", "method",
                                              "max_step_scale"};

struct Reader {
  std::string path;

  [[noreturn]] void fail(const toml::node& node, const std::string& message) const {
    throw std::runtime_error(path + ":" + std::to_string(node.source().begin.line) + ": " + message);
  }
  [[noreturn]] void fail_line(int line, const std::string& message) const {
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
  }

  std::string text(const toml::node& node, const std::string& key) const {
    auto value = node.value<std::string>();
    if (!value || !node.is_string()) fail(node, key + " must be a string");
    return *value;
  }

  double number(const toml::node& node, const std::string& key) const {
    if (!node.is_number()) fail(node, key + " must be a number");
    return *node.value<double>();
  }

  // $PDK_ROOT, ${FLOW_HOME} and the like from the environment
  std::string expand(const toml::node& node, const std::string& value) const {
    std::string out;
    for (std::size_t at = 0; at < value.size();) {
      if (value[at] != '$') {
        out += value[at++];
        continue;
      }
      std::size_t begin = at + 1, end;
      if (begin < value.size() && value[begin] == '{') {
        end = value.find('}', begin);
        if (end == std::string::npos) fail(node, "unclosed ${ in " + value);
        ++begin;
      } else {
        end = begin;
        while (end < value.size() && (std::isalnum(static_cast<unsigned char>(value[end])) || value[end] == '_')) ++end;
      }
      const std::string name = value.substr(begin, end - begin);
      const char* found = std::getenv(name.c_str());
      if (name.empty() || !found || !*found) fail(node, "environment variable " + name + " is not set");
      out += found;
      at = end + (value[end] == '}' ? 1 : 0);
    }
    return out;
  }

  void apply(const toml::table& table, const std::set<std::string>& allowed, Config& config, bool& corner_set,
             bool& temperature_set) const {
    for (const auto& [key, node] : table) {
      const std::string name(key.str());
      if (!allowed.count(name)) fail(node, "unknown key " + name);
      if (name == "name") {
        config.name = text(node, name);
        if (config.name.empty() ||
            config.name.find_first_not_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_-") !=
                std::string::npos)
          fail(node, "name " + config.name + " must be letters, digits, - and _");
      } else if (name == "kit") {
        config.kit = text(node, name);
        if (config.kit != "asap7") fail(node, "unknown kit " + config.kit);
      } else if (name == "corner") {
        config.corner = text(node, name);
        if (config.corner != "tt" && config.corner != "ss" && config.corner != "ff")
          fail(node, "unknown corner " + config.corner + " of " + config.kit);
        corner_set = true;
      } else if (name == "temperature") {
        double value = number(node, name);
        if (!(value >= -60 && value <= 200)) fail(node, "temperature " + std::to_string(value) + " C is out of range");
        config.temperature = value;
        temperature_set = true;
      } else if (name == "models" || name == "osdi") {
        std::string file = expand(node, text(node, name));
        if (!fs::is_regular_file(file)) fail(node, name + " file " + file + " does not exist");
        (name == "models" ? config.models : config.osdi) = file;
      } else if (name == "reltol") {
        config.reltol = number(node, name);
        if (!(config.reltol > 0 && config.reltol < 0.1)) fail(node, "reltol must lie between 0 and 0.1");
      } else if (name == "method") {
        config.method = text(node, name);
        if (config.method != "gear" && config.method != "trap") fail(node, "method must be gear or trap");
      } else if (name == "max_step_scale") {
        config.max_step_scale = number(node, name);
        if (!(config.max_step_scale > 0 && config.max_step_scale <= 4))
          fail(node, "max_step_scale must lie above 0 and at most 4");
      }
    }
    if (config.name.empty() || !table.contains("name")) fail_line(table.source().begin.line, "a configuration needs a name");
  }
};

bool same_file(const std::string& a, const std::string& b) {
  std::error_code error;
  return a == b || fs::equivalent(a, b, error);
}

}  // namespace

RunFile read_run_file(const std::string& path, const characterise::Environment& env) {
  if (!fs::is_regular_file(path)) throw std::runtime_error("run file " + path + " does not exist");
  Reader reader{path};
  toml::table document;
  try {
    document = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    reader.fail_line(static_cast<int>(error.source().begin.line), std::string(error.description()));
  }

  for (const auto& [key, node] : document) {
    if (key.str() != "reference" && key.str() != "candidate") reader.fail(node, "unknown key " + std::string(key.str()));
  }
  const toml::table* reference = document["reference"].as_table();
  if (!reference) reader.fail_line(1, "a run file needs one [reference] table");

  RunFile run;
  run.path = path;
  bool corner_set = false, temperature_set = false;
  run.reference = characterise::reference_config(env, "asap7", "tt");
  run.reference.name.clear();
  reader.apply(*reference, reference_keys, run.reference, corner_set, temperature_set);
  if (!reference->contains("models")) run.reference.models = characterise::corner_models(env, run.reference.kit, run.reference.corner);

  std::set<std::string> names = {run.reference.name};
  if (const auto* candidates = document["candidate"].node()) {
    const toml::array* list = candidates->as_array();
    if (!list) reader.fail(*candidates, "candidates are [[candidate]] tables");
    for (const auto& node : *list) {
      const toml::table* table = node.as_table();
      if (!table) reader.fail(node, "a candidate must be a table");
      Config candidate = run.reference;
      candidate.name.clear();
      bool corner_changed = false, temperature_given = false;
      reader.apply(*table, candidate_keys, candidate, corner_changed, temperature_given);
      // a new corner brings its own temperature unless the candidate names one
      if (corner_changed && !temperature_given) candidate.temperature.reset();
      if (!names.insert(candidate.name).second) reader.fail(*table, "configuration " + candidate.name + " is named twice");
      run.candidates.push_back(candidate);
    }
  }

  std::set<std::string> corners = {run.reference.corner};
  for (const auto& candidate : run.candidates) corners.insert(candidate.corner);
  for (const auto& corner : corners) {
    run.corner_temperature[corner] =
        liberty::read_kit_header(liberty::kit_header_path(env.flow_home, run.reference.kit, corner)).temperature;
  }
  for (std::size_t k = 0; k < run.candidates.size(); ++k) {
    if (same_simulation(run, run.candidates[k], run.reference)) {
      const auto& table = *document["candidate"].as_array()->at(k).as_table();
      reader.fail(table, "candidate " + run.candidates[k].name + " changes nothing");
    }
  }
  return run;
}

double temperature_of(const RunFile& run, const Config& config) {
  if (config.temperature) return *config.temperature;
  auto found = run.corner_temperature.find(config.corner);
  if (found == run.corner_temperature.end()) throw std::runtime_error("no kit header read for corner " + config.corner);
  return found->second;
}

bool same_simulation(const RunFile& run, const Config& a, const Config& b) {
  return a.kit == b.kit && a.corner == b.corner && same_file(a.models, b.models) && same_file(a.osdi, b.osdi) &&
         temperature_of(run, a) == temperature_of(run, b) && a.same_options(b);
}

std::vector<Config> floor_variants(const Config& config) {
  Config tight = config, method = config, step = config, hold = config;
  tight.name = config.name + ".reltol";
  tight.reltol = config.reltol / 10;
  method.name = config.name + ".method";
  method.method = config.method == "gear" ? "trap" : "gear";
  step.name = config.name + ".step";
  step.max_step_scale = config.max_step_scale / 2;
  hold.name = config.name + ".hold";
  hold.hold_scale = config.hold_scale * 2;
  return {tight, method, step, hold};
}

bool is_corner_reference(const RunFile& run, const Config& config, const characterise::Environment& env) {
  Config standard = characterise::reference_config(env, config.kit, config.corner);
  return same_simulation(run, config, standard);
}

std::vector<Step> split(const RunFile& run, const Config& candidate) {
  const Config& reference = run.reference;
  std::vector<Step> steps;
  Config current = reference;
  auto add = [&](Config next, const std::string& change) {
    if (same_simulation(run, next, current)) return;
    next.name = candidate.name + "." + change;
    steps.push_back({next, change});
    current = next;
  };

  Config next = current;
  next.models = candidate.models;
  add(next, "models");
  next.temperature = temperature_of(run, candidate);
  add(next, "temperature");
  next.corner = candidate.corner;
  next.temperature = candidate.temperature;
  add(next, "corner");
  next.reltol = candidate.reltol;
  next.method = candidate.method;
  next.max_step_scale = candidate.max_step_scale;
  next.hold_scale = candidate.hold_scale;
  add(next, "options");

  if (steps.empty()) throw std::runtime_error("candidate " + candidate.name + " changes nothing");
  steps.back().config = candidate;

  // a step that some named configuration already simulates takes its name
  std::vector<const Config*> named = {&run.reference};
  for (const auto& other : run.candidates) named.push_back(&other);
  for (auto& step : steps) {
    for (const Config* other : named) {
      if (same_simulation(run, step.config, *other)) {
        step.config.name = other->name;
        break;
      }
    }
  }
  return steps;
}

std::vector<Config> all_configs(const RunFile& run, const characterise::Environment& env) {
  std::vector<Config> configs;
  auto add = [&](const Config& config) {
    for (const auto& known : configs) {
      if (known.name == config.name || same_simulation(run, known, config)) return;
    }
    configs.push_back(config);
  };
  add(run.reference);
  for (const auto& candidate : run.candidates) add(candidate);
  for (const auto& candidate : run.candidates) {
    for (const auto& step : split(run, candidate)) add(step.config);
  }
  const std::size_t simulated = configs.size();
  for (std::size_t k = 0; k < simulated; ++k) {
    if (!is_corner_reference(run, configs[k], env)) continue;
    for (const auto& variant : floor_variants(configs[k])) add(variant);
  }
  return configs;
}

Config find_config(const RunFile& run, const characterise::Environment& env, const std::string& name) {
  for (const auto& config : all_configs(run, env)) {
    if (config.name == name) return config;
  }
  throw std::runtime_error(run.path + " has no configuration " + name);
}

}  // namespace crossrun::compare
