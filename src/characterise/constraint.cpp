#include "characterise/constraint.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "measure/measure.hpp"
#include "stimulus/waveform.hpp"

namespace crossrun::characterise {

namespace {

constexpr double ps = 1e-12;

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g ps", seconds / ps);
  return text;
}

bool edged(const TimingKind& split) { return split.rising || split.falling; }
bool is_setup(const std::string& type) { const auto split = timing_kind(type); return edged(split) && split.kind == "setup"; }
bool is_hold(const std::string& type) { const auto split = timing_kind(type); return edged(split) && split.kind == "hold"; }

// Recovery and the non-sequential setup are setups of a control, removal and the non-sequential hold
// its holds: the constrained edge must come before the related edge, or after it.
std::string control_group(const std::string& type) {
  const auto split = timing_kind(type);
  for (const char* group : {"recovery", "removal", "non_seq_setup", "non_seq_hold"})
    if (edged(split) && split.kind == group) return group;
  return "";
}

bool comes_first(const std::string& type) {
  const auto kind = timing_kind(type).kind;
  return kind == "setup" || kind == "recovery" || kind == "non_seq_setup";
}

// the output after each of `pins` toggles in turn from `levels`
std::vector<bool> outputs_after(const SequentialCell& cell, Levels levels, const std::vector<std::string>& pins) {
  std::vector<bool> outputs;
  for (const auto& pin : pins) {
    const bool output = cell.output_after(levels, pin);
    levels.at(pin) = !levels.at(pin);
    levels.at(cell.output) = output;
    outputs.push_back(output);
  }
  return outputs;
}

// The whens of the pin's other groups of the same type, where they hold every side state in which
// the pin moves the stored value; none where one such state is left out.
std::vector<std::string> covering_whens(const SequentialCell& cell, const ConstraintArc& arc,
                                        const std::vector<std::string>& sides) {
  std::vector<std::string> whens;
  for (const auto& other : cell.constraints)
    if (other.pin == arc.pin && other.timing_type == arc.timing_type && !other.when.empty()) whens.push_back(other.when);
  if (whens.empty()) return whens;
  for (auto levels : assignments(sides)) {
    levels[cell.clock] = !cell.stores_on_rise();
    Levels low = levels, high = levels;
    low[arc.pin] = false;
    high[arc.pin] = true;
    if (cell.forced_output(low) || cell.forced_output(high)) continue;
    if (cell.next.evaluate(low) == cell.next.evaluate(high)) continue;
    bool held = false;
    for (const auto& when : whens) held = held || liberty::Function::parse(when).evaluate(low);
    if (!held) return {};
  }
  return whens;
}

// the time at which an edge of this shape crosses the library's input threshold
double threshold_time(const stimulus::DriverEdge& shape, bool rise, const liberty::Header& header) {
  return shape.time_at(rise ? header.input_threshold_rise / 100 : 1 - header.input_threshold_fall / 100);
}

// The pulse from one side assignment: it starts at the level it leaves, from the output level under
// which it stores a value, or failing that from one under which it moves the output; none where it
// does neither.
std::optional<ConstraintStimulus> pulse_state(const SequentialCell& cell, const ConstraintStimulus& stimulus, Levels levels) {
  const bool rise = stimulus.rise;
  const std::string& pin = stimulus.pin;
  levels[pin] = !rise;
  std::optional<ConstraintStimulus> moving;
  for (bool before : {false, true}) {
    Levels first = levels;
    first[cell.output] = before;
    if (cell.forced_output(first) || !cell.holdable(first)) continue;
    const bool stored_0 = cell.stored(first);
    Levels second = first;
    second[pin] = rise;
    second[cell.output] = cell.output_after(first, pin);
    // an asserted clear or preset holds the value that it forces
    const bool stored_1 = cell.forced_output(second) ? cell.stored(second) : cell.stored_after(first, pin);
    const bool stored_2 = cell.stored_after(second, pin);
    const bool output_2 = cell.output_after(second, pin);
    const bool moves_1 = second.at(cell.output) != before, moves_2 = output_2 != second.at(cell.output);
    if (!moves_1 && !moves_2 && stored_0 == stored_1 && stored_1 == stored_2) continue;
    ConstraintStimulus candidate = stimulus;
    candidate.state = first;
    candidate.output_after = output_2;
    candidate.criterion = moves_1 && moves_2 ? Criterion::through : moves_1 || moves_2 ? Criterion::edge : Criterion::still;
    candidate.capture_second = !moves_1 && moves_2;
    candidate.band_after_pulse = cell.storage == Storage::latch && moves_1 && !moves_2;
    if (stored_0 != stored_1 || stored_1 != stored_2) return candidate;
    if (!moving) moving = candidate;
  }
  return moving;
}

// The state of a control's constraint from one side assignment: the related pin before its edge and
// the constrained pin at the level its edge leaves, from an output level the cell can hold there.
// The constrained edge must come first (a recovery or a non-sequential setup) or last (a removal or a
// non-sequential hold), and the state counts only where the other order ends at another value. The
// output may move at one of the two edges, which the criterion then reads, or at neither, so it must
// stay.
std::optional<ConstraintStimulus> control_state(const SequentialCell& cell, const ConstraintStimulus& stimulus, Levels levels) {
  levels[stimulus.related_pin] = !stimulus.related_rise;
  levels[stimulus.pin] = !stimulus.rise;
  const bool first = comes_first(stimulus.timing_type);
  const std::vector<std::string> right = first ? std::vector<std::string>{stimulus.pin, stimulus.related_pin}
                                               : std::vector<std::string>{stimulus.related_pin, stimulus.pin};
  const std::vector<std::string> wrong = {right[1], right[0]};
  for (bool before : {false, true}) {
    Levels start = levels;
    start[cell.output] = before;
    if (!cell.holdable(start)) continue;
    const auto outputs = outputs_after(cell, start, right);
    if (outputs.back() == outputs_after(cell, start, wrong).back()) continue;
    const bool moves_first = outputs[0] != before, moves_second = outputs[1] != outputs[0];
    if (moves_first && moves_second) continue;
    ConstraintStimulus candidate = stimulus;
    candidate.state = start;
    candidate.output_after = outputs.back();
    candidate.criterion = moves_first || moves_second ? Criterion::edge : Criterion::still;
    // the output follows the constrained edge where that edge is the one that moves it
    candidate.capture_data = (first && moves_first) || (!first && moves_second);
    return candidate;
  }
  return std::nullopt;
}

// The whens of a control's other groups of the same type, where they hold every side state in which
// the order of the two edges changes the value that the cell ends with; none where one is left out.
std::vector<std::string> covering_control_whens(const SequentialCell& cell, const ConstraintStimulus& stimulus,
                                                const std::vector<std::string>& sides) {
  std::vector<std::string> whens;
  for (const auto& other : cell.constraints)
    if (other.pin == stimulus.pin && other.related_pin == stimulus.related_pin && other.timing_type == stimulus.timing_type &&
        !other.when.empty())
      whens.push_back(other.when);
  if (whens.empty()) return whens;
  for (const auto& levels : assignments(sides)) {
    const auto state = control_state(cell, stimulus, levels);
    if (!state) continue;
    bool held = false;
    for (const auto& when : whens) held = held || liberty::Function::parse(when).evaluate(state->state);
    if (!held) return {};
  }
  return whens;
}

}  // namespace

// search

SearchResult search_boundary(const TrialFunction& trial, Bracket start, Bracket wide, double measure_bound,
                             double end_width) {
  if (!(start.low < start.high)) throw std::invalid_argument("a search bracket must run from low to high");
  if (!(end_width > 0)) throw std::invalid_argument("a search needs a positive end width");
  SearchResult result;
  auto run = [&](double x) {
    ++result.runs;
    return trial(x);
  };
  auto failed = [&](const std::string& message) {
    result.message = message;
    return result;
  };

  double low = start.low, high = start.high;
  Trial at_low = run(low);
  if (!at_low.message.empty()) return failed("at " + picoseconds(low) + ": " + at_low.message);
  Trial at_high = run(high);
  if (!at_high.message.empty()) return failed("at " + picoseconds(high) + ": " + at_high.message);

  if (at_low.pass && !at_high.pass)
    return failed("passes at " + picoseconds(low) + " and fails at " + picoseconds(high) + ", so the criterion is not monotone there");
  if (at_low.pass) {
    if (!(wide.low < low)) return failed("passes at both ends of [" + picoseconds(low) + ", " + picoseconds(high) + "] and cannot widen");
    low = wide.low;
    result.widened = true;
    at_low = run(low);
    if (!at_low.message.empty()) return failed("at " + picoseconds(low) + ": " + at_low.message);
    if (at_low.pass) return failed("passes at both ends of [" + picoseconds(low) + ", " + picoseconds(high) + "] after widening once");
  } else if (!at_high.pass) {
    if (!(wide.high > high)) return failed("fails at both ends of [" + picoseconds(low) + ", " + picoseconds(high) + "] and cannot widen");
    high = wide.high;
    result.widened = true;
    at_high = run(high);
    if (!at_high.message.empty()) return failed("at " + picoseconds(high) + ": " + at_high.message);
    if (!at_high.pass) return failed("fails at both ends of [" + picoseconds(low) + ", " + picoseconds(high) + "] after widening once");
  }

  // The bracket halves to the end width. Where its fail end then stored the wrong value, that end has
  // no measure to estimate from, so it halves on until the fail end has one or the bracket is a
  // sixteenth of the end width, and the pass end is written.
  for (const double width : {end_width, end_width / 16}) {
    while (high - low > width * (1 + 1e-9) && (width == end_width || !std::isfinite(at_low.measure))) {
      if (result.runs >= max_search_trials)
        return failed("still " + picoseconds(high - low) + " wide after " + std::to_string(result.runs) + " trials");
      const double middle = 0.5 * (low + high);
      Trial at_middle = run(middle);
      if (!at_middle.message.empty()) return failed("at " + picoseconds(middle) + ": " + at_middle.message);
      (at_middle.pass ? high : low) = middle;
      (at_middle.pass ? at_high : at_low) = at_middle;
    }
  }
  result.fail_end = low;
  result.pass_end = high;
  result.value = high;

  // the boundary where the measure crosses its bound between the two ends
  if (std::isfinite(at_low.measure) && std::isfinite(at_high.measure) && at_low.measure > measure_bound &&
      at_high.measure <= measure_bound) {
    result.value = low + (at_low.measure - measure_bound) / (at_low.measure - at_high.measure) * (high - low);
    result.estimated = true;
  }
  result.value = std::clamp(result.value, low, high);
  result.ok = true;
  return result;
}

std::optional<Bracket> extrapolated_start(const std::vector<double>& values, std::size_t rows, std::size_t columns,
                                          std::size_t i, std::size_t j) {
  if (values.size() != rows * columns || i >= rows || j >= columns) throw std::out_of_range("entry outside the table");
  auto known = [&](std::size_t r, std::size_t c) { return std::isfinite(values[r * columns + c]); };
  auto at = [&](std::size_t r, std::size_t c) { return values[r * columns + c]; };
  double centre = 0, width = 4 * ps, spread = 0;
  if (j >= 2 && known(i, j - 1) && known(i, j - 2)) {
    centre = 2 * at(i, j - 1) - at(i, j - 2);
    spread = std::fabs(at(i, j - 1) - at(i, j - 2));
  } else if (i >= 2 && known(i - 1, j) && known(i - 2, j)) {
    centre = 2 * at(i - 1, j) - at(i - 2, j);
    spread = std::fabs(at(i - 1, j) - at(i - 2, j));
  } else if (i >= 1 && j >= 1 && known(i, j - 1) && known(i - 1, j) && known(i - 1, j - 1)) {
    centre = at(i, j - 1) + at(i - 1, j) - at(i - 1, j - 1);
  } else if (j >= 1 && known(i, j - 1)) {
    centre = at(i, j - 1);
    width = 16 * ps;
  } else if (i >= 1 && known(i - 1, j)) {
    centre = at(i - 1, j);
    width = 16 * ps;
  } else {
    return std::nullopt;
  }
  while (spread > width) width *= 2;
  return Bracket{centre - width / 2, centre + width / 2};
}

// the gate

double gate_bound(double value) {
  if (!std::isfinite(value)) throw std::invalid_argument("a gate bound of a value that is not a number");
  return std::max(gate_relative_bound * std::fabs(value), gate_absolute_bound);
}

GateJudgement judge_gate(const Trial& toward_pass, const Trial& toward_fail) {
  GateJudgement judgement;
  if (!toward_pass.message.empty()) judgement.message = "the run moved toward passing failed: " + toward_pass.message;
  else if (!toward_fail.message.empty()) judgement.message = "the run moved toward failure failed: " + toward_fail.message;
  else if (!toward_pass.pass) judgement.message = "fails at the written value moved toward passing by the bound";
  else if (toward_fail.pass) judgement.message = "passes at the written value moved toward failure by the bound";
  else judgement.ok = true;
  return judgement;
}

GatePoint gate_point(const TrialFunction& trial, double written) {
  GatePoint point;
  point.written = written;
  point.bound = gate_bound(written);
  point.toward_pass = trial(written + point.bound);
  point.toward_fail = trial(written - point.bound);
  point.judgement = judge_gate(point.toward_pass, point.toward_fail);
  return point;
}

Bracket wide_bracket(const ConstraintStimulus& stimulus) {
  if (stimulus.timing_type == "min_pulse_width") return {1 * ps, 641 * ps};
  return {-256 * ps, 256 * ps};
}

// stimuli

const std::vector<std::string>& constraint_groups() {
  static const std::vector<std::string> groups = {"setup",    "hold",    "min_pulse_width", "recovery",
                                                  "removal", "non_seq_setup", "non_seq_hold"};
  return groups;
}

std::string functional_job(const std::string& group) { return group + "-functional"; }

std::string job_group(const std::string& job) {
  for (const auto& group : constraint_groups())
    if (job == group || job == functional_job(group)) return group;
  return "";
}

namespace {

// Each table is followed by its states that the functional history reaches another way, once a state.
std::vector<ConstraintStimulus> with_functional_states(const SequentialCell& cell, const std::vector<ConstraintStimulus>& stimuli) {
  std::vector<ConstraintStimulus> all;
  for (const auto& states : tables_of(stimuli)) {
    all.insert(all.end(), states.begin(), states.end());
    std::vector<Levels> done;
    for (const auto& state : states) {
      if (std::find(done.begin(), done.end(), state.state) != done.end()) continue;
      done.push_back(state.state);
      if (state_histories(cell, state.state).size() < 2) continue;
      ConstraintStimulus functional = state;
      functional.asserted_last = false;
      functional.functional = true;
      functional.group = functional_job(state.group);
      functional.state_name = state_when(cell, state.state) + " functional";
      all.push_back(functional);
    }
  }
  return all;
}

}  // namespace

std::vector<ConstraintStimulus> constraint_stimuli(const SequentialCell& cell) {
  std::vector<ConstraintStimulus> stimuli;
  for (const auto& arc : cell.constraints) {
    const bool pulse = arc.timing_type == "min_pulse_width";
    const std::string control = control_group(arc.timing_type);
    if (!pulse && control.empty() && !is_setup(arc.timing_type) && !is_hold(arc.timing_type))
      throw std::runtime_error(cell.name + ": timing_type " + arc.timing_type + " is not built");
    std::vector<std::string> sides;
    for (const auto& input : cell.inputs)
      if (input != arc.pin && input != arc.related_pin) sides.push_back(input);
    const auto when = arc.when.empty() ? liberty::Function() : liberty::Function::parse(arc.when);

    const std::size_t before = stimuli.size();
    for (bool rise : {true, false}) {
      ConstraintStimulus stimulus;
      stimulus.group = pulse ? "min_pulse_width" : !control.empty() ? control : is_setup(arc.timing_type) ? "setup" : "hold";
      stimulus.kind = rise ? "rise_constraint" : "fall_constraint";
      stimulus.pin = arc.pin;
      stimulus.related_pin = arc.related_pin;
      stimulus.timing_type = arc.timing_type;
      stimulus.when = arc.when;
      stimulus.rise = rise;
      stimulus.related_rise = timing_kind(arc.timing_type).rising;
      stimulus.arc = cell.name + "/" + arc.pin + "->" + arc.related_pin + "/" + arc.timing_type + "/" +
                     (arc.when.empty() ? "" : compact(arc.when) + "/") + (rise ? "rise" : "fall");

      // A pulse width is searched in every side assignment that the when allows, from the output level
      // under which the pulse stores a value, or failing that moves the output; the table is the
      // entry-wise largest of their tables. A setup or hold takes the first side assignment under
      // which the constrained edge changes the value stored and no clear or preset forces it.
      std::vector<ConstraintStimulus> states;
      bool found = false;
      for (auto levels : assignments(sides)) {
        if (!when.empty()) {
          Levels probe = levels;
          probe[arc.related_pin] = false;
          probe[arc.pin] = false;
          if (!when.evaluate(probe)) continue;
        }
        if (pulse) {
          if (auto state = pulse_state(cell, stimulus, levels)) states.push_back(*state);
          continue;
        }
        if (!control.empty()) {
          if (auto state = control_state(cell, stimulus, levels)) {
            stimulus = *state;
            found = true;
            break;
          }
          continue;
        }
        // before the storing edge: a flip-flop holds the other value, a latch is open on the old data
        levels[cell.clock] = !cell.stores_on_rise();
        Levels old_levels = levels, new_levels = levels;
        old_levels[arc.pin] = !rise;
        new_levels[arc.pin] = rise;
        if (cell.forced_output(old_levels) || cell.forced_output(new_levels)) continue;
        const bool old_value = cell.next.evaluate(old_levels), new_value = cell.next.evaluate(new_levels);
        if (old_value == new_value) continue;
        const bool stored = is_setup(arc.timing_type) ? new_value : old_value;
        Levels end = new_levels;
        end[cell.clock] = cell.stores_on_rise();
        stimulus.output_after = cell.output_of(end, stored);
        const bool before = cell.storage == Storage::flip_flop ? !stored : old_value;
        old_levels[cell.output] = cell.output_of(old_levels, before);
        if (!cell.holdable(old_levels)) continue;
        stimulus.state = old_levels;
        stimulus.criterion = old_levels.at(cell.output) == stimulus.output_after ? Criterion::still : Criterion::edge;
        stimulus.capture_data = stimulus.criterion == Criterion::edge && cell.transparent();
        found = true;
        break;
      }
      if (pulse) {
        // a pulse that neither stores nor moves the output under any state of its when has no width
        // to keep (a shut clock gate's high pulse), so the group has no table of that kind
        for (auto& state : states) {
          if (states.size() > 1) state.state_name = state_when(cell, state.state);
          stimuli.push_back(state);
        }
        continue;
      }
      // a control's edge that changes nothing in any state of its when (an assertion, whose output
      // the control forces either way) has no table of that kind
      if (!found && !control.empty()) continue;
      if (!found) throw std::runtime_error(stimulus.arc + ": no side state lets the constrained edge move " + cell.output);
      if (arc.when.empty()) stimulus.cover_whens = control.empty() ? covering_whens(cell, arc, sides) : covering_control_whens(cell, stimulus, sides);
      // a control released against the clock: from both histories of its assertion
      if (!control.empty() && stimulus.related_pin == cell.clock) {
        ConstraintStimulus asserted = stimulus;
        asserted.asserted_last = true;
        stimulus.state_name = state_when(cell, stimulus.state) + " clocked";
        asserted.state_name = state_when(cell, stimulus.state) + " asserted last";
        stimuli.push_back(stimulus);
        stimuli.push_back(asserted);
        continue;
      }
      stimuli.push_back(stimulus);
    }
    if (!control.empty() && stimuli.size() == before)
      throw std::runtime_error(cell.name + ": the " + arc.timing_type + " group of " + arc.pin + (arc.when.empty() ? "" : " when " + arc.when) +
                               " changes no value that the order of its edges decides, in any state");
  }
  return with_functional_states(cell, stimuli);
}

std::vector<std::vector<ConstraintStimulus>> tables_of(const std::vector<ConstraintStimulus>& stimuli) {
  std::vector<std::vector<ConstraintStimulus>> tables;
  for (const auto& stimulus : stimuli) {
    if (tables.empty() || tables.back().front().arc != stimulus.arc) tables.emplace_back();
    tables.back().push_back(stimulus);
  }
  return tables;
}

LargestOverStates largest_over_states(const std::vector<StateTable>& states) {
  if (states.empty()) throw std::invalid_argument("a table of no states");
  LargestOverStates largest;
  for (const auto& state : states) {
    if (state.values.empty()) {
      largest.values.clear();
      largest.missing = state.state;
      return largest;
    }
    if (largest.values.empty()) largest.values.assign(state.values.size(), -std::numeric_limits<double>::infinity());
    if (state.values.size() != largest.values.size())
      throw std::invalid_argument("the tables of states " + states.front().state + " and " + state.state + " differ in size");
    for (std::size_t k = 0; k < state.values.size(); ++k) {
      if (!std::isfinite(state.values[k])) throw std::invalid_argument("state " + state.state + " has an entry that is not a number");
      largest.values[k] = std::max(largest.values[k], state.values[k]);
    }
  }
  return largest;
}

TrialEdges trial_edges(const SequentialCell& cell, const ConstraintStimulus& stimulus, double x,
                       double constrained_slew, double related_slew, const liberty::Header& header) {
  struct Placed {
    std::string pin;
    bool rise;
    double slew;
    double at;   // at the input threshold
  };
  std::vector<Placed> placed;
  double capture = 0;
  if (stimulus.timing_type == "min_pulse_width") {
    placed.push_back({stimulus.pin, stimulus.rise, constrained_slew, 0});
    placed.push_back({stimulus.pin, !stimulus.rise, constrained_slew, x});
    capture = stimulus.capture_second ? x : 0;
  } else {
    placed.push_back({stimulus.related_pin, stimulus.related_rise, related_slew, 0});
    placed.push_back({stimulus.pin, stimulus.rise, constrained_slew, comes_first(stimulus.timing_type) ? -x : x});
    if (stimulus.capture_data) capture = placed.back().at;
  }

  std::vector<double> starts;
  std::vector<stimulus::DriverEdge> shapes;
  for (const auto& edge : placed) {
    shapes.push_back(stimulus::driver_edge(edge.rise ? header.driver_rise : header.driver_fall, edge.slew, header.time_unit));
    starts.push_back(edge.at - threshold_time(shapes.back(), edge.rise, header));
  }
  const double shift = Bench::pre_event - *std::min_element(starts.begin(), starts.end());
  TrialEdges result;
  result.capture = capture + shift;
  for (std::size_t k = 0; k < placed.size(); ++k) {
    result.edges.push_back({placed[k].pin, {starts[k] + shift, placed[k].rise, placed[k].slew}});
    result.last_end = std::max(result.last_end, starts[k] + shift + shapes[k].duration());
  }
  // the second edge of a pulse must start after the first
  if (stimulus.timing_type == "min_pulse_width" && !(result.edges[1].edge.start > result.edges[0].edge.start))
    throw std::invalid_argument("a pulse of " + picoseconds(x) + " ends before it starts");
  if (stimulus.criterion == Criterion::still) result.band_start = Bench::pre_event;
  return result;
}

// the probe

ConstraintProbe::ConstraintProbe(Bench& bench, const SequentialCell& cell, const ConstraintStimulus& stimulus,
                                 double constrained_slew, double related_slew, double load, const liberty::Header& header,
                                 double step_scale)
    : bench_(bench), cell_(cell), stimulus_(stimulus), constrained_slew_(constrained_slew), related_slew_(related_slew),
      load_(load), header_(header), step_scale_(step_scale) {
  auto duration = [&](bool rise, double slew) {
    return stimulus::driver_edge(rise ? header.driver_rise : header.driver_fall, slew, header.time_unit).duration();
  };
  if (stimulus.timing_type == "min_pulse_width")
    far_ = 2 * duration(stimulus.rise, constrained_slew) + 300 * ps;
  else
    far_ = 100 * ps + duration(stimulus.rise, constrained_slew) + duration(stimulus.related_rise, related_slew);

  // the reference: the constrained edge far from the clock, run long, then again at the output's own
  // step where its edge is the faster one
  const auto edges = trial_edges(cell, stimulus, far_, constrained_slew, related_slew, header);
  const double after_capture = edges.last_end - edges.capture + 400 * ps + 2 * std::max(constrained_slew, related_slew);
  max_step_ = std::min({constrained_slew, related_slew, Bench::conditioning_slew}) * step_scale;
  Outcome reference = run(far_, after_capture, max_step_);
  const bool edge = stimulus.criterion == Criterion::edge;
  if (edge && reference.message.empty() && reference.stored && reference.transition > 0 &&
      reference.transition * step_scale < max_step_ * 0.99) {
    max_step_ = reference.transition * step_scale;
    reference = run(far_, after_capture, max_step_);
  }
  if (!reference.message.empty()) {
    message_ = "reference run: " + reference.message;
  } else if (!reference.stored) {
    message_ = "reference run: " + cell.output + " does not end at the value stored with the edge far from the clock";
  } else if (edge && !(reference.delay > 0)) {
    message_ = "reference run: " + cell.output + " crosses before the storing edge";
  } else if (!edge && !judge(reference).pass) {
    message_ = "reference run: " + cell.output + (stimulus.criterion == Criterion::still ? " leaves its rail" : " does not follow the pulse") +
               " with the edge far from the clock";
  } else {
    reference_delay_ = reference.delay;
    reference_settle_ = reference.settle;
    reference_length_ = after_capture;
  }
}

StillReading still_criterion(const std::vector<double>& time, const std::vector<double>& output, double vdd, bool high,
                             double event_start) {
  StillReading reading;
  const double rail = high ? vdd : 0;
  const auto distance = largest_distance(time, output, rail, event_start);
  if (!distance) {
    reading.message = "has no samples at the event's first edge";
    return reading;
  }
  const double at_event = measure::value_at(time, output, event_start);
  if (std::fabs(at_event - rail) > band_share * vdd) {
    char text[128];
    std::snprintf(text, sizeof text, "is at %.3f V at the event's first edge, not within %g %% of VDD of its rail", at_event,
                  band_share * 100);
    reading.message = text;
    return reading;
  }
  reading.excursion = *distance / vdd;
  reading.pass = reading.excursion <= band_share;
  return reading;
}

namespace {

// the distances of the waveform from `level` at and after `from`, folded by `pick`
template <typename Pick>
std::optional<double> distance(const std::vector<double>& time, const std::vector<double>& value, double level, double from,
                               Pick pick) {
  if (time.size() != value.size() || time.empty() || from < time.front() || from > time.back()) return std::nullopt;
  double folded = std::fabs(measure::value_at(time, value, from) - level);
  for (std::size_t k = 0; k < time.size(); ++k)
    if (time[k] >= from) folded = pick(folded, std::fabs(value[k] - level));
  return folded;
}

}  // namespace

std::optional<double> largest_distance(const std::vector<double>& time, const std::vector<double>& value, double level,
                                       double from) {
  return distance(time, value, level, from, [](double a, double b) { return std::max(a, b); });
}

std::optional<double> least_distance(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     double from) {
  return distance(time, value, level, from, [](double a, double b) { return std::min(a, b); });
}

EdgeReading edge_reading(const std::vector<double>& time, const std::vector<double>& output, double vdd, double level,
                         bool high, double capture) {
  EdgeReading reading;
  if (time.size() != output.size() || time.empty()) return reading;
  const int direction = high ? 1 : -1;
  const double band = high ? (1 - band_share) * vdd : band_share * vdd;
  const double end = output.back();
  const auto crossing = measure::last_crossing(time, output, level, direction);
  const auto settled = measure::last_crossing(time, output, band, direction);
  reading.stored = (high ? end > band : end < band) && crossing && settled;
  if (!reading.stored) return reading;
  reading.delay = *crossing - capture;
  reading.settle = *settled - capture;
  return reading;
}

double pushout(double delay, double reference) {
  if (!(reference > 0)) throw std::invalid_argument("a pushout against a reference delay that is not positive");
  return delay / reference - 1;
}

ConstraintProbe::Outcome ConstraintProbe::run(double x, double after_capture, double max_step) {
  Outcome outcome;
  TrialEdges edges;
  try {
    edges = trial_edges(cell_, stimulus_, x, constrained_slew_, related_slew_, header_);
  } catch (const std::invalid_argument&) {
    return outcome;   // no pulse at all: nothing is stored
  }
  TrialSpec spec;
  spec.conditioning = stimulus_.functional      ? functional_sequence(cell_, stimulus_.state)
                       : stimulus_.asserted_last ? asserted_sequence(cell_, stimulus_.state, stimulus_.pin)
                                                 : state_sequence(cell_, stimulus_.state);
  spec.edges = edges.edges;
  spec.load = load_;
  spec.length = std::max(edges.capture + after_capture, edges.last_end + 20 * ps);
  spec.max_step = max_step;
  spec.output_high = stimulus_.state.at(cell_.output);
  auto trial = bench_.trial(spec);
  if (!trial.ok) {
    outcome.message = trial.message;
    return outcome;
  }
  const double vdd = bench_.vdd();
  // the output sits at its rail just before the event, whatever the trial then does
  const bool before = stimulus_.state.at(cell_.output);
  if (auto at_rail = still_criterion(trial.time, trial.output, vdd, before, Bench::pre_event); !at_rail.message.empty()) {
    outcome.message = cell_.output + " " + at_rail.message;
    return outcome;
  }
  const bool high = stimulus_.output_after;
  const int direction = high ? 1 : -1;
  const double end = trial.output.back();
  const double level = vdd * (high ? header_.output_threshold_rise : header_.output_threshold_fall) / 100;
  const double band = high ? (1 - band_share) * vdd : band_share * vdd;
  // a latch's pulse: once the output has entered its final band after the storing edge, it keeps it
  // (the samples after the entry, since the entry itself lies on the band's edge)
  if (stimulus_.band_after_pulse) {
    const auto entered = measure::crossing(trial.time, trial.output, band, direction, edges.capture);
    if (!entered) return outcome;
    const auto next = std::upper_bound(trial.time.begin(), trial.time.end(), *entered);
    if (next != trial.time.end())
      outcome.excursion = *largest_distance(trial.time, trial.output, high ? vdd : 0, *next) / vdd;
  }
  // an output that must stay has its distance from the rail as its measure even where it ends at the
  // other rail, so that the boundary is estimated inside the last bracket
  if (stimulus_.criterion == Criterion::still) {
    const auto reading = still_criterion(trial.time, trial.output, vdd, high, edges.band_start);
    outcome.message = reading.message.empty() ? "" : cell_.output + " " + reading.message;
    outcome.excursion = reading.excursion;
    outcome.stored = true;
    return outcome;
  }
  if (stimulus_.criterion == Criterion::through) {
    const auto distance = least_distance(trial.time, trial.output, high ? 0 : vdd, edges.edges.front().edge.start);
    outcome.stored = (high ? end > band : end < band) && distance;
    if (distance) outcome.shortfall = *distance / vdd;
    return outcome;
  }
  const auto reading = edge_reading(trial.time, trial.output, vdd, level, high, edges.capture);
  outcome.stored = reading.stored;
  if (!outcome.stored) return outcome;
  outcome.delay = reading.delay;
  outcome.settle = reading.settle;
  const double lower = high ? header_.slew_lower_rise : header_.slew_lower_fall;
  const double upper = high ? header_.slew_upper_rise : header_.slew_upper_fall;
  if (auto slew = measure::slew(trial.time, trial.output, vdd, lower, upper, direction, edges.capture, header_.slew_derate))
    outcome.transition = *slew;
  return outcome;
}

Trial ConstraintProbe::judge(const Outcome& outcome) const {
  Trial trial;
  if (!outcome.message.empty()) {
    trial.message = outcome.message;
    return trial;
  }
  if (!outcome.stored) return trial;
  // each share is scaled to the pushout's bound, so that one bound serves the search
  const double excursion = outcome.excursion / band_share * pushout_bound;
  switch (stimulus_.criterion) {
    case Criterion::still:
      trial.measure = excursion;
      break;
    case Criterion::through:
      trial.measure = outcome.shortfall / band_share * pushout_bound;
      break;
    case Criterion::edge:
      trial.measure = pushout(outcome.delay, reference_delay_);
      if (stimulus_.band_after_pulse) trial.measure = std::max(trial.measure, excursion);
      break;
  }
  trial.pass = trial.measure <= pushout_bound;
  return trial;
}

Trial ConstraintProbe::operator()(double x) {
  if (!message_.empty()) throw std::logic_error("a constraint trial without its reference: " + message_);
  // an edge: long enough for the output to settle at five times the pushout that the criterion
  // allows; an output that must stay or follow a pulse: as long as the reference
  const double after = stimulus_.criterion == Criterion::edge ? 1.5 * reference_settle_ + 30 * ps : reference_length_;
  return judge(run(x, after, max_step_));
}

}  // namespace crossrun::characterise
