#include "characterise/simulate.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iostream>
#include <optional>
#include <stdexcept>

#include "characterise/devices.hpp"
#include "characterise/progress.hpp"

namespace crossrun::characterise {

namespace {

constexpr double leakage_hold = 20e-6;

std::string format_hold(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%g us", seconds * 1e6);
  return text;
}

std::string format_point(double slew, double load) {
  char text[64];
  std::snprintf(text, sizeof text, "slew=%g load=%g", slew, load);
  return text;
}

std::vector<double> pick(const std::vector<double>& grid, const std::vector<double>& wanted) {
  if (wanted.empty()) return grid;
  for (double value : wanted) {
    bool found = false;
    for (double entry : grid) found = found || std::fabs(entry - value) <= 1e-9 * std::max(1.0, std::fabs(entry));
    if (!found) throw std::runtime_error("sweep value " + std::to_string(value) + " is not on the kit's grid");
  }
  return wanted;
}

struct Context {
  const SequentialCell& cell;
  Bench& bench;
  TableSet& tables;
  Progress& progress;
  double time_unit;
  double cap_unit;
};

void add_entry(TableSet& tables, const std::string& kind, const std::string& pin, const std::string& related,
               const std::string& when, const std::string& pg_pin, const std::string& arc, std::vector<double> index_1,
               std::vector<double> index_2, std::vector<double> values) {
  tables.entries.push_back({kind, pin, related, when, pg_pin, arc, std::move(index_1), std::move(index_2), std::move(values), ""});
}

std::string state_text(const SequentialCell& cell, const Levels& state) {
  std::vector<std::pair<std::string, bool>> levels;
  for (const auto& pin : cell.inputs) levels.emplace_back(pin, state.at(pin));
  levels.emplace_back(cell.output, state.at(cell.output));
  return when_string(levels);
}

void output_arc(Context& context, const Stimulus& stimulus, const std::vector<double>& slews,
                const std::vector<double>& loads) {
  const auto& cell = context.cell;
  const std::string& arc = stimulus.arc;
  const std::string edge_name = stimulus.output_edge > 0 ? "rise" : "fall";

  Levels state = stimulus.state;
  if (stimulus.side_states.size() > 1) {
    const double slew = slews[slews.size() / 2], load = loads[loads.size() / 2];
    auto choice = slowest_side_state(context.bench, cell, stimulus, slew * context.time_unit, load * context.cap_unit);
    if (!choice.message.empty()) {
      context.tables.failures.push_back({arc, format_point(slew, load), choice.message});
      for (std::size_t k = 0; k < slews.size() * loads.size(); ++k) context.progress.end(false);
      return;
    }
    state = choice.state;
    std::string note = arc + ": measured in " + state_text(cell, state) + ", the slowest of";
    for (std::size_t k = 0; k < stimulus.side_states.size(); ++k) {
      char delay[48];
      std::snprintf(delay, sizeof delay, " %.4g ps", choice.delays[k] / context.time_unit);
      note += " " + state_text(cell, stimulus.side_states[k]) + delay;
    }
    context.tables.notes.push_back(note + " at " + format_point(slew, load));
  }

  const std::size_t count = slews.size() * loads.size();
  std::vector<double> delay(count), transition(count), energy_vdd(count), energy_vss(count);
  bool complete = true;
  double previous_transition = 0;
  for (std::size_t j = 0; j < loads.size(); ++j) {
    // the output transition grows about with the load
    double hint = j > 0 && previous_transition > 0 ? previous_transition * loads[j] / loads[j - 1] : 0;
    for (std::size_t i = 0; i < slews.size(); ++i) {
      auto spec = stimulus_event(cell, stimulus, state, slews[i] * context.time_unit, loads[j] * context.cap_unit, hint);
      context.progress.begin(arc + " " + format_point(slews[i], loads[j]));
      auto result = context.bench.event(spec);
      context.progress.end(result.ok);
      if (!result.ok) {
        context.tables.failures.push_back({arc, format_point(slews[i], loads[j]), result.message});
        complete = false;
        continue;
      }
      hint = result.transition;
      if (i == 0) previous_transition = result.transition;
      const std::size_t k = i * loads.size() + j;
      delay[k] = result.delay / context.time_unit;
      transition[k] = result.transition / context.time_unit;
      energy_vdd[k] = result.energy.energy_vdd / context.cap_unit;
      energy_vss[k] = result.energy.energy_vss / context.cap_unit;
      if (result.short_circuit) {
        const auto& sc = *result.short_circuit;
        context.tables.short_circuit.push_back({arc, slews[i], loads[j], sc.energy / context.cap_unit,
                                                sc.channel_energy / context.cap_unit, sc.probe_energy / context.cap_unit,
                                                energy_vdd[k] + energy_vss[k], result.gate_transition / context.time_unit});
      }
    }
  }
  if (!complete) return;

  auto& tables = context.tables;
  const std::string& related = stimulus.related_pin;
  add_entry(tables, "cell_" + edge_name, cell.output, related, stimulus.when, "", arc, slews, loads, delay);
  add_entry(tables, edge_name + "_transition", cell.output, related, stimulus.when, "", arc, slews, loads, transition);
  // a preset and a clear arc from one pin can share a when, so their timing tables carry the type
  if (stimulus.timing_type == "preset" || stimulus.timing_type == "clear")
    for (auto entry = tables.entries.end() - 2; entry != tables.entries.end(); ++entry) entry->timing_type = stimulus.timing_type;
  add_entry(tables, edge_name + "_power", cell.output, related, stimulus.when, "VDD", arc, slews, loads, energy_vdd);
  add_entry(tables, edge_name + "_power", cell.output, related, stimulus.when, "VSS", arc, slews, loads, energy_vss);
}

// One input edge with the output holding, swept over the passive slews from one stored state.
void hidden_arc(Context& context, const Stimulus& stimulus, const std::vector<double>& slews, double load) {
  const std::string& arc = stimulus.arc;
  const std::string edge_name = stimulus.rise ? "rise" : "fall";
  std::vector<double> energy_vdd, energy_vss;
  double capacitance = 0;
  const std::size_t middle = slews.size() / 2;
  for (std::size_t i = 0; i < slews.size(); ++i) {
    auto spec = stimulus_event(context.cell, stimulus, stimulus.state, slews[i] * context.time_unit, load * context.cap_unit);
    context.progress.begin(arc + " " + format_point(slews[i], load));
    auto result = context.bench.event(spec);
    context.progress.end(result.ok);
    if (!result.ok) {
      context.tables.failures.push_back({arc, format_point(slews[i], load), result.message});
      // the arc is left out, so its remaining points count as failed
      for (std::size_t rest = i + 1; rest < slews.size(); ++rest) context.progress.end(false);
      return;
    }
    energy_vdd.push_back(result.energy.energy_vdd / context.cap_unit);
    energy_vss.push_back(result.energy.energy_vss / context.cap_unit);
    if (i == middle) capacitance = std::fabs(result.pin_charge.at(stimulus.pin)) / context.bench.vdd() / context.cap_unit;
  }

  auto& tables = context.tables;
  const std::string& pin = stimulus.pin;
  add_entry(tables, edge_name + "_power", pin, "", stimulus.when, "VDD", arc, slews, {}, energy_vdd);
  add_entry(tables, edge_name + "_power", pin, "", stimulus.when, "VSS", arc, slews, {}, energy_vss);
  add_entry(tables, edge_name + "_capacitance", pin, "", stimulus.when, "", arc, {}, {}, {capacitance});
}

}  // namespace

SideChoice slowest_side_state(Bench& bench, const SequentialCell& cell, const Stimulus& stimulus, double slew,
                              double load) {
  SideChoice choice;
  choice.state = stimulus.state;
  if (stimulus.side_states.size() < 2) return choice;
  double slowest = -1;
  for (const auto& side : stimulus.side_states) {
    auto result = bench.event(stimulus_event(cell, stimulus, side, slew, load));
    if (!result.ok) {
      choice.message = "side state " + state_text(cell, side) + ": " + result.message;
      return choice;
    }
    choice.delays.push_back(result.delay);
    if (result.delay > slowest) {
      slowest = result.delay;
      choice.state = side;
    }
  }
  return choice;
}

TableSet simulate_cell(const Setup& setup, const std::string& group, const std::string& run_dir, const Sweep& sweep) {
  const std::clock_t started = std::clock();
  const auto& groups = cell_groups();
  if (std::find(groups.begin(), groups.end(), group) == groups.end()) throw std::runtime_error("unknown arc group " + group);
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  const SequentialCell cell = read_cell(skeleton_cell(skeleton));
  const auto& header = setup.header;
  if (header.power_slews != header.delay_slews || header.power_loads != header.delay_loads) {
    throw std::runtime_error("the kit's power and delay grids differ");
  }

  std::vector<Stimulus> stimuli;
  for (const auto& stimulus : derive_stimuli(cell))
    if (stimulus.group == group) stimuli.push_back(stimulus);

  TableSet tables;
  tables.cell = cell.name;
  tables.corner = setup.config.corner;
  tables.config = setup.config.name;
  tables.configuration = describe(setup.config, header);
  tables.group = group;

  // the thresholds of the short-circuit windows, from this configuration's own device fit
  const bool output_group = group == "clk_q_rise" || group == "clk_q_fall";
  std::optional<DeviceSet> devices;
  if (output_group && !stimuli.empty() && !setup.fingers.empty())
    devices = fit_devices(setup, setup.fingers, run_dir + "/devices");

  Bench bench(setup, group, cell.inputs, {cell.output}, run_dir);
  if (devices) bench.save_fingers(setup.fingers, threshold(*devices, false), threshold(*devices, true));
  const auto loads = pick(header.delay_loads, sweep.loads);
  const auto delay_slews = pick(header.delay_slews, sweep.slews);
  const auto passive_slews = pick(header.passive_slews, sweep.slews);

  // points of the job: a grid an output arc, the passive slews a hidden one, one hold a state
  std::size_t points = 0;
  for (const auto& stimulus : stimuli) {
    if (stimulus.kind == ArcKind::output) points += delay_slews.size() * loads.size();
    else if (stimulus.kind == ArcKind::hidden) points += passive_slews.size();
    else points += 1;
  }
  Progress progress(short_cell_name(cell.name) + " " + setup.config.name + " " + group, points, std::cerr,
                    stderr_is_terminal(), stderr_columns());
  bench.session().on_status([&progress](const std::string& text) { progress.status(text); });
  Context context{cell, bench, tables, progress, header.time_unit, header.capacitance_unit};

  for (const auto& stimulus : stimuli) {
    if (stimulus.kind == ArcKind::output) {
      output_arc(context, stimulus, delay_slews, loads);
    } else if (stimulus.kind == ArcKind::hidden) {
      hidden_arc(context, stimulus, passive_slews, loads.front());
    } else {
      progress.begin(stimulus.arc);
      auto result = bench.hold(state_sequence(cell, stimulus.state), leakage_hold * setup.config.hold_scale);
      progress.end(result.ok);
      if (!result.ok) {
        tables.failures.push_back({stimulus.arc, "hold " + format_hold(result.hold), result.message});
        continue;
      }
      tables.entries.push_back({"leakage", "", "", stimulus.when, "VDD", stimulus.arc, {}, {}, {result.power / header.leakage_unit}, ""});
    }
  }

  bench.session().on_status({});
  progress.finish();

  const auto& stats = bench.stats();
  tables.runs = stats.runs;
  tables.time_points = stats.points;
  tables.cache_hits = stats.cache_hits;
  tables.spice_seconds = stats.spice_seconds;
  if (devices) {
    tables.runs += devices->runs;
    tables.time_points += devices->time_points;
    tables.cache_hits += devices->cache_hits;
    tables.spice_seconds += devices->spice_seconds;
  }
  tables.cpu_seconds = double(std::clock() - started) / CLOCKS_PER_SEC;
  return tables;
}

}  // namespace crossrun::characterise
