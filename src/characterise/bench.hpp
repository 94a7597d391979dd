#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "characterise/config.hpp"
#include "measure/measure.hpp"
#include "measure/short_circuit.hpp"
#include "netlist/netlist.hpp"
#include "spice/session.hpp"
#include "stimulus/waveform.hpp"

namespace crossrun::characterise {

using Levels = std::map<std::string, bool>;

struct PinEdge {
  std::string pin;
  stimulus::Edge edge;
};

// A conditioning sequence: every input starts at its level and switches at the listed edges, and
// the state is stored by `stop`.
struct Sequence {
  Levels initial;
  std::vector<PinEdge> edges;
  double stop = 0;
  Levels expect;   // output levels at `stop`
};

// One measured input edge, starting at the end of its conditioning sequence.
struct EventSpec {
  Sequence conditioning;
  std::string pin;
  bool rise = true;
  double slew = 0;             // seconds
  double load = 0;             // farads on the output
  std::string output;
  bool output_high = false;    // output level before the edge
  int output_edge = 0;         // +1 rises, -1 falls, 0 holds
  double transition_hint = 0;  // expected output transition, seconds, for the step and the run length
};

struct EventResult {
  bool ok = false;
  std::string message;
  double delay = 0;
  double transition = 0;
  measure::EventEnergy energy;
  double raw_vdd = 0;        // coulombs over the window before leakage and load are removed
  double raw_vss = 0;
  double leakage_vdd = 0;    // amperes
  double leakage_vss = 0;
  std::map<std::string, double> pin_charge;   // coulombs into the cell over the window
  std::optional<measure::ShortCircuitEnergy> short_circuit;   // output edges, once fingers are saved
  double gate_transition = 0;   // seconds, 10 to 90 % on the first finger that turns off
  double window = 0;
  double settle = 0;         // seconds the run went on after the input edge ended
  double max_step = 0;
  int reruns = 0;
};

// One run of a constraint search: edges after the restart from a conditioned state, of which those on
// one pin may overlap (their shapes add up, so a narrow pulse is a runt). Only time and the output
// are kept, which is all that the constraint criteria read.
struct TrialSpec {
  Sequence conditioning;
  std::vector<PinEdge> edges;   // shaped edges, starts in seconds from the restart
  double load = 0;              // farads on the output
  double length = 0;            // seconds
  double max_step = 0;          // seconds
  bool output_high = false;     // the output's level before the edges
};

struct TrialRun {
  bool ok = false;
  std::string message;
  std::vector<double> time, output;   // seconds, volts
  int reruns = 0;
};

struct LeakageResult {
  bool ok = false;
  std::string message;
  double power = 0;      // watts, VDD times the written reading
  double hold = 0;       // seconds
  measure::HoldReading reading;       // amperes, the VSS side less the inputs
  measure::SupplyReadings supplies;   // amperes, both sides
};

// both sides of a hold run's static current; a missing or garbled probe vector throws
measure::SupplyReadings read_hold(const spice::Run& run, const std::vector<std::string>& inputs);

// The state a conditioning sequence leaves, as the value of every net the cell drives.
struct Conditioned {
  bool ok = false;
  std::string message;
  Levels levels;                                           // the inputs after the last edge
  std::vector<std::pair<std::string, std::string>> held;   // parameter name, volts
};

Levels final_levels(const Sequence& sequence);

class Bench {
 public:
  Bench(const Setup& setup, const std::string& group, const std::vector<std::string>& inputs,
        const std::vector<std::string>& outputs, const std::string& run_dir);
  ~Bench();

  // Each sequence is run once, from a uic start at its own step. Every event and hold that follows
  // it restarts from its final net voltages as initial conditions, with its own step.
  const Conditioned& condition(const Sequence& sequence);
  void clear_held();   // every initial condition back to 0 V, as a uic start has them

  // Output edges then also read the short-circuit energy of the fingers that turn off, with the
  // windows set by these thresholds (volts, magnitudes).
  void save_fingers(const std::vector<netlist::OutputFinger>& fingers, double nmos_threshold, double pmos_threshold);
  EventResult event(const EventSpec& spec, double settle = 0);
  LeakageResult hold(const Sequence& conditioning, double hold_time);
  TrialRun trial(const TrialSpec& spec);

  const spice::SessionStats& stats() const;
  spice::Session& session() { return *session_; }
  double vdd() const { return vdd_; }

  static constexpr double conditioning_slew = 80e-12;
  static constexpr double pre_event = 20e-12;
  static constexpr double hold_steps = 500;     // a hold's maximum step is its length over this
  static constexpr double residual_limit = 0.005e-15;
  static constexpr int max_lengthening = 3;
  static constexpr double hold_load = 1e-15;   // farads on the output during leakage holds
  static constexpr int max_step_halvings = 2;

 private:
  std::string render() const;
  // each input's pwl; with `superposed` the edges of one pin may overlap and add up
  std::vector<std::string> source_commands(const Levels& levels, const std::vector<PinEdge>& edges,
                                           bool superposed = false) const;
  std::string held_deck() const;
  void restart_from(const Conditioned& state);
  std::optional<std::string> check_output(const spice::Run& run, const std::string& output, bool high,
                                          bool at_end, double margin = 0) const;

  // steps of an event
  std::vector<const netlist::OutputFinger*> fingers_turning_off(int output_edge) const;
  std::vector<std::string> event_vectors(const EventSpec& spec,
                                         const std::vector<const netlist::OutputFinger*>& turning_off) const;
  spice::Run event_run(const Conditioned& state, const EventSpec& spec, double max_step, double length,
                       const std::vector<std::string>& vectors, bool read_fingers);
  bool read_delay(const spice::Run& run, const EventSpec& spec, double start, EventResult& result) const;
  std::optional<double> output_settled(const spice::Run& run, const EventSpec& spec, double start) const;
  measure::Window energy_window(const spice::Run& run, const std::vector<double>& vss_current, double start, double earliest_end) const;
  void read_energy(const spice::Run& run, const EventSpec& spec, const std::vector<double>& vss_current, double start,
                   const measure::Window& window, EventResult& result) const;
  bool read_short_circuit(const spice::Run& run, const EventSpec& spec, double start,
                          const std::vector<const netlist::OutputFinger*>& turning_off, EventResult& result) const;

  const Setup& setup_;
  std::string group_;
  std::vector<std::string> inputs_;
  std::vector<std::string> outputs_;
  double vdd_;
  std::vector<std::string> held_nets_;   // the output and every net inside the cell
  std::map<std::string, Conditioned> conditioned_;
  std::vector<netlist::OutputFinger> fingers_;
  std::string save_fingers_;
  double nmos_threshold_ = 0, pmos_threshold_ = 0;
  std::unique_ptr<spice::Session> session_;
};

}  // namespace crossrun::characterise
