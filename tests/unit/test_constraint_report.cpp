// The cost, floors and rerun comparison of constraint batches, on tables made up for the purpose.
#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "characterise/tables.hpp"
#include "compare/constraint_report.hpp"

using namespace crossrun;
using namespace crossrun::characterise;
using namespace crossrun::compare;

namespace {

const std::string arc = "F/D->CLK/setup_rising/rise";

// a 3 by 3 setup table on the slews 5, 40 and 320, with its search points
TableSet batch(const std::string& config, std::vector<double> values, std::vector<double> index = {5, 40, 320}) {
  TableSet set;
  set.cell = "F";
  set.config = config;
  set.group = "setup";
  set.entries.push_back({"rise_constraint", "D", "CLK", "", "", arc, index, index, values, "setup_rising"});
  for (std::size_t i = 0; i < index.size(); ++i)
    for (std::size_t j = 0; j < index.size(); ++j) {
      ConstraintPoint point;
      point.arc = arc;
      point.constrained_slew = index[i];
      point.related_slew = index[j];
      point.ok = true;
      point.value = values[i * index.size() + j];
      point.fail_end = point.value - 0.5;
      point.pass_end = point.value;
      point.runs = int(6 + i + j);
      point.cpu_seconds = 1.5;
      point.widened = i == 2 && j == 2;
      set.constraint_points.push_back(point);
    }
  return set;
}

const std::vector<double> values = {10, 8, 4, 14, 11, 6, 30, 25, -3};

}  // namespace

// runs 6+7+8 + 7+8+9 + 8+9+10 = 72 over 9 entries: 8 a entry; 9 times 1.5 s
TEST(ConstraintReport, CostCountsRunsPerEntryAndCpuTime) {
  const std::string text = constraint_cost({batch("tt", values)});
  EXPECT_NE(text.find("F tt " + arc), std::string::npos) << text;
  EXPECT_NE(text.find("      9     72     8.00      13.5        1"), std::string::npos) << text;
  TableSet empty;
  empty.cell = "F";
  empty.group = "setup";
  EXPECT_THROW(constraint_cost({empty}), std::runtime_error);
}

// the full-grid reference is cut to the sub-grid; a move of 3.1 % is past the bound, 2.9 % is not
TEST(ConstraintReport, FloorsOnTheSubGrid) {
  std::vector<double> grid = {5, 10, 40, 320};
  std::vector<double> full;
  for (double a : grid)
    for (double b : grid) full.push_back(a == 10 || b == 10 ? 99 : values[(a == 5 ? 0 : a == 40 ? 1 : 2) * 3 + (b == 5 ? 0 : b == 40 ? 1 : 2)]);
  auto moved = values;
  moved[0] = 10.31;   // +3.1 %
  moved[4] = 11.319;  // +2.9 %
  auto floors = constraint_floors({batch("tt", full, grid)}, {{"tt.reltol", {batch("tt.reltol", moved)}}}, {5, 40, 320});
  EXPECT_EQ(floors.points.size(), 9u);
  const std::string rows = constraint_sensitive(floors, "tt", 0.5);
  EXPECT_NE(rows.find("tt/" + arc + "\trise_constraint:setup_rising D CLK - - @ 5 5\tmoves +3.1 % (+0.31) by tt.reltol; the search ends 0.5 ps wide"),
            std::string::npos)
      << rows;
  // below the bound nothing is listed
  auto within = values;
  within[4] = 11.319;
  auto quiet = constraint_floors({batch("tt", values)}, {{"tt.reltol", {batch("tt.reltol", within)}}}, {5, 40, 320});
  EXPECT_EQ(constraint_sensitive(quiet, "tt", 0.5), "");
  // a variant off the sub-grid, or one that lacks a point of an arc that did not fail, throws
  EXPECT_THROW(constraint_floors({batch("tt", values)}, {{"tt.reltol", {batch("tt.reltol", full, grid)}}}, {5, 40, 320}),
               std::runtime_error);
  auto lacking = batch("tt.reltol", {10, 8, 14, 11}, {5, 40});
  EXPECT_THROW(constraint_floors({batch("tt", values)}, {{"tt.reltol", {lacking}}}, {5, 40, 320}), std::runtime_error);
  EXPECT_THROW(constraint_floors({batch("tt", values)}, {{"tt.reltol", {batch("tt.reltol", values)}}}, {}), std::runtime_error);
}

// a hold of -3 ps may move by 0.5 ps, a setup of 80 ps by 1 %: 0.8 ps
TEST(ConstraintReport, RerunAgainstTheKeptTables) {
  auto kept = values;
  kept[6] = 80;
  auto rerun = kept;
  rerun[8] = -3.49;   // inside 0.5 ps
  rerun[6] = 80.81;   // past 1 % of 80
  auto comparison = compare_rerun({batch("tt", kept)}, {batch("tt", rerun)}, 0.01, 0.5);
  EXPECT_EQ(comparison.points, 9u);
  EXPECT_EQ(comparison.past, 1u);
  EXPECT_NEAR(comparison.largest, 0.81, 1e-9);
  rerun[6] = 80.79;
  EXPECT_EQ(compare_rerun({batch("tt", kept)}, {batch("tt", rerun)}, 0.01, 0.5).past, 0u);
  // the largest move by magnitude, in both orders
  EXPECT_NEAR(compare_rerun({batch("tt", kept)}, {batch("tt", rerun)}, 0.01, 0.5).largest, 0.79, 1e-9);
  rerun[8] = -3.9;   // past 0.5 ps, and now the largest
  auto both = compare_rerun({batch("tt", kept)}, {batch("tt", rerun)}, 0.01, 0.5);
  EXPECT_EQ(both.past, 1u);
  EXPECT_NEAR(both.largest, -0.9, 1e-9);
  auto other = batch("tt", kept);
  other.entries.front().arc = "F/D->CLK/setup_rising/other";
  other.entries.front().when = "E";
  EXPECT_THROW(compare_rerun({batch("tt", kept)}, {other}, 0.01, 0.5), std::runtime_error);
}

// the search points of a batch come back from its file, and one outside its own bracket is refused
TEST(ConstraintReport, PointsRoundTripThroughTheirFile) {
  auto set = batch("tt", values);
  set.cell = "F";
  set.corner = "tt";
  set.configuration = "tt";
  const std::string path = ::testing::TempDir() + "/constraint_points.json";
  save_tables(set, path);
  auto loaded = load_tables(path);
  ASSERT_EQ(loaded.constraint_points.size(), 9u);
  EXPECT_EQ(loaded.constraint_points[8].widened, true);
  EXPECT_EQ(loaded.constraint_points[4].runs, 8);
  EXPECT_DOUBLE_EQ(loaded.constraint_points[4].fail_end, 10.5);
  EXPECT_EQ(loaded.entries.front().timing_type, "setup_rising");
  set.constraint_points[3].value = set.constraint_points[3].pass_end + 0.1;
  save_tables(set, path);
  EXPECT_THROW(load_tables(path), std::runtime_error);
}
