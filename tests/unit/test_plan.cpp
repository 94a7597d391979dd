// The batch plan's arithmetic on a made-up history.
#include <gtest/gtest.h>

#include <stdexcept>

#include "characterise/tables.hpp"
#include "compare/plan.hpp"

using namespace crossrun;
using namespace crossrun::characterise;
using namespace crossrun::compare;

namespace {

TableSet constraint_batch(int entries, long runs, long hits, double cpu) {
  TableSet set;
  set.group = "setup";
  set.runs = runs;
  set.cache_hits = hits;
  set.cpu_seconds = cpu;
  for (int k = 0; k < entries; ++k) set.constraint_points.push_back({});
  return set;
}

}  // namespace

// 100 entries at 8 runs (one from the cache) and 0.5 CPU-s a run: 800 runs, 400 CPU-s
TEST(Plan, RunsAndCpuFromTheHistory) {
  auto plan = plan_estimate(100, "setup", {constraint_batch(49, 300, 92, 196), constraint_batch(49, 392, 0, 196)});
  EXPECT_EQ(plan.batches, 2u);
  EXPECT_DOUBLE_EQ(plan.runs_per_entry, 8);
  EXPECT_DOUBLE_EQ(plan.cpu_per_run, 0.5);
  EXPECT_DOUBLE_EQ(plan.runs, 800);
  EXPECT_DOUBLE_EQ(plan.cpu, 400);
  EXPECT_TRUE(plan.fits);
}

// a batch of 28,800 CPU-s fits 240 minutes on 2 cores; one run more does not
TEST(Plan, JustPastTheBatchLimit) {
  auto at = plan_estimate(28800, "setup", {constraint_batch(1, 1, 0, 1)});
  EXPECT_TRUE(at.fits);
  auto past = plan_estimate(28801, "setup", {constraint_batch(1, 1, 0, 1)});
  EXPECT_FALSE(past.fits);
  EXPECT_NE(plan_text(past, "SDFHx1 tt setup").find("does not fit"), std::string::npos);
}

TEST(Plan, NoHistoryOfTheGroupThrows) {
  EXPECT_THROW(plan_estimate(10, "hold", {constraint_batch(49, 300, 0, 100)}), std::runtime_error);
  EXPECT_THROW(plan_estimate(10, "setup", {constraint_batch(0, 300, 0, 100)}), std::runtime_error);
  EXPECT_THROW(plan_estimate(10, "setup", {}), std::runtime_error);
}

// a power batch counts the points of the tables with runs of their own: the VDD energies
TEST(Plan, PowerEntriesAreThePointsWithRunsOfTheirOwn) {
  TableSet set;
  set.group = "clk_q_rise";
  set.entries.push_back({"cell_rise", "QN", "CLK", "", "", "a", {5, 40}, {1, 2}, {1, 2, 3, 4}, ""});
  set.entries.push_back({"rise_power", "QN", "CLK", "", "VDD", "a", {5, 40}, {1, 2}, {1, 2, 3, 4}, ""});
  set.entries.push_back({"rise_power", "QN", "CLK", "", "VSS", "a", {5, 40}, {1, 2}, {1, 2, 3, 4}, ""});
  EXPECT_EQ(measured_entries(set), 4);
}
