#pragma once
#include <optional>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"

namespace crossrun::compare {

struct PowerPoint {
  std::string table;
  double ours = 0, kit = 0, error = 0;  // error = |ours - kit| / |kit|
  double slew = 0;                      // index_1 of our table
  std::optional<double> load;           // index_2, for two-axis tables only
};

struct KitPowerResult {
  std::vector<PowerPoint> points;
  std::vector<std::string> unmatched;  // our tables with no kit counterpart, each with the reason
  double median_error = 0;
};

// Each figure is the sum over related_pg_pin of one internal_power table, as OpenSTA adds them.
KitPowerResult compare_power_with_kit(const liberty::Group& ours, const liberty::Group& kit);
bool passes(const KitPowerResult& result, double limit = 0.40);

// The counts, the median against the limit and the ten worst tables, each at its worst point.
std::string report(const KitPowerResult& result, double limit);

// Leakage of each state that both libraries hold, on the same related_pg_pin, with the ratio of
// ours to the kit's. States are matched by their when condition, whatever the order of its terms.
struct LeakageRatio {
  std::string cell, when, pg_pin;
  double ours = 0, kit = 0;
};

std::vector<LeakageRatio> leakage_against_kit(const liberty::Group& ours, const liberty::Group& kit);
std::string leakage_report(const std::vector<LeakageRatio>& ratios);

}  // namespace crossrun::compare
