#include "compare/plan.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

namespace crossrun::compare {

long measured_entries(const characterise::TableSet& batch) {
  if (!batch.constraint_points.empty()) return long(batch.constraint_points.size());
  long points = 0;
  for (const auto& entry : batch.entries) {
    const bool own_run = entry.related_pg_pin != "VSS" && entry.kind.find("transition") == std::string::npos &&
                         entry.kind.find("capacitance") == std::string::npos && entry.kind.rfind("cell_", 0) != 0;
    if (own_run) points += long(std::max<std::size_t>(1, entry.values.size()));
  }
  return points;
}

PlanEstimate plan_estimate(std::size_t entries, const std::string& group, const std::vector<characterise::TableSet>& history) {
  PlanEstimate plan;
  plan.entries = entries;
  long runs = 0, points = 0;
  double cpu = 0;
  for (const auto& batch : history) {
    if (batch.group != group) continue;
    const long found = measured_entries(batch);
    if (found == 0 || batch.runs + batch.cache_hits == 0) continue;
    runs += batch.runs + batch.cache_hits;
    points += found;
    cpu += batch.cpu_seconds;
    ++plan.batches;
  }
  if (plan.batches == 0) throw std::runtime_error("no batch of group " + group + " in the history to plan from");
  plan.runs_per_entry = double(runs) / points;
  plan.cpu_per_run = cpu / runs;
  plan.runs = plan.runs_per_entry * entries;
  plan.cpu = plan.runs * plan.cpu_per_run;
  plan.fits = plan.cpu <= batch_seconds;
  return plan;
}

std::string plan_text(const PlanEstimate& plan, const std::string& batch) {
  char text[400];
  std::snprintf(text, sizeof text,
                "plan %s: %zu entries, %.1f runs per entry and %.2f CPU-s per run from %zu batches of the history\n"
                "  %.0f runs, %.0f CPU-s, %.1f minutes on 2 cores: %s\n",
                batch.c_str(), plan.entries, plan.runs_per_entry, plan.cpu_per_run, plan.batches, plan.runs, plan.cpu,
                plan.cpu / 2 / 60, plan.fits ? "fits a 240-minute batch" : "does not fit a 240-minute batch; split it");
  return text;
}

}  // namespace crossrun::compare
