#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <string>

#include "compare/kit_power.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"
#include "characterise/config.hpp"

using namespace crossrun;
using compare::compare_power_with_kit;
using compare::KitPowerResult;
using compare::PowerPoint;

namespace {

liberty::Group case_library(const std::string& name) {
  return liberty::parse_file(crossrun::characterise::source_folder() + "/tests/cases/kit_power_" + name + ".lib");
}

// every list of child groups in the opposite order
liberty::Group reversed(liberty::Group group) {
  std::reverse(group.groups.begin(), group.groups.end());
  for (auto& child : group.groups) child = reversed(child);
  return group;
}

bool mentions(const std::vector<compare::Unmatched>& entries, const std::string& part) {
  return std::any_of(entries.begin(), entries.end(), [&](const compare::Unmatched& entry) {
    return (entry.table + ": " + entry.reason).find(part) != std::string::npos;
  });
}

}  // namespace

// median

TEST(KitPower, MedianOfOddCount) {
  KitPowerResult result = compare_power_with_kit(case_library("odd"), case_library("kit"));
  ASSERT_EQ(result.points.size(), 5u);
  EXPECT_NEAR(result.median_error, 0.20, 1e-12);

  KitPowerResult backwards = compare_power_with_kit(reversed(case_library("odd")), case_library("kit"));
  ASSERT_EQ(backwards.points.size(), 5u);
  EXPECT_NE(backwards.points.front().table, result.points.front().table);
  EXPECT_NEAR(backwards.median_error, 0.20, 1e-12);
}

TEST(KitPower, MedianOfEvenCount) {
  KitPowerResult result = compare_power_with_kit(case_library("even"), case_library("kit"));
  ASSERT_EQ(result.points.size(), 6u);
  EXPECT_NEAR(result.median_error, 0.25, 1e-12);

  KitPowerResult backwards = compare_power_with_kit(reversed(case_library("even")), case_library("kit"));
  ASSERT_EQ(backwards.points.size(), 6u);
  EXPECT_NE(backwards.points.front().table, result.points.front().table);
  EXPECT_NEAR(backwards.median_error, 0.25, 1e-12);
}

TEST(KitPower, PointValues) {
  KitPowerResult result = compare_power_with_kit(case_library("odd"), case_library("kit"));
  const PowerPoint& first = result.points.front();
  EXPECT_EQ(first.table, "SEQ_A/Q from CLK rise_power");
  EXPECT_DOUBLE_EQ(first.ours, 3.0);
  EXPECT_DOUBLE_EQ(first.kit, 2.0);
  EXPECT_NEAR(first.error, 0.5, 1e-12);

  const PowerPoint& last = result.points.back();
  EXPECT_EQ(last.table, "SEQ_A/D fall_power");
  EXPECT_DOUBLE_EQ(last.ours, 2.4);
  EXPECT_DOUBLE_EQ(last.kit, 2.0);
  EXPECT_NEAR(last.error, 0.2, 1e-12);
}

// limit

TEST(KitPower, MedianJustUnderLimitPasses) {
  KitPowerResult result = compare_power_with_kit(case_library("under"), case_library("kit"));
  EXPECT_NEAR(result.median_error, 0.399, 1e-9);
  EXPECT_TRUE(compare::passes(result));
  EXPECT_FALSE(compare::passes(result, 0.398));
}

TEST(KitPower, MedianJustPastLimitFails) {
  KitPowerResult result = compare_power_with_kit(case_library("over"), case_library("kit"));
  EXPECT_NEAR(result.median_error, 0.401, 1e-9);
  EXPECT_FALSE(compare::passes(result));
  EXPECT_TRUE(compare::passes(result, 0.402));
}

TEST(KitPower, NothingComparedNeverPasses) {
  KitPowerResult empty;
  EXPECT_FALSE(compare::passes(empty));
  KitPowerResult result = compare_power_with_kit(case_library("under"), case_library("kit"));
  EXPECT_THROW(compare::passes(result, -0.1), std::invalid_argument);
}

// matching

TEST(KitPower, KitConditionLessSpecific) {
  for (bool backwards : {false, true}) {
    liberty::Group kit = backwards ? reversed(case_library("kit")) : case_library("kit");
    KitPowerResult result = compare_power_with_kit(case_library("when"), kit);
    ASSERT_EQ(result.points.size(), 6u);
    for (const auto& point : result.points) EXPECT_EQ(point.error, 0.0) << point.table;
    ASSERT_EQ(result.unmatched.size(), 6u);
    EXPECT_EQ(result.unmatched[0].table, "SEQ_A/CLK when \"!QN\" rise_power");
    EXPECT_EQ(result.unmatched[0].reason, "no kit table for this pin, related pin and condition");

    // the kit's tables that none of ours picked, after ours
    EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/Q from CLK rise_power: no table of ours picks this kit table"));
    EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/Q from CLK fall_power: no table of ours picks this kit table"));
    EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/CLK when \"D\" fall_power: no table of ours picks this kit table"));
    EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/D rise_power: kit table is scalar 0, and no table of ours picks it"));
    EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/D fall_power: no table of ours picks this kit table"));
    for (std::size_t i = 1; i < result.unmatched.size(); ++i) EXPECT_FALSE(result.unmatched[i].ours.has_value());
  }
}

TEST(KitPower, KitConditionTieThrows) {
  EXPECT_THROW(compare_power_with_kit(case_library("tie"), case_library("kit")), std::runtime_error);
  EXPECT_THROW(compare_power_with_kit(case_library("tie"), reversed(case_library("kit"))), std::runtime_error);
}

TEST(KitPower, ConditionNotSumOfProductsThrows) {
  EXPECT_THROW(compare_power_with_kit(case_library("bad_when"), case_library("kit")), std::runtime_error);
}

TEST(KitPower, SumsOverPowerAndGroundPins) {
  KitPowerResult result = compare_power_with_kit(case_library("split"), case_library("kit"));
  ASSERT_EQ(result.points.size(), 4u);
  std::vector<double> expected = {2, 4, 6, 8};
  for (std::size_t i = 0; i < 4; ++i) {
    EXPECT_DOUBLE_EQ(result.points[i].ours, expected[i]);
    EXPECT_DOUBLE_EQ(result.points[i].kit, expected[i]);
    EXPECT_EQ(result.points[i].error, 0.0);
  }
  EXPECT_EQ(result.median_error, 0.0);

  // every table of ours is compared, so only the kit's other tables are left
  for (const auto& entry : result.unmatched) {
    EXPECT_FALSE(entry.ours.has_value()) << entry.table;
    EXPECT_NE(entry.reason.find("no table of ours picks"), std::string::npos) << entry.table;
  }
}

TEST(KitPower, ScalarKitTableAndZeroKitValues) {
  KitPowerResult result = compare_power_with_kit(case_library("scalar"), case_library("kit"));
  ASSERT_EQ(result.points.size(), 1u);
  EXPECT_NEAR(result.points[0].error, 0.1, 1e-12);
  EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/D rise_power: kit table is scalar 0"));
  EXPECT_TRUE(mentions(result.unmatched, "SEQ_A/D fall_power: 1 of 2 points left out where the kit is 0"));
  EXPECT_TRUE(mentions(result.unmatched, "SEQ_C/D fall_power: cell is not in the kit"));

  // ours at the lower middle of a two-point axis
  std::size_t ours = 0;
  for (const auto& entry : result.unmatched) {
    if (!entry.ours) continue;
    ++ours;
    ASSERT_TRUE(entry.slew.has_value()) << entry.table;
    EXPECT_DOUBLE_EQ(*entry.slew, 10) << entry.table;
    EXPECT_FALSE(entry.load.has_value()) << entry.table;
    EXPECT_DOUBLE_EQ(*entry.ours, entry.table == "SEQ_C/D fall_power" ? 1.0 : 0.7) << entry.table;
  }
  EXPECT_EQ(ours, 3u);
}

// inputs that cannot be compared

TEST(KitPower, GarbledTableThrows) {
  EXPECT_THROW(compare_power_with_kit(case_library("garbled"), case_library("kit")), std::runtime_error);
  EXPECT_THROW(compare_power_with_kit(case_library("split"), case_library("garbled")), std::runtime_error);
}

TEST(KitPower, EmptyComparisonThrows) {
  EXPECT_THROW(compare_power_with_kit(case_library("empty"), case_library("kit")), std::runtime_error);

  liberty::Group no_cells;
  no_cells.type = "library";
  no_cells.names = {"nokit"};
  EXPECT_THROW(compare_power_with_kit(case_library("odd"), no_cells), std::runtime_error);
  EXPECT_THROW(compare_power_with_kit(no_cells, case_library("kit")), std::runtime_error);
}

// report

namespace {

struct ReportRow {
  std::string error, slew, load, kit, ours, table;
};

// the rows under the worst-table heading, in the order printed
std::vector<ReportRow> worst_rows(const std::string& text) {
  std::vector<ReportRow> rows;
  std::istringstream lines(text);
  std::string line;
  bool listed = false;
  while (std::getline(lines, line)) {
    if (line.rfind("worst tables", 0) == 0) {
      listed = true;
      std::getline(lines, line);
      continue;
    }
    if (!listed) continue;
    if (line.rfind("  ", 0) != 0) break;
    std::istringstream fields(line);
    ReportRow row;
    std::string percent_sign;
    fields >> row.error >> percent_sign >> row.slew >> row.load >> row.kit >> row.ours;
    std::getline(fields >> std::ws, row.table);
    rows.push_back(row);
  }
  return rows;
}

}  // namespace

TEST(KitPower, ReportNamesWorstTables) {
  KitPowerResult result = compare_power_with_kit(case_library("even"), case_library("kit"));
  std::string text = compare::report(result, 0.40);
  EXPECT_NE(text.find("2 tables, 6 points"), std::string::npos) << text;
  EXPECT_NE(text.find("median error 25.0 %"), std::string::npos) << text;
  EXPECT_NE(text.find("pass"), std::string::npos) << text;
  const auto rows = worst_rows(text);
  ASSERT_EQ(rows.size(), 2u) << text;
  EXPECT_EQ(rows[0].table, "SEQ_A/Q from CLK fall_power");
  EXPECT_EQ(rows[0].error, "60.0");
  EXPECT_EQ(rows[1].table, "SEQ_A/CLK when \"(D * QN)\" rise_power");
  EXPECT_EQ(rows[1].error, "45.0");

  EXPECT_NE(compare::report(result, 0.20).find("FAIL"), std::string::npos);
}

// twelve tables of three points each, listed forwards and backwards
TEST(KitPower, ReportKeepsTenWorstInOrder) {
  const std::vector<double> errors = {0.30, 0.90, 0.10, 0.50, 0.70, 0.20, 0.85, 0.05, 0.60, 0.40, 0.15, 0.95};
  const std::vector<std::size_t> expected = {11, 1, 6, 4, 8, 3, 9, 0, 5, 10};
  for (bool backwards : {false, true}) {
    KitPowerResult result;
    for (std::size_t i = 0; i < errors.size(); ++i) {
      const std::size_t k = backwards ? errors.size() - 1 - i : i;
      const std::string name = "table_" + std::to_string(k);
      result.points.push_back(PowerPoint{name, 1 + errors[k] / 4, 1, errors[k] / 4, 5, {}});
      result.points.push_back(PowerPoint{name, 1 + errors[k], 1, errors[k], 40, {}});
      result.points.push_back(PowerPoint{name, 1 + errors[k] / 2, 1, errors[k] / 2, 320, {}});
    }
    result.median_error = 0.4;
    const std::string text = compare::report(result, 0.40);
    EXPECT_NE(text.find("12 tables, 36 points"), std::string::npos) << text;

    const auto rows = worst_rows(text);
    ASSERT_EQ(rows.size(), expected.size()) << text;
    for (std::size_t i = 0; i < rows.size(); ++i) {
      EXPECT_EQ(rows[i].table, "table_" + std::to_string(expected[i])) << text;
      EXPECT_EQ(rows[i].slew, "40") << text;
      EXPECT_EQ(rows[i].load, "-") << text;
    }
    EXPECT_EQ(text.find("table_2\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("table_7\n"), std::string::npos) << text;
  }
}

// Q rise is worst at slew 20 and load 2, where the kit's 8 is over three times our 2.4, and Q fall
// at the same point, where our 12 is three times the kit's 4
TEST(KitPower, WorstPointAndItsValues) {
  for (bool backwards : {false, true}) {
    liberty::Group ours = backwards ? reversed(case_library("worst")) : case_library("worst");
    KitPowerResult result = compare_power_with_kit(ours, case_library("kit"));
    ASSERT_EQ(result.points.size(), 10u);
    const std::string text = compare::report(result, 0.40);
    EXPECT_NE(text.find("3 tables, 10 points"), std::string::npos) << text;

    const auto rows = worst_rows(text);
    ASSERT_EQ(rows.size(), 3u) << text;
    EXPECT_EQ(rows[0].table, "SEQ_A/Q from CLK fall_power");
    EXPECT_EQ(rows[0].error, "200.0");
    EXPECT_EQ(rows[0].slew, "20");
    EXPECT_EQ(rows[0].load, "2");
    EXPECT_EQ(rows[0].kit, "4");
    EXPECT_EQ(rows[0].ours, "12");

    EXPECT_EQ(rows[1].table, "SEQ_A/Q from CLK rise_power");
    EXPECT_EQ(rows[1].error, "70.0");
    EXPECT_EQ(rows[1].slew, "20");
    EXPECT_EQ(rows[1].load, "2");
    EXPECT_EQ(rows[1].kit, "8");
    EXPECT_EQ(rows[1].ours, "2.4");

    EXPECT_EQ(rows[2].table, "SEQ_A/CLK when \"(D * QN)\" rise_power");
    EXPECT_EQ(rows[2].error, "25.0");
    EXPECT_EQ(rows[2].slew, "20");
    EXPECT_EQ(rows[2].load, "-");
    EXPECT_EQ(rows[2].kit, "4");
    EXPECT_EQ(rows[2].ours, "5");
  }
}

TEST(KitPower, PointsCarryTheirIndex) {
  KitPowerResult result = compare_power_with_kit(case_library("worst"), case_library("kit"));
  ASSERT_EQ(result.points.size(), 10u);
  const PowerPoint& corner = result.points[3];
  EXPECT_EQ(corner.table, "SEQ_A/Q from CLK rise_power");
  EXPECT_DOUBLE_EQ(corner.slew, 20);
  ASSERT_TRUE(corner.load.has_value());
  EXPECT_DOUBLE_EQ(*corner.load, 2);
  EXPECT_DOUBLE_EQ(corner.ours, 2.4);
  EXPECT_DOUBLE_EQ(corner.kit, 8);

  const PowerPoint& passive = result.points.back();
  EXPECT_EQ(passive.table, "SEQ_A/CLK when \"(D * QN)\" rise_power");
  EXPECT_DOUBLE_EQ(passive.slew, 20);
  EXPECT_FALSE(passive.load.has_value());
}

TEST(KitPower, GarbledOrMissingLibraryStillThrows) {
  EXPECT_THROW(compare_power_with_kit(case_library("worst"), case_library("garbled")), std::runtime_error);
  EXPECT_THROW(case_library("missing"), std::runtime_error);
}

// unmatched tables and our middle values

namespace {

const compare::Unmatched* find_unmatched(const KitPowerResult& result, const std::string& table) {
  for (const auto& entry : result.unmatched)
    if (entry.table == table) return &entry;
  return nullptr;
}

// the values written in kit_power_middle.lib: row i of index_1, column j of index_2
double middle_rise_vdd(int i, int j) { return 1 + 0.1 * i + 0.01 * j; }
double middle_rise_vss(int i, int j) { return 2 + 0.2 * i + 0.03 * j; }
double middle_fall_vdd(int i, int j) { return 100 + 10 * i + j; }

}  // namespace

// The kit writes a scalar 0 where ours is a 7x7 table on VDD and VSS. Its corners all differ, so a
// wrong index or a swapped axis shows in the sum.
TEST(KitPowerUnmatched, ScalarZeroKitAgainstSevenBySeven) {
  EXPECT_NE(middle_rise_vdd(0, 0) + middle_rise_vss(0, 0), middle_rise_vdd(6, 6) + middle_rise_vss(6, 6));
  EXPECT_NE(middle_rise_vdd(0, 6) + middle_rise_vss(0, 6), middle_rise_vdd(6, 0) + middle_rise_vss(6, 0));

  for (bool backwards : {false, true}) {
    liberty::Group ours = backwards ? reversed(case_library("middle")) : case_library("middle");
    KitPowerResult result = compare_power_with_kit(ours, case_library("middle_kit"));
    const auto* entry = find_unmatched(result, "SEQ_M/Q from CLK rise_power");
    ASSERT_NE(entry, nullptr);
    EXPECT_EQ(entry->reason, "kit table is scalar 0");
    ASSERT_TRUE(entry->ours && entry->slew && entry->load);
    EXPECT_DOUBLE_EQ(*entry->slew, 40);
    EXPECT_DOUBLE_EQ(*entry->load, 11.52);
    EXPECT_NEAR(*entry->ours, middle_rise_vdd(3, 3) + middle_rise_vss(3, 3), 1e-12);
  }
}

// six by four: the lower of the two middle indices on each axis, index 2 of 6 and 1 of 4
TEST(KitPowerUnmatched, EvenAxesTakeTheLowerMiddle) {
  KitPowerResult result = compare_power_with_kit(case_library("middle"), case_library("middle_kit"));
  const auto* entry = find_unmatched(result, "SEQ_M/Q from CLK fall_power");
  ASSERT_NE(entry, nullptr);
  ASSERT_TRUE(entry->ours && entry->slew && entry->load);
  EXPECT_DOUBLE_EQ(*entry->slew, 20);
  EXPECT_DOUBLE_EQ(*entry->load, 2);
  EXPECT_DOUBLE_EQ(*entry->ours, middle_fall_vdd(2, 1));
  EXPECT_NE(*entry->ours, middle_fall_vdd(3, 2));

  // three points, one axis, on both pins
  const auto* passive = find_unmatched(result, "SEQ_M/CLK rise_power");
  ASSERT_NE(passive, nullptr);
  ASSERT_TRUE(passive->ours && passive->slew);
  EXPECT_FALSE(passive->load.has_value());
  EXPECT_DOUBLE_EQ(*passive->slew, 20);
  EXPECT_DOUBLE_EQ(*passive->ours, 2.0 + 0.25);
}

// 0 is scalar 0; 1e-9 on one pin is not, and a kit scalar beside a kit table names its pin
TEST(KitPowerUnmatched, ScalarZeroJustInsideAndOutside) {
  KitPowerResult result = compare_power_with_kit(case_library("middle"), case_library("middle_kit"));
  const auto* zero = find_unmatched(result, "SEQ_M/Q from CLK rise_power");
  const auto* off_zero = find_unmatched(result, "SEQ_M/Q from CLK fall_power");
  const auto* one_pin = find_unmatched(result, "SEQ_M/CLK rise_power");
  ASSERT_TRUE(zero && off_zero && one_pin);
  EXPECT_EQ(zero->reason, "kit table is scalar 0");
  EXPECT_EQ(off_zero->reason, "kit table is scalar and not 0 (VDD 1e-09, VSS 0)");
  EXPECT_EQ(one_pin->reason, "kit table is scalar 0 on VDD only");
}

// a kit point of 0 is left out and one of 1e-9 is compared
TEST(KitPowerUnmatched, ZeroKitPointJustInsideAndOutside) {
  KitPowerResult result = compare_power_with_kit(case_library("middle"), case_library("middle_kit"));
  ASSERT_EQ(result.points.size(), 1u);
  EXPECT_EQ(result.points[0].table, "SEQ_M/D fall_power");
  EXPECT_DOUBLE_EQ(result.points[0].slew, 20);
  EXPECT_DOUBLE_EQ(result.points[0].kit, 1e-9);

  const auto* entry = find_unmatched(result, "SEQ_M/D fall_power");
  ASSERT_NE(entry, nullptr);
  EXPECT_EQ(entry->reason, "1 of 2 points left out where the kit is 0");
  ASSERT_TRUE(entry->ours && entry->slew);
  EXPECT_DOUBLE_EQ(*entry->slew, 10);
  EXPECT_DOUBLE_EQ(*entry->ours, 1.0);
}

// the kit's CLK rise is picked by ours; its two CLK falls are not, the scalar 0 one named as such
TEST(KitPowerUnmatched, KitTablesNoneOfOursPicks) {
  for (bool backwards : {false, true}) {
    liberty::Group kit = backwards ? reversed(case_library("middle_kit")) : case_library("middle_kit");
    KitPowerResult result = compare_power_with_kit(case_library("middle"), kit);
    ASSERT_EQ(result.unmatched.size(), 6u);
    const auto* scalar_zero = find_unmatched(result, "SEQ_M/CLK when \"D\" fall_power");
    const auto* table = find_unmatched(result, "SEQ_M/CLK when \"!D\" fall_power");
    ASSERT_TRUE(scalar_zero && table);
    EXPECT_EQ(scalar_zero->reason, "kit table is scalar 0, and no table of ours picks it");
    EXPECT_EQ(table->reason, "no table of ours picks this kit table");
    EXPECT_FALSE(scalar_zero->ours || scalar_zero->slew || scalar_zero->load);
    EXPECT_FALSE(table->ours || table->slew || table->load);

    // ours first
    EXPECT_TRUE(result.unmatched[3].ours.has_value());
    EXPECT_FALSE(result.unmatched[4].ours.has_value());
  }
}

TEST(KitPowerUnmatched, ReportNamesEveryUnmatchedTable) {
  KitPowerResult result = compare_power_with_kit(case_library("middle"), case_library("middle_kit"));
  const std::string text = compare::report(result, 0.40);
  EXPECT_NE(text.find("1 tables, 1 points, 6 unmatched"), std::string::npos) << text;

  char expected[64];
  std::snprintf(expected, sizeof expected, "%.4g", middle_rise_vdd(3, 3) + middle_rise_vss(3, 3));
  std::istringstream lines(text);
  std::vector<std::vector<std::string>> rows;
  bool listed = false;
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind("unmatched tables", 0) == 0) {
      listed = true;
      std::getline(lines, line);
      continue;
    }
    if (!listed) continue;
    std::istringstream fields(line);
    std::vector<std::string> row(4);
    fields >> row[0] >> row[1] >> row[2];
    std::getline(fields >> std::ws, row[3]);
    rows.push_back(row);
  }
  ASSERT_EQ(rows.size(), 6u) << text;
  EXPECT_EQ(rows[0], (std::vector<std::string>{"40", "11.52", expected, "SEQ_M/Q from CLK rise_power: kit table is scalar 0"}));
  EXPECT_EQ(rows[5], (std::vector<std::string>{"-", "-", "-", "SEQ_M/CLK when \"!D\" fall_power: no table of ours picks this kit table"}));
}

TEST(KitPowerUnmatched, MissingOrGarbledInputThrows) {
  EXPECT_THROW(case_library("middle_missing"), std::runtime_error);
  EXPECT_THROW(compare_power_with_kit(case_library("middle"), case_library("middle_garbled")), std::runtime_error);

  // a scalar of two values, and our table garbled where the kit is scalar
  auto two_values = liberty::parse(
      "library (k) { cell (SEQ_M) { pin (D) { internal_power () { related_pg_pin : VDD; "
      "fall_power (scalar) { values (\"0, 0\"); } } } } }");
  try {
    compare_power_with_kit(case_library("middle"), two_values);
    ADD_FAILURE() << "a scalar of two values was read";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("scalar table has 2 values"), std::string::npos) << error.what();
  }
  auto garbled_ours = liberty::parse(
      "library (l) { cell (SEQ_M) { pin (Q) { internal_power () { related_pin : \"CLK\"; related_pg_pin : VDD; "
      "rise_power (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, x4\"); } } } "
      "pin (D) { internal_power () { related_pg_pin : VDD; fall_power (t) { index_1 (\"10, 20\"); values (\"1, 2\"); } } } } }");
  EXPECT_THROW(compare_power_with_kit(garbled_ours, case_library("middle_kit")), std::runtime_error);
}

// shipped library

TEST(KitPower, KitAgainstItself) {
  const char* flow_home = std::getenv("FLOW_HOME");
  ASSERT_NE(flow_home, nullptr);
  liberty::Group kit = liberty::parse_file(liberty::kit_header_path(flow_home, "asap7", "tt"));
  KitPowerResult result = compare_power_with_kit(kit, kit);
  EXPECT_GT(result.points.size(), 1000u);
  EXPECT_EQ(result.median_error, 0.0);
  for (const auto& point : result.points) ASSERT_EQ(point.error, 0.0) << point.table;
  EXPECT_TRUE(compare::passes(result));
  EXPECT_FALSE(mentions(result.unmatched, "no kit table"));
  EXPECT_FALSE(mentions(result.unmatched, "no table of ours"));
}

// leakage against the kit

namespace {

const char* leakage_library(const char* first, const char* second) {
  static std::string text;
  text = std::string("library (l) { cell (C) { leakage_power () { value : ") + first +
         "; when : \"(A * !B)\"; related_pg_pin : VDD; } leakage_power () { value : " + second +
         "; when : \"(!A * B)\"; related_pg_pin : VDD; } leakage_power () { value : 0; when : \"(!A * B)\"; "
         "related_pg_pin : VSS; } } }";
  return text.c_str();
}

}  // namespace

// states matched by condition whatever the order of their terms; the kit's VSS rows have no partner
TEST(KitLeakage, RatiosByStateInBothOrders) {
  auto ours = liberty::parse(leakage_library("200", "150"));
  auto kit = liberty::parse("library (k) { cell (C) { leakage_power () { value : 300; when : \"(B * !A)\"; "
                            "related_pg_pin : VDD; } leakage_power () { value : 100; when : \"(!B * A)\"; related_pg_pin : VDD; } "
                            "leakage_power () { value : 0; when : \"(!A * B)\"; related_pg_pin : VSS; } } }");
  auto ratios = compare::leakage_against_kit(ours, kit);
  ASSERT_EQ(ratios.size(), 3u);
  EXPECT_EQ(ratios[0].when, "(A * !B)");
  EXPECT_DOUBLE_EQ(ratios[0].ours / ratios[0].kit, 2.0);
  EXPECT_EQ(ratios[1].when, "(!A * B)");
  EXPECT_DOUBLE_EQ(ratios[1].ours / ratios[1].kit, 0.5);
  EXPECT_EQ(ratios[2].pg_pin, "VSS");
  auto text = compare::leakage_report(ratios);
  EXPECT_NE(text.find("2.000"), std::string::npos) << text;
  EXPECT_NE(text.find("0.500"), std::string::npos) << text;
}

TEST(KitLeakage, GarbledValueThrows) {
  auto ours = liberty::parse(leakage_library("2x0", "150"));
  auto kit = liberty::parse(leakage_library("200", "150"));
  EXPECT_THROW(compare::leakage_against_kit(ours, kit), std::runtime_error);
}
