#pragma once
#include <string>
#include <vector>

#include "characterise/config.hpp"
#include "liberty/liberty.hpp"

namespace crossrun::characterise {

// One off-grid point of a power table, played back in ngspice.
struct PlaybackPoint {
  std::string table;      // pin, related pin or when, edge and supply
  double slew = 0;        // Liberty units
  double load = 0;
  double written = 0;     // fJ, the table's value at the point
  double direct = 0;      // fJ, from the direct run
  double bound = 0;       // fJ, the larger of 5 % of the direct value and 0.05 fJ
  bool ok = false;
  std::string message;
};

// Seeded draws: a 7x7 condition gets a point inside the grid, then one in the last interval of both
// axes; a 7x1 condition the same along its slews.
std::vector<std::pair<double, double>> draw_points(const std::string& condition, unsigned seed, int count,
                                                   const std::vector<double>& slews,
                                                   const std::vector<double>& loads);

// one run a drawn point of every written power table, from the stimulus that the cell's skeleton
// gives it; a written table with no stimulus throws
std::vector<PlaybackPoint> playback_cell(const Setup& setup, const liberty::Group& written_cell,
                                         const std::string& run_dir, int points, unsigned seed,
                                         long* runs = nullptr);

// worst |written - direct| / bound over every point; a failed run counts as a miss
double worst_ratio(const std::vector<PlaybackPoint>& points);
std::string playback_report(const std::vector<PlaybackPoint>& points);

}  // namespace crossrun::characterise
