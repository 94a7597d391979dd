#include "compare/delta_report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "characterise/config.hpp"
#include "characterise/simulate.hpp"

namespace crossrun::compare {

namespace {

std::string word(const std::string& text, std::size_t index) {
  std::istringstream words(text);
  std::string item;
  for (std::size_t k = 0; k <= index; ++k) {
    if (!(words >> item)) return "";
  }
  return item;
}

std::string percent(double fraction) {
  if (std::isinf(fraction)) return fraction > 0 ? "+inf" : "-inf";
  char text[32];
  std::snprintf(text, sizeof text, "%+.3g %%", 100 * fraction);
  return text;
}

const std::vector<std::string>& categories() {
  static const std::vector<std::string> names = {"delay", "transition", "power", "hidden", "capacitance", "leakage"};
  return names;
}

// the floors that class a comparison: each side's own where it has them, else its corner's
class Floors {
 public:
  Floors(const RunFile& run, const characterise::Environment& env, const std::string& root, const std::string& cell)
      : root_(root), cell_(cell) {
    for (const auto& config : all_configs(run, env)) {
      if (is_corner_reference(run, config, env) && !corner_reference_.count(config.corner)) {
        corner_reference_.emplace(config.corner, config);
      }
    }
  }

  // the floor set that stands for a configuration, and its name
  std::pair<const FloorSet*, std::string> of(const Config& config) {
    auto found = corner_reference_.find(config.corner);
    if (found == corner_reference_.end()) return {nullptr, ""};
    const Config& reference = found->second;
    auto loaded = sets_.find(reference.name);
    if (loaded == sets_.end()) {
      loaded = sets_.emplace(reference.name, std::make_unique<FloorSet>(floors_of(root_, reference, cell_))).first;
    }
    return {loaded->second.get(), reference.name};
  }

 private:
  std::string root_;
  std::string cell_;
  std::map<std::string, Config> corner_reference_;
  std::map<std::string, std::unique_ptr<FloorSet>> sets_;
};

std::string summary_row(const std::string& candidate, const std::string& step, const std::string& cell,
                        const Comparison& comparison) {
  std::map<std::string, std::size_t> above;
  for (const auto& delta : comparison.deltas) {
    if (delta.above) ++above[category(delta)];
  }
  char text[320];
  std::snprintf(text, sizeof text, "%-16s %-28s %-9s %6zu %6zu", candidate.c_str(), step.c_str(), cell.c_str(),
                comparison.deltas.size(), comparison.above);
  std::string row = text;
  for (const auto& name : categories()) {
    std::snprintf(text, sizeof text, " %5zu", above[name]);
    row += text;
  }
  std::snprintf(text, sizeof text, " %5zu %5zu %5zu  ", comparison.unclassed,
                comparison.only_reference.size() + comparison.only_candidate.size(), comparison.failed.size());
  row += text;
  if (comparison.has_largest) row += percent(comparison.largest.relative) + " " + comparison.largest.point;
  return row + "\n";
}

std::string header_row() {
  char text[320];
  std::snprintf(text, sizeof text, "%-16s %-28s %-9s %6s %6s %5s %5s %5s %5s %5s %5s %5s %5s %5s  %s\n", "candidate",
                "step", "cell", "points", "above", "delay", "slew", "power", "hiddn", "cap", "leak", "nofl", "1side",
                "fail", "largest delta");
  return text;
}

}  // namespace

std::vector<characterise::TableSet> config_tables(const std::string& root, const std::string& config,
                                                  const std::string& cell) {
  std::vector<characterise::TableSet> sets;
  for (const auto& group : characterise::cell_groups()) {
    sets.push_back(characterise::load_tables(root + "/" + config + "/" + cell + "/" + group + ".json"));
    if (sets.back().config != config)
      throw std::runtime_error(root + "/" + config + "/" + cell + "/" + group + ".json holds tables of " + sets.back().config);
  }
  return sets;
}

// A point that a rerun lacks although its arc failed nowhere means the rerun covered another grid.
FloorSet floors_of(const std::string& root, const Config& config, const std::string& cell) {
  auto reference = flatten(config_tables(root, config.name, cell));
  std::vector<Variant> variants;
  for (const auto& variant : floor_variants(config)) {
    variants.push_back({variant.name, flatten(config_tables(root, variant.name, cell))});
  }
  auto floors = option_floors(reference, variants);
  auto stray = unexplained_missing(floors, reference);
  if (!stray.empty())
    throw std::runtime_error(config.name + " of " + cell + ": " + std::to_string(stray.size()) +
                             " points are missing from a rerun whose arc did not fail, first " + stray.front());
  return floors;
}

std::string sensitive_list(const FloorSet& floors, const std::string& corner) {
  std::string text;
  for (const auto& arc : option_sensitivity(floors)) {
    if (!arc.sensitive) continue;
    char move[96];
    std::snprintf(move, sizeof move, "moves %s (%+.4g) by %s", percent(arc.relative).c_str(), arc.move, arc.variant.c_str());
    text += corner + "/" + arc.arc + "\t" + arc.point + "\t" + move + "\n";
  }

  // An arc whose rerun failed has no floor, so it cannot be shown to hold the bound. An arc that
  // failed in the reference is left out of the Liberty and listed there instead.
  for (const auto& [arc, where] : floors.failed) {
    if (std::find(where.begin(), where.end(), "reference") != where.end()) continue;
    std::string reruns;
    for (const auto& name : where) reruns += (reruns.empty() ? "" : ", ") + name;
    text += corner + "/" + arc + "\t-\tno floor, the rerun failed in " + reruns + "\n";
  }
  return text;
}

std::vector<std::string> unexplained_missing(const FloorSet& floors, const PointSet& reference) {
  std::vector<std::string> points;
  for (const auto& [name, variants] : floors.missing) {
    const auto& arc = reference.points.at(name).arc;
    if (!floors.failed.count(arc)) points.push_back(name);
  }
  return points;
}

std::string category(const Delta& delta) {
  const std::string& kind = delta.kind;
  if (kind == "cell_rise" || kind == "cell_fall") return "delay";
  if (kind == "rise_transition" || kind == "fall_transition") return "transition";
  if (kind == "rise_power" || kind == "fall_power") return word(delta.point, 2) == "-" ? "hidden" : "power";
  if (kind == "rise_capacitance" || kind == "fall_capacitance") return "capacitance";
  if (kind == "leakage") return "leakage";
  throw std::runtime_error("no category for " + delta.point);
}

std::string delta_report(const RunFile& run, const characterise::Environment& env, const std::vector<std::string>& cells,
                         const std::string& root, const std::string& command) {
  std::string rows, histograms;
  std::vector<std::string> floor_names;
  for (const auto& cell : cells) {
    const std::string short_name = characterise::short_cell_name(characterise::kit_cell_name(run.reference.kit, cell));
    Floors floors(run, env, root, cell);
    std::map<std::string, PointSet> points;
    auto points_of = [&](const Config& config) -> const PointSet& {
      auto found = points.find(config.name);
      if (found == points.end()) found = points.emplace(config.name, flatten(config_tables(root, config.name, cell))).first;
      return found->second;
    };
    auto compare_configs = [&](const Config& before, const Config& after) {
      std::vector<const FloorSet*> sets;
      for (const Config* side : {&before, &after}) {
        auto [set, name] = floors.of(*side);
        if (set && std::find(sets.begin(), sets.end(), set) == sets.end()) sets.push_back(set);
        if (set && std::find(floor_names.begin(), floor_names.end(), name) == floor_names.end()) floor_names.push_back(name);
      }
      return compare_points(points_of(before), points_of(after), sets);
    };

    for (const auto& candidate : run.candidates) {
      auto steps = split(run, candidate);
      const Config* before = &run.reference;
      if (steps.size() > 1) {
        for (const auto& step : steps) {
          rows += summary_row(candidate.name, step.change + " " + step.config.name, short_name,
                              compare_configs(*before, step.config));
          before = &step.config;
        }
      }
      auto whole = compare_configs(run.reference, candidate);
      rows += summary_row(candidate.name, steps.size() > 1 ? "whole" : steps.front().change, short_name, whole);
      histograms += delta_section(whole) + "\n";
    }
  }

  std::string text = "# " + command + "\n";
  text += "Deltas of " + run.path + " against its reference " + run.reference.name + ". A delta is above the floor\n";
  text += "when it exceeds the option floor (reltol / 10, the other method, half the step, twice the hold) of either side's\n";
  std::string used;
  for (const auto& name : floor_names) used += (used.empty() ? "" : ", ") + name;
  text += "corner reference. Floors used: " + used + ". Columns from delay to leak count the entries above\n";
  text += "the floor by kind, nofl those with no floor, 1side those written on one side only and fail the\n";
  text += "arcs that failed on either side.\n\n";
  text += header_row() + rows + "\n" + histograms;
  return text;
}

}  // namespace crossrun::compare
