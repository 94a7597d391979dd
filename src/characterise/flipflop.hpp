#pragma once
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/config.hpp"
#include "characterise/tables.hpp"
#include "liberty/liberty.hpp"

namespace crossrun::characterise {

// A single-clock, single-data flip-flop read from its cell skeleton.
struct FlipFlop {
  std::string cell;
  std::string clock;
  std::string data;
  std::string output;
  bool rising = true;      // captures on the rising clock edge
  bool inverting = false;  // the output shows !D after a capture

  bool captured(bool data_level) const { return inverting ? !data_level : data_level; }
  bool clock_before_capture() const { return !rising; }
};

FlipFlop read_flip_flop(const liberty::Group& skeleton_cell);
const liberty::Group& skeleton_cell(const liberty::Group& skeleton_library);

// A subset of the kit's grid, in Liberty units; empty means the whole axis.
struct Sweep {
  std::vector<double> slews;
  std::vector<double> loads;
};

const std::vector<std::string>& flip_flop_groups();

TableSet simulate_flip_flop(const Setup& setup, const std::string& group, const std::string& run_dir, const Sweep& sweep);

// the inputs at their levels with the flop holding `output_level`, from a uic start
Sequence state_sequence(const FlipFlop& flop, bool clock_level, bool data_level, bool output_level);

// the capturing clock edge that moves the output; slew, load and hint in seconds and farads
EventSpec output_event(const FlipFlop& flop, int output_edge, double slew, double load, double hint);

// an input edge while the output holds
EventSpec hidden_event(const FlipFlop& flop, const std::string& pin, bool rise, bool clock_level, bool data_level,
                       bool output_level, double slew, double load);

// when strings in the kit's style, e.g. "(CLK * !D * QN)"
std::string when_string(const std::vector<std::pair<std::string, bool>>& levels);

}  // namespace crossrun::characterise
