#pragma once
#include <string>
#include <vector>

#include "characterise/tables.hpp"
#include "compare/deltas.hpp"

namespace crossrun::compare {

// The cost of constraint batches: per table, its entries, the runs of every entry (reference and
// conditioning included), their mean, the CPU time and how many searches widened their bracket or
// estimated the boundary inside the last one. Then the total of each cell and configuration.
std::string constraint_cost(const std::vector<characterise::TableSet>& batches);

// The option floors of constraint tables on a sub-grid. The reference may cover the whole grid; its
// points off the sub-grid are left out before the floors are taken, and a sub-grid point that a
// variant lacks while its arc failed nowhere throws.
FloorSet constraint_floors(const std::vector<characterise::TableSet>& reference,
                           const std::vector<std::pair<std::string, std::vector<characterise::TableSet>>>& variants,
                           const std::vector<double>& subgrid);

// The sensitive list of the floors, each row with the search's end width beside its move.
std::string constraint_sensitive(const FloorSet& floors, const std::string& corner, double end_width_ps);

// A fresh sub-grid rerun of the reference against the tables kept in the repository, point by point:
// the largest move and how many points pass the bound, the larger of `relative` of the kept value's
// magnitude and `absolute` ps. A kept point missing from the rerun, or the other way round, throws.
struct RerunComparison {
  std::size_t points = 0;
  std::size_t past = 0;
  double largest = 0;        // ps, signed, rerun - kept
  std::string largest_point;
  std::string text;
};
RerunComparison compare_rerun(const std::vector<characterise::TableSet>& kept, const std::vector<characterise::TableSet>& rerun,
                              double relative, double absolute);

}  // namespace crossrun::compare
