#include "compare/deltas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

namespace crossrun::compare {

namespace {

std::string or_dash(const std::string& text) { return text.empty() ? "-" : text; }

std::string format(const char* pattern, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

std::string point_name(const characterise::Entry& entry, const std::vector<double>& index) {
  // setup and hold of one pin share their kinds, so a constraint's name carries its timing type
  const bool constraint = entry.kind.size() > 11 && entry.kind.compare(entry.kind.size() - 11, 11, "_constraint") == 0;
  std::string name = entry.kind + (constraint ? ":" + entry.timing_type : "") + (entry.history.empty() ? "" : "/" + entry.history) + " " + or_dash(entry.pin) + " " + or_dash(entry.related_pin) + " " + or_dash(entry.when) +
                     " " + or_dash(entry.related_pg_pin);
  if (!index.empty()) name += " @";
  for (double value : index) name += " " + format("%g", value);
  return name;
}

std::string describe(const characterise::Entry& entry) {
  return "entry " + point_name(entry, {}) + " of arc " + or_dash(entry.arc);
}

void check_axis(const characterise::Entry& entry, const std::vector<double>& axis, const char* which) {
  for (double value : axis)
    if (!std::isfinite(value)) throw std::runtime_error(describe(entry) + ": non-finite " + which + " value");
}

void add_entry(const characterise::Entry& entry, PointSet& set) {
  if (entry.kind.empty()) throw std::runtime_error("entry without kind on arc " + or_dash(entry.arc));
  if (entry.index_1.empty() && !entry.index_2.empty())
    throw std::runtime_error(describe(entry) + ": index_2 without index_1");
  check_axis(entry, entry.index_1, "index_1");
  check_axis(entry, entry.index_2, "index_2");
  const std::size_t rows = std::max<std::size_t>(entry.index_1.size(), 1);
  const std::size_t columns = std::max<std::size_t>(entry.index_2.size(), 1);
  if (entry.values.size() != rows * columns)
    throw std::runtime_error(describe(entry) + ": " + std::to_string(entry.values.size()) + " values for axes of " +
                             std::to_string(entry.index_1.size()) + " by " + std::to_string(entry.index_2.size()));

  for (std::size_t i = 0; i < rows; ++i) {
    for (std::size_t j = 0; j < columns; ++j) {
      Point point;
      point.kind = entry.kind;
      point.arc = entry.arc;
      if (!entry.index_1.empty()) point.index.push_back(entry.index_1[i]);
      if (!entry.index_2.empty()) point.index.push_back(entry.index_2[j]);
      point.value = entry.values[i * columns + j];
      point.name = point_name(entry, point.index);
      if (!std::isfinite(point.value)) throw std::runtime_error("point " + point.name + ": non-finite value");
      auto [at, added] = set.points.emplace(point.name, point);
      if (!added) throw std::runtime_error("duplicate point " + point.name + " (arcs " + at->second.arc + " and " + point.arc + ")");
    }
  }
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

void check_cell(const std::string& expected, const std::string& cell, const std::string& what) {
  if (cell != expected) throw std::runtime_error(what + " is of cell " + or_dash(cell) + ", not " + or_dash(expected));
}

// text

std::string unit_of(const std::string& kind) {
  if (kind.rfind("cell_", 0) == 0 || (kind.size() > 11 && kind.compare(kind.size() - 11, 11, "_transition") == 0) ||
      (kind.size() > 11 && kind.compare(kind.size() - 11, 11, "_constraint") == 0))
    return " ps";
  if (is_energy_kind(kind)) return " fJ";
  if (kind.find("capacitance") != std::string::npos) return " fF";
  if (kind == "leakage") return " pW";
  return "";
}

std::string percent(double fraction, bool sign) {
  if (std::isinf(fraction)) return fraction > 0 ? (sign ? "+inf %" : "inf %") : "-inf %";
  return format(sign ? "%+.3g %%" : "%.3g %%", 100.0 * fraction);
}

std::string name_list(const std::string& title, const std::vector<std::string>& names) {
  std::string text = title + " " + std::to_string(names.size());
  for (std::size_t i = 0; i < names.size() && i < 10; ++i) text += (i == 0 ? ": " : "; ") + names[i];
  if (names.size() > 10) text += "; and " + std::to_string(names.size() - 10) + " more";
  return text + "\n";
}

std::string bin_range(std::size_t bin) {
  const auto& edges = histogram_edges;
  if (bin == 0) return "(-inf, " + format("%g", edges.front()) + ")";
  if (bin == edges.size()) return "[" + format("%g", edges.back()) + ", inf)";
  return "[" + format("%g", edges[bin - 1]) + ", " + format("%g", edges[bin]) + ")";
}

}  // namespace

// points

PointSet flatten(const std::vector<characterise::TableSet>& sets) {
  PointSet result;
  for (std::size_t s = 0; s < sets.size(); ++s) {
    const auto& set = sets[s];
    if (s == 0) result.cell = set.cell;
    check_cell(result.cell, set.cell, "table set " + or_dash(set.group));
    if (!set.config.empty()) {
      if (!result.config.empty() && result.config != set.config)
        throw std::runtime_error("table sets of configs " + result.config + " and " + set.config + " flattened together");
      result.config = set.config;
    }
    for (const auto& failure : set.failures) {
      if (failure.arc.empty()) throw std::runtime_error("failure without arc: " + failure.point + ": " + failure.message);
      result.failed_arcs.insert(failure.arc);
    }
    for (const auto& entry : set.entries) add_entry(entry, result);
  }
  return result;
}

PointSet flatten(const characterise::TableSet& set) { return flatten(std::vector<characterise::TableSet>{set}); }

bool is_energy_kind(const std::string& kind) {
  return kind.size() > 6 && kind.compare(kind.size() - 6, 6, "_power") == 0;
}

double option_bound(const std::string& kind, double reference) {
  const double relative = option_relative_bound * std::fabs(reference);
  return is_energy_kind(kind) ? std::max(relative, option_energy_bound) : relative;
}

double relative_delta(double delta, double reference) {
  if (reference != 0) return delta / std::fabs(reference);
  if (delta == 0) return 0;
  return delta > 0 ? std::numeric_limits<double>::infinity() : -std::numeric_limits<double>::infinity();
}

// floors

FloorSet option_floors(const PointSet& reference, const std::vector<Variant>& variants) {
  if (variants.empty()) throw std::runtime_error("option floors of " + or_dash(reference.config) + " without variants");
  FloorSet floors;
  floors.cell = reference.cell;
  floors.config = reference.config;
  for (const auto& variant : variants) {
    if (variant.name.empty()) throw std::runtime_error("option variant without name");
    if (contains(floors.variants, variant.name)) throw std::runtime_error("option variant " + variant.name + " given twice");
    check_cell(reference.cell, variant.points.cell, "option variant " + variant.name);
    floors.variants.push_back(variant.name);
  }

  for (const auto& arc : reference.failed_arcs) floors.failed[arc].push_back("reference");
  for (const auto& variant : variants)
    for (const auto& arc : variant.points.failed_arcs) floors.failed[arc].push_back(variant.name);

  for (const auto& [name, point] : reference.points) {
    Floor floor;
    floor.kind = point.kind;
    floor.arc = point.arc;
    floor.reference = point.value;
    floor.bound = option_bound(point.kind, point.value);
    std::vector<std::string> lacking;
    bool first = true;
    for (const auto& variant : variants) {
      auto found = variant.points.points.find(name);
      if (found == variant.points.points.end() || variant.points.failed_arcs.count(point.arc)) {
        lacking.push_back(variant.name);
        continue;
      }
      const double move = found->second.value - point.value;
      const double size = std::fabs(move);
      if (first || size > floor.floor || (size == floor.floor && variant.name < floor.variant)) {
        floor.floor = size;
        floor.move = move;
        floor.variant = variant.name;
        first = false;
      }
    }
    if (lacking.empty()) {
      floors.points.emplace(name, floor);
    } else {
      floors.missing.emplace(name, lacking);
    }
  }
  return floors;
}

std::vector<ArcSensitivity> option_sensitivity(const FloorSet& floors) {
  std::map<std::string, ArcSensitivity> arcs;
  for (const auto& [name, floor] : floors.points) {
    ArcSensitivity candidate;
    candidate.arc = floor.arc;
    candidate.point = name;
    candidate.variant = floor.variant;
    candidate.move = floor.move;
    candidate.relative = relative_delta(floor.move, floor.reference);
    candidate.ratio = floor.bound > 0 ? floor.floor / floor.bound
                                      : (floor.floor > 0 ? std::numeric_limits<double>::infinity() : 0.0);
    candidate.sensitive = floor.floor > floor.bound;
    auto [at, added] = arcs.emplace(floor.arc, candidate);
    if (added) continue;
    auto& worst = at->second;
    const bool sensitive = worst.sensitive || candidate.sensitive;
    // points come by name, so on an equal ratio the first name stays
    if (candidate.ratio > worst.ratio) worst = candidate;
    worst.sensitive = sensitive;
  }
  std::vector<ArcSensitivity> result;
  for (auto& [arc, worst] : arcs) result.push_back(worst);
  std::stable_sort(result.begin(), result.end(),
                   [](const ArcSensitivity& a, const ArcSensitivity& b) { return a.ratio > b.ratio; });
  return result;
}

// comparison

Comparison compare_points(const PointSet& reference, const PointSet& candidate, const std::vector<const FloorSet*>& floors) {
  check_cell(reference.cell, candidate.cell, "candidate " + or_dash(candidate.config));
  for (const auto* floor_set : floors) {
    if (!floor_set) throw std::runtime_error("null floor set in the comparison of " + or_dash(candidate.config));
    check_cell(reference.cell, floor_set->cell, "floor set of " + or_dash(floor_set->config));
  }

  Comparison result;
  result.cell = reference.cell;
  result.reference = reference.config;
  result.candidate = candidate.config;

  std::map<std::string, FailedArc> failed;
  for (const auto& arc : reference.failed_arcs) failed[arc].reference = true;
  for (const auto& arc : candidate.failed_arcs) failed[arc].candidate = true;
  for (auto& [arc, entry] : failed) {
    entry.arc = arc;
    result.failed.push_back(entry);
  }

  for (const auto& [name, point] : reference.points) {
    if (failed.count(point.arc)) continue;
    auto found = candidate.points.find(name);
    if (found == candidate.points.end() || failed.count(found->second.arc)) {
      if (found == candidate.points.end()) result.only_reference.push_back(name);
      continue;
    }
    Delta delta;
    delta.point = name;
    delta.kind = point.kind;
    delta.arc = point.arc;
    delta.reference = point.value;
    delta.candidate = found->second.value;
    delta.delta = delta.candidate - delta.reference;
    delta.relative = relative_delta(delta.delta, delta.reference);
    for (const auto* floor_set : floors) {
      auto floor = floor_set->points.find(name);
      if (floor == floor_set->points.end()) continue;
      delta.floor = delta.classed ? std::max(delta.floor, floor->second.floor) : floor->second.floor;
      delta.classed = true;
    }
    delta.above = delta.classed && std::fabs(delta.delta) > delta.floor;
    if (!delta.classed) ++result.unclassed;
    if (delta.above) ++result.above;

    const double size = std::fabs(delta.relative), largest = std::fabs(result.largest.relative);
    if (!result.has_largest || size > largest ||
        (size == largest && std::fabs(delta.delta) > std::fabs(result.largest.delta))) {
      result.largest = delta;
      result.has_largest = true;
    }
    result.deltas.push_back(delta);
  }
  for (const auto& [name, point] : candidate.points) {
    if (failed.count(point.arc)) continue;
    if (!reference.points.count(name)) result.only_candidate.push_back(name);
  }
  return result;
}

// histogram

Histogram histogram_of_percents(const std::vector<double>& percents) {
  Histogram result;
  for (double value : percents) {
    if (std::isnan(value)) throw std::runtime_error("NaN in the relative deltas of a histogram");
    // the number of edges at or below the value, so a value on an edge counts in the bin above it
    auto bin = std::upper_bound(histogram_edges.begin(), histogram_edges.end(), value) - histogram_edges.begin();
    ++result.counts[static_cast<std::size_t>(bin)];
  }
  return result;
}

Histogram histogram(const Comparison& comparison) {
  std::vector<double> percents;
  for (const auto& delta : comparison.deltas) percents.push_back(100.0 * delta.relative);
  return histogram_of_percents(percents);
}

std::string draw(const Histogram& histogram) {
  const std::size_t largest = *std::max_element(histogram.counts.begin(), histogram.counts.end());
  std::string text;
  for (std::size_t bin = 0; bin < histogram.counts.size(); ++bin) {
    const std::size_t count = histogram.counts[bin];
    std::size_t bar = largest == 0 ? 0 : (count * 40 + largest / 2) / largest;
    if (count > 0 && bar == 0) bar = 1;
    char line[64];
    std::snprintf(line, sizeof line, "  %-12s %6zu ", bin_range(bin).c_str(), count);
    std::string row = line + std::string(bar, '#');
    row.erase(row.find_last_not_of(' ') + 1);
    text += row + "\n";
  }
  return text;
}

// report text

std::string delta_section(const Comparison& comparison) {
  const std::string reference = comparison.reference.empty() ? "reference" : comparison.reference;
  const std::string candidate = comparison.candidate.empty() ? "candidate" : comparison.candidate;
  const std::size_t compared = comparison.deltas.size();
  std::string text = or_dash(comparison.cell) + ": " + candidate + " against " + reference + "\n";
  text += "compared " + std::to_string(compared) + ": above floor " + std::to_string(comparison.above) +
          ", within floor " + std::to_string(compared - comparison.above - comparison.unclassed) + ", unclassed " +
          std::to_string(comparison.unclassed) + "\n";
  text += name_list("only in reference", comparison.only_reference);
  text += name_list("only in candidate", comparison.only_candidate);
  std::vector<std::string> failed;
  for (const auto& arc : comparison.failed)
    failed.push_back(arc.arc + " (" + (arc.reference && arc.candidate ? "both" : arc.reference ? "reference" : "candidate") + ")");
  text += name_list("failed arcs", failed);
  if (comparison.has_largest) {
    const auto& largest = comparison.largest;
    text += "largest delta " + percent(largest.relative, true) + " (" + format("%+.4g", largest.delta) +
            unit_of(largest.kind) + ") " + largest.point + "\n";
  }
  text += "relative delta, %\n" + draw(histogram(comparison));
  return text;
}

std::string floor_summary(const FloorSet& floors) {
  struct KindFloor {
    std::size_t points = 0, past = 0;
    double largest = 0, relative = 0;
  };
  std::map<std::string, KindFloor> kinds;
  for (const auto& [name, floor] : floors.points) {
    auto& kind = kinds[floor.kind];
    ++kind.points;
    kind.largest = std::max(kind.largest, floor.floor);
    kind.relative = std::max(kind.relative, relative_delta(floor.floor, floor.reference));
    if (floor.floor > floor.bound) ++kind.past;
  }

  std::string variants;
  for (const auto& name : floors.variants) variants += (variants.empty() ? "" : ", ") + name;
  std::string text = or_dash(floors.cell) + ": option floors of " + (floors.config.empty() ? "reference" : floors.config) +
                     " (" + variants + "), " + std::to_string(floors.points.size()) + " points\n";
  char line[160];
  std::snprintf(line, sizeof line, "  %-18s %6s %14s %10s %6s\n", "kind", "points", "largest", "relative", "past");
  text += line;
  for (const auto& [name, kind] : kinds) {
    std::snprintf(line, sizeof line, "  %-18s %6zu %14s %10s %6zu\n", name.c_str(), kind.points,
                  (format("%.3g", kind.largest) + unit_of(name)).c_str(), percent(kind.relative, false).c_str(), kind.past);
    text += line;
  }

  std::vector<std::string> sensitive;
  for (const auto& arc : option_sensitivity(floors)) {
    if (!arc.sensitive) continue;
    const std::string kind = floors.points.at(arc.point).kind;
    sensitive.push_back(arc.arc + " " + format("%+.3g", arc.move) + unit_of(kind) + " (" + percent(arc.relative, true) +
                        ") at " + arc.point + " by " + arc.variant);
  }
  text += name_list("sensitive arcs", sensitive);

  std::vector<std::string> missing, failed;
  for (const auto& [name, lacking] : floors.missing) {
    std::string by;
    for (const auto& variant : lacking) by += (by.empty() ? "" : ", ") + variant;
    missing.push_back(name + " (" + by + ")");
  }
  for (const auto& [arc, where] : floors.failed) {
    std::string by;
    for (const auto& variant : where) by += (by.empty() ? "" : ", ") + variant;
    failed.push_back(arc + " (" + by + ")");
  }
  text += name_list("missing, no floor", missing);
  text += name_list("failed arcs", failed);
  return text;
}

}  // namespace crossrun::compare
