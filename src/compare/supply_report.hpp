#pragma once
#include <string>
#include <vector>

#include "characterise/tables.hpp"

namespace crossrun::compare {

// One leakage state at one corner: both sides of the reference's static current, and the largest
// relative move of each side under the corner's floor reruns.
struct LeakageState {
  std::string cell, corner, arc;
  double vdd = 0, vss = 0, inputs = 0;   // library units, the VSS side is written
  double gap = 0;                        // (vdd - vss) / vss
  double vdd_move = 0, vss_move = 0;     // relative, signed, the largest magnitude over the floors
  std::string vdd_floor, vss_floor;      // the rerun that moved each side most
};

// The reference's leakage tables against the floors' of the same cell; every state of the reference
// must be in every floor, and every table must carry both sides.
std::vector<LeakageState> leakage_states(const characterise::TableSet& reference,
                                         const std::vector<characterise::TableSet>& floors);

std::string leakage_sides_report(const std::vector<LeakageState>& states, const std::string& command);

// the side checks of the output arcs, one line a power group
std::string side_input_report(const std::vector<characterise::TableSet>& tables, const std::string& command);

// The hidden-power states measured from more than one history: per arc the slew whose written entries come
// nearest the playback bound, each history's sum and the written sum, and the arcs left out.
std::string history_report(const std::vector<characterise::TableSet>& tables, const std::string& command);

}  // namespace crossrun::compare
