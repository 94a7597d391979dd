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

// A table left out of the median, with our value at the middle point of our grid. That point takes
// the middle index of each axis, the lower of the two for an even count (index 3 of 7, 2 of 6).
// A kit table that none of ours picked has no value of ours.
struct Unmatched {
  std::string table;
  std::string reason;
  std::optional<double> ours;  // summed over related_pg_pin
  std::optional<double> slew;  // index_1 at the middle, for tables with an axis
  std::optional<double> load;  // index_2 at the middle, for two-axis tables
};

struct KitPowerResult {
  std::vector<PowerPoint> points;
  std::vector<Unmatched> unmatched;  // ours in file order, then the kit's that none of ours picked
  double median_error = 0;
};

// Each figure is the sum over related_pg_pin of one internal_power table, as OpenSTA adds them.
KitPowerResult compare_power_with_kit(const liberty::Group& ours, const liberty::Group& kit);
bool passes(const KitPowerResult& result, double limit = 0.40);

// The counts, the median against the limit, the ten worst tables, each at its worst point, and every
// unmatched table with its reason and our middle value.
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
