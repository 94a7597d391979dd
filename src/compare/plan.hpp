#pragma once
#include <cstddef>
#include <string>
#include <vector>

#include "characterise/tables.hpp"

namespace crossrun::compare {

// The runs and CPU time of a batch before it starts, from the entries it will have and the batches
// of the same group already made. A constraint entry is one search; a power entry is one point of a
// table that has a run of its own (delay, transition and the VSS table come from the same run).
struct PlanEstimate {
  std::size_t entries = 0;
  std::size_t batches = 0;       // of the history
  double runs_per_entry = 0;
  double cpu_per_run = 0;        // seconds
  double runs = 0;
  double cpu = 0;                // seconds
  bool fits = false;             // within a 240-minute batch on 2 cores
};

constexpr double batch_seconds = 240 * 60.0 * 2;

long measured_entries(const characterise::TableSet& batch);
// Throws when the history holds no batch of the group with an entry and a run.
PlanEstimate plan_estimate(std::size_t entries, const std::string& group, const std::vector<characterise::TableSet>& history);
std::string plan_text(const PlanEstimate& plan, const std::string& batch);

}  // namespace crossrun::compare
