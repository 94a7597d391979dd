#include "characterise/playback.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <limits>
#include <map>
#include <optional>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/history.hpp"
#include "characterise/simulate.hpp"
#include "liberty/table.hpp"

namespace crossrun::characterise {

namespace {

constexpr double absolute_bound = hidden_absolute_bound;   // fJ
constexpr double relative_bound = blend_relative_bound;

// FNV-1a, so the draws do not depend on the standard library's hash
std::uint32_t stable_hash(const std::string& text) {
  std::uint32_t hash = 2166136261u;
  for (unsigned char c : text) hash = (hash ^ c) * 16777619u;
  return hash;
}

double inside(std::mt19937& random, const std::vector<double>& axis, bool last_interval) {
  if (axis.size() < 2) return axis.empty() ? 0.0 : axis.front();
  std::uniform_real_distribution<double> fraction(0.2, 0.8);
  std::size_t interval = axis.size() - 2;
  if (!last_interval && axis.size() > 2) {
    std::uniform_int_distribution<std::size_t> pick(0, axis.size() - 3);
    interval = pick(random);
  }
  return axis[interval] + fraction(random) * (axis[interval + 1] - axis[interval]);
}

// the output's power group of one arc, by related pin and when
const liberty::Group* power_group(const liberty::Group& pin, const std::string& related, const std::string& when,
                                  const std::string& pg_pin) {
  for (const auto* group : pin.children("internal_power")) {
    if (group->get_or("related_pin", "") == related && group->get_or("when", "") == when &&
        group->get_or("related_pg_pin", "") == pg_pin)
      return group;
  }
  return nullptr;
}

// an input's hidden power group of one state
const liberty::Group* hidden_group(const liberty::Group& pin, const std::string& when, const std::string& pg_pin) {
  return power_group(pin, "", when, pg_pin);
}

void compare(std::vector<PlaybackPoint>& points, const std::string& name, const liberty::Group* group,
             const std::string& kind, double slew, double load, double direct, bool two_axis) {
  PlaybackPoint point;
  point.table = name;
  point.slew = slew;
  point.load = load;
  point.direct = direct;
  point.bound = std::max(relative_bound * std::fabs(direct), absolute_bound);
  if (!group || !group->child(kind)) {
    point.message = "no written table";
    points.push_back(point);
    return;
  }
  auto table = liberty::read_table(*group->child(kind));
  point.written = two_axis ? table.lookup(slew, load) : table.lookup(slew);
  point.ok = std::fabs(point.written - point.direct) <= point.bound;
  points.push_back(point);
}

// OpenSTA adds the groups of both supplies, so a hidden event's sum is held to the bound as well
void compare_sum(std::vector<PlaybackPoint>& points, const std::string& name, const liberty::Group& vdd_group,
                 const liberty::Group& vss_group, const std::string& kind, double slew, double direct) {
  PlaybackPoint point;
  point.table = name;
  point.slew = slew;
  point.direct = direct;
  point.bound = std::max(relative_bound * std::fabs(direct), absolute_bound);
  if (!vss_group.child(kind)) {
    point.message = "no written table on VSS";
    points.push_back(point);
    return;
  }
  point.written = liberty::read_table(*vdd_group.child(kind)).lookup(slew) + liberty::read_table(*vss_group.child(kind)).lookup(slew);
  point.ok = std::fabs(point.written - point.direct) <= point.bound;
  points.push_back(point);
}

}  // namespace

std::vector<std::pair<double, double>> draw_points(const std::string& condition, unsigned seed, int count,
                                                   const std::vector<double>& slews,
                                                   const std::vector<double>& loads) {
  std::mt19937 random(seed ^ stable_hash(condition));
  std::vector<std::pair<double, double>> points;
  for (int k = 0; k < count; ++k) {
    const bool last_interval = k % 2 == 1;
    double slew = inside(random, slews, last_interval);
    double load = loads.empty() ? 0.0 : inside(random, loads, last_interval);
    points.emplace_back(slew, load);
  }
  return points;
}

std::vector<PlaybackPoint> playback_cell(const Setup& setup, const liberty::Group& written_cell,
                                         const std::string& run_dir, int count, unsigned seed, long* runs) {
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  const SequentialCell cell = read_cell(skeleton_cell(skeleton));
  const auto& header = setup.header;
  const double time_unit = header.time_unit, cap_unit = header.capacitance_unit;
  std::vector<PlaybackPoint> points;
  Bench bench(setup, "playback", cell.inputs, {cell.output}, run_dir);

  auto run = [&](const EventSpec& spec, const std::string& name, const liberty::Group* vdd_group,
                 const liberty::Group* vss_group, const std::string& kind, double slew, double load, bool two_axis) {
    auto result = bench.event(spec);
    if (!result.ok) {
      PlaybackPoint failed;
      failed.table = name;
      failed.slew = slew;
      failed.load = load;
      failed.message = result.message;
      points.push_back(failed);
      return;
    }
    compare(points, name + "/VDD", vdd_group, kind, slew, load, result.energy.energy_vdd / cap_unit, two_axis);
    compare(points, name + "/VSS", vss_group, kind, slew, load, result.energy.energy_vss / cap_unit, two_axis);
  };

  // every written power table must have its stimulus
  std::set<const liberty::Group*> played;
  for (const auto& stimulus : derive_stimuli(cell)) {
    if (stimulus.kind == ArcKind::leakage) continue;
    const std::string kind = (stimulus.kind == ArcKind::output ? stimulus.output_edge > 0 : stimulus.rise) ? "rise_power"
                                                                                                           : "fall_power";
    if (stimulus.kind == ArcKind::output) {
      const auto* output = written_cell.child("pin", cell.output);
      if (!output) throw std::runtime_error(cell.name + " has no pin " + cell.output + " in the written library");

      // the written transitions tell the run how long the load takes to reach the rail
      std::vector<liberty::Table> transitions;
      for (const auto* timing : output->children("timing")) {
        if (timing->get_or("related_pin", "") != stimulus.related_pin || timing->get_or("when", "") != stimulus.when) continue;
        for (const char* table : {"rise_transition", "fall_transition"}) {
          if (const auto* group = timing->child(table)) transitions.push_back(liberty::read_table(*group));
        }
      }

      std::optional<SideChoice> choice;
      for (const auto& power : stimulus.power) {
        const auto* vdd_group = power_group(*output, stimulus.related_pin, power.when, "VDD");
        const auto* vss_group = power_group(*output, stimulus.related_pin, power.when, "VSS");
        if (!vdd_group || !vss_group || !vdd_group->child(kind)) continue;   // left out, and listed as excluded
        played.insert(vdd_group->child(kind));
        const std::string name = cell.name + "/" + stimulus.related_pin + "->" + cell.output + "/" +
                                 (power.when.empty() ? "" : power.when + "/") + kind;

        // a free side state is taken as the characterisation took it, the slowest at the grid's middle
        if (!choice)
          choice = slowest_side_state(bench, cell, stimulus, header.delay_slews[header.delay_slews.size() / 2] * time_unit,
                                      setup.loads()[setup.loads().size() / 2] * cap_unit);
        if (!choice->message.empty()) {
          PlaybackPoint failed;
          failed.table = name;
          failed.message = choice->message;
          points.push_back(failed);
          continue;
        }
        const Levels& state = power_state(power, choice->state);
        for (auto [slew, load] : draw_points(name, seed, count, header.power_slews, setup.loads())) {
          double hint = 0;
          for (const auto& table : transitions) hint = std::max(hint, table.lookup(slew, load) * time_unit);
          run(stimulus_event(cell, stimulus, state, slew * time_unit, load * cap_unit, hint), name, vdd_group, vss_group,
              kind, slew, load, true);
        }
      }
    } else {
      const auto* input = written_cell.child("pin", stimulus.pin);
      if (!input) throw std::runtime_error(cell.name + " has no pin " + stimulus.pin + " in the written library");
      const auto* vdd_group = hidden_group(*input, stimulus.when, "VDD");
      const auto* vss_group = hidden_group(*input, stimulus.when, "VSS");
      if (!vdd_group || !vss_group || !vdd_group->child(kind)) continue;   // left out, and listed as excluded
      played.insert(vdd_group->child(kind));
      // every history of the state must meet the written entry, each supply and their sum
      const std::string name = cell.name + "/" + stimulus.pin + "/" + stimulus.when + "/" + kind;
      const auto histories = hidden_histories(cell, stimulus.state);
      for (auto [slew, load] : draw_points(name, seed, count, header.passive_slews, {})) {
        for (const auto& history : histories) {
          auto spec = stimulus_event(cell, stimulus, stimulus.state, slew * time_unit, header.power_loads.front() * cap_unit);
          spec.conditioning = history.sequence;
          const std::string named = history.name == histories.front().name ? name : name + "/" + history.name;
          const std::size_t before = points.size();
          run(spec, named, vdd_group, vss_group, kind, slew, 0, false);
          if (points.size() == before + 2 && points[before].message.empty() && points[before + 1].message.empty())
            compare_sum(points, named + "/sum", *vdd_group, *vss_group, kind, slew, points[before].direct + points[before + 1].direct);
        }
      }
    }
  }

  for (const auto* pin : written_cell.children("pin"))
    for (const auto* group : pin->children("internal_power")) {
      if (group->get_or("related_pg_pin", "") != "VDD") continue;
      for (const char* kind : {"rise_power", "fall_power"})
        if (const auto* table = group->child(kind); table && !played.count(table))
          throw std::runtime_error(cell.name + "/" + pin->names.front() + " " + kind + " from \"" +
                                   group->get_or("related_pin", "") + "\" when \"" + group->get_or("when", "") +
                                   "\" is written but no stimulus of the cell makes it");
    }
  if (runs) *runs = bench.stats().runs;
  return points;
}

double worst_ratio(const std::vector<PlaybackPoint>& points) {
  if (points.empty()) throw std::runtime_error("no playback point was run");
  double worst = 0;
  for (const auto& point : points) {
    if (!point.message.empty()) return std::numeric_limits<double>::infinity();
    worst = std::max(worst, std::fabs(point.written - point.direct) / point.bound);
  }
  return worst;
}

std::string playback_report(const std::vector<PlaybackPoint>& points) {
  std::ostringstream out;
  char line[256];
  std::snprintf(line, sizeof line, "%-58s %7s %7s %9s %9s %7s\n", "table", "slew", "load", "written", "direct", "ratio");
  out << line;
  for (const auto& point : points) {
    if (!point.message.empty()) {
      out << point.table << "  run failed: " << point.message << "\n";
      continue;
    }
    std::snprintf(line, sizeof line, "%-58s %7.2f %7.3f %9.4f %9.4f %7.3f\n", point.table.c_str(), point.slew, point.load,
                  point.written, point.direct, std::fabs(point.written - point.direct) / point.bound);
    out << line;
  }
  std::snprintf(line, sizeof line, "worst |written - direct| / max(5 %% of direct, 0.05 fJ): %.3f over %zu points\n",
                worst_ratio(points), points.size());
  out << line;
  return out.str();
}

}  // namespace crossrun::characterise
