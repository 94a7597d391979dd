#include "characterise/flipflop.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iostream>
#include <optional>
#include <stdexcept>

#include "characterise/bench.hpp"
#include "characterise/devices.hpp"
#include "characterise/progress.hpp"

namespace crossrun::characterise {

namespace {

constexpr double leakage_hold = 20e-6;
constexpr double settle_after_start = 100e-12;
constexpr double edge_spacing = 150e-12;
constexpr double quiet_before_event = 300e-12;

// arc names are single words, so that a pending row can name them
std::string compact(std::string text) {
  text.erase(std::remove(text.begin(), text.end(), ' '), text.end());
  return text;
}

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
  const FlipFlop& flop;
  Bench& bench;
  TableSet& tables;
  Progress& progress;
  double time_unit;
  double cap_unit;
};

}  // namespace

// inputs at their levels with the flop holding `output_level`, from a uic start
Sequence state_sequence(const FlipFlop& flop, bool clock_level, bool data_level, bool output_level) {
  const double slew = Bench::conditioning_slew;
  Sequence sequence;
  const bool stored_data = flop.inverting ? !output_level : output_level;
  const bool clock_before = flop.clock_before_capture();
  sequence.initial = {{flop.clock, clock_before}, {flop.data, stored_data}};

  double time = settle_after_start;
  sequence.edges.push_back({flop.clock, {time, !clock_before, slew, false}});
  time += edge_spacing;
  if (clock_level == clock_before) {
    sequence.edges.push_back({flop.clock, {time, clock_before, slew, false}});
    time += edge_spacing;
  }
  if (data_level != stored_data) {
    sequence.edges.push_back({flop.data, {time, data_level, slew, false}});
    time += edge_spacing;
  }
  // the supply currents must have settled before the measured edge
  sequence.stop = time - edge_spacing + quiet_before_event;
  sequence.expect = {{flop.output, output_level}};
  return sequence;
}

EventSpec output_event(const FlipFlop& flop, int output_edge, double slew, double load, double hint) {
  const bool high_before = output_edge < 0;
  const bool data = flop.inverting ? high_before : !high_before;
  EventSpec spec;
  spec.conditioning = state_sequence(flop, flop.clock_before_capture(), data, high_before);
  spec.pin = flop.clock;
  spec.rise = flop.rising;
  spec.slew = slew;
  spec.load = load;
  spec.output = flop.output;
  spec.output_high = high_before;
  spec.output_edge = output_edge;
  spec.transition_hint = hint;
  return spec;
}

EventSpec hidden_event(const FlipFlop& flop, const std::string& pin, bool rise, bool clock_level, bool data_level,
                       bool output_level, double slew, double load) {
  EventSpec spec;
  spec.conditioning = state_sequence(flop, clock_level, data_level, output_level);
  spec.pin = pin;
  spec.rise = rise;
  spec.slew = slew;
  spec.load = load;
  spec.output = flop.output;
  spec.output_high = output_level;
  spec.output_edge = 0;
  return spec;
}

namespace {

void add_entry(TableSet& tables, const std::string& kind, const std::string& pin, const std::string& related,
               const std::string& when, const std::string& pg_pin, const std::string& arc, std::vector<double> index_1,
               std::vector<double> index_2, std::vector<double> values) {
  tables.entries.push_back({kind, pin, related, when, pg_pin, arc, std::move(index_1), std::move(index_2), std::move(values)});
}

void output_arc(Context& context, int output_edge, const std::vector<double>& slews, const std::vector<double>& loads) {
  const auto& flop = context.flop;
  const std::string edge_name = output_edge > 0 ? "rise" : "fall";
  const std::string arc = flop.cell + "/" + flop.clock + "->" + flop.output + "/" + edge_name;

  const std::size_t count = slews.size() * loads.size();
  std::vector<double> delay(count), transition(count), energy_vdd(count), energy_vss(count);
  bool complete = true;
  double previous_transition = 0;
  for (std::size_t j = 0; j < loads.size(); ++j) {
    // the output transition grows about with the load
    double hint = j > 0 && previous_transition > 0 ? previous_transition * loads[j] / loads[j - 1] : 0;
    for (std::size_t i = 0; i < slews.size(); ++i) {
      auto spec = output_event(flop, output_edge, slews[i] * context.time_unit, loads[j] * context.cap_unit, hint);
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
  add_entry(tables, "cell_" + edge_name, flop.output, flop.clock, "", "", arc, slews, loads, delay);
  add_entry(tables, edge_name + "_transition", flop.output, flop.clock, "", "", arc, slews, loads, transition);
  add_entry(tables, edge_name + "_power", flop.output, flop.clock, "", "VDD", arc, slews, loads, energy_vdd);
  add_entry(tables, edge_name + "_power", flop.output, flop.clock, "", "VSS", arc, slews, loads, energy_vss);
}

// One input edge with every output holding, swept over the passive slews from one stored state.
void hidden_edge(Context& context, const std::string& pin, bool rise, const Levels& levels, bool output_level,
                 const std::string& when, const std::vector<double>& slews, double load) {
  const auto& flop = context.flop;
  const std::string edge_name = rise ? "rise" : "fall";
  const std::string arc = flop.cell + "/" + pin + "/hidden/" + compact(when) + "/" + edge_name;

  std::vector<double> energy_vdd, energy_vss;
  double capacitance = 0;
  const std::size_t middle = slews.size() / 2;
  for (std::size_t i = 0; i < slews.size(); ++i) {
    auto spec = hidden_event(flop, pin, rise, levels.at(flop.clock), levels.at(flop.data), output_level,
                             slews[i] * context.time_unit, load * context.cap_unit);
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
    if (i == middle) capacitance = std::fabs(result.pin_charge.at(pin)) / context.bench.vdd() / context.cap_unit;
  }

  auto& tables = context.tables;
  add_entry(tables, edge_name + "_power", pin, "", when, "VDD", arc, slews, {}, energy_vdd);
  add_entry(tables, edge_name + "_power", pin, "", when, "VSS", arc, slews, {}, energy_vss);
  add_entry(tables, edge_name + "_capacitance", pin, "", when, "", arc, {}, {}, {capacitance});
}

}  // namespace

std::string when_string(const std::vector<std::pair<std::string, bool>>& levels) {
  std::string text = "(";
  for (std::size_t k = 0; k < levels.size(); ++k) {
    if (k) text += " * ";
    text += (levels[k].second ? "" : "!") + levels[k].first;
  }
  return text + ")";
}

const liberty::Group& skeleton_cell(const liberty::Group& skeleton_library) {
  auto cells = skeleton_library.children("cell");
  if (cells.size() != 1) throw std::runtime_error("a cell skeleton must hold exactly one cell");
  return *cells.front();
}

FlipFlop read_flip_flop(const liberty::Group& cell) {
  FlipFlop flop;
  if (cell.names.empty()) throw std::runtime_error("cell group without a name");
  flop.cell = cell.names.front();

  auto ffs = cell.children("ff");
  if (ffs.size() != 1 || ffs.front()->names.size() != 2) throw std::runtime_error(flop.cell + ": expected one ff group with two state names");
  const auto& ff = *ffs.front();
  std::string clocked_on = ff.get("clocked_on");
  std::string next_state = ff.get("next_state");
  flop.rising = clocked_on.front() != '!';
  flop.clock = flop.rising ? clocked_on : clocked_on.substr(1);
  bool data_inverted = next_state.front() == '!';
  flop.data = data_inverted ? next_state.substr(1) : next_state;

  for (const auto* pin : cell.children("pin")) {
    if (pin->names.empty()) throw std::runtime_error(flop.cell + ": pin group without a name");
    const std::string direction = pin->get("direction");
    if (direction == "output") {
      if (!flop.output.empty()) throw std::runtime_error(flop.cell + ": more than one output");
      flop.output = pin->names.front();
      std::string function = pin->get("function");
      if (function == ff.names[0]) flop.inverting = data_inverted;
      else if (function == ff.names[1]) flop.inverting = !data_inverted;
      else throw std::runtime_error(flop.cell + ": output function " + function + " is not a state of the ff group");
    } else if (direction == "input") {
      const std::string name = pin->names.front();
      if (name != flop.clock && name != flop.data) throw std::runtime_error(flop.cell + ": input " + name + " is neither clock nor data");
    }
  }
  if (flop.output.empty()) throw std::runtime_error(flop.cell + ": no output pin");
  for (const auto& name : {flop.clock, flop.data}) {
    if (!cell.child("pin", name)) throw std::runtime_error(flop.cell + ": no pin " + name);
  }
  return flop;
}

const std::vector<std::string>& flip_flop_groups() {
  static const std::vector<std::string> groups = {"clk_q_rise", "clk_q_fall", "hidden_clock", "hidden_data", "leakage"};
  return groups;
}

TableSet simulate_flip_flop(const Setup& setup, const std::string& group, const std::string& run_dir, const Sweep& sweep) {
  const std::clock_t started = std::clock();
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  const FlipFlop flop = read_flip_flop(skeleton_cell(skeleton));
  const auto& header = setup.header;
  if (header.power_slews != header.delay_slews || header.power_loads != header.delay_loads) {
    throw std::runtime_error("the kit's power and delay grids differ");
  }

  TableSet tables;
  tables.cell = flop.cell;
  tables.corner = setup.config.corner;
  tables.config = setup.config.name;
  tables.configuration = describe(setup.config, header);
  tables.group = group;

  // the thresholds of the short-circuit windows, from this configuration's own device fit
  const bool output_group = group == "clk_q_rise" || group == "clk_q_fall";
  std::optional<DeviceSet> devices;
  if (output_group && !setup.fingers.empty()) devices = fit_devices(setup, setup.fingers, run_dir + "/devices");

  Bench bench(setup, group, {flop.clock, flop.data}, {flop.output}, run_dir);
  if (devices) bench.save_fingers(setup.fingers, threshold(*devices, false), threshold(*devices, true));
  const auto loads = pick(header.delay_loads, sweep.loads);
  const auto delay_slews = pick(header.delay_slews, sweep.slews);
  const auto passive_slews = pick(header.passive_slews, sweep.slews);
  const bool before = flop.clock_before_capture();

  // points of the job, as the loops below run them
  std::size_t points = 0;
  if (output_group) points = delay_slews.size() * loads.size();
  else if (group == "hidden_clock") points = 6 * passive_slews.size();
  else if (group == "hidden_data") points = 8 * passive_slews.size();
  else if (group == "leakage") points = 8;
  Progress progress(short_cell_name(flop.cell) + " " + setup.config.name + " " + group, points, std::cerr,
                    stderr_is_terminal(), stderr_columns());
  bench.session().on_status([&progress](const std::string& text) { progress.status(text); });
  Context context{flop, bench, tables, progress, header.time_unit, header.capacitance_unit};

  if (group == "clk_q_rise" || group == "clk_q_fall") {
    output_arc(context, group == "clk_q_rise" ? +1 : -1, delay_slews, loads);
  } else if (group == "hidden_clock") {
    for (bool data : {false, true}) {
      for (bool output : {false, true}) {
        const std::string when = when_string({{flop.data, data}, {flop.output, output}});
        // the capturing edge only where it stores what the flop already holds
        if (flop.captured(data) == output) {
          hidden_edge(context, flop.clock, flop.rising, {{flop.clock, before}, {flop.data, data}}, output, when,
                      passive_slews, loads.front());
        }
        hidden_edge(context, flop.clock, !flop.rising, {{flop.clock, !before}, {flop.data, data}}, output, when,
                    passive_slews, loads.front());
      }
    }
  } else if (group == "hidden_data") {
    for (bool clock : {false, true}) {
      for (bool output : {false, true}) {
        const std::string when = when_string({{flop.clock, clock}, {flop.output, output}});
        for (bool data_before : {false, true}) {
          hidden_edge(context, flop.data, !data_before, {{flop.clock, clock}, {flop.data, data_before}}, output, when,
                      passive_slews, loads.front());
        }
      }
    }
  } else if (group == "leakage") {
    for (bool clock : {false, true}) {
      for (bool data : {false, true}) {
        for (bool output : {false, true}) {
          const std::string when = when_string({{flop.clock, clock}, {flop.data, data}, {flop.output, output}});
          const std::string arc = flop.cell + "/leakage/" + compact(when);
          progress.begin(arc);
          auto result = bench.hold(state_sequence(flop, clock, data, output), leakage_hold * setup.config.hold_scale);
          progress.end(result.ok);
          if (!result.ok) {
            tables.failures.push_back({arc, "hold " + format_hold(result.hold), result.message});
            continue;
          }
          tables.entries.push_back({"leakage", "", "", when, "VDD", arc, {}, {}, {result.power / header.leakage_unit}});
        }
      }
    }
  } else {
    throw std::runtime_error("unknown arc group " + group);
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
