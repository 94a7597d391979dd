#include "compare/constraint_report.hpp"
#include "compare/delta_report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

namespace crossrun::compare {

namespace {

bool on_subgrid(const Point& point, const std::vector<double>& subgrid) {
  for (double value : point.index) {
    bool found = false;
    for (double slew : subgrid) found = found || std::fabs(slew - value) <= 1e-9 * std::max(1.0, std::fabs(slew));
    if (!found) return false;
  }
  return true;
}

PointSet restrict(PointSet set, const std::vector<double>& subgrid) {
  for (auto point = set.points.begin(); point != set.points.end();)
    point = on_subgrid(point->second, subgrid) ? std::next(point) : set.points.erase(point);
  return set;
}

}  // namespace

std::string constraint_cost(const std::vector<characterise::TableSet>& batches) {
  struct Sum {
    std::size_t entries = 0, widened = 0, estimated = 0, failed = 0;
    long runs = 0;
    double cpu = 0;
  };
  std::map<std::string, Sum> tables;                   // cell config arc
  std::map<std::string, Sum> cells;                    // cell config
  std::vector<std::string> order;
  for (const auto& batch : batches) {
    if (batch.constraint_points.empty() && batch.failures.empty())
      throw std::runtime_error("the " + batch.group + " batch of " + batch.cell + " " + batch.config + " has no constraint entry");
    for (const auto& point : batch.constraint_points) {
      const std::string cell_key = batch.cell + " " + batch.config;
      const std::string key = cell_key + " " + point.arc;
      if (!tables.count(key)) order.push_back(key);
      for (auto* sum : {&tables[key], &cells[cell_key]}) {
        ++sum->entries;
        sum->runs += point.runs;
        sum->cpu += point.cpu_seconds;
        sum->widened += point.widened;
        sum->estimated += point.estimated;
        sum->failed += !point.ok;
      }
    }
  }
  std::string text = "constraint tables: entries, runs (reference and conditioning included), runs per entry, CPU time\n";
  char line[320];
  std::snprintf(line, sizeof line, "%-78s %7s %6s %8s %9s %8s %10s %7s\n", "cell config table", "entries", "runs", "per entry",
                "CPU s", "widened", "estimated", "failed");
  text += line;
  for (const auto& key : order) {
    const auto& sum = tables.at(key);
    std::snprintf(line, sizeof line, "%-78s %7zu %6ld %8.2f %9.1f %8zu %10zu %7zu\n", key.c_str(), sum.entries, sum.runs,
                  double(sum.runs) / sum.entries, sum.cpu, sum.widened, sum.estimated, sum.failed);
    text += line;
  }
  text += "per cell and configuration\n";
  for (const auto& [key, sum] : cells) {
    std::snprintf(line, sizeof line, "%-78s %7zu %6ld %8.2f %9.1f %8zu %10zu %7zu\n", key.c_str(), sum.entries, sum.runs,
                  double(sum.runs) / sum.entries, sum.cpu, sum.widened, sum.estimated, sum.failed);
    text += line;
  }
  return text;
}

FloorSet constraint_floors(const std::vector<characterise::TableSet>& reference,
                           const std::vector<std::pair<std::string, std::vector<characterise::TableSet>>>& variants,
                           const std::vector<double>& subgrid) {
  if (subgrid.empty()) throw std::runtime_error("constraint floors need the sub-grid's slews");
  auto reference_points = restrict(flatten(reference), subgrid);
  if (reference_points.points.empty()) throw std::runtime_error("no constraint entry of the reference lies on the sub-grid");
  std::vector<Variant> sets;
  for (const auto& [name, tables] : variants) {
    auto points = flatten(tables);
    for (const auto& [point_name, point] : points.points)
      if (!on_subgrid(point, subgrid)) throw std::runtime_error("variant " + name + " has " + point_name + " off the sub-grid");
    sets.push_back({name, points});
  }
  auto floors = option_floors(reference_points, sets);
  for (const auto& [point, names] : floors.missing) {
    const auto& arc = reference_points.points.at(point).arc;
    if (!floors.failed.count(arc))
      throw std::runtime_error(point + " is missing from " + names.front() + ", whose arc did not fail");
  }
  return floors;
}

std::string constraint_sensitive(const FloorSet& floors, const std::string& corner, double end_width_ps) {
  char width[64];
  std::snprintf(width, sizeof width, "; the search ends %.3g ps wide", end_width_ps);
  std::string text;
  std::istringstream lines(sensitive_list(floors, corner));
  for (std::string line; std::getline(lines, line);)
    text += line + (line.find("\tmoves ") != std::string::npos ? width : "") + "\n";
  return text;
}

RerunComparison compare_rerun(const std::vector<characterise::TableSet>& kept, const std::vector<characterise::TableSet>& rerun,
                              double relative, double absolute) {
  auto fresh = flatten(rerun);
  std::vector<double> subgrid;
  for (const auto& [name, point] : fresh.points)
    for (double value : point.index)
      if (std::find(subgrid.begin(), subgrid.end(), value) == subgrid.end()) subgrid.push_back(value);
  auto old = restrict(flatten(kept), subgrid);
  RerunComparison comparison;
  char line[320];
  for (const auto& [name, point] : old.points) {
    auto found = fresh.points.find(name);
    if (found == fresh.points.end()) {
      if (fresh.failed_arcs.count(point.arc)) continue;
      throw std::runtime_error("the rerun lacks " + name);
    }
    const double move = found->second.value - point.value;
    const double bound = std::max(relative * std::fabs(point.value), absolute);
    ++comparison.points;
    if (std::fabs(move) > bound) {
      ++comparison.past;
      std::snprintf(line, sizeof line, "  past the bound: %s kept %.3f rerun %.3f (%+.3f ps against %.3f ps)\n", name.c_str(),
                    point.value, found->second.value, move, bound);
      comparison.text += line;
    }
    if (comparison.largest_point.empty() || std::fabs(move) > std::fabs(comparison.largest)) {
      comparison.largest = move;
      comparison.largest_point = name;
    }
  }
  for (const auto& [name, point] : fresh.points)
    if (!old.points.count(name) && !old.failed_arcs.count(point.arc)) throw std::runtime_error("the rerun has " + name + ", which the kept tables lack");
  if (comparison.points == 0) throw std::runtime_error("no point of the rerun to compare");
  std::snprintf(line, sizeof line, "rerun against the kept tables: %zu points, %zu past %.3g %% or %.3g ps, largest %+.3f ps at %s\n",
                comparison.points, comparison.past, 100 * relative, absolute, comparison.largest,
                comparison.largest_point.c_str());
  comparison.text = line + comparison.text;
  return comparison;
}

}  // namespace crossrun::compare
