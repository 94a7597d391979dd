#include "characterise/bench.hpp"
#include "characterise/writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace crossrun::characterise {

namespace fs = std::filesystem;
using measure::Samples;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

const std::vector<double>& vector_of(const spice::Run& run, const std::string& name) {
  auto found = run.vectors.find(name);
  if (found == run.vectors.end()) throw std::runtime_error("run has no vector " + name);
  return found->second;
}

// the current out through VSS, positive as it leaves the cell
Samples current_out_of_vss(const spice::Run& run) {
  Samples current = vector_of(run, "i(vprobe_vss)");
  for (auto& value : current) value = -value;
  return current;
}

// A run that does not converge is tried again at half the step, at most max_step_halvings times.
bool retry_at_half_step(const spice::Run& run, int& halvings, double& step) {
  if (run.ok || run.message.find("did not converge") == std::string::npos || halvings >= Bench::max_step_halvings) return false;
  ++halvings;
  step /= 2;
  return true;
}

}  // namespace

Bench::Bench(const Setup& setup, const std::string& group, const std::vector<std::string>& inputs,
             const std::vector<std::string>& outputs, const std::string& run_dir)
    : setup_(setup), group_(group), inputs_(inputs), outputs_(outputs), vdd_(setup.header.voltage) {
  if (outputs_.size() != 1) throw std::runtime_error("the sequential bench drives exactly one output");
  held_nets_.push_back(lower(outputs_.front()));
  for (const auto& net : netlist::internal_nets(setup.cell, "xdut")) held_nets_.push_back(net);
  fs::create_directories(run_dir);
  session_ = std::make_unique<spice::Session>(run_dir + "/ngspice.log");
  if (setup.cache) session_->use_cache(setup.cache.get());
  session_->load_osdi(setup.config.osdi);
  const std::string deck = render();
  std::ofstream(run_dir + "/deck.sp") << deck;
  session_->load_circuit(deck_lines(deck));
}

Bench::~Bench() = default;

const spice::SessionStats& Bench::stats() const { return session_->stats(); }

std::string Bench::render() const {
  const auto& config = setup_.config;
  std::vector<std::string> probed = {"VDD", "VSS"};
  probed.insert(probed.end(), inputs_.begin(), inputs_.end());

  std::string netlist, instance, sources;
  for (const auto& line : setup_.cell.lines) netlist += line + "\n";
  for (const auto& line : netlist::probed_instance(setup_.cell, "xdut", probed)) instance += line + "\n";
  for (const auto& pin : inputs_) sources += "vin_" + pin + " " + pin + " 0 pwl(0 0 1 0)\n";

  return fill_deck(read_file(setup_.env.source_dir + "/decks/sequential.sp"),
              {{"group", group_},
               {"cell", setup_.cell.name},
               {"config", config.name},
               {"models", config.models},
               {"temperature", deck_number(setup_.temperature())},
               {"reltol", deck_number(config.reltol)},
               {"abstol", deck_number(config.abstol)},
               {"method", config.method},
               {"netlist", netlist},
               {"vdd", deck_number(vdd_)},
               {"instance", instance},
               {"sources", sources},
               {"output", outputs_.front()},
               {"load", deck_number(hold_load)},
               {"held", held_deck()}});
}

std::string Bench::held_deck() const {
  std::string params, conditions = ".ic";
  for (std::size_t k = 0; k < held_nets_.size(); ++k) {
    params += ".param held" + std::to_string(k) + "=0\n";
    conditions += "\n+ v(" + held_nets_[k] + ")={held" + std::to_string(k) + "}";
  }
  return params + conditions;
}

Levels final_levels(const Sequence& sequence) {
  Levels levels = sequence.initial;
  auto edges = sequence.edges;
  std::stable_sort(edges.begin(), edges.end(), [](const PinEdge& a, const PinEdge& b) { return a.edge.start < b.edge.start; });
  for (const auto& edge : edges) {
    if (!levels.count(edge.pin)) throw std::runtime_error("edge on " + edge.pin + ", which has no level");
    levels[edge.pin] = edge.edge.rise;
  }
  return levels;
}

// The conditioning starts from every net at 0 V (uic), with the initial conditions all zero.
const Conditioned& Bench::condition(const Sequence& sequence) {
  auto commands = source_commands(sequence.initial, sequence.edges);
  std::string key = deck_number(sequence.stop);
  for (const auto& [pin, level] : sequence.expect) key += " " + pin + "=" + (level ? "1" : "0");
  for (const auto& command : commands) key += "\n" + command;
  if (auto found = conditioned_.find(key); found != conditioned_.end()) return found->second;

  Conditioned& state = conditioned_[key];
  auto expected = sequence.expect.find(outputs_.front());
  if (expected == sequence.expect.end()) throw std::runtime_error("a conditioning sequence needs the output level");
  state.levels = final_levels(sequence);

  clear_held();
  commands.push_back("alter cload = " + deck_number(hold_load));
  std::vector<std::string> vectors = {"time"};
  for (const auto& net : held_nets_) vectors.push_back("v(" + net + ")");

  // At ff one state of SDFHx1 stopped with "Timestep too small" at the end of a data edge under the
  // 5 ps step and ran at 2.5 ps, so a run that does not converge is tried again at half the step.
  double step = conditioning_slew / 16 * setup_.config.max_step_scale;
  int halvings = 0;
  spice::Run run;
  do {
    run = session_->run(commands,
                        "tran " + deck_number(step) + " " + deck_number(sequence.stop) + " " +
                            deck_number(sequence.stop - 4 * step) + " " + deck_number(step) + " uic",
                        vectors);
  } while (retry_at_half_step(run, halvings, step));
  if (!run.ok) {
    state.message = "conditioning: " + run.message;
    return state;
  }
  if (auto wrong = check_output(run, outputs_.front(), expected->second, true, 0.01)) {
    state.message = "conditioning: " + *wrong;
    return state;
  }
  for (std::size_t k = 0; k < held_nets_.size(); ++k)
    state.held.emplace_back("held" + std::to_string(k), deck_number(vector_of(run, "v(" + held_nets_[k] + ")").back()));
  state.ok = true;
  return state;
}

void Bench::restart_from(const Conditioned& state) { session_->set_parameters(state.held); }

void Bench::save_fingers(const std::vector<netlist::OutputFinger>& fingers, double nmos_threshold, double pmos_threshold) {
  if (!fingers_.empty()) throw std::logic_error("fingers are saved once a bench");
  save_fingers_ = "save all";
  for (const auto& finger : fingers) save_fingers_ += " @" + finger.device + "[ids] @" + finger.device + "[cgs]";
  fingers_ = fingers;
  nmos_threshold_ = nmos_threshold;
  pmos_threshold_ = pmos_threshold;
}

void Bench::clear_held() {
  std::vector<std::pair<std::string, std::string>> zero;
  for (std::size_t k = 0; k < held_nets_.size(); ++k) zero.emplace_back("held" + std::to_string(k), "0");
  session_->set_parameters(zero);
}

std::vector<std::string> Bench::source_commands(const Levels& levels, const std::vector<PinEdge>& edges,
                                                bool superposed) const {
  std::vector<std::string> commands;
  for (const auto& pin : inputs_) {
    auto level = levels.find(pin);
    if (level == levels.end()) throw std::runtime_error("no level given for input " + pin);
    std::vector<stimulus::Edge> pin_edges;
    for (const auto& edge : edges) {
      if (edge.pin == pin) pin_edges.push_back(edge.edge);
    }
    std::string points;
    if (pin_edges.empty()) {
      std::string value = deck_number(level->second ? vdd_ : 0.0);
      points = "0 " + value + " 1 " + value + " ";
    } else {
      const auto& header = setup_.header;
      if (superposed)
        std::sort(pin_edges.begin(), pin_edges.end(),
                  [](const stimulus::Edge& a, const stimulus::Edge& b) { return a.start < b.start; });
      auto pwl = superposed ? stimulus::superposed_waveform(vdd_, level->second, pin_edges, header.driver_rise,
                                                            header.driver_fall, header.time_unit)
                            : stimulus::pin_waveform(vdd_, level->second, pin_edges, header.driver_rise,
                                                     header.driver_fall, header.time_unit);
      for (std::size_t k = 0; k < pwl.time.size(); ++k) points += deck_number(pwl.time[k]) + " " + deck_number(pwl.value[k]) + " ";
    }
    commands.push_back("alter @vin_" + lower(pin) + "[pwl] = [ " + points + "]");
  }
  return commands;
}

// Before the edge the output must sit within 1 % of its rail, because the load's charge is taken as
// exactly C_L VDD. At the end 10 % tells the state, and the energy window covers the rest.
std::optional<std::string> Bench::check_output(const spice::Run& run, const std::string& output, bool high,
                                               bool at_end, double margin) const {
  const auto& values = vector_of(run, "v(" + lower(output) + ")");
  double value = at_end ? values.back() : values.front();
  if (margin <= 0) margin = at_end ? 0.1 : 0.01;
  bool ok = high ? value > (1 - margin) * vdd_ : value < margin * vdd_;
  if (ok) return std::nullopt;
  return output + (at_end ? " ends at " : " starts at ") + deck_number(value) + " V, expected " + (high ? "high" : "low");
}

EventResult Bench::event(const EventSpec& spec, double settle) {
  EventResult result;
  const auto& state = condition(spec.conditioning);
  if (!state.ok) {
    result.message = state.message;
    return result;
  }
  auto level = state.levels.find(spec.pin);
  if (level == state.levels.end() || level->second == spec.rise) {
    result.message = spec.pin + " is already " + (spec.rise ? "high" : "low") + " when its edge should start";
    return result;
  }

  const auto& header = setup_.header;
  const auto edge = stimulus::driver_edge(spec.rise ? header.driver_rise : header.driver_fall, spec.slew, header.time_unit);
  const double start = pre_event;
  const double hint = spec.transition_hint > 0 ? spec.transition_hint : spec.slew;
  if (settle <= 0) settle = 300e-12 + 2 * spec.slew + 3 * hint;
  double length = start + edge.duration() + settle;

  // The cell's own nets switch in tens of picoseconds under any input slew, so the step never
  // exceeds that of a conditioning edge. A 16 ps step under a 320 ps slew moved hidden energy by
  // 0.02 fJ against 4 ps.
  const double step_scale = setup_.config.max_step_scale / setup_.config.step_divisor;
  const double fastest = std::min(spec.slew, conditioning_slew);
  double max_step = std::min(fastest, hint) * step_scale;

  const auto turning_off = fingers_turning_off(spec.output_edge);
  const auto vectors = event_vectors(spec, turning_off);

  int lengthening = 0;
  int halvings = 0;
  bool step_checked = false;
  for (int attempt = 0; attempt < 2 + max_lengthening + max_step_halvings; ++attempt) {
    auto run = event_run(state, spec, max_step, length, vectors, !turning_off.empty());
    // as for conditioning, a run that does not converge is tried again at half the step
    if (retry_at_half_step(run, halvings, max_step)) {
      ++result.reruns;
      continue;
    }
    if (!run.ok) {
      result.message = run.message;
      return result;
    }
    const bool high_after = spec.output_edge > 0 || (spec.output_edge == 0 && spec.output_high);
    if (auto wrong = check_output(run, spec.output, spec.output_high, false)) {
      result.message = "before the edge " + *wrong;
      return result;
    }

    // a slow output under a large load may still be on its way: run longer
    if (auto wrong = check_output(run, spec.output, high_after, true)) {
      if (spec.output_edge != 0 && lengthening++ < max_lengthening) {
        length = start + 2 * (length - start);
        ++result.reruns;
        continue;
      }
      result.message = *wrong;
      return result;
    }

    double earliest_end = start + edge.duration();
    if (spec.output_edge != 0) {
      if (!read_delay(run, spec, start, result)) return result;

      // the step must follow the output edge too when it is the faster one
      double needed = std::min(fastest, result.transition) * step_scale;
      if (!step_checked && max_step > needed * 1.01) {
        max_step = needed;
        step_checked = true;
        ++result.reruns;
        continue;
      }
      step_checked = true;
      if (auto settled = output_settled(run, spec, start)) earliest_end = std::max(earliest_end, *settled);
    }

    const Samples vss_current = current_out_of_vss(run);
    const auto window = energy_window(run, vss_current, start, earliest_end);
    if (!window.complete) {
      if (lengthening++ < max_lengthening) {
        length = start + 2 * (length - start);
        ++result.reruns;
        continue;
      }
      result.message = "energy window still open after " + std::to_string(max_lengthening) +
                       " lengthenings, residual " + deck_number(window.residual * 1e15) + " fJ";
      return result;
    }
    read_energy(run, spec, vss_current, start, window, result);
    result.settle = length - start - edge.duration();

    if (!turning_off.empty() && !read_short_circuit(run, spec, start, turning_off, result)) return result;
    result.max_step = max_step;
    result.ok = true;
    return result;
  }
  result.message = "run did not settle on a step and a window";
  return result;
}

// a falling output turns the pmos fingers off, a rising one the nmos fingers
std::vector<const netlist::OutputFinger*> Bench::fingers_turning_off(int output_edge) const {
  std::vector<const netlist::OutputFinger*> turning_off;
  if (output_edge != 0)
    for (const auto& finger : fingers_)
      if (finger.pmos == (output_edge < 0)) turning_off.push_back(&finger);
  return turning_off;
}

std::vector<std::string> Bench::event_vectors(const EventSpec& spec,
                                              const std::vector<const netlist::OutputFinger*>& turning_off) const {
  std::vector<std::string> vectors = {"time", "v(" + lower(spec.output) + ")", "v(" + lower(spec.pin) + ")", "i(vprobe_vdd)",
                                      "i(vprobe_vss)"};
  for (const auto& input : inputs_) vectors.push_back("i(vprobe_" + lower(input) + ")");
  for (const auto* finger : turning_off) {
    for (const auto& name : {netlist::source_probe_current(*finger, "xdut"), "@" + finger->device + "[ids]",
                             "@" + finger->device + "[cgs]", "v(" + finger->gate + ")", "v(" + finger->source + ")"})
      if (std::find(vectors.begin(), vectors.end(), name) == vectors.end()) vectors.push_back(name);
  }
  return vectors;
}

// one run of an event: the restart from the conditioned state and the edge at pre_event
spice::Run Bench::event_run(const Conditioned& state, const EventSpec& spec, double max_step, double length,
                            const std::vector<std::string>& vectors, bool read_fingers) {
  restart_from(state);
  auto commands = source_commands(state.levels, {{spec.pin, {pre_event, spec.rise, spec.slew}}});
  commands.push_back("alter cload = " + deck_number(spec.load));
  // a reset drops the save list, so every run that reads the fingers asks for them again
  if (read_fingers) commands.push_back(save_fingers_);
  return session_->run(commands, "tran " + deck_number(max_step) + " " + deck_number(length) + " 0 " + deck_number(max_step), vectors);
}

// delay and transition
bool Bench::read_delay(const spice::Run& run, const EventSpec& spec, double start, EventResult& result) const {
  const auto& header = setup_.header;
  const auto& time = vector_of(run, "time");
  const auto& out = vector_of(run, "v(" + lower(spec.output) + ")");
  const auto& in = vector_of(run, "v(" + lower(spec.pin) + ")");
  const int direction = spec.output_edge;
  double in_level = vdd_ * (spec.rise ? header.input_threshold_rise : header.input_threshold_fall) / 100;
  double out_level = vdd_ * (direction > 0 ? header.output_threshold_rise : header.output_threshold_fall) / 100;
  auto in_cross = measure::crossing(time, in, in_level, spec.rise ? 1 : -1, start);
  auto out_cross = measure::crossing(time, out, out_level, direction, start);
  double lower_pct = direction > 0 ? header.slew_lower_rise : header.slew_lower_fall;
  double upper_pct = direction > 0 ? header.slew_upper_rise : header.slew_upper_fall;
  auto transition = measure::slew(time, out, vdd_, lower_pct, upper_pct, direction, start, header.slew_derate);
  if (!in_cross || !out_cross || !transition) {
    result.message = "no output edge of " + spec.output + " after the " + spec.pin + " edge";
    return false;
  }
  result.delay = *out_cross - *in_cross;
  result.transition = *transition;
  return true;
}

// where the output edge passes its far slew threshold
std::optional<double> Bench::output_settled(const spice::Run& run, const EventSpec& spec, double start) const {
  const auto& header = setup_.header;
  const int direction = spec.output_edge;
  const double far_pct = direction > 0 ? header.slew_upper_rise : header.slew_lower_fall;
  return measure::crossing(vector_of(run, "time"), vector_of(run, "v(" + lower(spec.output) + ")"), vdd_ * far_pct / 100,
                           direction, start);
}

measure::Window Bench::energy_window(const spice::Run& run, const Samples& vss_current, double start,
                                     double earliest_end) const {
  const auto& vdd_current = vector_of(run, "i(vprobe_vdd)");
  return measure::event_window(vector_of(run, "time"), {&vdd_current, &vss_current}, start, earliest_end, vdd_,
                               residual_limit);
}

// The restart carries on the conditioning's own settling, so the current before the edge is not
// yet the leakage. The leakage of the window is the settled current that the window extrapolates.
void Bench::read_energy(const spice::Run& run, const EventSpec& spec, const Samples& vss_current, double start,
                        const measure::Window& window, EventResult& result) const {
  const auto& time = vector_of(run, "time");
  const auto& vdd_current = vector_of(run, "i(vprobe_vdd)");
  double leak_vdd = window.settled.at(0);
  double leak_vss = window.settled.at(1);
  double raw_vdd = measure::integrate(time, vdd_current, start, window.end);
  double raw_vss = measure::integrate(time, vss_current, start, window.end);
  auto output_edge = spec.output_edge > 0 ? measure::OutputEdge::rise
                     : spec.output_edge < 0 ? measure::OutputEdge::fall : measure::OutputEdge::none;
  result.energy = measure::event_energy(raw_vdd, raw_vss, leak_vdd, leak_vss, window.end - start, spec.load, vdd_,
                                        output_edge);
  for (const auto& input : inputs_) {
    const auto& current = vector_of(run, "i(vprobe_" + lower(input) + ")");
    result.pin_charge[input] = measure::integrate(time, current, start, window.end);
  }
  result.raw_vdd = raw_vdd;
  result.raw_vss = raw_vss;
  result.leakage_vdd = leak_vdd;
  result.leakage_vss = leak_vss;
  result.window = window.end - start;
}

// short-circuit energy of the fingers that turn off, over each one's own gate window
bool Bench::read_short_circuit(const spice::Run& run, const EventSpec& spec, double start,
                               const std::vector<const netlist::OutputFinger*>& turning_off, EventResult& result) const {
  const auto& time = vector_of(run, "time");
  measure::ShortCircuitEnergy total;
  const bool gate_rises = spec.output_edge < 0;
  for (std::size_t k = 0; k < turning_off.size(); ++k) {
    const auto& finger = *turning_off[k];
    const auto& gate = vector_of(run, "v(" + finger.gate + ")");
    Samples channel = vector_of(run, "@" + finger.device + "[ids]");
    if (finger.pmos)
      for (auto& value : channel) value = -value;
    auto gate_window = measure::gate_window(time, gate, nmos_threshold_, pmos_threshold_, vdd_, gate_rises, start);
    if (!gate_window) {
      result.message = "the gate of " + finger.device + " does not pass both thresholds";
      return false;
    }
    measure::FingerWaveforms waveforms{finger.pmos, &vector_of(run, netlist::source_probe_current(finger, "xdut")), &channel,
                                       &vector_of(run, "@" + finger.device + "[cgs]"), &gate,
                                       &vector_of(run, "v(" + finger.source + ")")};
    auto energy = measure::short_circuit_energy(time, waveforms, *gate_window, vdd_);
    total.energy += energy.energy;
    total.channel_energy += energy.channel_energy;
    total.probe_energy += energy.probe_energy;
    if (k == 0) {
      auto gate_slew = measure::slew(time, gate, vdd_, 10, 90, gate_rises ? 1 : -1, start, 1);
      if (!gate_slew) {
        result.message = "no full edge on the gate of " + finger.device;
        return false;
      }
      result.gate_transition = *gate_slew;
    }
  }
  result.short_circuit = total;
  return true;
}

TrialRun Bench::trial(const TrialSpec& spec) {
  TrialRun result;
  const auto& state = condition(spec.conditioning);
  if (!state.ok) {
    result.message = state.message;
    return result;
  }
  std::vector<std::string> commands = source_commands(state.levels, spec.edges, true);
  for (const auto& edge : spec.edges)
    if (std::find(inputs_.begin(), inputs_.end(), edge.pin) == inputs_.end())
      throw std::runtime_error("an edge on " + edge.pin + ", which is not an input of the bench");
  commands.push_back("alter cload = " + deck_number(spec.load));

  const std::string output = "v(" + lower(outputs_.front()) + ")";
  double max_step = spec.max_step;
  for (int halvings = 0;;) {
    restart_from(state);
    auto run = session_->run(commands, "tran " + deck_number(max_step) + " " + deck_number(spec.length) + " 0 " + deck_number(max_step),
                             {"time", output});
    if (retry_at_half_step(run, halvings, max_step)) {
      ++result.reruns;
      continue;
    }
    if (!run.ok) {
      result.message = run.message;
      return result;
    }
    if (auto wrong = check_output(run, outputs_.front(), spec.output_high, false)) {
      result.message = "before the edges " + *wrong;
      return result;
    }
    result.time = vector_of(run, "time");
    result.output = vector_of(run, output);
    result.ok = true;
    return result;
  }
}

// Leakage is read after a long hold from the conditioned state with the inputs held. Nets between
// two off devices move for microseconds, and a net left floating in a transparent latch jitters by
// a few millivolts from step to step, so the mean over the second half is taken rather than a
// sample. Both supplies and every input probe are read in the same run, and the current out through
// VSS less the current into the inputs is the reading. An on pmos that holds a net at VDD carries
// tens of pA of solver residual through the VDD probe under the floor reruns, while the VSS side
// moved by 0.26 % at most in the states measured.
LeakageResult Bench::hold(const Sequence& conditioning, double hold_time) {
  LeakageResult result;
  result.hold = hold_time;
  const std::string output = lower(outputs_.front());
  const auto& state = condition(conditioning);
  if (!state.ok) {
    result.message = state.message;
    return result;
  }
  const bool high = conditioning.expect.at(outputs_.front());

  restart_from(state);
  auto commands = source_commands(state.levels, {});
  commands.push_back("alter cload = " + deck_number(hold_load));
  const double step = hold_time / hold_steps * setup_.config.max_step_scale;
  std::vector<std::string> vectors = {"time", "v(" + output + ")", "i(vprobe_vdd)", "i(vprobe_vss)"};
  for (const auto& input : inputs_) vectors.push_back("i(vprobe_" + lower(input) + ")");
  auto run = session_->run(commands, "tran " + deck_number(step) + " " + deck_number(hold_time) + " 0 " + deck_number(step),
                           vectors);
  if (!run.ok) {
    result.message = run.message;
    return result;
  }
  for (bool at_end : {false, true}) {
    if (auto wrong = check_output(run, outputs_.front(), high, at_end)) {
      result.message = *wrong;
      return result;
    }
  }
  try {
    result.supplies = read_hold(run, inputs_);
  } catch (const std::exception& error) {
    result.message = std::string("leakage hold: ") + error.what();
    return result;
  }
  result.reading = result.supplies.vss;
  result.power = vdd_ * result.reading.mean;
  result.ok = true;
  return result;
}

measure::SupplyReadings read_hold(const spice::Run& run, const std::vector<std::string>& inputs) {
  Samples vss_out = vector_of(run, "i(vprobe_vss)");
  for (auto& value : vss_out) value = -value;
  std::vector<const Samples*> input_currents;
  for (const auto& input : inputs) input_currents.push_back(&vector_of(run, "i(vprobe_" + lower(input) + ")"));
  return measure::supply_readings(vector_of(run, "time"), vector_of(run, "i(vprobe_vdd)"), vss_out, input_currents);
}

}  // namespace crossrun::characterise
