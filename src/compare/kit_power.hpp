#pragma once
#include <string>
#include <vector>

#include "liberty/liberty.hpp"

namespace crossrun::compare {

struct PowerPoint {
  std::string table;
  double ours = 0, kit = 0, error = 0;  // error = |ours - kit| / |kit|
};

struct KitPowerResult {
  std::vector<PowerPoint> points;
  std::vector<std::string> unmatched;  // our tables with no kit counterpart, each with the reason
  double median_error = 0;
};

// Each figure is the sum over related_pg_pin of one internal_power table, as OpenSTA adds them.
KitPowerResult compare_power_with_kit(const liberty::Group& ours, const liberty::Group& kit);
bool passes(const KitPowerResult& result, double limit = 0.40);
std::string report(const KitPowerResult& result, double limit);

}  // namespace crossrun::compare
