#pragma once
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/config.hpp"
#include "characterise/history.hpp"
#include "characterise/tables.hpp"

namespace crossrun::characterise {

// A subset of the kit's grid, in Liberty units; empty means the whole axis.
struct Sweep {
  std::vector<double> slews;
  std::vector<double> loads;
};

// One job: every stimulus of one group of the cell that the setup's skeleton describes. A constraint
// job given the reference's tables (`starts`) starts each search from the reference's last bracket.
TableSet simulate_cell(const Setup& setup, const std::string& group, const std::string& run_dir, const Sweep& sweep,
                       const TableSet* starts = nullptr);

// One hidden-power point from each history of the stimulus's state (slew and load in seconds and
// farads): their energies in fJ, the entries that serve all of them, and the pin's capacitance in
// farads from the first history. A failed run leaves a message.
struct HiddenPoint {
  std::string message;
  std::vector<HistoryEnergies> energies;
  Blend blend;
  double capacitance = 0;
};
HiddenPoint hidden_point(Bench& bench, const SequentialCell& cell, const Stimulus& stimulus, double slew, double load);

// the load on the output while a constraint is searched: the middle of the delay loads
double constraint_load(const liberty::Header& header);

// An output arc whose when leaves side states free is measured in the slowest of them: each is run
// at the grid's middle point and the largest delay is taken. One state needs no run.
struct SideChoice {
  Levels state;
  std::vector<double> delays;   // seconds, one per side state; empty when there was one state
  std::string message;          // why no state could be chosen
};
// Sets the check's move and bound from its energies: the supply whose spread between the states
// comes nearest the option bound of its written entry, the energy of state `written`.
void judge_side_check(SideCheck& check, std::size_t written);

SideChoice slowest_side_state(Bench& bench, const SequentialCell& cell, const Stimulus& stimulus, double slew,
                              double load);

}  // namespace crossrun::characterise
