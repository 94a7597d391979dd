#pragma once
#include <string>
#include <vector>

namespace crossrun::characterise {

// The energies of one hidden-power point from each history of its state, in one unit.
struct HistoryEnergies {
  std::string history;
  double vdd = 0, vss = 0;
};

// The entries written for the point: each supply's entry and their sum lie within the playback bound
// (the larger of 5 % of a history's own figure and the absolute term) of every history. `ratio` is the
// worst |written - history| / bound over the tables, the sum and the histories, the least that any
// choice reaches; above 1 no single entry serves every history and nothing may be written.
struct Blend {
  double vdd = 0, vss = 0;
  double ratio = 0;
  double spread_vdd = 0, spread_vss = 0, spread_sum = 0;   // largest less least over the histories
};

// the playback bound: the larger of 5 % and 0.05 fJ
constexpr double blend_relative_bound = 0.05;
constexpr double hidden_absolute_bound = 0.05;   // fJ

// Throws on no history, on a figure that is not a number, or on a bound term that is not positive.
Blend blend_histories(const std::vector<HistoryEnergies>& histories, double absolute_bound);

}  // namespace crossrun::characterise
