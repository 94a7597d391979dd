#include "characterise/simulate.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iostream>
#include <limits>
#include <optional>
#include <stdexcept>

#include "characterise/constraint.hpp"
#include "characterise/devices.hpp"
#include "characterise/history.hpp"
#include "characterise/progress.hpp"
#include "compare/deltas.hpp"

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
  tables.entries.push_back({kind, pin, related, when, pg_pin, arc, std::move(index_1), std::move(index_2), std::move(values), "", ""});
}

struct GridResult {
  bool complete = true;
  std::vector<double> delay, transition, energy_vdd, energy_vss;
};

// one state of an output arc over the whole grid
GridResult output_grid(Context& context, const Stimulus& stimulus, const Levels& state, const std::string& arc,
                       const std::vector<double>& slews, const std::vector<double>& loads, bool short_circuit) {
  const std::size_t count = slews.size() * loads.size();
  GridResult grid;
  grid.delay.resize(count);
  grid.transition.resize(count);
  grid.energy_vdd.resize(count);
  grid.energy_vss.resize(count);
  double previous_transition = 0;
  for (std::size_t j = 0; j < loads.size(); ++j) {
    // the output transition grows about with the load
    double hint = j > 0 && previous_transition > 0 ? previous_transition * loads[j] / loads[j - 1] : 0;
    for (std::size_t i = 0; i < slews.size(); ++i) {
      auto spec = stimulus_event(context.cell, stimulus, state, slews[i] * context.time_unit, loads[j] * context.cap_unit, hint);
      context.progress.begin(arc + " " + format_point(slews[i], loads[j]));
      auto result = context.bench.event(spec);
      context.progress.end(result.ok);
      if (!result.ok) {
        context.tables.failures.push_back({arc, format_point(slews[i], loads[j]), result.message});
        grid.complete = false;
        continue;
      }
      hint = result.transition;
      if (i == 0) previous_transition = result.transition;
      const std::size_t k = i * loads.size() + j;
      grid.delay[k] = result.delay / context.time_unit;
      grid.transition[k] = result.transition / context.time_unit;
      grid.energy_vdd[k] = result.energy.energy_vdd / context.cap_unit;
      grid.energy_vss[k] = result.energy.energy_vss / context.cap_unit;
      if (short_circuit && result.short_circuit) {
        const auto& sc = *result.short_circuit;
        context.tables.short_circuit.push_back({arc, slews[i], loads[j], sc.energy / context.cap_unit,
                                                sc.channel_energy / context.cap_unit, sc.probe_energy / context.cap_unit,
                                                grid.energy_vdd[k] + grid.energy_vss[k],
                                                result.gate_transition / context.time_unit});
      }
    }
  }
  return grid;
}

// A side input that a power group's when leaves out must move no entry of the group past the option
// bound between its levels. Every state of the group is run at the middle slew into the largest load.
void check_side_states(Context& context, const Stimulus& stimulus, const PowerSplit& power, const Levels& written,
                       double slew, double load) {
  SideCheck check;
  check.arc = power.arc;
  check.slew = slew;
  check.load = load;
  std::size_t written_index = 0;
  for (const auto& state : power.states) {
    if (state == written) written_index = check.states.size();
    auto result = context.bench.event(stimulus_event(context.cell, stimulus, state, slew * context.time_unit, load * context.cap_unit));
    if (!result.ok) {
      context.tables.failures.push_back({power.arc, "side state " + state_when(context.cell, state) + " " + format_point(slew, load),
                                         result.message});
      return;
    }
    check.states.push_back(state_when(context.cell, state));
    check.vdd.push_back(result.energy.energy_vdd / context.cap_unit);
    check.vss.push_back(result.energy.energy_vss / context.cap_unit);
  }
  judge_side_check(check, written_index);
  context.tables.side_checks.push_back(check);
  if (check.move > check.bound) {
    char message[160];
    std::snprintf(message, sizeof message, "side states move the energy by %.4g fJ, past the option bound of %.4g fJ; the group needs them in its when",
                  check.move, check.bound);
    context.tables.failures.push_back({power.arc, format_point(slew, load), message});
  }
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
      for (const auto& power : stimulus.power)
        if (power.arc != arc) context.tables.failures.push_back({power.arc, format_point(slew, load), choice.message});
      for (std::size_t k = 0; k < slews.size() * loads.size() * std::max<std::size_t>(1, stimulus.power.size()); ++k)
        context.progress.end(false);
      return;
    }
    state = choice.state;
    std::string note = arc + ": measured in " + state_when(cell, state) + ", the slowest of";
    for (std::size_t k = 0; k < stimulus.side_states.size(); ++k) {
      char delay[48];
      std::snprintf(delay, sizeof delay, " %.4g ps", choice.delays[k] / context.time_unit);
      note += " " + state_when(cell, stimulus.side_states[k]) + delay;
    }
    context.tables.notes.push_back(note + " at " + format_point(slew, load));
  }

  auto timing = output_grid(context, stimulus, state, arc, slews, loads, true);
  auto& tables = context.tables;
  const std::string& related = stimulus.related_pin;
  if (timing.complete) {
    add_entry(tables, "cell_" + edge_name, cell.output, related, stimulus.when, "", arc, slews, loads, timing.delay);
    add_entry(tables, edge_name + "_transition", cell.output, related, stimulus.when, "", arc, slews, loads, timing.transition);
    // a preset and a clear arc from one pin can share a when, so their timing tables carry the type
    if (stimulus.timing_type == "preset" || stimulus.timing_type == "clear")
      for (auto entry = tables.entries.end() - 2; entry != tables.entries.end(); ++entry) entry->timing_type = stimulus.timing_type;
  }

  // each power group from the timing runs where it covers their state, otherwise from runs of its own
  for (const auto& power : stimulus.power) {
    const Levels& measured = power_state(power, state);
    GridResult own;
    const GridResult* grid = &timing;
    if (measured != state) {
      context.tables.notes.push_back(power.arc + ": power measured in " + state_when(cell, measured));
      own = output_grid(context, stimulus, measured, power.arc, slews, loads, false);
      grid = &own;
    } else if (!timing.complete && power.arc != arc) {
      tables.failures.push_back({power.arc, "grid", "the runs of its timing arc " + arc + " failed"});
    }
    if (power.states.size() > 1)
      check_side_states(context, stimulus, power, measured, slews[slews.size() / 2], loads.back());
    if (!grid->complete) continue;
    add_entry(tables, edge_name + "_power", cell.output, related, power.when, "VDD", power.arc, slews, loads, grid->energy_vdd);
    add_entry(tables, edge_name + "_power", cell.output, related, power.when, "VSS", power.arc, slews, loads, grid->energy_vss);
  }
}

// One input edge with the output holding, swept over the passive slews from one stored state and
// written so that every history of the state meets it; where no entry can, the arc is left out with
// its spread.
// The pin's capacitance is read at `capacitance_slew`, the middle of the passive grid, which
// `slews` holds whatever slews were added to it.
void hidden_arc(Context& context, const Stimulus& stimulus, const std::vector<double>& slews, double capacitance_slew,
                double load) {
  const std::string& arc = stimulus.arc;
  const std::string edge_name = stimulus.rise ? "rise" : "fall";
  std::vector<double> energy_vdd, energy_vss;
  double capacitance = 0;
  const std::size_t middle = std::find(slews.begin(), slews.end(), capacitance_slew) - slews.begin();
  if (middle == slews.size()) throw std::logic_error(arc + ": the slews of a hidden arc lack the passive grid's middle");
  const double in_units = 1e-15 / context.cap_unit;   // the blend is in fJ
  for (std::size_t i = 0; i < slews.size(); ++i) {
    context.progress.begin(arc + " " + format_point(slews[i], load));
    const auto point = hidden_point(context.bench, context.cell, stimulus, slews[i] * context.time_unit, load * context.cap_unit);
    context.progress.end(point.message.empty());
    if (!point.message.empty()) {
      context.tables.failures.push_back({arc, format_point(slews[i], load), point.message});
      // the arc is left out, so its remaining points count as failed
      for (std::size_t rest = i + 1; rest < slews.size(); ++rest) context.progress.end(false);
      return;
    }
    if (point.energies.size() > 1) {
      HistorySpread spread{arc, slews[i], point.energies, point.blend.vdd * in_units, point.blend.vss * in_units, point.blend.ratio};
      for (auto& history : spread.histories) {
        history.vdd *= in_units;
        history.vss *= in_units;
      }
      context.tables.history_spreads.push_back(spread);
    }
    if (point.blend.ratio > 1) {
      char message[200];
      std::snprintf(message, sizeof message,
                    "no entry serves every history: they differ by %.4f fJ on VDD, %.4f fJ on VSS and %.4f fJ in the sum, "
                    "%.3g times the playback bound",
                    point.blend.spread_vdd, point.blend.spread_vss, point.blend.spread_sum, point.blend.ratio);
      context.tables.failures.push_back({arc, format_point(slews[i], load), message});
      for (std::size_t rest = i + 1; rest < slews.size(); ++rest) context.progress.end(false);
      return;
    }
    energy_vdd.push_back(point.blend.vdd * in_units);
    energy_vss.push_back(point.blend.vss * in_units);
    if (i == middle) capacitance = point.capacitance / context.cap_unit;
  }

  auto& tables = context.tables;
  const std::string& pin = stimulus.pin;
  add_entry(tables, edge_name + "_power", pin, "", stimulus.when, "VDD", arc, slews, {}, energy_vdd);
  add_entry(tables, edge_name + "_power", pin, "", stimulus.when, "VSS", arc, slews, {}, energy_vss);
  add_entry(tables, edge_name + "_capacitance", pin, "", stimulus.when, "", arc, {}, {}, {capacitance});
}

std::string format_slews(double constrained, double related) {
  char text[64];
  std::snprintf(text, sizeof text, "constrained=%g related=%g", constrained, related);
  return text;
}

// One state of a constraint table: a search at every entry, each from a bracket extrapolated from the
// entries found before it, or from the reference's last bracket when a floor rerun is given one. The
// values in seconds, or none where an entry failed, which is listed under the table's arc.
std::optional<std::vector<double>> search_state(Context& context, const Setup& setup, const ConstraintStimulus& stimulus,
                                                const std::vector<double>& rows, const std::vector<double>& columns,
                                                const TableSet* starts, long& left) {
  const auto& header = setup.header;
  const double unit = context.time_unit;
  const std::size_t width = std::max<std::size_t>(columns.size(), 1);
  std::vector<double> values(rows.size() * width, std::numeric_limits<double>::quiet_NaN());
  const double load = constraint_load(header) * context.cap_unit;
  const double step_scale = setup.config.max_step_scale / setup.config.step_divisor;
  const Bracket wide = wide_bracket(stimulus);
  auto& progress = context.progress;
  const auto count = [&] { return context.bench.stats().runs + context.bench.stats().cache_hits; };
  const std::string label = stimulus.arc + (stimulus.state_name.empty() ? "" : " " + compact(stimulus.state_name));

  for (std::size_t i = 0; i < rows.size(); ++i) {
    for (std::size_t j = 0; j < width; ++j) {
      const double related = columns.empty() ? rows[i] : columns[j];
      const std::string point = format_slews(rows[i], related);
      progress.begin(label + " " + point);
      const std::clock_t started = std::clock();
      const long runs_before = count();
      ConstraintPoint found;
      found.arc = stimulus.arc;
      found.state = stimulus.state_name;
      found.constrained_slew = rows[i];
      found.related_slew = related;

      ConstraintProbe probe(context.bench, context.cell, stimulus, rows[i] * unit, related * unit, load, header, step_scale);
      std::string message = probe.message();
      if (message.empty()) {
        found.reference_delay = probe.reference_delay() / unit;
        std::optional<Bracket> start;
        if (starts) {
          for (const auto& reference : starts->constraint_points)
            if (reference.ok && reference.arc == stimulus.arc && reference.state == stimulus.state_name &&
                reference.constrained_slew == rows[i] && reference.related_slew == related)
              start = Bracket{reference.fail_end * unit, reference.pass_end * unit};
        }
        if (!start) start = extrapolated_start(values, rows.size(), width, i, j);
        auto result = search_boundary(std::ref(probe), start.value_or(wide), wide, pushout_bound);
        found.ok = result.ok;
        found.value = result.value / unit;
        found.fail_end = result.fail_end / unit;
        found.pass_end = result.pass_end / unit;
        found.estimated = result.estimated;
        found.widened = result.widened;
        if (result.ok) values[i * width + j] = result.value;
        else message = result.message;
      }
      found.runs = int(count() - runs_before);
      found.cpu_seconds = double(std::clock() - started) / CLOCKS_PER_SEC;
      context.tables.constraint_points.push_back(found);
      progress.end(message.empty());
      --left;
      if (!message.empty()) {
        const std::string state = stimulus.state_name.empty() ? "" : "in state " + stimulus.state_name + ": ";
        context.tables.failures.push_back({stimulus.arc, point, state + message});
        return std::nullopt;
      }
    }
  }
  return values;
}

// One constraint table, searched in each of its states and written as their entry-wise largest. A
// state that fails leaves the table out, and its remaining entries and states count as failed.
void constraint_table(Context& context, const Setup& setup, const std::vector<ConstraintStimulus>& states,
                      const std::vector<double>& rows, const std::vector<double>& columns, const TableSet* starts) {
  const auto& stimulus = states.front();
  long left = long(rows.size() * std::max<std::size_t>(columns.size(), 1) * states.size());
  std::vector<StateTable> tables;
  for (const auto& state : states) {
    auto values = search_state(context, setup, state, rows, columns, starts, left);
    tables.push_back({state.state_name, values.value_or(std::vector<double>{})});
    if (!values) break;
  }
  const auto largest = largest_over_states(tables);
  if (!largest.missing.empty()) {
    for (; left > 0; --left) context.progress.end(false);
    return;
  }
  std::vector<double> written;
  for (double value : largest.values) written.push_back(value / context.time_unit);
  Entry entry{stimulus.kind, stimulus.pin, stimulus.related_pin, stimulus.when, "", stimulus.arc, rows, columns, written,
              stimulus.timing_type, stimulus.functional ? "functional" : ""};
  context.tables.entries.push_back(entry);
}

}  // namespace

HiddenPoint hidden_point(Bench& bench, const SequentialCell& cell, const Stimulus& stimulus, double slew, double load) {
  HiddenPoint point;
  const auto histories = hidden_histories(cell, stimulus.state);
  for (const auto& history : histories) {
    auto spec = stimulus_event(cell, stimulus, stimulus.state, slew, load);
    spec.conditioning = history.sequence;
    const auto result = bench.event(spec);
    if (!result.ok) {
      point.message = (histories.size() > 1 ? history.name + " history: " : "") + result.message;
      return point;
    }
    point.energies.push_back({history.name, result.energy.energy_vdd / 1e-15, result.energy.energy_vss / 1e-15});
    if (point.energies.size() == 1) point.capacitance = std::fabs(result.pin_charge.at(stimulus.pin)) / bench.vdd();
  }
  point.blend = blend_histories(point.energies, hidden_absolute_bound);
  return point;
}

double constraint_load(const liberty::Header& header) {
  if (header.delay_loads.empty()) throw std::runtime_error("the kit header has no loads");
  return header.delay_loads[header.delay_loads.size() / 2];
}

// the supply whose spread comes nearest its bound, or passes it furthest
void judge_side_check(SideCheck& check, std::size_t written) {
  if (check.states.size() < 2 || check.vdd.size() != check.states.size() || check.vss.size() != check.states.size())
    throw std::invalid_argument("a side check of " + check.arc + " needs an energy per supply for two states or more");
  if (written >= check.states.size()) throw std::out_of_range("side check of " + check.arc + ": no written state");
  check.move = 0;
  check.bound = 0;
  for (const auto* values : {&check.vdd, &check.vss}) {
    for (double value : *values)
      if (!std::isfinite(value)) throw std::invalid_argument("side check of " + check.arc + ": an energy that is not a number");
    auto [low, high] = std::minmax_element(values->begin(), values->end());
    const double bound = compare::option_bound("rise_power", (*values)[written]);
    if (check.bound == 0 || (*high - *low) / bound > check.move / check.bound) {
      check.move = *high - *low;
      check.bound = bound;
    }
  }
}

SideChoice slowest_side_state(Bench& bench, const SequentialCell& cell, const Stimulus& stimulus, double slew,
                              double load) {
  SideChoice choice;
  choice.state = stimulus.state;
  if (stimulus.side_states.size() < 2) return choice;
  double slowest = -1;
  for (const auto& side : stimulus.side_states) {
    auto result = bench.event(stimulus_event(cell, stimulus, side, slew, load));
    if (!result.ok) {
      choice.message = "side state " + state_when(cell, side) + ": " + result.message;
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

namespace {

// the session's counts of a job
void record_stats(TableSet& tables, const spice::SessionStats& stats) {
  tables.runs = stats.runs;
  tables.time_points = stats.points;
  tables.cache_hits = stats.cache_hits;
  tables.spice_seconds = stats.spice_seconds;
}

// an empty table set of one job, named after what makes it
TableSet job_tables(const Setup& setup, const SequentialCell& cell, const std::string& group) {
  TableSet tables;
  tables.cell = cell.name;
  tables.corner = setup.config.corner;
  tables.config = setup.config.name;
  tables.configuration = describe(setup.config, setup.header);
  tables.group = group;
  return tables;
}

// A job's progress line, fed by its session's status until the job finishes.
class JobProgress {
 public:
  JobProgress(Bench& bench, const SequentialCell& cell, const Setup& setup, const std::string& group, std::size_t points)
      : bench_(bench),
        progress_(short_cell_name(cell.name) + " " + setup.config.name + " " + group, points, std::cerr, stderr_is_terminal(),
                  stderr_columns()) {
    bench_.session().on_status([this](const std::string& text) { progress_.status(text); });
  }
  ~JobProgress() { bench_.session().on_status({}); }
  JobProgress(const JobProgress&) = delete;
  JobProgress& operator=(const JobProgress&) = delete;

  Progress& progress() { return progress_; }
  void finish() {
    bench_.session().on_status({});
    progress_.finish();
  }

 private:
  Bench& bench_;
  Progress progress_;
};

TableSet simulate_constraints(const Setup& setup, const SequentialCell& cell, const std::string& group,
                              const std::string& run_dir, const Sweep& sweep, const TableSet* starts) {
  const std::clock_t started = std::clock();
  const auto& header = setup.header;
  std::vector<ConstraintStimulus> stimuli;
  for (const auto& stimulus : constraint_stimuli(cell))
    if (stimulus.group == group) stimuli.push_back(stimulus);

  TableSet tables = job_tables(setup, cell, group);
  if (starts && (starts->cell != cell.name || starts->group != group))
    throw std::runtime_error("the starting brackets are of " + starts->cell + " " + starts->group + ", not of " + cell.name + " " + group);

  const auto constrained = pick(header.constrained_slews, sweep.slews);
  const auto related = pick(header.related_slews, sweep.slews);
  const auto pulse = pick(header.pulse_slews, sweep.slews);
  std::size_t points = 0;
  for (const auto& stimulus : stimuli)
    points += stimulus.timing_type == "min_pulse_width" ? pulse.size() : constrained.size() * related.size();

  Bench bench(setup, group, cell.inputs, {cell.output}, run_dir);
  JobProgress job(bench, cell, setup, group, points);
  Context context{cell, bench, tables, job.progress(), header.time_unit, header.capacitance_unit};
  for (const auto& states : tables_of(stimuli)) {
    if (states.front().timing_type == "min_pulse_width") constraint_table(context, setup, states, pulse, {}, starts);
    else constraint_table(context, setup, states, constrained, related, starts);
  }
  job.finish();

  record_stats(tables, bench.stats());
  tables.cpu_seconds = double(std::clock() - started) / CLOCKS_PER_SEC;
  return tables;
}

}  // namespace

TableSet simulate_cell(const Setup& setup, const std::string& group, const std::string& run_dir, const Sweep& sweep,
                       const TableSet* starts) {
  const std::clock_t started = std::clock();
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  const SequentialCell cell = read_cell(skeleton_cell(skeleton));
  if (!job_group(group).empty()) return simulate_constraints(setup, cell, group, run_dir, sweep, starts);
  if (starts) throw std::runtime_error("starting brackets are for constraint groups, not for " + group);
  const auto& groups = cell_groups();
  if (std::find(groups.begin(), groups.end(), group) == groups.end()) throw std::runtime_error("unknown arc group " + group);
  const auto& header = setup.header;
  if (header.power_slews != header.delay_slews || header.power_loads != header.delay_loads) {
    throw std::runtime_error("the kit's power and delay grids differ");
  }

  std::vector<Stimulus> stimuli;
  const auto all_stimuli = derive_stimuli(cell);
  for (const auto& stimulus : all_stimuli)
    if (stimulus.group == group) stimuli.push_back(stimulus);
  for (const auto& [arc, slews] : setup.added_slews)
    if (std::none_of(all_stimuli.begin(), all_stimuli.end(),
                     [&](const Stimulus& stimulus) { return stimulus.kind == ArcKind::hidden && stimulus.arc == arc; }))
      throw std::runtime_error("cells/added_slews.tsv adds slews to " + arc + ", which is no hidden arc of the cell");

  TableSet tables = job_tables(setup, cell, group);

  // the thresholds of the short-circuit windows, from this configuration's own device fit
  const bool output_group = group == "clk_q_rise" || group == "clk_q_fall";
  std::optional<DeviceSet> devices;
  if (output_group && !stimuli.empty() && !setup.fingers.empty())
    devices = fit_devices(setup, setup.fingers, run_dir + "/devices");

  Bench bench(setup, group, cell.inputs, {cell.output}, run_dir);
  if (devices) bench.save_fingers(setup.fingers, threshold(*devices, false), threshold(*devices, true));
  const auto loads = pick(setup.loads(), sweep.loads);
  const auto delay_slews = pick(header.delay_slews, sweep.slews);
  const auto passive_slews = pick(header.passive_slews, sweep.slews);
  // a hidden arc's slews: the passive grid with the slews added to it where the whole axis is run
  auto hidden_slews = [&](const Stimulus& stimulus) {
    auto added = setup.added_slews.find(stimulus.arc);
    return added == setup.added_slews.end() || !sweep.slews.empty() ? passive_slews : with_added_slews(passive_slews, added->second);
  };

  // points of the job: a grid an output arc, the passive slews a hidden one, one hold a state
  std::size_t points = 0;
  for (const auto& stimulus : stimuli) {
    if (stimulus.kind == ArcKind::output) points += delay_slews.size() * loads.size() * std::max<std::size_t>(1, stimulus.power.size());
    else if (stimulus.kind == ArcKind::hidden) points += hidden_slews(stimulus).size();
    else points += 1;
  }
  JobProgress job(bench, cell, setup, group, points);
  auto& progress = job.progress();
  Context context{cell, bench, tables, progress, header.time_unit, header.capacitance_unit};

  for (const auto& stimulus : stimuli) {
    if (stimulus.kind == ArcKind::output) {
      output_arc(context, stimulus, delay_slews, loads);
    } else if (stimulus.kind == ArcKind::hidden) {
      // hidden events hold the output, so every cell keeps the kit's first load on it
      hidden_arc(context, stimulus, hidden_slews(stimulus), passive_slews[passive_slews.size() / 2],
                 sweep.loads.empty() ? header.delay_loads.front() : loads.front());
    } else {
      progress.begin(stimulus.arc);
      auto result = bench.hold(state_sequence(cell, stimulus.state), leakage_hold * setup.config.hold_scale);
      progress.end(result.ok);
      if (!result.ok) {
        tables.failures.push_back({stimulus.arc, "hold " + format_hold(result.hold), result.message});
        continue;
      }
      tables.entries.push_back({"leakage", "", "", stimulus.when, "VDD", stimulus.arc, {}, {}, {result.power / header.leakage_unit}, "", ""});
      const double unit = header.leakage_unit / bench.vdd();
      tables.leakage_sides.push_back({stimulus.arc, result.supplies.vdd.mean / unit, result.supplies.vss.mean / unit,
                                      result.supplies.inputs / unit});
    }
  }

  job.finish();

  record_stats(tables, bench.stats());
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
