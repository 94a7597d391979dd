#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "compare/deltas.hpp"

using namespace crossrun;
using namespace crossrun::compare;
using characterise::Entry;
using characterise::TableSet;

namespace {

const std::string clock_arc = "DFF/CLK->QN/rise";
const std::string leak_arc = "DFF/leakage/CLK_D";
const std::string power_00 = "rise_power QN CLK - VDD @ 5 0.72";
const std::string power_11 = "rise_power QN CLK - VDD @ 10 1.44";
const std::string delay_00 = "cell_rise QN CLK - - @ 5 0.72";
const std::string delay_11 = "cell_rise QN CLK - - @ 10 1.44";
const std::string leak = "leakage - - (CLK * D) VDD";

// a 2x2 rise_power table, a 2x2 cell_rise table and a leakage figure
std::vector<Entry> entries() {
  return {{"rise_power", "QN", "CLK", "", "VDD", clock_arc, {5, 10}, {0.72, 1.44}, {1.0, 1.2, 1.1, 1.3}},
          {"cell_rise", "QN", "CLK", "", "", clock_arc, {5, 10}, {0.72, 1.44}, {10, 12, 11, 13}},
          {"leakage", "", "", "(CLK * D)", "VDD", leak_arc, {}, {}, {200}}};
}

TableSet table_set(const std::string& config, std::vector<Entry> list = entries()) {
  TableSet set;
  set.cell = "DFF";
  set.config = config;
  set.entries = std::move(list);
  return set;
}

PointSet points(const std::string& config) { return flatten(table_set(config)); }

PointSet moved(PointSet set, const std::string& name, double value) {
  set.points.at(name).value = value;
  return set;
}

// the set with one arc failed: its entries gone, a failure listed
PointSet failed(const std::string& config, const std::string& arc) {
  auto list = entries();
  list.erase(std::remove_if(list.begin(), list.end(), [&](const Entry& e) { return e.arc == arc; }), list.end());
  TableSet set = table_set(config, list);
  set.failures.push_back({arc, "5 0.72", "Timestep too small"});
  return flatten(set);
}

// whether a point of the reference value moves past its option bound in a variant
bool moves_past(const std::string& name, double reference, double variant) {
  PointSet base = moved(points("ref"), name, reference);
  FloorSet floors = option_floors(base, {{"gear", moved(base, name, variant)}});
  const Floor& floor = floors.points.at(name);
  return floor.floor > floor.bound;
}

FloorSet floor_at(const std::string& name, double floor) {
  FloorSet set;
  set.cell = "DFF";
  set.points[name].floor = floor;
  return set;
}

std::size_t hashes(const std::string& line) { return std::count(line.begin(), line.end(), '#'); }

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

}  // namespace

// points

TEST(CompareDeltas, PointNamesAndValues) {
  PointSet set = points("ref");
  ASSERT_EQ(set.points.size(), 9u);
  const Point& point = set.points.at(power_11);
  EXPECT_EQ(point.kind, "rise_power");
  EXPECT_EQ(point.arc, clock_arc);
  EXPECT_EQ(point.index, (std::vector<double>{10, 1.44}));
  EXPECT_DOUBLE_EQ(point.value, 1.3);
  EXPECT_DOUBLE_EQ(set.points.at("rise_power QN CLK - VDD @ 5 1.44").value, 1.2);
  EXPECT_TRUE(set.points.at(leak).index.empty());
}

TEST(CompareDeltas, ValueCountAgainstAxesThrows) {
  auto list = entries();
  list[1].values.pop_back();
  EXPECT_THROW(flatten(table_set("ref", list)), std::runtime_error);
}

TEST(CompareDeltas, NaNValueThrows) {
  auto list = entries();
  list[0].values[2] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(flatten(table_set("ref", list)), std::runtime_error);
}

TEST(CompareDeltas, DuplicateNameThrowsNamingIt) {
  try {
    flatten({table_set("ref"), table_set("ref", {entries()[2]})});
    FAIL() << "no throw";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(leak), std::string::npos) << error.what();
  }
}

TEST(CompareDeltas, FailedArcsCollected) {
  PointSet set = failed("ref", clock_arc);
  EXPECT_EQ(set.failed_arcs, (std::set<std::string>{clock_arc}));
  EXPECT_EQ(set.points.size(), 1u);
}

// option bound

TEST(CompareDeltas, RelativeBoundJustPastAndInside) {
  EXPECT_TRUE(moves_past(delay_00, 10, 10.3001));
  EXPECT_FALSE(moves_past(delay_00, 10, 10.2999));
  EXPECT_TRUE(moves_past(delay_00, 10, 9.6999));
}

TEST(CompareDeltas, EnergyBoundJustPastAndInside) {
  EXPECT_DOUBLE_EQ(option_bound("rise_power", 0.5), 0.03);  // 3 % would be 0.015
  EXPECT_TRUE(moves_past(power_00, 0.5, 0.5301));
  EXPECT_FALSE(moves_past(power_00, 0.5, 0.5299));
}

TEST(CompareDeltas, LeakageBoundJustPastAndInside) {
  EXPECT_TRUE(moves_past(leak, 200, 206.01));
  EXPECT_FALSE(moves_past(leak, 200, 205.99));
  EXPECT_TRUE(moves_past(leak, 200, 193.99));
  EXPECT_FALSE(moves_past(leak, 200, 194.01));
}

TEST(CompareDeltas, NonEnergyKindHasNoAbsolutePart) {
  EXPECT_DOUBLE_EQ(option_bound("cell_rise", 0.5), 0.015);
  EXPECT_TRUE(moves_past(delay_00, 0.5, 0.52));
  EXPECT_TRUE(moves_past(leak, 0.5, 0.52));
}

// floors and sensitivity

TEST(CompareDeltas, LargerFloorOfTwoSetsDecidesInBothOrders) {
  const FloorSet small = floor_at(delay_00, 0.05), large = floor_at(delay_00, 0.2);
  const PointSet reference = points("ref");
  for (const auto& floors : {std::vector<const FloorSet*>{&small, &large}, std::vector<const FloorSet*>{&large, &small}}) {
    Comparison within = compare_points(reference, moved(reference, delay_00, 10.1), floors);
    ASSERT_EQ(within.deltas.size(), 9u);
    EXPECT_EQ(within.above, 0u);
    EXPECT_EQ(within.unclassed, 8u);  // only delay_00 is covered
    Comparison above = compare_points(reference, moved(reference, delay_00, 10.3), floors);
    EXPECT_EQ(above.above, 1u);
    EXPECT_TRUE(above.largest.above);
    EXPECT_DOUBLE_EQ(above.largest.floor, 0.2);
  }
}

TEST(CompareDeltas, WorstArcPointWhateverTheOrder) {
  // by move alone delay_11 (0.6) would be worst; by move / bound it is power_11 (0.07 / 0.039)
  for (bool reversed : {false, true}) {
    auto list = entries();
    if (reversed) std::reverse(list.begin(), list.end());
    const PointSet base = flatten(table_set("ref", list));
    std::vector<Variant> variants = {{"reltol/10", moved(moved(moved(base, delay_00, 10.4), delay_11, 13.1), power_11, 1.37)},
                                     {"gear", moved(moved(base, delay_00, 10.1), delay_11, 13.6)}};
    if (reversed) std::reverse(variants.begin(), variants.end());
    auto arcs = option_sensitivity(option_floors(base, variants));
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].arc, clock_arc);
    EXPECT_TRUE(arcs[0].sensitive);
    EXPECT_EQ(arcs[0].point, power_11);
    EXPECT_EQ(arcs[0].variant, "reltol/10");
    EXPECT_NEAR(arcs[0].move, 0.07, 1e-12);
    EXPECT_NEAR(arcs[0].relative, 0.07 / 1.3, 1e-12);
    EXPECT_FALSE(arcs[1].sensitive);
  }
}

TEST(CompareDeltas, PointMissingFromVariantIsListedWithoutFloor) {
  const PointSet reference = points("ref");
  PointSet lacking = moved(reference, delay_00, 10.2);
  lacking.points.erase(delay_11);
  FloorSet floors = option_floors(reference, {{"gear", moved(reference, delay_11, 13.5)}, {"step/2", lacking},
                                              {"reltol/10", failed("ref", leak_arc)}});
  EXPECT_EQ(floors.missing.at(delay_11), (std::vector<std::string>{"step/2"}));
  EXPECT_EQ(floors.missing.at(leak), (std::vector<std::string>{"reltol/10"}));
  EXPECT_EQ(floors.failed.at(leak_arc), (std::vector<std::string>{"reltol/10"}));
  EXPECT_FALSE(floors.points.count(delay_11));
  EXPECT_NEAR(floors.points.at(delay_00).floor, 0.2, 1e-12);
  EXPECT_EQ(floors.points.at(delay_00).variant, "step/2");

  Comparison comparison = compare_points(reference, moved(reference, delay_11, 14), {&floors});
  EXPECT_EQ(comparison.unclassed, 2u);  // delay_11 and leak
}

// comparison

TEST(CompareDeltas, OneSidedPointsCountedAndNamed) {
  PointSet reference = points("ref"), candidate = points("model");
  reference.points.erase(power_00);
  candidate.points.erase(delay_11);
  candidate.points.erase(leak);
  Comparison comparison = compare_points(reference, candidate, {});
  EXPECT_EQ(comparison.deltas.size(), 6u);
  EXPECT_EQ(comparison.only_reference, (std::vector<std::string>{delay_11, leak}));
  EXPECT_EQ(comparison.only_candidate, (std::vector<std::string>{power_00}));
  EXPECT_EQ(comparison.unclassed, 6u);
}

TEST(CompareDeltas, FailedArcOnEitherSideNeverADelta) {
  for (bool in_reference : {false, true}) {
    PointSet whole = points("ref"), broken = failed("ref", clock_arc);
    Comparison comparison = in_reference ? compare_points(broken, whole, {}) : compare_points(whole, broken, {});
    ASSERT_EQ(comparison.failed.size(), 1u);
    EXPECT_EQ(comparison.failed[0].arc, clock_arc);
    EXPECT_EQ(comparison.failed[0].reference, in_reference);
    EXPECT_EQ(comparison.failed[0].candidate, !in_reference);
    ASSERT_EQ(comparison.deltas.size(), 1u);
    EXPECT_EQ(comparison.deltas[0].point, leak);
    EXPECT_TRUE(comparison.only_reference.empty() && comparison.only_candidate.empty());
  }
}

TEST(CompareDeltas, ZeroReferenceAndLargestDelta) {
  EXPECT_EQ(relative_delta(0.1, 0), std::numeric_limits<double>::infinity());
  EXPECT_EQ(relative_delta(-0.1, 0), -std::numeric_limits<double>::infinity());
  EXPECT_EQ(relative_delta(0, 0), 0);
  const PointSet reference = points("ref");
  Comparison comparison = compare_points(reference, moved(moved(reference, leak, 180), delay_11, 14), {});
  ASSERT_TRUE(comparison.has_largest);
  EXPECT_EQ(comparison.largest.point, leak);
  EXPECT_DOUBLE_EQ(comparison.largest.delta, -20);
  EXPECT_DOUBLE_EQ(comparison.largest.relative, -0.1);
}

// histogram

TEST(CompareDeltas, HistogramBinsWithValuesOnEdges) {
  Histogram bins = histogram_of_percents({-50, -30, -10.0001, -10, -0.3, 0, 0.2999, 0.3, 1, 29.9, 30, 100});
  EXPECT_EQ(bins.counts, (std::array<std::size_t, 11>{1, 2, 1, 0, 0, 3, 1, 1, 0, 1, 2}));
  EXPECT_THROW(histogram_of_percents({std::numeric_limits<double>::quiet_NaN()}), std::runtime_error);
}

TEST(CompareDeltas, HistogramBarLengths) {
  auto lines = lines_of(draw(histogram_of_percents({-50, -30, -10.0001, -10, -0.3, 0, 0.2999, 0.3, 1, 29.9, 30, 100})));
  ASSERT_EQ(lines.size(), 11u);
  EXPECT_EQ(hashes(lines[5]), 40u);  // 3, the largest
  EXPECT_EQ(hashes(lines[1]), 27u);  // 2 of 3
  EXPECT_EQ(hashes(lines[0]), 13u);  // 1 of 3
  EXPECT_EQ(hashes(lines[3]), 0u);
  EXPECT_NE(lines[5].find("[-0.3, 0.3)"), std::string::npos) << lines[5];

  Histogram lopsided;
  lopsided.counts[0] = 100;
  lopsided.counts[10] = 1;
  auto drawn = lines_of(draw(lopsided));
  EXPECT_EQ(hashes(drawn[0]), 40u);
  EXPECT_EQ(hashes(drawn[10]), 1u);
}

// report text

TEST(CompareDeltas, ReportTexts) {
  const PointSet reference = points("ref");
  FloorSet floors = option_floors(reference, {{"gear", moved(reference, power_00, 1.05)}});
  std::string summary = floor_summary(floors);
  EXPECT_NE(summary.find("sensitive arcs 1: " + clock_arc), std::string::npos) << summary;
  EXPECT_NE(summary.find("rise_power"), std::string::npos) << summary;

  PointSet candidate = moved(reference, power_00, 1.2);
  candidate.config = "model";
  std::string section = delta_section(compare_points(reference, candidate, {&floors}));
  EXPECT_EQ(section.substr(0, section.find('\n')), "DFF: model against ref");
  EXPECT_NE(section.find("compared 9: above floor 1, within floor 8, unclassed 0"), std::string::npos) << section;
  EXPECT_NE(section.find("largest delta +20 % (+0.2 fJ) " + power_00), std::string::npos) << section;
}
