#include "characterise/playback.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <limits>
#include <map>
#include <random>
#include <sstream>
#include <stdexcept>

#include "characterise/bench.hpp"
#include "characterise/flipflop.hpp"
#include "liberty/table.hpp"

namespace crossrun::characterise {

namespace {

constexpr double absolute_bound = 0.05;   // fJ
constexpr double relative_bound = 0.05;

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

// "(CLK * !QN)" into its levels
std::map<std::string, bool> when_levels(const std::string& when) {
  std::map<std::string, bool> levels;
  std::string text;
  for (char c : when) {
    if (c != '(' && c != ')' && c != ' ') text += c;
  }
  std::stringstream parts(text);
  for (std::string literal; std::getline(parts, literal, '*');) {
    if (literal.empty()) throw std::runtime_error("garbled when " + when);
    const bool negated = literal.front() == '!';
    levels[negated ? literal.substr(1) : literal] = !negated;
  }
  return levels;
}

const liberty::Group* power_group(const liberty::Group& pin, const std::string& key, const std::string& value,
                                  const std::string& pg_pin) {
  for (const auto* group : pin.children("internal_power")) {
    if (group->get_or(key, "") == value && group->get_or("related_pg_pin", "") == pg_pin) return group;
  }
  return nullptr;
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

std::vector<PlaybackPoint> playback_flip_flop(const Setup& setup, const liberty::Group& written_cell,
                                              const std::string& run_dir, int count, unsigned seed) {
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  const FlipFlop flop = read_flip_flop(skeleton_cell(skeleton));
  const auto& header = setup.header;
  const double time_unit = header.time_unit, cap_unit = header.capacitance_unit;
  std::vector<PlaybackPoint> points;
  Bench bench(setup, "playback", {flop.clock, flop.data}, {flop.output}, run_dir);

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

  // output arcs
  const auto* output = written_cell.child("pin", flop.output);
  if (!output) throw std::runtime_error(flop.cell + " has no pin " + flop.output + " in the written library");
  for (int edge : {+1, -1}) {
    const std::string kind = edge > 0 ? "rise_power" : "fall_power";
    const std::string name = flop.cell + "/" + flop.clock + "->" + flop.output + "/" + kind;
    const auto* vdd_group = power_group(*output, "related_pin", flop.clock, "VDD");
    const auto* vss_group = power_group(*output, "related_pin", flop.clock, "VSS");
    if (!vdd_group || !vss_group || !vdd_group->child(kind)) continue;   // left out, and listed as excluded

    // the written transitions tell the conditioning how long the load takes to reach the rail
    std::vector<liberty::Table> transitions;
    for (const auto* timing : output->children("timing")) {
      if (timing->get_or("related_pin", "") != flop.clock) continue;
      for (const char* table : {"rise_transition", "fall_transition"}) {
        if (const auto* group = timing->child(table)) transitions.push_back(liberty::read_table(*group));
      }
    }
    for (auto [slew, load] : draw_points(name, seed, count, header.power_slews, header.power_loads)) {
      double hint = 0;
      for (const auto& table : transitions) hint = std::max(hint, table.lookup(slew, load) * time_unit);
      run(output_event(flop, edge, slew * time_unit, load * cap_unit, hint), name, vdd_group, vss_group, kind, slew,
          load, true);
    }
  }

  // hidden power of every written state
  for (const auto& pin : {flop.clock, flop.data}) {
    const auto* input = written_cell.child("pin", pin);
    if (!input) throw std::runtime_error(flop.cell + " has no pin " + pin + " in the written library");
    for (const auto* group : input->children("internal_power")) {
      if (group->get_or("related_pg_pin", "") != "VDD") continue;
      const std::string when = group->get("when");
      auto levels = when_levels(when);
      for (const std::string kind : {"rise_power", "fall_power"}) {
        if (!group->child(kind)) continue;
        const bool rise = kind == "rise_power";
        const bool clock_level = pin == flop.clock ? !rise : levels.at(flop.clock);
        const bool data_level = pin == flop.data ? !rise : levels.at(flop.data);
        const bool output_level = levels.at(flop.output);
        const std::string name = flop.cell + "/" + pin + "/" + when + "/" + kind;
        const auto* vss_group = power_group(*input, "when", when, "VSS");
        for (auto [slew, load] : draw_points(name, seed, count, header.passive_slews, {})) {
          run(hidden_event(flop, pin, rise, clock_level, data_level, output_level, slew * time_unit,
                           header.power_loads.front() * cap_unit),
              name, group, vss_group, kind, slew, 0, false);
        }
      }
    }
  }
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
