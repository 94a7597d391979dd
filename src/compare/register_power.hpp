#pragma once
#include <string>
#include <vector>

namespace crossrun::compare {

// One instance of sta/register_power.tcl's output, in W.
struct InstancePower {
  std::string instance, cell;
  double internal = 0, switching = 0, leakage = 0, total = 0;
};

struct PowerReport {
  std::vector<InstancePower> instances;  // sorted by instance
  InstancePower design;
};

// Lines "instance NAME CELL INTERNAL SWITCHING LEAKAGE TOTAL", one "design INTERNAL SWITCHING LEAKAGE
// TOTAL" and a closing "end"; other lines are OpenSTA's banner and warnings. Throws on a garbled or
// repeated instance line, a negative or non-finite figure, a missing design or end line, or no
// instance at all.
PowerReport parse_power_report(const std::string& text);

struct CornerPower {
  std::string corner;
  PowerReport ours, kit;
};

// Per corner, every instance with ours and the kit's power side by side and their difference, then
// the clock gate, the flip-flops and latches, and the combinational cells summed, and the design.
// Throws when the two reports of a corner name different instances or cells.
std::string register_power_report(const std::vector<CornerPower>& corners, const std::string& made_by);

}  // namespace crossrun::compare
