#include "characterise/writer.hpp"

#include <algorithm>
#include <deque>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/cell.hpp"
#include "characterise/constraint.hpp"
#include "liberty/table.hpp"

namespace crossrun::characterise {

namespace {

const char* const delay_template = "delay_template_7x7";
const char* const power_template = "power_template_7x7";
const char* const passive_template = "passive_power_template_7x1";
const char* const constraint_template = "constraint_template_7x7";
const char* const pulse_template = "mpw_constraint_template_7x7";

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

liberty::Group table(const std::string& kind, const std::string& template_name, const Entry& entry) {
  liberty::Table values{entry.index_1, entry.index_2, entry.values};
  return liberty::table_group(kind, template_name, values);
}

void erase_groups(liberty::Group& group, const std::string& type) {
  group.groups.erase(std::remove_if(group.groups.begin(), group.groups.end(),
                                    [&](const liberty::Group& child) { return child.type == type; }),
                     group.groups.end());
}

void erase_attribute(liberty::Group& group, const std::string& name) {
  group.attributes.erase(std::remove_if(group.attributes.begin(), group.attributes.end(),
                                        [&](const liberty::Attribute& attribute) { return attribute.name == name; }),
                         group.attributes.end());
}

void set_range(liberty::Group& pin, const std::string& name, double low, double high) {
  erase_attribute(pin, name);
  pin.add_complex(name, {{number(low), false}, {number(high), false}});
}

// the whens whose tables bound a group without `when`, by pin and timing type
using Covers = std::map<std::pair<std::string, std::string>, std::vector<std::string>>;

// The entry-wise largest of the tables of the covering whens, all on one grid; none where one is
// missing or its grid differs.
std::optional<Entry> worst_of(const std::vector<const Entry*>& entries, const std::string& pin, const std::string& related,
                              const std::string& timing_type, const std::string& kind, const std::vector<std::string>& whens) {
  std::optional<Entry> worst;
  for (const auto& when : whens) {
    const Entry* found = nullptr;
    for (const auto* entry : entries)
      if (entry->kind == kind && entry->pin == pin && entry->related_pin == related && entry->when == when &&
          entry->timing_type == timing_type)
        found = entry;
    if (!found) return std::nullopt;
    if (!worst) {
      worst = *found;
      worst->when.clear();
      continue;
    }
    if (found->index_1 != worst->index_1 || found->index_2 != worst->index_2) return std::nullopt;
    for (std::size_t k = 0; k < worst->values.size(); ++k) worst->values[k] = std::max(worst->values[k], found->values[k]);
  }
  return worst;
}

void fill_input(liberty::Group& pin, const std::vector<const Entry*>& entries, const liberty::Header& header,
                const Covers& covers) {
  const std::string name = pin.names.front();

  // capacitance: the largest over the measured states, with their range
  double capacitance = 0;
  for (const std::string direction : {"rise", "fall"}) {
    std::vector<double> values;
    for (const auto* entry : entries) {
      if (entry->kind == direction + "_capacitance" && entry->pin == name) values.push_back(entry->values.front());
    }
    if (values.empty()) continue;
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    pin.set(direction + "_capacitance", number(*high));
    set_range(pin, direction + "_capacitance_range", *low, *high);
    capacitance = std::max(capacitance, *high);
  }
  if (capacitance > 0) pin.set("capacitance", number(capacitance));

  // constraint groups: the skeleton's, each with the tables of its related pin, timing type and
  // when; a group whose arc was left out goes
  std::vector<liberty::Group> kept;
  for (auto& child : pin.groups) {
    if (child.type != "timing") {
      kept.push_back(child);
      continue;
    }
    const std::string timing_type = child.get_or("timing_type", "");
    const std::string related = child.get_or("related_pin", "");
    const std::string when = child.get_or("when", "");
    const auto cover = when.empty() ? covers.find({name, timing_type}) : covers.end();
    for (const std::string kind : {"rise_constraint", "fall_constraint"}) {
      const char* template_name = timing_type == "min_pulse_width" ? pulse_template : constraint_template;
      if (cover != covers.end()) {
        if (auto worst = worst_of(entries, name, related, timing_type, kind, cover->second))
          child.groups.push_back(table(kind, template_name, *worst));
        continue;
      }
      for (const auto* entry : entries)
        if (entry->kind == kind && entry->pin == name && entry->related_pin == related && entry->when == when &&
            entry->timing_type == timing_type)
          child.groups.push_back(table(kind, template_name, *entry));
    }
    if (!child.groups.empty()) kept.push_back(child);
  }
  pin.groups = kept;
  pin.set("max_transition", number(header.delay_slews.back()));

  // hidden power, one group per state and supply
  std::vector<std::string> whens;
  for (const auto* entry : entries) {
    if (entry->pin == name && entry->related_pin.empty() && entry->kind.find("_power") != std::string::npos &&
        std::find(whens.begin(), whens.end(), entry->when) == whens.end()) {
      whens.push_back(entry->when);
    }
  }
  for (const auto& when : whens) {
    for (const std::string pg_pin : {"VDD", "VSS"}) {
      liberty::Group power{"internal_power", {}, {}, {}, 0};
      power.set("when", when, true);
      power.set("related_pg_pin", pg_pin);
      for (const std::string kind : {"rise_power", "fall_power"}) {
        for (const auto* entry : entries) {
          if (entry->pin == name && entry->when == when && entry->kind == kind && entry->related_pg_pin == pg_pin &&
              entry->related_pin.empty()) {
            power.groups.push_back(table(kind, passive_template, *entry));
          }
        }
      }
      if (!power.groups.empty()) pin.groups.push_back(power);
    }
  }
}

void fill_output(liberty::Group& pin, const std::vector<const Entry*>& entries, const liberty::Header& header) {
  const std::string name = pin.names.front();

  // the largest load of the output's own tables, which a cell of stronger drive scales
  double largest = header.delay_loads.back();
  for (const auto* entry : entries)
    if (entry->pin == name && !entry->index_2.empty() && entry->kind.rfind("cell_", 0) == 0) largest = entry->index_2.back();
  pin.set("max_capacitance", number(largest));

  // an arc is its related pin and its when
  auto find = [&](const std::string& kind, const std::string& related, const std::string& when,
                  const std::string& pg_pin, const std::string& timing_type = "") -> const Entry* {
    for (const auto* entry : entries) {
      if (entry->kind == kind && entry->pin == name && entry->related_pin == related && entry->when == when &&
          entry->related_pg_pin == pg_pin && (entry->timing_type.empty() || entry->timing_type == timing_type))
        return entry;
    }
    return nullptr;
  };

  std::vector<liberty::Group> kept;
  for (auto& child : pin.groups) {
    if (child.type == "timing") {
      const std::string related = child.get("related_pin");
      const std::string when = child.get_or("when", "");
      const std::string timing_type = child.get_or("timing_type", "");
      for (const std::string kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
        if (const auto* entry = find(kind, related, when, "", timing_type))
          child.groups.push_back(table(kind, delay_template, *entry));
      }
      if (!child.groups.empty()) kept.push_back(child);
    } else if (child.type == "internal_power") {
      const std::string related = child.get("related_pin");
      const std::string when = child.get_or("when", "");
      for (const std::string pg_pin : {"VDD", "VSS"}) {
        liberty::Group power = child;
        power.set("related_pg_pin", pg_pin);
        for (const std::string kind : {"rise_power", "fall_power"}) {
          if (const auto* entry = find(kind, related, when, pg_pin)) power.groups.push_back(table(kind, power_template, *entry));
        }
        if (!power.groups.empty()) kept.push_back(power);
      }
    } else {
      kept.push_back(child);
    }
  }
  pin.groups = kept;
}

}  // namespace

CellBuild build_cell(const liberty::Group& skeleton_cell, const std::vector<TableSet>& sets,
                     const liberty::Header& header, double area) {
  CellBuild build;
  build.cell = skeleton_cell;
  auto& cell = build.cell;
  const std::string name = cell.names.front();

  std::set<std::string> excluded_arcs;
  for (const auto& set : sets) {
    if (set.cell != name) throw std::runtime_error("tables of " + set.cell + " handed to the writer of " + name);
    for (const auto& failure : set.failures) {
      build.excluded.push_back(failure);
      excluded_arcs.insert(failure.arc);
    }
  }
  // a group without when that bounds its covering groups goes with any of them, for its reason
  const auto stimuli = constraint_stimuli(read_cell(skeleton_cell));
  for (const auto& stimulus : stimuli) {
    if (stimulus.cover_whens.empty() || excluded_arcs.count(stimulus.arc)) continue;
    for (const auto& when : stimulus.cover_whens) {
      const auto covering = std::find_if(stimuli.begin(), stimuli.end(), [&](const ConstraintStimulus& other) {
        return other.pin == stimulus.pin && other.related_pin == stimulus.related_pin && other.timing_type == stimulus.timing_type &&
               other.kind == stimulus.kind && other.when == when;
      });
      if (covering == stimuli.end() || !excluded_arcs.count(covering->arc)) continue;
      const Failure reason = *std::find_if(build.excluded.begin(), build.excluded.end(),
                                           [&](const Failure& failure) { return failure.arc == covering->arc; });
      build.excluded.push_back({stimulus.arc, reason.point, "its covering table " + covering->arc + " is left out: " + reason.message});
      excluded_arcs.insert(stimulus.arc);
      break;
    }
  }
  std::vector<const Entry*> entries;
  for (const auto& set : sets) {
    for (const auto& entry : set.entries) {
      if (!excluded_arcs.count(entry.arc) && entry.history.empty()) entries.push_back(&entry);
    }
  }
  // a table searched from a second history as well is written as the entry-wise larger of the two
  std::deque<Entry> merged;
  for (const auto& set : sets)
    for (const auto& entry : set.entries) {
      if (entry.history.empty() || excluded_arcs.count(entry.arc)) continue;
      auto base = std::find_if(entries.begin(), entries.end(), [&](const Entry* other) {
        return other->kind == entry.kind && other->pin == entry.pin && other->related_pin == entry.related_pin &&
               other->when == entry.when && other->timing_type == entry.timing_type && other->arc == entry.arc;
      });
      if (base == entries.end())
        throw std::runtime_error(entry.arc + ": a " + entry.history + " table without its table of the conditioned states");
      if ((*base)->index_1 != entry.index_1 || (*base)->index_2 != entry.index_2)
        throw std::runtime_error(entry.arc + ": the " + entry.history + " table lies on another grid");
      merged.push_back(**base);
      for (std::size_t k = 0; k < entry.values.size(); ++k) merged.back().values[k] = std::max(merged.back().values[k], entry.values[k]);
      *base = &merged.back();
    }

  cell.set("area", number(area));

  // leakage per state on VDD, then their mean without a condition
  std::vector<liberty::Group> leakage;
  double sum = 0;
  for (const auto* entry : entries) {
    if (entry->kind != "leakage") continue;
    liberty::Group group{"leakage_power", {}, {}, {}, 0};
    group.set("value", number(entry->values.front()));
    group.set("when", entry->when, true);
    group.set("related_pg_pin", entry->related_pg_pin);
    leakage.push_back(group);
    sum += entry->values.front();
  }
  if (!leakage.empty()) {
    liberty::Group mean{"leakage_power", {}, {}, {}, 0};
    mean.set("value", number(sum / leakage.size()));
    mean.set("related_pg_pin", "VDD");
    leakage.push_back(mean);
  }
  erase_groups(cell, "leakage_power");
  auto first_pin = std::find_if(cell.groups.begin(), cell.groups.end(), [](const liberty::Group& g) { return g.type == "pin"; });
  cell.groups.insert(first_pin, leakage.begin(), leakage.end());

  Covers covers;
  for (const auto& stimulus : stimuli)
    if (!stimulus.cover_whens.empty()) covers[{stimulus.pin, stimulus.timing_type}] = stimulus.cover_whens;

  for (auto& child : cell.groups) {
    if (child.type != "pin") continue;
    const std::string direction = child.get("direction");
    if (direction == "input") fill_input(child, entries, header, covers);
    else if (direction == "output") fill_output(child, entries, header);
  }
  return build;
}

std::string library_text(const liberty::Header& header, const std::string& library_name,
                         const std::vector<liberty::Group>& cells, const std::string& comment) {
  liberty::Group library = header.library;
  library.names = {library_name};
  for (const char* stale : {"date", "revision", "comment"}) erase_attribute(library, stale);
  library.set("comment", "crossrun-power", true);
  erase_groups(library, "cell");
  library.groups.insert(library.groups.end(), cells.begin(), cells.end());
  return "/* " + comment + " */\n" + liberty::write(library);
}

std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name,
                            const std::string& comment) {
  if (paths.empty()) throw std::runtime_error("nothing to merge");
  liberty::Group merged;
  std::set<std::string> names;
  for (const auto& path : paths) {
    auto library = liberty::parse_file(path);
    liberty::Group header = library;
    erase_groups(header, "cell");
    if (merged.type.empty()) {
      merged = header;
    } else if (auto differences = liberty::compare_headers(merged, header); !differences.empty()) {
      throw std::runtime_error(path + " has another header: " + differences.front());
    }
    for (const auto* cell : library.children("cell")) {
      if (!names.insert(cell->names.front()).second) throw std::runtime_error("cell " + cell->names.front() + " twice");
      merged.groups.push_back(*cell);
    }
  }
  merged.names = {library_name};
  return "/* " + comment + " */\n" + liberty::write(merged);
}

std::string excluded_text(const std::string& corner, const std::vector<Failure>& excluded) {
  auto clean = [](std::string text) {
    std::replace_if(text.begin(), text.end(), [](char c) { return c == '\t' || c == '\n' || c == '\r'; }, ' ');
    return text;
  };
  std::string text;
  for (const auto& failure : excluded) {
    text += corner + "/" + failure.arc + "\t" + clean(failure.point) + "\t" + clean(failure.message) + "\n";
  }
  return text;
}

std::string read_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

std::string deck_number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string fill_deck(std::string text, const std::map<std::string, std::string>& values) {
  for (const auto& [key, value] : values) {
    const std::string mark = "{{" + key + "}}";
    for (auto at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size())) {
      text.replace(at, mark.size(), value);
    }
  }
  if (auto at = text.find("{{"); at != std::string::npos) {
    throw std::runtime_error("deck template leaves " + text.substr(at, text.find("}}", at) - at + 2) + " unfilled");
  }
  return text;
}

std::vector<std::string> deck_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

void write_file(const std::string& path, const std::string& text) {
  const std::string temporary = path + ".partial";
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  {
    std::ofstream out(temporary);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

}  // namespace crossrun::characterise
