#pragma once
#include <functional>
#include <limits>
#include <optional>
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "liberty/header.hpp"

namespace crossrun::characterise {

// The constraint search: bisection on the time of the constrained edge against the related clock
// edge, for any criterion that passes above a boundary and fails below it.

// One trial at a value x of the searched time, in seconds. A trial that could not be judged (the
// run failed) carries a message and ends the search. `measure` is the criterion's own measure where
// it has one at x (the fractional pushout of the output), and NaN where it has none (the value
// stored is wrong).
struct Trial {
  bool pass = false;
  double measure = std::numeric_limits<double>::quiet_NaN();
  std::string message;
};
using TrialFunction = std::function<Trial(double)>;

struct Bracket {
  double low = 0;    // expected to fail
  double high = 0;   // expected to pass
};

struct SearchResult {
  bool ok = false;
  std::string message;
  double value = 0;          // the boundary written: inside [fail_end, pass_end]
  double fail_end = 0;       // the last bracket
  double pass_end = 0;
  bool estimated = false;    // from the measure inside the last bracket; otherwise the pass end
  bool widened = false;
  int runs = 0;
};

constexpr double search_end_width = 0.5e-12;   // seconds
constexpr int max_search_trials = 30;          // a count, never a time
constexpr double pushout_bound = 0.10;         // CLK to output may be 10 % slower than far from the clock
constexpr double band_share = 0.10;            // an output that must stay keeps within 10 % of VDD of its rail

// The criterion of an output that must stay (a shut clock gate): it sits within band_share of VDD of
// its rail (`high`) at `event_start`, the first edge of the measured event, or the trial cannot be
// judged (a message); from there to the end of the run its largest distance from the rail, as a
// share of VDD, is the measure, and the trial passes where it is no more than band_share. What the
// output does before the event is not counted against it.
struct StillReading {
  std::string message;
  double excursion = 0;   // share of VDD
  bool pass = false;
};
StillReading still_criterion(const std::vector<double>& time, const std::vector<double>& output, double vdd, bool high,
                             double event_start);

// The criterion of an edge that must reach the output, on its waveform: the output ends within
// band_share of VDD of the rail it moves to (`high`) and crosses `level` and its band on the way, and
// the delay and settling time run from `capture`, the edge that moves it, to the last of those
// crossings. An empty or mismatched waveform stores nothing.
struct EdgeReading {
  bool stored = false;
  double delay = 0, settle = 0;   // seconds
};
EdgeReading edge_reading(const std::vector<double>& time, const std::vector<double>& output, double vdd, double level,
                         bool high, double capture);
// the share by which a delay is later than the reference's; the criterion allows pushout_bound
double pushout(double delay, double reference);

// The largest and the least distance of a waveform from `level` at and after `from` (the value at
// `from` interpolated), in volts; none where `from` lies outside the waveform.
std::optional<double> largest_distance(const std::vector<double>& time, const std::vector<double>& value, double level,
                                       double from);
std::optional<double> least_distance(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     double from);

// Before bisecting, the high end of `start` must pass and its low end fail. If both pass, the low end
// moves to wide.low; if both fail, the high end moves to wide.high; this happens once, and a bracket
// that still does not hold the boundary fails the point with its reason. The bracket then halves
// until it is no wider than `end_width`, and the value is estimated inside it where the measure
// crosses `measure_bound` between the two ends. A fail end that has no measure (the wrong value was
// stored) halves on until it has one or the bracket is end_width / 16 wide; without a measure there
// the pass end is written. The fail end never is.
SearchResult search_boundary(const TrialFunction& trial, Bracket start, Bracket wide, double measure_bound,
                             double end_width = search_end_width);

// The first bracket of entry (i, j) of a table (rows are the constrained slews, columns the related
// ones) from the entries already found (NaN where not yet found), in seconds: a linear extrapolation
// of two neighbours along the row, else along the column, else the plane of three neighbours, else
// one neighbour; none when no neighbour is known. A two-point extrapolation opens 4 ps wide, or
// wider by doublings while the two neighbours differ by more than the width, because the next
// difference may differ from theirs by half of it; the plane opens 4 ps wide, one neighbour 16 ps.
std::optional<Bracket> extrapolated_start(const std::vector<double>& values, std::size_t rows, std::size_t columns,
                                          std::size_t i, std::size_t j);

// The accuracy gate at an unseen point: the larger of 5 % of the interpolated value's magnitude and
// 2 ps, never a fraction of the signed value, because holds are negative.
constexpr double gate_relative_bound = 0.05;
constexpr double gate_absolute_bound = 2e-12;   // seconds
double gate_bound(double value);

struct GateJudgement {
  bool ok = false;
  std::string message;
};
// The run moved toward passing by the bound must pass, and the run moved toward failure must fail.
GateJudgement judge_gate(const Trial& toward_pass, const Trial& toward_fail);

// The gate at one point: a trial at the written (interpolated) value plus its bound and one at the
// value less its bound, passing being above the boundary for every kind of constraint here.
struct GatePoint {
  double written = 0, bound = 0;   // seconds
  Trial toward_pass, toward_fail;
  GateJudgement judgement;
};
GatePoint gate_point(const TrialFunction& trial, double written);

// The stimuli of the constraint arcs.

// What the output must do in a trial that stores the right value:
// - edge: move once, at the storing edge (`capture`), and its last crossing may come 10 % later
//   than in the reference run (a transparent latch's setup: at the data edge, which the output
//   follows while the latch is open, so that the clock's high time does not enter); after a latch's pulse the output also keeps the band below once it
//   has entered it, so that the closing edge sends no runt;
// - still: keep within 10 % of VDD of its rail from the first edge of the event to the end of the
//   run, so that a runt fails (a clock gate that stays shut);
// - through: follow both edges of a pulse, reaching within 10 % of VDD of the far rail between them.
enum class Criterion { edge, still, through };

struct ConstraintStimulus {
  std::string arc;           // CELL/PIN->RELATED/TIMING_TYPE/[WHEN/]rise or fall
  std::string group;         // the job: setup, hold or min_pulse_width
  std::string kind;          // rise_constraint or fall_constraint
  std::string pin, related_pin, timing_type, when;
  bool rise = true;          // the constrained edge; for a pulse width, a high pulse
  bool related_rise = true;  // the related pin's edge, as the timing type's _rising or _falling names it
  Levels state;              // every input and the output before the edges
  bool output_after = false; // the output once the right value is stored
  Criterion criterion = Criterion::edge;
  bool capture_second = false;   // a pulse whose output moves at its second edge
  bool capture_data = false;     // the output follows the constrained edge (a transparent latch's setup,
                                 // a control's edge that forces it)
  bool band_after_pulse = false; // a latch's pulse: the output keeps its band once it has entered it
  // A group without `when` whose pin has groups with `when` of the same type that between them hold
  // every side state in which the pin moves the stored value: their whens. Its table is their
  // entry-wise largest, the worst condition, and its own search stands for one state only.
  std::vector<std::string> cover_whens;
  // A pulse width whose when allows several side states is searched in each, one stimulus a state
  // under the same arc: the state as a when string. Empty where the when allows one state.
  std::string state_name;
  // a recovery or removal searched again from the control asserted last (asserted_sequence), because
  // the cell lets go sooner after that history than after a clock edge under the control
  bool asserted_last = false;
  // searched from functional_sequence, in a job of its own (GROUP-functional)
  bool functional = false;
};

const std::vector<std::string>& constraint_groups();
// A group's states whose functional history differs from their conditioning are searched again from
// it in a job of their own, so that the kept batch of the group stands as it is.
std::string functional_job(const std::string& group);
// the group of a constraint job, its own or a functional one's; empty where the name is neither
std::string job_group(const std::string& job);
// Every constraint stimulus of the cell, in the skeleton's order; the states of one pulse width
// follow each other under its arc.
std::vector<ConstraintStimulus> constraint_stimuli(const SequentialCell& cell);

// the stimuli grouped by table, each run of stimuli that share an arc
std::vector<std::vector<ConstraintStimulus>> tables_of(const std::vector<ConstraintStimulus>& stimuli);

// A table searched in several states is written as their entry-wise largest, the worst condition.
// Every state's table must have been found, on the same grid; a missing one (its search failed)
// leaves the table out, which the caller lists with that state's reason.
struct StateTable {
  std::string state;
  std::vector<double> values;   // empty where the state's search failed
};
struct LargestOverStates {
  std::vector<double> values;   // empty where a state's table is missing
  std::string missing;          // the first state without a table
};
LargestOverStates largest_over_states(const std::vector<StateTable>& states);

// The edges of one trial at x (seconds): setup moves the constrained edge x before the related edge,
// hold x after it, and a pulse width ends the pulse x after it starts. Times are of the library's
// input thresholds, and the earliest edge starts at Bench::pre_event.
struct TrialEdges {
  std::vector<PinEdge> edges;
  double capture = 0;     // the storing clock edge, at its input threshold
  double last_end = 0;    // the end of the last edge
  double band_start = -1; // where the output must start keeping its final band (none when negative)
};
TrialEdges trial_edges(const SequentialCell& cell, const ConstraintStimulus& stimulus, double x,
                       double constrained_slew, double related_slew, const liberty::Header& header);

// The criterion of an edge that must reach the output, on one bench at one slew pair: the value stored
// is right and the output's last crossing of its threshold comes no more than 10 % later after the
// storing edge than with the constrained edge far from the clock (the reference run).
class ConstraintProbe {
 public:
  ConstraintProbe(Bench& bench, const SequentialCell& cell, const ConstraintStimulus& stimulus, double constrained_slew,
                  double related_slew, double load, const liberty::Header& header, double step_scale);
  const std::string& message() const { return message_; }   // empty once the reference has run
  double reference_delay() const { return reference_delay_; }
  double far() const { return far_; }
  Trial operator()(double x);

 private:
  struct Outcome {
    std::string message;
    bool stored = false;
    double delay = 0;     // seconds from the storing edge to the output's last crossing
    double settle = 0;    // seconds from the storing edge to the output's last entry into its 10 % band
    double transition = 0;
    double excursion = 0; // the output's largest distance from its final rail after band_start, share of VDD
    double shortfall = 0; // a pulse through: the least distance from the far rail, share of VDD
  };
  // the measure of an outcome, normalised to pushout_bound, and whether it passes
  Trial judge(const Outcome& outcome) const;
  // one run at x, lasting `after_capture` past the storing edge and at least 20 ps past the last edge
  Outcome run(double x, double after_capture, double max_step);

  Bench& bench_;
  const SequentialCell& cell_;
  const ConstraintStimulus& stimulus_;
  double constrained_slew_, related_slew_, load_;
  const liberty::Header& header_;
  double step_scale_;
  std::string message_;
  double far_ = 0;
  double reference_delay_ = 0, reference_settle_ = 0, reference_length_ = 0, max_step_ = 0;
};

// The wide bracket of a kind of constraint, in seconds.
Bracket wide_bracket(const ConstraintStimulus& stimulus);

}  // namespace crossrun::characterise
