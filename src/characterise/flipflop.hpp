#pragma once
#include <string>
#include <vector>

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

// when strings in the kit's style, e.g. "(CLK * !D * QN)"
std::string when_string(const std::vector<std::pair<std::string, bool>>& levels);

}  // namespace crossrun::characterise
