#include "characterise/cell.hpp"

#include <algorithm>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace crossrun::characterise {

namespace {

constexpr double settle_after_start = 100e-12;
constexpr double edge_spacing = 150e-12;
constexpr double quiet_before_event = 300e-12;

liberty::Function function_of(const std::string& cell, const std::string& where, const std::string& text) {
  try {
    return liberty::Function::parse(text);
  } catch (const std::exception& error) {
    throw std::runtime_error(cell + ": " + where + ": " + error.what());
  }
}

std::vector<std::pair<std::string, bool>> ordered(const Levels& levels, const std::vector<std::string>& names) {
  std::vector<std::pair<std::string, bool>> pairs;
  for (const auto& name : names) pairs.emplace_back(name, levels.at(name));
  return pairs;
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> out;
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::size_t from = 0;
  for (std::size_t at; (at = text.find(separator, from)) != std::string::npos; from = at + 1)
    parts.push_back(text.substr(from, at - from));
  parts.push_back(text.substr(from));
  return parts;
}

std::string trimmed(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

// A statetable of one internal node, read as a latch: the rows that set the node to L or H whatever
// it holds are where the latch is open, and the N rows are where it holds. The open rows must follow
// one input, the clock. An input's value may be L, H or -, the node's present value only -.
void read_statetable(SequentialCell& cell, const liberty::Group& group) {
  const std::string where = cell.name + ": the statetable";
  if (group.names.size() != 2) throw std::runtime_error(where + " needs its inputs and its node");
  const auto inputs = words(group.names[0]);
  const auto nodes = words(group.names[1]);
  if (nodes.size() != 1)
    throw std::runtime_error(where + " has " + std::to_string(nodes.size()) + " nodes; only one node is read");
  cell.state = nodes.front();
  cell.state_inverse.clear();
  for (const auto& input : inputs)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), input) == cell.inputs.end())
      throw std::runtime_error(where + " names " + input + ", which is not an input pin");
  if (inputs.empty()) throw std::runtime_error(where + " has no inputs");
  const std::string text = group.get_or("table", "");
  if (trimmed(text).empty()) throw std::runtime_error(where + " has no table");

  struct Row {
    std::vector<char> inputs;
    char next = 0;
  };
  std::vector<Row> rows;
  for (const auto& row_text : split(text, ',')) {
    const std::string shown = "row \"" + trimmed(row_text) + "\"";
    const auto fields = split(row_text, ':');
    if (fields.size() != 3)
      throw std::runtime_error(where + ": " + shown + " has " + std::to_string(fields.size()) +
                               " fields between colons, not 3 (inputs, the node's present value, its next value)");
    const auto values = words(fields[0]);
    if (values.size() != inputs.size())
      throw std::runtime_error(where + ": " + shown + " gives " + std::to_string(values.size()) + " input values for " +
                               std::to_string(inputs.size()) + " inputs");
    Row row;
    for (const auto& value : values) {
      if (value != "L" && value != "H" && value != "-")
        throw std::runtime_error(where + ": " + shown + ": the input value " + value + " is not read; only L, H and -");
      row.inputs.push_back(value.front());
    }
    if (words(fields[1]) != std::vector<std::string>{"-"})
      throw std::runtime_error(where + ": " + shown + ": a present value other than - is not read");
    const auto next = words(fields[2]);
    if (next.size() != 1 || (next.front() != "L" && next.front() != "H" && next.front() != "N"))
      throw std::runtime_error(where + ": " + shown + ": the next value must be L, H or N");
    row.next = next.front().front();
    rows.push_back(row);
  }

  // every assignment of the inputs takes its value from the rows that match it, which must agree
  std::vector<std::pair<Levels, char>> table;
  for (const auto& levels : assignments(inputs)) {
    char value = 0;
    for (const auto& row : rows) {
      bool match = true;
      for (std::size_t k = 0; k < inputs.size(); ++k)
        match = match && (row.inputs[k] == '-' || (row.inputs[k] == 'H') == levels.at(inputs[k]));
      if (!match) continue;
      if (value && value != row.next)
        throw std::runtime_error(where + ": two rows disagree at " + when_string(ordered(levels, inputs)));
      value = row.next;
    }
    if (!value) throw std::runtime_error(where + " has no row for " + when_string(ordered(levels, inputs)));
    table.emplace_back(levels, value);
  }

  // the inputs that open or close the latch
  std::vector<std::string> opening;
  for (const auto& input : inputs) {
    bool moves = false;
    for (const auto& [levels, value] : table) {
      Levels other = levels;
      other[input] = !levels.at(input);
      for (const auto& [levels_2, value_2] : table)
        if (levels_2 == other) moves = moves || ((value == 'N') != (value_2 == 'N'));
    }
    if (moves) opening.push_back(input);
  }
  if (opening.size() != 1)
    throw std::runtime_error(where + "'s rows that hold (N) must follow one input, the clock, not " +
                             std::to_string(opening.size()));
  const std::string clock = opening.front();
  bool active = false;
  for (const auto& [levels, value] : table)
    if (value != 'N') active = levels.at(clock);
  cell.trigger = liberty::Function::parse((active ? "" : "!") + clock);

  // the data: the value of the open rows, over the other inputs
  std::vector<std::string> data;
  for (const auto& input : inputs)
    if (input != clock) data.push_back(input);
  std::vector<std::string> terms;
  bool always = true;
  for (const auto& [levels, value] : table) {
    if (levels.at(clock) != active) continue;
    always = always && value == 'H';
    if (value == 'H') terms.push_back(data.empty() ? "1" : when_string(ordered(levels, data)));
  }
  std::string next;
  for (const auto& term : terms) next += (next.empty() ? "" : " + ") + term;
  cell.next = liberty::Function::parse(always ? "1" : terms.empty() ? "0" : next);
}

}  // namespace

std::string compact(std::string text) {
  text.erase(std::remove(text.begin(), text.end(), ' '), text.end());
  return text;
}

std::vector<Levels> assignments(const std::vector<std::string>& names) {
  std::vector<Levels> all;
  const std::size_t count = std::size_t(1) << names.size();
  for (std::size_t code = 0; code < count; ++code) {
    Levels levels;
    for (std::size_t k = 0; k < names.size(); ++k) levels[names[k]] = (code >> (names.size() - 1 - k)) & 1;
    all.push_back(levels);
  }
  return all;
}

TimingKind timing_kind(const std::string& timing_type) {
  TimingKind split;
  for (const auto& [suffix, rising] : {std::pair<std::string, bool>{"_rising", true}, {"_falling", false}})
    if (timing_type.size() > suffix.size() && timing_type.compare(timing_type.size() - suffix.size(), suffix.size(), suffix) == 0) {
      split.kind = timing_type.substr(0, timing_type.size() - suffix.size());
      (rising ? split.rising : split.falling) = true;
      return split;
    }
  split.kind = timing_type;
  return split;
}

std::string state_when(const SequentialCell& cell, const Levels& state) {
  std::vector<std::pair<std::string, bool>> levels;
  for (const auto& pin : cell.inputs) levels.emplace_back(pin, state.at(pin));
  levels.emplace_back(cell.output, state.at(cell.output));
  return when_string(levels);
}

const liberty::Group& skeleton_cell(const liberty::Group& skeleton_library) {
  auto cells = skeleton_library.children("cell");
  if (cells.size() != 1) throw std::runtime_error("a cell skeleton must hold exactly one cell");
  return *cells.front();
}

std::string when_string(const std::vector<std::pair<std::string, bool>>& levels) {
  std::string text = "(";
  for (std::size_t k = 0; k < levels.size(); ++k) {
    if (k) text += " * ";
    text += (levels[k].second ? "" : "!") + levels[k].first;
  }
  return text + ")";
}

SequentialCell read_cell(const liberty::Group& group) {
  SequentialCell cell;
  if (group.names.empty()) throw std::runtime_error("cell group without a name");
  cell.name = group.names.front();
  const std::string& name = cell.name;

  auto ffs = group.children("ff");
  auto latches = group.children("latch");
  auto statetables = group.children("statetable");
  if (ffs.size() + latches.size() + statetables.size() != 1)
    throw std::runtime_error(name + ": expected one ff, latch or statetable group");
  std::string kind, trigger_key, next_key;
  if (!statetables.empty()) {
    // read as a latch below, once the pins are known
    cell.storage = Storage::latch;
    kind = "statetable";
    trigger_key = "statetable";
  } else {
    const liberty::Group& storage = ffs.empty() ? *latches.front() : *ffs.front();
    cell.storage = ffs.empty() ? Storage::latch : Storage::flip_flop;
    kind = storage.type;
    if (storage.names.size() != 2) throw std::runtime_error(name + ": the " + kind + " group needs two state names");
    cell.state = storage.names[0];
    cell.state_inverse = storage.names[1];

    trigger_key = cell.storage == Storage::latch ? "enable" : "clocked_on";
    next_key = cell.storage == Storage::latch ? "data_in" : "next_state";
    for (const auto& key : {trigger_key, next_key})
      if (!storage.find(key)) throw std::runtime_error(name + ": the " + kind + " group has no " + key);
    for (const char* key : {"enable_also", "clocked_on_also"})
      if (storage.find(key)) throw std::runtime_error(name + ": " + kind + " attribute " + key + " is not built yet");
    cell.trigger = function_of(name, trigger_key, storage.get(trigger_key));
    cell.next = function_of(name, next_key, storage.get(next_key));

    // clear and preset; both asserted sets the two names to clear_preset_var1 and var2
    if (storage.find("clear")) cell.clear = function_of(name, "clear", storage.get("clear"));
    if (storage.find("preset")) cell.preset = function_of(name, "preset", storage.get("preset"));
    if (!cell.clear.empty() && !cell.preset.empty()) {
      for (const char* key : {"clear_preset_var1", "clear_preset_var2"}) {
        const std::string value = storage.get_or(key, "");
        if (value != "L" && value != "H")
          throw std::runtime_error(name + ": " + key + " must be L or H, not \"" + value + "\"");
        (std::string(key) == "clear_preset_var1" ? cell.clear_preset_var1 : cell.clear_preset_var2) = value.front();
      }
    }
  }

  std::string output_text;
  std::vector<std::string> internal_nodes;
  for (const auto* pin : group.children("pin")) {
    if (pin->names.empty()) throw std::runtime_error(name + ": pin group without a name");
    const std::string direction = pin->get_or("direction", "");
    const std::string pin_name = pin->names.front();
    if (direction == "input") {
      cell.inputs.push_back(pin_name);
    } else if (direction == "output") {
      if (!cell.output.empty()) throw std::runtime_error(name + ": more than one output");
      cell.output = pin_name;
      if (kind == "statetable") {
        output_text = pin->get_or("state_function", "");
        if (output_text.empty()) throw std::runtime_error(name + ": output " + pin_name + " has no state_function");
      } else {
        output_text = pin->get_or("function", "");
        if (output_text != cell.state && output_text != cell.state_inverse)
          throw std::runtime_error(name + ": output function \"" + output_text + "\" is not a state of the " + kind + " group");
      }
    } else if (direction == "internal" && kind == "statetable") {
      internal_nodes.push_back(pin->get_or("internal_node", ""));
    } else {
      throw std::runtime_error(name + ": pin " + pin_name + " has direction \"" + direction + "\"");
    }
  }
  if (cell.output.empty()) throw std::runtime_error(name + ": no output pin");
  if (cell.inputs.empty()) throw std::runtime_error(name + ": no input pin");
  auto is_input = [&](const std::string& pin) {
    return std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end();
  };

  if (kind == "statetable") {
    read_statetable(cell, *statetables.front());
    if (internal_nodes != std::vector<std::string>{cell.state})
      throw std::runtime_error(name + ": the statetable's node " + cell.state + " needs one internal pin with that internal_node");
    cell.output_function = function_of(name, "state_function of " + cell.output, output_text);
    for (const auto& used : cell.output_function.names())
      if (!is_input(used) && used != cell.state)
        throw std::runtime_error(name + ": the state_function \"" + output_text + "\" names " + used +
                                 ", which is neither an input nor the statetable's node");
    if (!cell.output_function.names().count(cell.state))
      throw std::runtime_error(name + ": the state_function \"" + output_text + "\" does not name the node " + cell.state);
  } else {
    cell.output_function = function_of(name, "function of " + cell.output, output_text);
  }

  auto trigger_names = cell.trigger.names();
  if (trigger_names.size() != 1 || !is_input(*trigger_names.begin()))
    throw std::runtime_error(name + ": " + trigger_key + " must name one input pin, not \"" + cell.trigger.text() + "\"");
  cell.clock = *trigger_names.begin();
  const bool high = cell.trigger.evaluate({{cell.clock, true}});
  if (high == cell.trigger.evaluate({{cell.clock, false}}))
    throw std::runtime_error(name + ": " + trigger_key + " \"" + cell.trigger.text() + "\" does not follow " + cell.clock);
  cell.clock_active = high;
  for (const auto& used : cell.next.names())
    if (!is_input(used) || used == cell.clock)
      throw std::runtime_error(name + ": " + next_key + " names " + used + ", which is not a data input");
  for (const auto* control : {&cell.clear, &cell.preset})
    for (const auto& used : control->names())
      if (!is_input(used) || used == cell.clock)
        throw std::runtime_error(name + ": \"" + control->text() + "\" names " + used + ", which is not a data input");

  // the output's arcs; every power arc needs its timing arc
  const auto* output = group.child("pin", cell.output);
  for (const auto* timing : output->children("timing")) {
    TimingArc arc;
    arc.related_pin = timing->get_or("related_pin", "");
    arc.timing_type = timing->get_or("timing_type", "combinational");
    arc.when = timing->get_or("when", "");
    if (!is_input(arc.related_pin))
      throw std::runtime_error(name + ": timing arc of " + cell.output + " from \"" + arc.related_pin + "\", which is not an input");
    if (arc.timing_type != "rising_edge" && arc.timing_type != "falling_edge" && arc.timing_type != "combinational" &&
        arc.timing_type != "combinational_rise" && arc.timing_type != "combinational_fall" &&
        arc.timing_type != "preset" && arc.timing_type != "clear")
      throw std::runtime_error(name + ": timing_type " + arc.timing_type + " is not built yet");
    if ((arc.timing_type == "preset" || arc.timing_type == "clear") && !cell.clear.names().count(arc.related_pin) &&
        !cell.preset.names().count(arc.related_pin))
      throw std::runtime_error(name + ": the " + arc.timing_type + " arc from " + arc.related_pin +
                               " needs a clear or preset of the ff that names it");
    if (!arc.when.empty()) {
      for (const auto& used : function_of(name, "when of the arc from " + arc.related_pin, arc.when).names())
        if (!is_input(used) && used != cell.output)
          throw std::runtime_error(name + ": the when \"" + arc.when + "\" of the arc from " + arc.related_pin +
                                   " names " + used + ", which is not a pin of the cell");
    }
    for (const auto& other : cell.timing)
      if (other.related_pin == arc.related_pin && other.when == arc.when && other.timing_type == arc.timing_type)
        throw std::runtime_error(name + ": two " + arc.timing_type + " arcs from " + arc.related_pin + " with the same when");
    cell.timing.push_back(arc);
  }
  // the inputs' constraint arcs: setup and hold of a data input to the storing clock edge (a latch's
  // closing edge), and the clock's pulse widths
  for (const auto* pin : group.children("pin")) {
    if (pin->get_or("direction", "") != "input") continue;
    const std::string pin_name = pin->names.front();
    for (const auto* timing : pin->children("timing")) {
      ConstraintArc arc;
      arc.pin = pin_name;
      arc.related_pin = timing->get_or("related_pin", "");
      arc.timing_type = timing->get_or("timing_type", "");
      arc.when = timing->get_or("when", "");
      const std::string where = name + ": the " + arc.timing_type + " arc of " + pin_name;
      const std::string& type = arc.timing_type;
      const auto [kind, rising, falling] = timing_kind(type);
      const bool clocked = kind == "setup" || kind == "hold" || kind == "recovery" || kind == "removal";
      const bool non_seq = kind == "non_seq_setup" || kind == "non_seq_hold";
      if (!((clocked || non_seq) && (rising || falling)) && type != "min_pulse_width")
        throw std::runtime_error(name + ": timing_type \"" + type + "\" on input " + pin_name + " is not built yet");
      const auto is_control = [&](const std::string& pin) { return cell.clear.names().count(pin) || cell.preset.names().count(pin); };
      const bool control = kind == "recovery" || kind == "removal" || non_seq;
      if (clocked && arc.related_pin != cell.clock)
        throw std::runtime_error(where + " is related to \"" + arc.related_pin + "\", not to the clock " + cell.clock);
      if (non_seq && (!is_control(arc.related_pin) || arc.related_pin == pin_name))
        throw std::runtime_error(where + " is related to \"" + arc.related_pin + "\", which is not another clear or preset");
      if (control && !is_control(pin_name)) throw std::runtime_error(where + ": " + pin_name + " is no clear or preset");
      if (type == "min_pulse_width" && (arc.related_pin != pin_name || (pin_name != cell.clock && !is_control(pin_name))))
        throw std::runtime_error(where + ": a pulse width is the clock's own or a control's own");
      if (clocked && pin_name == cell.clock) throw std::runtime_error(where + ": the clock is not its own data");
      if (clocked && ((rising && !cell.stores_on_rise()) || (falling && cell.stores_on_rise())))
        throw std::runtime_error(where + ": the cell stores on the other edge of " + cell.clock);
      if (!arc.when.empty())
        for (const auto& used : function_of(name, "when of the " + arc.timing_type + " arc of " + pin_name, arc.when).names())
          if (!is_input(used) || used == pin_name || used == arc.related_pin)
            throw std::runtime_error(where + ": the when \"" + arc.when + "\" names " + used + ", which is not a side input");
      for (const auto& other : cell.constraints)
        if (other.pin == arc.pin && other.related_pin == arc.related_pin && other.timing_type == arc.timing_type &&
            other.when == arc.when)
          throw std::runtime_error(where + ": two groups with the same when");
      cell.constraints.push_back(arc);
    }
  }

  // every power group lies inside one of its pin's timing arcs, and may narrow its when
  std::vector<std::string> pins = cell.inputs;
  pins.push_back(cell.output);
  const auto every_state = assignments(pins);
  for (const auto* power : output->children("internal_power")) {
    PowerArc arc{power->get_or("related_pin", ""), power->get_or("when", "")};
    const auto when = arc.when.empty() ? liberty::Function()
                                       : function_of(name, "when of the power arc from " + arc.related_pin, arc.when);
    for (const auto& used : when.names())
      if (!is_input(used) && used != cell.output)
        throw std::runtime_error(name + ": the when \"" + arc.when + "\" of the power arc from " + arc.related_pin +
                                 " names " + used + ", which is not a pin of the cell");
    bool found = false;
    for (const auto& timing : cell.timing) {
      if (timing.related_pin != arc.related_pin) continue;
      if (timing.when.empty()) {
        found = true;
        continue;
      }
      const auto timing_when = liberty::Function::parse(timing.when);
      bool inside = true;
      for (const auto& state : every_state)
        inside = inside && (!(when.empty() || when.evaluate(state)) || timing_when.evaluate(state));
      found = found || inside;
    }
    if (!found)
      throw std::runtime_error(name + ": internal_power of " + cell.output + " from \"" + arc.related_pin + "\" when \"" +
                               arc.when + "\" has no timing arc");
    for (const auto& other : cell.power)
      if (other.related_pin == arc.related_pin && other.when == arc.when)
        throw std::runtime_error(name + ": two internal_power groups from " + arc.related_pin + " when \"" + arc.when + "\"");
    cell.power.push_back(arc);
  }
  return cell;
}

bool SequentialCell::transparent() const {
  if (storage != Storage::latch) return false;
  for (const auto& levels : assignments(inputs))
    if (trigger.evaluate(levels) && output_of(levels, false) != output_of(levels, true)) return true;
  return false;
}

bool SequentialCell::output_of(const Levels& levels, bool value, bool inverse) const {
  Levels all = levels;
  all[state] = value;
  if (!state_inverse.empty()) all[state_inverse] = inverse;
  return output_function.evaluate(all);
}

std::optional<bool> SequentialCell::forced_output(const Levels& levels) const {
  const bool cleared = !clear.empty() && clear.evaluate(levels);
  const bool preset_on = !preset.empty() && preset.evaluate(levels);
  if (cleared && preset_on) return output_of(levels, clear_preset_var1 == 'H', clear_preset_var2 == 'H');
  if (cleared) return output_of(levels, false);
  if (preset_on) return output_of(levels, true);
  return std::nullopt;
}

bool SequentialCell::stored(const Levels& levels) const {
  if (storage == Storage::latch && trigger.evaluate(levels)) return next.evaluate(levels);
  const bool low = output_of(levels, false) == levels.at(output), high = output_of(levels, true) == levels.at(output);
  if (low == high)
    throw std::logic_error(name + ": " + output + (low ? " does not tell the stored value" : " cannot be held") + " at " +
                           when_string(std::vector<std::pair<std::string, bool>>(levels.begin(), levels.end())));
  return high;
}

bool SequentialCell::holdable(const Levels& levels) const {
  if (auto forced = forced_output(levels)) return *forced == levels.at(output);
  if (storage == Storage::latch && trigger.evaluate(levels)) return output_of(levels, next.evaluate(levels)) == levels.at(output);
  return output_of(levels, false) == levels.at(output) || output_of(levels, true) == levels.at(output);
}

// A released clear or preset leaves the value it set until the clock stores another.
bool SequentialCell::stored_between(const Levels& before, const Levels& after) const {
  bool value = stored(before);
  if (storage == Storage::flip_flop) {
    if (!trigger.evaluate(before) && trigger.evaluate(after)) value = next.evaluate(before);
  } else if (trigger.evaluate(after)) {
    value = next.evaluate(after);
  }
  return value;
}

bool SequentialCell::stored_after(const Levels& levels, const std::string& pin) const {
  Levels after = levels;
  after.at(pin) = !levels.at(pin);
  return stored_between(levels, after);
}

bool SequentialCell::output_after(const Levels& levels, const std::string& pin) const {
  Levels after = levels;
  after.at(pin) = !levels.at(pin);
  if (auto forced = forced_output(after)) return *forced;
  return output_of(after, stored_between(levels, after));
}

const std::vector<std::string>& cell_groups() {
  static const std::vector<std::string> groups = {"clk_q_rise", "clk_q_fall", "hidden_clock", "hidden_data", "leakage"};
  return groups;
}

std::vector<Stimulus> derive_stimuli(const SequentialCell& cell) {
  std::vector<Stimulus> stimuli;
  std::vector<std::string> all = cell.inputs;
  all.push_back(cell.output);
  const auto states = assignments(all);

  for (const auto& timing : cell.timing) {
    auto when = timing.when.empty() ? liberty::Function() : liberty::Function::parse(timing.when);
    for (int edge : {+1, -1}) {
      Stimulus stimulus;
      stimulus.kind = ArcKind::output;
      stimulus.group = edge > 0 ? "clk_q_rise" : "clk_q_fall";
      stimulus.pin = timing.related_pin;
      stimulus.output_edge = edge;
      stimulus.related_pin = timing.related_pin;
      stimulus.timing_type = timing.timing_type;
      stimulus.when = timing.when;
      stimulus.arc = cell.name + "/" + timing.related_pin + "->" + cell.output + "/" +
                     (timing.when.empty() ? "" : compact(timing.when) + "/") + (edge > 0 ? "rise" : "fall");
      // A preset or clear arc is an edge after which a control holds the output at the preset or the
      // clear level: asserting one control, or releasing one of two (SETN rising with RESETN low).
      const bool control_arc = timing.timing_type == "preset" || timing.timing_type == "clear";
      const bool preset_level = cell.output_of(states.front(), true);
      const bool control_level = timing.timing_type == "preset" ? preset_level : !preset_level;
      if (control_arc && (edge > 0) != control_level) continue;
      if ((timing.timing_type == "combinational_rise" && edge < 0) || (timing.timing_type == "combinational_fall" && edge > 0))
        continue;
      for (const auto& state : states) {
        const bool pin_low = !state.at(timing.related_pin);
        if (timing.timing_type == "rising_edge" && !pin_low) continue;
        if (timing.timing_type == "falling_edge" && pin_low) continue;
        if (state.at(cell.output) != (edge < 0) || !cell.holdable(state)) continue;
        if (!when.empty() && !when.evaluate(state)) continue;
        if (cell.output_after(state, timing.related_pin) == state.at(cell.output)) continue;
        if (control_arc) {
          Levels after = state;
          after.at(timing.related_pin) = pin_low;
          if (!cell.forced_output(after)) continue;
        }
        stimulus.side_states.push_back(state);
      }
      if (stimulus.side_states.empty())
        throw std::runtime_error(stimulus.arc + ": no state lets an edge on " + timing.related_pin + " move " + cell.output);
      // where the pin has power groups, each side state belongs to exactly one
      for (const auto& power : cell.power) {
        if (power.related_pin != timing.related_pin) continue;
        PowerSplit split;
        split.when = power.when;
        split.arc = power.when == timing.when ? stimulus.arc
                                              : cell.name + "/" + timing.related_pin + "->" + cell.output + "/" +
                                                    (power.when.empty() ? "" : compact(power.when) + "/") +
                                                    (edge > 0 ? "rise" : "fall");
        const auto power_when = power.when.empty() ? liberty::Function() : liberty::Function::parse(power.when);
        for (const auto& side : stimulus.side_states)
          if (power_when.empty() || power_when.evaluate(side)) split.states.push_back(side);
        if (!split.states.empty()) stimulus.power.push_back(split);
      }
      for (const auto& side : stimulus.side_states) {
        int groups = 0;
        for (const auto& split : stimulus.power)
          groups += std::count(split.states.begin(), split.states.end(), side) > 0;
        if (groups > 1 || (groups == 0 && !stimulus.power.empty()))
          throw std::runtime_error(stimulus.arc + ": the state " + when_string(ordered(side, all)) + " lies in " +
                                   (groups ? "two power groups" : "none of its pin's power groups"));
      }
      // an arc whose related pin moves both ways must take one direction for both output edges' sense
      stimulus.state = stimulus.side_states.front();
      stimulus.rise = !stimulus.state.at(timing.related_pin);
      for (const auto& side : stimulus.side_states)
        if (side.at(timing.related_pin) != stimulus.state.at(timing.related_pin))
          throw std::runtime_error(stimulus.arc + ": both edges of " + timing.related_pin + " move " + cell.output +
                                   " this way, so the arc is not unate");
      stimuli.push_back(stimulus);
    }
  }

  // A power group that two timing arcs cover is measured once: by the arc of its own when where
  // there is one, else by the first.
  for (std::size_t k = 0; k < stimuli.size(); ++k) {
    auto& splits = stimuli[k].power;
    splits.erase(std::remove_if(splits.begin(), splits.end(),
                                [&](const PowerSplit& split) {
                                  if (split.arc == stimuli[k].arc) return false;
                                  for (std::size_t other = 0; other < stimuli.size(); ++other) {
                                    if (other == k) continue;
                                    if (stimuli[other].arc == split.arc) return true;
                                    if (other < k)
                                      for (const auto& earlier : stimuli[other].power)
                                        if (earlier.arc == split.arc) return true;
                                  }
                                  return false;
                                }),
                 splits.end());
  }

  for (const auto& pin : cell.inputs) {
    std::vector<std::string> others;
    for (const auto& name : all)
      if (name != pin) others.push_back(name);
    for (const auto& side : assignments(others)) {
      const std::string when = when_string(ordered(side, others));
      for (bool from : {false, true}) {
        Levels state = side;
        state[pin] = from;
        if (!cell.holdable(state) || cell.output_after(state, pin) != state.at(cell.output)) continue;
        Stimulus stimulus;
        stimulus.kind = ArcKind::hidden;
        stimulus.group = pin == cell.clock ? "hidden_clock" : "hidden_data";
        stimulus.pin = pin;
        stimulus.rise = !from;
        stimulus.state = state;
        stimulus.when = when;
        stimulus.arc = cell.name + "/" + pin + "/hidden/" + compact(when) + "/" + (from ? "fall" : "rise");
        stimuli.push_back(stimulus);
      }
    }
  }

  for (const auto& state : states) {
    if (!cell.holdable(state)) continue;
    Stimulus stimulus;
    stimulus.kind = ArcKind::leakage;
    stimulus.group = "leakage";
    stimulus.state = state;
    stimulus.when = when_string(ordered(state, all));
    stimulus.arc = cell.name + "/leakage/" + compact(stimulus.when);
    stimuli.push_back(stimulus);
  }
  return stimuli;
}

const Levels& power_state(const PowerSplit& power, const Levels& timing_state) {
  if (power.states.empty()) throw std::logic_error(power.arc + ": a power group without states");
  for (const auto& state : power.states)
    if (state == timing_state) return state;
  return power.states.front();
}

namespace {

// The output at the end of a conditioning sequence that starts from the data inputs at `start`,
// opens the clock, closes it again when the state wants it closed, and moves each data input that
// differs from the state, one after another.
bool sequence_output(const SequentialCell& cell, const Levels& start, const Levels& state,
                     const std::vector<std::string>& data) {
  Levels levels = start;
  levels[cell.clock] = cell.clock_active;
  const bool stored = cell.next.evaluate(levels);
  levels[cell.output] = cell.forced_output(levels).value_or(cell.output_of(levels, stored));
  auto move = [&](const std::string& pin) {
    levels[cell.output] = cell.output_after(levels, pin);
    levels[pin] = !levels[pin];
  };
  if (state.at(cell.clock) != cell.clock_active) move(cell.clock);
  for (const auto& pin : data)
    if (levels.at(pin) != state.at(pin)) move(pin);
  return levels.at(cell.output);
}

// The clock opens on the data inputs at `start`, closes again when the state wants it closed, and
// then each data input that differs from the state moves, one after another. With `restore` a whole
// clock cycle on the same levels comes first, so that the storing edge stores again the value that
// the cycle stored.
Sequence stored_from(const SequentialCell& cell, const Levels& start, const Levels& state, bool restore) {
  std::vector<std::string> data;
  for (const auto& pin : cell.inputs)
    if (pin != cell.clock) data.push_back(pin);
  const double slew = Bench::conditioning_slew;
  Sequence sequence;
  sequence.initial = start;
  sequence.initial[cell.clock] = !cell.clock_active;
  double time = settle_after_start;
  if (restore) {
    sequence.edges.push_back({cell.clock, {time, cell.clock_active, slew, false}});
    sequence.edges.push_back({cell.clock, {time + edge_spacing, !cell.clock_active, slew, false}});
    time += 2 * edge_spacing;
  }
  sequence.edges.push_back({cell.clock, {time, cell.clock_active, slew, false}});
  time += edge_spacing;
  if (state.at(cell.clock) != cell.clock_active) {
    sequence.edges.push_back({cell.clock, {time, !cell.clock_active, slew, false}});
    time += edge_spacing;
  }
  for (const auto& pin : data) {
    if (start.at(pin) == state.at(pin)) continue;
    sequence.edges.push_back({pin, {time, state.at(pin), slew, false}});
    time += edge_spacing;
  }
  // the supply currents must have settled before the measured edge
  sequence.stop = time - edge_spacing + quiet_before_event;
  sequence.expect = {{cell.output, state.at(cell.output)}};
  return sequence;
}

// The start that `accept` takes and that leaves the state's output, nearest the state's levels and
// the first in enumeration order on a tie; none where there is no such start.
std::optional<Levels> nearest_start(const SequentialCell& cell, const Levels& state, const std::vector<std::string>& data,
                                    const std::function<bool(const Levels&)>& accept) {
  std::optional<Levels> best;
  int best_distance = 0;
  for (const auto& candidate : assignments(data)) {
    if (!accept(candidate) || sequence_output(cell, candidate, state, data) != state.at(cell.output)) continue;
    int distance = 0;
    for (const auto& pin : data) distance += candidate.at(pin) != state.at(pin);
    if (!best || distance < best_distance) {
      best = candidate;
      best_distance = distance;
    }
  }
  return best;
}

}  // namespace

// The storing edge first: the clock starts closed with the data inputs at the assignment nearest the
// wanted levels that leaves the wanted output, opens, closes again if the state wants it closed, and
// then each data input that differs moves, one after another.
Sequence state_sequence(const SequentialCell& cell, const Levels& state, bool restore) {
  if (!cell.holdable(state)) throw std::runtime_error(cell.name + ": the state " + when_string(ordered(state, cell.inputs)) +
                                                      " with " + cell.output + (state.at(cell.output) ? " high" : " low") +
                                                      " cannot be held");
  const bool wanted = state.at(cell.output);
  std::vector<std::string> data;
  for (const auto& pin : cell.inputs)
    if (pin != cell.clock) data.push_back(pin);

  const auto best = nearest_start(cell, state, data, [](const Levels&) { return true; });
  if (!best) throw std::runtime_error(cell.name + ": no data input leaves " + cell.output + (wanted ? " high" : " low"));
  return stored_from(cell, *best, state, restore);
}

Sequence asserted_sequence(const SequentialCell& cell, const Levels& state, const std::string& control) {
  if (!cell.forced_output(state)) throw std::runtime_error(cell.name + ": " + control + " forces nothing in " + state_when(cell, state));
  Sequence sequence;
  for (const auto& pin : cell.inputs) sequence.initial[pin] = state.at(pin);
  sequence.initial[control] = !state.at(control);
  if (cell.forced_output(sequence.initial))
    throw std::runtime_error(cell.name + ": " + state_when(cell, state) + " stays forced with " + control + " released");
  sequence.edges.push_back({control, {settle_after_start, state.at(control), Bench::conditioning_slew, false}});
  sequence.stop = settle_after_start + quiet_before_event;
  sequence.expect = {{cell.output, state.at(cell.output)}};
  return sequence;
}

// A design stores through its data input with every clear and preset released and the other inputs
// at levels under which the next state follows that input (SDFHx1's SE low). The first data input of
// the skeleton that the next state names carries the value, the one the state holds, or the one that
// its asserted controls force.
Sequence functional_sequence(const SequentialCell& cell, const Levels& state, bool restore) {
  if (!cell.holdable(state)) throw std::runtime_error(cell.name + ": the state " + state_when(cell, state) + " cannot be held");
  std::vector<std::string> data;
  for (const auto& pin : cell.inputs)
    if (pin != cell.clock) data.push_back(pin);
  const auto is_control = [&](const std::string& pin) { return cell.clear.names().count(pin) || cell.preset.names().count(pin); };
  const auto path = std::find_if(data.begin(), data.end(),
                                 [&](const std::string& pin) { return !is_control(pin) && cell.next.names().count(pin); });
  if (path == data.end()) throw std::runtime_error(cell.name + ": the next state names no data input");
  const std::string carrier = *path;
  // where a control forces the output, the value clocked in is the one it forces
  const bool value = cell.stored(state);

  const auto best = nearest_start(cell, state, data, [&](const Levels& candidate) {
    Levels flipped = candidate;
    flipped[carrier] = !candidate.at(carrier);
    return !cell.forced_output(candidate) && cell.next.evaluate(candidate) != cell.next.evaluate(flipped) &&
           cell.next.evaluate(candidate) == value;
  });
  if (!best) throw std::runtime_error(cell.name + ": " + carrier + " stores no value that leaves " + state_when(cell, state));
  return stored_from(cell, *best, state, restore);
}

bool same_sequence(const Sequence& a, const Sequence& b) {
  if (a.initial != b.initial || a.expect != b.expect || a.stop != b.stop || a.edges.size() != b.edges.size()) return false;
  for (std::size_t k = 0; k < a.edges.size(); ++k) {
    const auto &x = a.edges[k], &y = b.edges[k];
    if (x.pin != y.pin || x.edge.start != y.edge.start || x.edge.rise != y.edge.rise || x.edge.slew != y.edge.slew ||
        x.edge.shaped != y.edge.shaped)
      return false;
  }
  return true;
}

std::vector<History> state_histories(const SequentialCell& cell, const Levels& state) {
  std::vector<History> histories = {{"conditioned", state_sequence(cell, state)}};
  Sequence functional = functional_sequence(cell, state);
  if (!same_sequence(functional, histories.front().sequence)) histories.push_back({"functional", functional});
  return histories;
}

bool runs_two_histories(const SequentialCell& cell) {
  std::vector<std::string> names = cell.inputs;
  names.push_back(cell.output);
  for (const auto& state : assignments(names))
    if (cell.holdable(state) && state_histories(cell, state).size() > 1) return true;
  return false;
}

std::vector<History> hidden_histories(const SequentialCell& cell, const Levels& state) {
  auto histories = state_histories(cell, state);
  if (!runs_two_histories(cell)) return histories;
  const bool functional = histories.size() > 1;
  histories.push_back({"conditioned-restored", state_sequence(cell, state, true)});
  if (functional) histories.push_back({"functional-restored", functional_sequence(cell, state, true)});
  return histories;
}

EventSpec stimulus_event(const SequentialCell& cell, const Stimulus& stimulus, const Levels& state, double slew,
                         double load, double hint) {
  if (stimulus.kind == ArcKind::leakage) throw std::logic_error("a leakage state has no edge");
  EventSpec spec;
  spec.conditioning = state_sequence(cell, state);
  spec.pin = stimulus.pin;
  spec.rise = !state.at(stimulus.pin);
  spec.slew = slew;
  spec.load = load;
  spec.output = cell.output;
  spec.output_high = state.at(cell.output);
  spec.output_edge = stimulus.output_edge;
  spec.transition_hint = hint;
  return spec;
}

}  // namespace crossrun::characterise
