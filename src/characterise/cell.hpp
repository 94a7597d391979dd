#pragma once
#include <optional>
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "liberty/function.hpp"
#include "liberty/liberty.hpp"

namespace crossrun::characterise {

// A sequential cell as its skeleton in cells/ describes it: one storage group (ff, latch, or a
// statetable of one internal node that is read as a latch), its input pins in the skeleton's order,
// one output, and the output's timing and power arcs.
enum class Storage { flip_flop, latch };

// a timing group of the output
struct TimingArc {
  std::string related_pin;
  std::string timing_type;   // rising_edge, falling_edge, combinational (_rise, _fall), preset or clear
  std::string when;          // empty: always
};

// an internal_power group of the output; its when may narrow its timing arc's by a side input
struct PowerArc {
  std::string related_pin;
  std::string when;   // empty: always
};

// a timing group of an input pin that constrains it against a related pin
struct ConstraintArc {
  std::string pin;
  std::string related_pin;
  std::string timing_type;   // setup_rising, hold_rising, setup_falling, hold_falling or min_pulse_width
  std::string when;          // empty: always
};

struct SequentialCell {
  std::string name;
  Storage storage = Storage::flip_flop;
  std::vector<std::string> inputs;   // in the skeleton's order
  std::string output;
  std::string clock;                 // the one pin of clocked_on or enable
  bool clock_active = true;          // the level at which clocked_on is true or the latch is open
  std::string state, state_inverse;  // the storage group's two names (a statetable's node has one)
  liberty::Function trigger;         // clocked_on or enable
  liberty::Function next;            // next_state or data_in
  liberty::Function output_function; // the output's function or state_function, of inputs and state names
  liberty::Function clear, preset;   // empty when the ff has none
  char clear_preset_var1 = 0, clear_preset_var2 = 0;   // L or H: the two names while both are asserted
  std::vector<TimingArc> timing;
  std::vector<PowerArc> power;
  std::vector<ConstraintArc> constraints;   // in the skeleton's order of pins and groups

  // levels hold every input and the output
  bool holdable(const Levels& levels) const;
  // the output after `pin` toggles from the levels
  bool output_after(const Levels& levels, const std::string& pin) const;
  // the stored value (of `state`) after `pin` toggles from the levels
  bool stored_after(const Levels& levels, const std::string& pin) const;
  // the stored value after the inputs move from `before` to `after`
  bool stored_between(const Levels& before, const Levels& after) const;
  // the output that an asserted clear or preset sets, if any
  std::optional<bool> forced_output(const Levels& levels) const;
  // the stored value that the levels hold: the data where a latch is open, else the one value that
  // gives the output; throws where the output does not tell
  bool stored(const Levels& levels) const;
  // the output of the inputs in `levels` with `state` at `value` and its second name at `inverse`
  bool output_of(const Levels& levels, bool value, bool inverse) const;
  bool output_of(const Levels& levels, bool value) const { return output_of(levels, value, !value); }
  // the clock edge that stores: a flip-flop's edge to its active level, a latch's closing edge
  bool stores_on_rise() const { return storage == Storage::flip_flop ? clock_active : !clock_active; }
  // a latch whose output follows the data while it is open (DHLx1), unlike a clock gate's
  bool transparent() const;
};

const liberty::Group& skeleton_cell(const liberty::Group& skeleton_library);
SequentialCell read_cell(const liberty::Group& skeleton_cell);

// The jobs of a cell: output edges by their direction, hidden power on the clock and on the other
// inputs, and leakage.
const std::vector<std::string>& cell_groups();

enum class ArcKind { output, hidden, leakage };

// The states of an output arc that one of the output's power groups covers.
struct PowerSplit {
  std::string when;            // the power group's when
  std::string arc;             // the stimulus's arc where the whens agree, otherwise named after this when
  std::vector<Levels> states;  // the side states of the arc that the when allows
};

// One stimulus condition: a state of every input and the output, and an edge on one input (none for
// leakage).
struct Stimulus {
  ArcKind kind = ArcKind::output;
  std::string arc;           // the arc's name, as tables, exclusions and pending rows give it
  std::string group;         // the job that measures it
  std::string pin;           // the input that switches
  bool rise = true;
  int output_edge = 0;       // +1 rises, -1 falls, 0 holds
  Levels state;              // every input and the output before the edge
  std::string related_pin;   // output arcs: the timing group's related pin
  std::string timing_type;   // output arcs: the timing group's timing_type
  std::string when;          // output arcs: the timing group's when; hidden and leakage: the state
  std::vector<Levels> side_states;   // output arcs: every state the when allows for this edge
  std::vector<PowerSplit> power;     // output arcs: the power groups over the side states
};

// The state a power group is measured in: the timing arc's own state where the group covers it,
// so that one run serves both, and otherwise the group's first state.
const Levels& power_state(const PowerSplit& power, const Levels& timing_state);

// Every stimulus of the cell, in a fixed order: output arcs as the skeleton lists them, rise then
// fall; hidden power pin by pin over the states of the other inputs and the output; leakage over
// every state the cell can hold.
std::vector<Stimulus> derive_stimuli(const SequentialCell& cell);

// The inputs at their levels with the cell holding its output, from a uic start. With `restore` the
// clock first runs one whole cycle on the levels of the storing edge, so that this edge stores the
// value that the cell already holds (the `restore` of functional_sequence too).
Sequence state_sequence(const SequentialCell& cell, const Levels& state, bool restore = false);
// The same state of a clear or preset asserted, reached with every other input at its level from the
// start and the control asserted last, so that no clock edge comes under it.
Sequence asserted_sequence(const SequentialCell& cell, const Levels& state, const std::string& control);

// The state as a design reaches it: the value clocked in through the first data input that the next
// state names, with every clear and preset released and the other inputs at levels under which the
// next state follows that input (SDFHx1's SE low); then the other inputs move one at a time.
Sequence functional_sequence(const SequentialCell& cell, const Levels& state, bool restore = false);

// One way into a state. A net between two series devices that are both off keeps what the last moves
// left on it, which no when can name, so a state is measured from each of its histories.
struct History {
  std::string name;   // "conditioned" (state_sequence), "functional", or either with "-restored"
  Sequence sequence;
};
// the conditioning, and the functional sequence where it differs
std::vector<History> state_histories(const SequentialCell& cell, const Levels& state);
// whether any state that the cell can hold has a functional history that differs from its conditioning
bool runs_two_histories(const SequentialCell& cell);
// The histories a hidden-power point is measured from: those of state_histories and, in a cell that
// runs two histories, each of them again with its storing edge storing the value already held. A net
// between two devices that are both off is left at one voltage when that edge changes the value and
// at another when it stores the same value again.
std::vector<History> hidden_histories(const SequentialCell& cell, const Levels& state);
bool same_sequence(const Sequence& a, const Sequence& b);

// the stimulus's edge from `state` (one of its side states); slew, load and hint in seconds and farads
EventSpec stimulus_event(const SequentialCell& cell, const Stimulus& stimulus, const Levels& state, double slew,
                         double load, double hint = 0);

// when strings in the kit's style, e.g. "(CLK * !D * QN)"
std::string when_string(const std::vector<std::pair<std::string, bool>>& levels);

// A constraint's timing type split into its kind (setup, hold, recovery, removal, non_seq_setup,
// non_seq_hold) and the related edge that its _rising or _falling names; min_pulse_width has neither.
struct TimingKind {
  std::string kind;
  bool rising = false, falling = false;
};
TimingKind timing_kind(const std::string& timing_type);

// every input and the output of a state, as a when string
std::string state_when(const SequentialCell& cell, const Levels& state);

// every assignment of the names, the first name most significant, from all low to all high
std::vector<Levels> assignments(const std::vector<std::string>& names);

// arc names are single words, so that a pending row can name them
std::string compact(std::string text);

}  // namespace crossrun::characterise
