#pragma once
#include <string>
#include <vector>

#include "characterise/devices.hpp"
#include "characterise/tables.hpp"

namespace crossrun::compare {

// The short-circuit share of one output arc of one cell at one configuration over its grid, and
// the line E_sc = a + b tau fitted over the slew axis at each load.
struct ShareSummary {
  std::string cell, config, arc;
  int points = 0;
  double least = 0, median = 0, largest = 0;   // E_sc over the internal energy
  double disagreement = 0;                     // fJ, the largest |E_sc - channel energy|
  double r2_least = 0, r2_largest = 0;
  double slope_least = 0, slope_largest = 0;   // fJ per ps
  // the first paper's equation 17 with K_ap = 1, and the K_ap that would make it equal the
  // probe's own reading (the channel current less I_GS, the paper's supply-side energy)
  double closed_least = 0, closed_largest = 0;   // fJ
  double supply_least = 0, supply_largest = 0;   // fJ, the probe's own reading
  double kap_least = 0, kap_largest = 0;
};

// Throws when a load lacks a point on the slew axis of its arc, or an arc has no point.
// Tables in ps and fJ. The devices are the same configuration's fit of the cell's output stage.
std::vector<ShareSummary> summarize_shares(const characterise::TableSet& tables, const characterise::DeviceSet& devices);

std::string share_report(const std::vector<ShareSummary>& summaries, const std::string& command);

}  // namespace crossrun::compare
