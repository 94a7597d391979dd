#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "compare/supply_report.hpp"

using namespace crossrun;

namespace {

const std::string cell = "DFFHQNx1_ASAP7_75t_R";
const std::string low = cell + "/leakage/(!CLK*!D*!QN)";
const std::string high = cell + "/leakage/(CLK*D*QN)";
const std::string middle = cell + "/leakage/(CLK*!D*QN)";

struct Reading {
  std::string arc;
  double vdd, vss;
};

// one leakage entry and its two sides per state, as simulate writes them
characterise::TableSet leakage(const std::string& config, const std::vector<Reading>& readings) {
  characterise::TableSet tables;
  tables.cell = cell;
  tables.corner = config.substr(0, config.find('.'));
  tables.config = config;
  tables.group = "leakage";
  for (const auto& reading : readings) {
    tables.entries.push_back({"leakage", "", "", "", "VDD", reading.arc, {}, {}, {reading.vss}, ""});
    tables.leakage_sides.push_back({reading.arc, reading.vdd, reading.vss, 0.35});
  }
  return tables;
}

const compare::LeakageState& state_of(const std::vector<compare::LeakageState>& states, const std::string& arc) {
  for (const auto& state : states)
    if (state.arc == arc) return state;
  throw std::runtime_error("no state " + arc);
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

std::vector<std::string> words_of(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream stream(line);
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

struct Summary {
  int states = 0;
  double least = 0, largest = 0;
  int vdd_past = 0, vss_past = 0;
  double vdd_worst = 0, vss_worst = 0;
};

// the corner's row of the summary, which ends at the first blank line after its header
Summary summary_of(const std::string& text, const std::string& corner) {
  bool inside = false;
  for (const auto& line : lines_of(text)) {
    if (line.rfind("corner ", 0) == 0) {
      inside = true;
      continue;
    }
    if (!inside) continue;
    if (line.empty()) break;
    if (words_of(line).front() != corner) continue;
    Summary row;
    char name[32];
    const int read = std::sscanf(line.c_str(), "%31s %d %lf..%lf %% %d, up to %lf %% %d, up to %lf %%", name, &row.states,
                                 &row.least, &row.largest, &row.vdd_past, &row.vdd_worst, &row.vss_past, &row.vss_worst);
    if (read != 8) throw std::runtime_error("summary row not read: " + line);
    return row;
  }
  throw std::runtime_error("no summary row for " + corner + " in\n" + text);
}

std::vector<std::string> state_row(const std::string& text, const std::string& corner, const std::string& arc) {
  for (const auto& line : lines_of(text)) {
    auto words = words_of(line);
    if (words.size() > 5 && words[0] == corner && words[1] == arc) return words;
  }
  throw std::runtime_error("no row for " + arc + " in\n" + text);
}

}  // namespace

// leakage_states

TEST(LeakageStates, GapAndMovesOfOneState) {
  auto reference = leakage("tt", {{low, 184.7, 178.2}});
  std::vector<characterise::TableSet> floors = {
      leakage("tt.reltol", {{low, 186.5, 177.0}}),
      leakage("tt.method", {{low, 184.0, 179.9}}),
      leakage("tt.step", {{low, 184.9, 178.3}}),
      leakage("tt.hold", {{low, 184.7, 178.2}}),
  };
  auto states = compare::leakage_states(reference, floors);
  ASSERT_EQ(states.size(), 1u);
  const auto& state = states.front();
  EXPECT_EQ(state.cell, cell);
  EXPECT_EQ(state.corner, "tt");
  EXPECT_EQ(state.arc, low);
  EXPECT_DOUBLE_EQ(state.vdd, 184.7);
  EXPECT_DOUBLE_EQ(state.vss, 178.2);
  EXPECT_DOUBLE_EQ(state.inputs, 0.35);

  EXPECT_NEAR(state.gap, (184.7 - 178.2) / 178.2, 1e-12);
  EXPECT_NEAR(state.vdd_move, (186.5 - 184.7) / 184.7, 1e-12);
  EXPECT_EQ(state.vdd_floor, "tt.reltol");
  EXPECT_NEAR(state.vss_move, (179.9 - 178.2) / 178.2, 1e-12);
  EXPECT_EQ(state.vss_floor, "tt.method");
}

TEST(LeakageStates, LargestMoveInEitherOrderOfTheFloors) {
  auto reference = leakage("tt", {{low, 100, 200}});
  auto larger = leakage("tt.reltol", {{low, 104, 212}});
  auto smaller = leakage("tt.step", {{low, 101, 202}});

  auto first = compare::leakage_states(reference, {larger, smaller}).front();
  EXPECT_NEAR(first.vdd_move, 0.04, 1e-12);
  EXPECT_EQ(first.vdd_floor, "tt.reltol");
  EXPECT_NEAR(first.vss_move, 0.06, 1e-12);
  EXPECT_EQ(first.vss_floor, "tt.reltol");

  auto last = compare::leakage_states(reference, {smaller, larger}).front();
  EXPECT_NEAR(last.vdd_move, 0.04, 1e-12);
  EXPECT_EQ(last.vdd_floor, "tt.reltol");
  EXPECT_NEAR(last.vss_move, 0.06, 1e-12);
  EXPECT_EQ(last.vss_floor, "tt.reltol");
}

TEST(LeakageStates, NegativeMoveKeepsItsSign) {
  auto reference = leakage("ss", {{low, 100, 200}});
  auto rising = leakage("ss.method", {{low, 102, 204}});
  auto falling = leakage("ss.hold", {{low, 95, 190}});

  for (const auto& floors : {std::vector<characterise::TableSet>{rising, falling},
                             std::vector<characterise::TableSet>{falling, rising}}) {
    auto state = compare::leakage_states(reference, floors).front();
    EXPECT_NEAR(state.vdd_move, -0.05, 1e-12);
    EXPECT_EQ(state.vdd_floor, "ss.hold");
    EXPECT_NEAR(state.vss_move, -0.05, 1e-12);
    EXPECT_EQ(state.vss_floor, "ss.hold");
  }
}

TEST(LeakageStates, EachSideNamesItsOwnFloor) {
  auto reference = leakage("ff", {{low, 100, 200}});
  auto vdd_mover = leakage("ff.reltol", {{low, 97, 201}});
  auto vss_mover = leakage("ff.step", {{low, 101, 208}});
  auto state = compare::leakage_states(reference, {vdd_mover, vss_mover}).front();
  EXPECT_NEAR(state.vdd_move, -0.03, 1e-12);
  EXPECT_EQ(state.vdd_floor, "ff.reltol");
  EXPECT_NEAR(state.vss_move, 0.04, 1e-12);
  EXPECT_EQ(state.vss_floor, "ff.step");
}

// bad input

TEST(LeakageStates, NoFloorsFail) {
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 100, 200}}), {}), std::runtime_error);
}

TEST(LeakageStates, FloorWithoutAStateOfTheReferenceFails) {
  auto reference = leakage("tt", {{low, 100, 200}, {high, 120, 230}});
  auto full = leakage("tt.reltol", {{low, 100, 200}, {high, 120, 230}});
  auto short_of_one = leakage("tt.step", {{low, 100, 200}});
  EXPECT_NO_THROW(compare::leakage_states(reference, {full}));
  EXPECT_THROW(compare::leakage_states(reference, {full, short_of_one}), std::runtime_error);
}

TEST(LeakageStates, FloorOfAnotherCellFails) {
  auto reference = leakage("tt", {{low, 100, 200}});
  auto floor = leakage("tt.reltol", {{low, 100, 200}});
  floor.cell = "DFFHQNx2_ASAP7_75t_R";
  EXPECT_THROW(compare::leakage_states(reference, {floor}), std::runtime_error);
}

TEST(LeakageStates, TableOfAnotherGroupFails) {
  auto reference = leakage("tt", {{low, 100, 200}});
  auto floor = leakage("tt.reltol", {{low, 100, 200}});
  auto output_arc = reference;
  output_arc.group = "clk_q_rise";
  EXPECT_THROW(compare::leakage_states(output_arc, {floor}), std::runtime_error);
  output_arc = floor;
  output_arc.group = "clk_q_rise";
  EXPECT_THROW(compare::leakage_states(reference, {output_arc}), std::runtime_error);
}

TEST(LeakageStates, StateReadTwiceFails) {
  auto reference = leakage("tt", {{low, 100, 200}, {low, 100, 200}});
  auto floor = leakage("tt.reltol", {{low, 100, 200}});
  EXPECT_THROW(compare::leakage_states(reference, {floor}), std::runtime_error);
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 100, 200}}), {reference}), std::runtime_error);

  // one entry, so only the repeated side gives it away
  auto repeated = leakage("tt", {{low, 100, 200}});
  repeated.leakage_sides.push_back(repeated.leakage_sides.front());
  EXPECT_THROW(compare::leakage_states(repeated, {floor}), std::runtime_error);
}

TEST(LeakageStates, ZeroOrNanVssSideFails) {
  auto floor = leakage("tt.reltol", {{low, 100, 200}});
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 100, 0}}), {floor}), std::runtime_error);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 100, nan}}), {floor}), std::runtime_error);
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 100, 200}}), {leakage("tt.reltol", {{low, 100, nan}})}),
               std::runtime_error);
}

TEST(LeakageStates, ZeroVddSideFails) {
  auto floor = leakage("tt.reltol", {{low, 100, 200}});
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 0, 200}}), {floor}), std::runtime_error);
  EXPECT_THROW(compare::leakage_states(leakage("tt", {{low, 100, 200}}), {leakage("tt.reltol", {{low, 0, 200}})}),
               std::runtime_error);
}

TEST(LeakageStates, MoreEntriesThanSidesFail) {
  auto floor = leakage("tt.reltol", {{low, 100, 200}, {high, 120, 230}});
  auto reference = leakage("tt", {{low, 100, 200}, {high, 120, 230}});
  EXPECT_NO_THROW(compare::leakage_states(reference, {floor}));

  // a file written before both sides were read has its entries and no sides
  auto older = reference;
  older.leakage_sides.pop_back();
  EXPECT_THROW(compare::leakage_states(older, {floor}), std::runtime_error);
  older.leakage_sides.clear();
  EXPECT_THROW(compare::leakage_states(older, {floor}), std::runtime_error);
  auto older_floor = floor;
  older_floor.leakage_sides.clear();
  EXPECT_THROW(compare::leakage_states(reference, {older_floor}), std::runtime_error);
}

// leakage_sides_report

TEST(LeakageSidesReport, GapOfOneState) {
  auto reference = leakage("tt", {{low, 184.7, 178.2}});
  auto states = compare::leakage_states(reference, {leakage("tt.reltol", {{low, 184.7, 178.2}})});
  const auto text = compare::leakage_sides_report(states, "crossrun leakage-report (test)");
  EXPECT_EQ(text.rfind("# crossrun leakage-report (test)\n", 0), 0u);

  // (184.7 - 178.2) / 178.2 is +3.65 %, the other way round it would be -3.52 %
  auto row = state_row(text, "tt", low);
  EXPECT_EQ(row[5], "+3.65") << text;
  auto summary = summary_of(text, "tt");
  EXPECT_NEAR(summary.least, 3.65, 1e-9);
  EXPECT_NEAR(summary.largest, 3.65, 1e-9);
}

TEST(LeakageSidesReport, PastTheBoundCountedPerSide) {
  // tt: VSS side 2.99 % and 3.01 %, VDD side past on two states
  auto tt = leakage("tt", {{low, 100, 200}, {high, 100, 200}, {middle, 100, 200}});
  auto tt_floor = leakage("tt.step", {{low, 103.5, 200 * 1.0299}, {high, 96.6, 200 * 1.0301}, {middle, 100.5, 199}});
  // ss: VSS side past on two states, VDD side under the bound
  auto ss = leakage("ss", {{low, 50, 80}, {high, 50, 80}});
  auto ss_floor = leakage("ss.method", {{low, 50.5, 80 * 0.965}, {high, 51.4, 80 * 1.032}});

  auto states = compare::leakage_states(tt, {tt_floor});
  auto ss_states = compare::leakage_states(ss, {ss_floor});
  EXPECT_NEAR(state_of(states, low).vss_move, 0.0299, 1e-9);
  EXPECT_NEAR(state_of(states, high).vss_move, 0.0301, 1e-9);
  states.insert(states.end(), ss_states.begin(), ss_states.end());
  const auto text = compare::leakage_sides_report(states, "crossrun leakage-report (test)");

  auto summary = summary_of(text, "tt");
  EXPECT_EQ(summary.states, 3);
  EXPECT_EQ(summary.vdd_past, 2) << text;
  EXPECT_NEAR(summary.vdd_worst, 3.5, 1e-9);
  EXPECT_EQ(summary.vss_past, 1) << text;
  EXPECT_NEAR(summary.vss_worst, 3.01, 1e-9);

  summary = summary_of(text, "ss");
  EXPECT_EQ(summary.states, 2);
  EXPECT_EQ(summary.vdd_past, 0) << text;
  EXPECT_NEAR(summary.vdd_worst, 2.8, 1e-9);
  EXPECT_EQ(summary.vss_past, 2) << text;
  EXPECT_NEAR(summary.vss_worst, 3.5, 1e-9);
}

// side_input_report

const std::string scan = "SDFHx1_ASAP7_75t_R";

characterise::SideCheck side_check(const std::string& arc, double move, double bound) {
  characterise::SideCheck check;
  check.arc = arc;
  check.slew = 40;
  check.load = 2.88;
  check.states = {"D*!SE*!SI*!QN", "D*!SE*SI*!QN"};
  check.vdd = {1.2031, 1.2031 + move};
  check.vss = {0.4127, 0.4130};
  check.move = move;
  check.bound = bound;
  return check;
}

TEST(SideInputReport, VerdictsAndCount) {
  characterise::TableSet rise, fall;
  rise.cell = fall.cell = scan;
  rise.config = fall.config = "tt";
  rise.group = "clk_q_rise";
  fall.group = "clk_q_fall";
  const std::string rise_arc = scan + "/CLK->QN/(!SE)/rise";
  const std::string fall_arc = scan + "/CLK->QN/(SE)/fall";
  rise.side_checks = {side_check(rise_arc, 0.0012, 0.0361)};
  fall.side_checks = {side_check(fall_arc, 0.0504, 0.0361)};

  const auto text = compare::side_input_report({rise, fall}, "crossrun side-report (test)");
  EXPECT_EQ(text.rfind("# crossrun side-report (test)\n", 0), 0u);
  bool rise_seen = false, fall_seen = false;
  for (const auto& line : lines_of(text)) {
    if (line.find(rise_arc) != std::string::npos) {
      rise_seen = true;
      EXPECT_NE(line.find("passes"), std::string::npos) << line;
      EXPECT_EQ(line.find("PAST THE BOUND"), std::string::npos) << line;
    }
    if (line.find(fall_arc) != std::string::npos) {
      fall_seen = true;
      EXPECT_NE(line.find("PAST THE BOUND"), std::string::npos) << line;
      EXPECT_EQ(line.find("passes"), std::string::npos) << line;
    }
  }
  EXPECT_TRUE(rise_seen) << text;
  EXPECT_TRUE(fall_seen) << text;
  EXPECT_NE(text.find("2 groups checked, 1 past the bound\n"), std::string::npos) << text;
}

TEST(SideInputReport, NoCheckFails) {
  characterise::TableSet rise;
  rise.cell = scan;
  rise.config = "tt";
  rise.group = "clk_q_rise";
  EXPECT_THROW(compare::side_input_report({rise}, "crossrun side-report (test)"), std::runtime_error);
  EXPECT_THROW(compare::side_input_report({}, "crossrun side-report (test)"), std::runtime_error);
}
