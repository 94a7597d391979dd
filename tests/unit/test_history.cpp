#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/cell.hpp"
#include "characterise/config.hpp"
#include "characterise/constraint.hpp"
#include "characterise/constraint_gate.hpp"
#include "characterise/history.hpp"
#include "characterise/writer.hpp"
#include "compare/supply_report.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

SequentialCell kit_cell(const std::string& name) {
  return read_cell(skeleton_cell(liberty::parse_file(source_folder() + "/cells/" + name + ".lib")));
}

// edges as "CLK rise 100" with the time in picoseconds
std::vector<std::string> edge_list(const Sequence& sequence) {
  std::vector<std::string> edges;
  for (const auto& edge : sequence.edges)
    edges.push_back(edge.pin + (edge.edge.rise ? " rise " : " fall ") + std::to_string(std::lround(edge.edge.start * 1e12)));
  return edges;
}

Levels async_levels(bool clock, bool data, bool resetn, bool setn, bool qn) {
  return {{"CLK", clock}, {"D", data}, {"RESETN", resetn}, {"SETN", setn}, {"QN", qn}};
}

constexpr double absolute = hidden_absolute_bound;

}  // namespace

// functional sequences

// The 1 is clocked in through D with both controls released and D falls after the edge, where the
// conditioning takes SETN asserted under the edge, the nearest start in its search order.
TEST(FunctionalSequence, AsyncFlopStoresThroughData) {
  const auto cell = kit_cell("DFFASRHQNx1");
  const auto state = async_levels(true, false, true, true, false);
  const auto functional = functional_sequence(cell, state);
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", true}, {"SETN", true}}));
  EXPECT_EQ(edge_list(functional), (std::vector<std::string>{"CLK rise 100", "D fall 250"}));
  EXPECT_EQ(functional.expect, (Levels{{"QN", false}}));

  const auto conditioned = state_sequence(cell, state);
  EXPECT_EQ(conditioned.initial.at("SETN"), false);
  const auto histories = state_histories(cell, state);
  ASSERT_EQ(histories.size(), 2u);
  EXPECT_EQ(histories[0].name, "conditioned");
  EXPECT_TRUE(same_sequence(histories[0].sequence, conditioned));
  EXPECT_EQ(histories[1].name, "functional");
  EXPECT_TRUE(same_sequence(histories[1].sequence, functional));
}

// A state with both controls asserted is reached by clocking in the value that they force (IQN low,
// so D high) with both released, then moving D and asserting the controls one at a time.
TEST(FunctionalSequence, ControlsAssertedAfterTheEdge) {
  const auto functional = functional_sequence(kit_cell("DFFASRHQNx1"), async_levels(false, false, false, false, false));
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", true}, {"SETN", true}}));
  EXPECT_EQ(edge_list(functional), (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "D fall 400", "RESETN fall 550",
                                                             "SETN fall 700"}));
  EXPECT_EQ(final_levels(functional), (Levels{{"CLK", false}, {"D", false}, {"RESETN", false}, {"SETN", false}}));
}

// SDFHx1 stores through D with SE low, then SE rises; the conditioning clocks SI in with SE high.
TEST(FunctionalSequence, ScanFlopStoresWithScanEnableLow) {
  const auto cell = kit_cell("SDFHx1");
  const Levels state = {{"CLK", true}, {"D", true}, {"SE", true}, {"SI", false}, {"QN", true}};
  const auto functional = functional_sequence(cell, state);
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", false}, {"SE", false}, {"SI", false}}));
  EXPECT_EQ(edge_list(functional), (std::vector<std::string>{"CLK rise 100", "D rise 250", "SE rise 400"}));
  EXPECT_EQ(state_sequence(cell, state).initial.at("SE"), true);
  EXPECT_EQ(state_histories(cell, state).size(), 2u);
}

// The clock gate's latch takes ENA with SE low.
TEST(FunctionalSequence, ClockGateStoresThroughEnable) {
  const auto cell = kit_cell("ICGx2");
  const Levels state = {{"CLK", true}, {"ENA", false}, {"SE", true}, {"GCLK", true}};
  const auto functional = functional_sequence(cell, state);
  EXPECT_EQ(functional.initial, (Levels{{"CLK", true}, {"ENA", true}, {"SE", false}}));
  EXPECT_EQ(final_levels(functional), (Levels{{"CLK", true}, {"ENA", false}, {"SE", true}}));
}

// With one data input the nearest start is the functional one in every state.
TEST(FunctionalSequence, OneDataInputHasOneHistory) {
  for (const char* name : {"DFFHQNx1", "DFFLQNx1", "DHLx1"}) {
    const auto cell = kit_cell(name);
    std::vector<std::string> pins = cell.inputs;
    pins.push_back(cell.output);
    for (const auto& state : assignments(pins)) {
      if (!cell.holdable(state)) continue;
      EXPECT_EQ(state_histories(cell, state).size(), 1u) << name << " " << state_when(cell, state);
    }
  }
}

// restored histories

// The scan route into SDFHx1's (!D * SE * SI * !QN) with CLK high: SI's 1 is stored once and stored
// again a clock period later; the functional history likewise stores D's 1 twice before SE and D move.
TEST(RestoredSequence, ScanFlopStoresTheHeldValueAgain) {
  const auto cell = kit_cell("SDFHx1");
  const Levels state = {{"CLK", true}, {"D", false}, {"SE", true}, {"SI", true}, {"QN", false}};
  const auto histories = hidden_histories(cell, state);
  ASSERT_EQ(histories.size(), 4u);
  EXPECT_EQ(histories[0].name, "conditioned");
  EXPECT_EQ(histories[1].name, "functional");
  EXPECT_EQ(histories[2].name, "conditioned-restored");
  EXPECT_EQ(histories[3].name, "functional-restored");
  const auto& scan = histories[2].sequence;
  EXPECT_EQ(scan.initial, (Levels{{"CLK", false}, {"D", false}, {"SE", true}, {"SI", true}}));
  EXPECT_EQ(edge_list(scan), (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "CLK rise 400"}));
  EXPECT_EQ(std::lround(scan.stop * 1e12), 700);
  EXPECT_EQ(scan.expect, (Levels{{"QN", false}}));
  const auto& functional = histories[3].sequence;
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", true}, {"SE", false}, {"SI", true}}));
  EXPECT_EQ(edge_list(functional),
            (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "CLK rise 400", "D fall 550", "SE rise 700"}));
}

// In every state of the three cells that run two histories, a restored history is its history with
// one clock cycle on the start's levels put first: the same start, levels and output at the end, the
// clock opening and closing again, and every later edge a cycle later.
TEST(RestoredSequence, OneClockCycleBeforeEachHistory) {
  for (const char* name : {"SDFHx1", "DFFASRHQNx1", "ICGx2"}) {
    const auto cell = kit_cell(name);
    ASSERT_TRUE(runs_two_histories(cell)) << name;
    std::vector<std::string> pins = cell.inputs;
    pins.push_back(cell.output);
    for (const auto& state : assignments(pins)) {
      if (!cell.holdable(state)) continue;
      const std::string where = std::string(name) + " " + state_when(cell, state);
      const auto histories = hidden_histories(cell, state);
      const auto plain = state_histories(cell, state);
      ASSERT_EQ(histories.size(), 2 * plain.size()) << where;
      for (std::size_t k = 0; k < plain.size(); ++k) {
        const auto& once = plain[k].sequence;
        const auto& again = histories[plain.size() + k].sequence;
        EXPECT_EQ(histories[plain.size() + k].name, plain[k].name + "-restored") << where;
        EXPECT_EQ(again.initial, once.initial) << where;
        EXPECT_EQ(again.expect, once.expect) << where;
        EXPECT_EQ(final_levels(again), final_levels(once)) << where;
        ASSERT_EQ(again.edges.size(), once.edges.size() + 2) << where;
        const double cycle = again.edges[2].edge.start - once.edges[0].edge.start;
        EXPECT_EQ(again.edges[0].pin, cell.clock) << where;
        EXPECT_EQ(again.edges[0].edge.rise, cell.clock_active) << where;
        EXPECT_EQ(again.edges[1].pin, cell.clock) << where;
        EXPECT_EQ(again.edges[1].edge.rise, !cell.clock_active) << where;
        EXPECT_DOUBLE_EQ(again.edges[0].edge.start, once.edges[0].edge.start) << where;
        EXPECT_GT(cycle, again.edges[1].edge.start - again.edges[0].edge.start) << where;
        for (std::size_t e = 0; e < once.edges.size(); ++e) {
          EXPECT_EQ(again.edges[e + 2].pin, once.edges[e].pin) << where;
          EXPECT_EQ(again.edges[e + 2].edge.rise, once.edges[e].edge.rise) << where;
          EXPECT_DOUBLE_EQ(again.edges[e + 2].edge.start, once.edges[e].edge.start + cycle) << where;
        }
        EXPECT_DOUBLE_EQ(again.stop, once.stop + cycle) << where;
      }
    }
  }
}

// Cells whose every state has one history keep it alone.
TEST(RestoredSequence, OneHistoryCellsKeepTheirHistory) {
  for (const char* name : {"DFFHQNx1", "DFFLQNx1", "DHLx1"}) {
    const auto cell = kit_cell(name);
    EXPECT_FALSE(runs_two_histories(cell)) << name;
    std::vector<std::string> pins = cell.inputs;
    pins.push_back(cell.output);
    for (const auto& state : assignments(pins))
      if (cell.holdable(state)) EXPECT_EQ(hidden_histories(cell, state).size(), 1u) << name << " " << state_when(cell, state);
  }
}

TEST(FunctionalSequence, StateThatCannotBeHeldFails) {
  EXPECT_THROW(functional_sequence(kit_cell("DFFASRHQNx1"), async_levels(false, false, false, true, false)), std::runtime_error);
}

// constraint stimuli

// A state that the functional history reaches another way is searched again in a job of its own,
// right after its table; recovery's two histories of one state get one functional copy.
TEST(FunctionalSequence, ConstraintStatesGetFunctionalJobs) {
  const auto stimuli = constraint_stimuli(kit_cell("DFFASRHQNx1"));
  const std::string pulse = "DFFASRHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/(!D*RESETN*SETN)/fall";
  const std::string recovery = "DFFASRHQNx1_ASAP7_75t_R/RESETN->CLK/recovery_rising/(D*SETN)/rise";
  for (const auto& states : tables_of(stimuli)) {
    const auto& arc = states.front().arc;
    std::size_t functional = 0;
    for (const auto& state : states) {
      EXPECT_EQ(state.group, state.functional ? functional_job(job_group(state.group)) : job_group(state.group)) << arc;
      functional += state.functional;
    }
    if (arc == pulse) {
      ASSERT_EQ(states.size(), 2u);
      EXPECT_FALSE(states[0].functional);
      EXPECT_TRUE(states[1].functional);
      EXPECT_EQ(states[1].group, "min_pulse_width-functional");
      EXPECT_EQ(states[1].state_name, "(CLK * !D * RESETN * SETN * !QN) functional");
      EXPECT_EQ(states[1].state, states[0].state);
    }
    if (arc == recovery) {
      ASSERT_EQ(states.size(), 3u);
      EXPECT_TRUE(states[2].functional);
      EXPECT_FALSE(states[2].asserted_last);
    }
  }
  for (const auto& stimulus : constraint_stimuli(kit_cell("DFFHQNx1"))) EXPECT_FALSE(stimulus.functional) << stimulus.arc;
  EXPECT_EQ(job_group("hold-functional"), "hold");
  EXPECT_EQ(job_group("hold"), "hold");
  EXPECT_EQ(job_group("hidden_data"), "");
}

// blend

TEST(HistoryBlend, OneHistoryIsWrittenAsMeasured) {
  const auto blend = blend_histories({{"conditioned", 0.4, -0.1}}, absolute);
  EXPECT_DOUBLE_EQ(blend.vdd, 0.4);
  EXPECT_DOUBLE_EQ(blend.vss, -0.1);
  EXPECT_DOUBLE_EQ(blend.ratio, 0);
}

// By hand: 0.03 and 0.09 fJ both carry the 0.05 fJ bound, so 0.06 fJ lies 0.03 fJ from each (0.6).
TEST(HistoryBlend, TwoSmallFiguresMeetInTheMiddle) {
  for (bool swapped : {false, true}) {
    std::vector<HistoryEnergies> histories = {{"conditioned", 0.09, 0}, {"functional", 0.03, 0}};
    if (swapped) std::swap(histories[0], histories[1]);
    const auto blend = blend_histories(histories, absolute);
    EXPECT_NEAR(blend.vdd, 0.06, 1e-9);
    EXPECT_NEAR(blend.vss, 0, 1e-9);
    EXPECT_NEAR(blend.ratio, 0.6, 1e-6);
    EXPECT_NEAR(blend.spread_vdd, 0.06, 1e-12);
  }
}

// By hand: the sums 1.062 and 1.003 fJ carry bounds of 5 % (0.0531 and 0.05015 fJ) and would be met
// at 0.059 / 0.10325 = 0.571, but VSS alone (0.562 and 0.503 fJ, 0.05 fJ each) needs 0.59. At 0.59
// VSS is 0.5325 fJ and the sum lies between 1.0307 and 1.0326 fJ.
TEST(HistoryBlend, TheSupplyThatBindsSetsTheRatio) {
  for (bool swapped : {false, true}) {
    std::vector<HistoryEnergies> histories = {{"conditioned", 0.5, 0.562}, {"functional", 0.5, 0.503}};
    if (swapped) std::swap(histories[0], histories[1]);
    const auto blend = blend_histories(histories, absolute);
    EXPECT_NEAR(blend.ratio, 0.59, 1e-6);
    EXPECT_NEAR(blend.vss, 0.5325, 1e-6);
    EXPECT_GE(blend.vdd + blend.vss, 1.062 - 0.59 * 0.0531 - 1e-6);
    EXPECT_LE(blend.vdd + blend.vss, 1.003 + 0.59 * 0.05015 + 1e-6);
    EXPECT_LE(std::fabs(blend.vdd - 0.5), 0.05 * blend.ratio + 1e-9);
  }
}

// Spreads of 0.0999 and 0.1001 fJ on small figures lie just inside and just past twice the bound.
TEST(HistoryBlend, SpreadJustPastTwiceTheBound) {
  EXPECT_LT(blend_histories({{"a", 0, 0}, {"b", 0.0999, 0}}, absolute).ratio, 1);
  EXPECT_GT(blend_histories({{"a", 0, 0}, {"b", 0.1001, 0}}, absolute).ratio, 1);
  EXPECT_GT(blend_histories({{"a", 0, 0.1001}, {"b", 0, 0}}, absolute).ratio, 1);
}

// Each supply alone would be met at 0.9 of its bound, but the sums 0 and 0.18 fJ need 1.8.
TEST(HistoryBlend, SumIsHeldToItsOwnBound) {
  const auto blend = blend_histories({{"a", 0, 0}, {"b", 0.09, 0.09}}, absolute);
  EXPECT_NEAR(blend.ratio, 1.8, 1e-6);
  EXPECT_NEAR(blend.spread_sum, 0.18, 1e-12);
}

TEST(HistoryBlend, MissingOrGarbledInputFails) {
  EXPECT_THROW(blend_histories({}, absolute), std::invalid_argument);
  EXPECT_THROW(blend_histories({{"a", std::nan(""), 0}, {"b", 0, 0}}, absolute), std::invalid_argument);
  EXPECT_THROW(blend_histories({{"a", 0, 0}, {"b", 0, std::numeric_limits<double>::infinity()}}, absolute), std::invalid_argument);
  EXPECT_THROW(blend_histories({{"a", 0, 0}}, 0), std::invalid_argument);
}

// writer

namespace {

liberty::Header tt_header() {
  auto env = environment();
  return liberty::read_kit_header(liberty::kit_header_path(env.flow_home, "asap7", "tt"));
}

}  // namespace

// A constraint table searched from the functional history as well is written as the entry-wise
// larger of the two, whichever holds the larger value at each entry.
TEST(HistoryWriter, FunctionalTableRaisesItsTableEntryWise) {
  const auto skeleton = liberty::parse_file(source_folder() + "/cells/DFFASRHQNx1.lib");
  const std::string cell = "DFFASRHQNx1_ASAP7_75t_R";
  const std::string arc = cell + "/CLK->CLK/min_pulse_width/(!D*RESETN*SETN)/fall";
  const std::vector<double> slews = {5, 40};
  Entry conditioned{"fall_constraint", "CLK", "CLK", "(!D * RESETN * SETN)", "", arc, slews, {}, {41.9, 44.0}, "min_pulse_width"};
  Entry functional = conditioned;
  functional.values = {46.0, 43.5};
  functional.history = "functional";
  auto written = [&](std::vector<Entry> entries) {
    TableSet set;
    set.cell = cell;
    set.entries = entries;
    const auto build = build_cell(skeleton_cell(skeleton), {set}, tt_header(), 0.5);
    for (const auto* timing : build.cell.child("pin", "CLK")->children("timing"))
      if (timing->get_or("when", "") == "(!D * RESETN * SETN)" && timing->child("fall_constraint"))
        return liberty::read_table(*timing->child("fall_constraint")).values;
    return std::vector<double>{};
  };
  EXPECT_EQ(written({conditioned, functional}), (std::vector<double>{46.0, 44.0}));
  EXPECT_EQ(written({functional, conditioned}), (std::vector<double>{46.0, 44.0}));
  EXPECT_EQ(written({conditioned}), (std::vector<double>{41.9, 44.0}));
  EXPECT_THROW(written({functional}), std::runtime_error);
  Entry other_grid = functional;
  other_grid.index_1 = {5, 80};
  EXPECT_THROW(written({conditioned, other_grid}), std::runtime_error);
}

// report

TEST(HistoryReport, WorstSlewOfEachArcAndTheArcsLeftOut) {
  TableSet set;
  set.cell = "DFFASRHQNx1_ASAP7_75t_R";
  set.config = "ff";
  const std::string arc = set.cell + "/D/hidden/(CLK*RESETN*SETN*!QN)/rise";
  set.history_spreads.push_back({arc, 5, {{"conditioned", 0.08, 0.0}, {"functional", 0.03, 0.0}}, 0.055, 0, 0.5});
  set.history_spreads.push_back({arc, 40, {{"conditioned", 0.09, 0.0}, {"functional", 0.03, 0.0}}, 0.06, 0, 0.6});
  set.history_spreads.push_back({arc + "x", 40, {{"conditioned", 0.3, 0.0}, {"functional", 0.1, 0.0}}, 0.2, 0, 2.0});
  set.history_spreads.push_back({arc + "y", 40, {{"conditioned", 0.3, 0.0}, {"functional", 0.3, 0.0}, {"conditioned-restored", 0.29, 0.0},
                                                  {"functional-restored", 0.31, 0.0}}, 0.3, 0, 0.1});
  set.failures.push_back({arc + "x", "slew=40 load=0.72", "no entry serves every history"});
  const auto text = compare::history_report({set}, "test");
  EXPECT_NE(text.find("functional 0.3000  conditioned-restored 0.2900  functional-restored 0.3100  written 0.3000  ratio 0.100\n"),
            std::string::npos) << text;
  EXPECT_NE(text.find("slew 40  conditioned 0.0900  functional 0.0300  written 0.0600  ratio 0.600\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("slew 5 "), std::string::npos) << text;
  EXPECT_NE(text.find("ratio 2.000  LEFT OUT"), std::string::npos) << text;
  EXPECT_NE(text.find("3 arcs (2 of 2 histories, 1 of 4 histories), 1 left out; the largest ratio 2.000"), std::string::npos) << text;
  EXPECT_THROW(compare::history_report({TableSet{}}, "test"), std::runtime_error);
}

// gate

// SDFHx1's SI setup without when is bounded by (D * SE) and (!D * SE), each searched from both
// histories. At each point the gate tries the covering table that is larger there, and within it
// the history whose kept table is larger, whichever order the values come in.
TEST(HistoryGate, CoveringTableThenItsSettingHistory) {
  const auto skeleton = liberty::parse_file(source_folder() + "/cells/SDFHx1.lib");
  const std::string cell = "SDFHx1_ASAP7_75t_R";
  const auto stimuli = constraint_stimuli(read_cell(skeleton_cell(skeleton)));
  const std::vector<double> slews = {5, 40};
  TableSet set;
  set.cell = cell;
  std::vector<ConstraintPoint> kept;
  auto add = [&](const std::string& when, bool functional, std::vector<double> values) {
    const std::string arc = cell + "/SI->CLK/setup_rising/" + compact(when) + "/rise";
    Entry entry{"rise_constraint", "SI", "CLK", when, "", arc, slews, slews, values, "setup_rising", functional ? "functional" : ""};
    set.entries.push_back(entry);
    const ConstraintStimulus* state = nullptr;
    for (const auto& stimulus : stimuli)
      if (stimulus.arc == arc && stimulus.functional == functional) state = &stimulus;
    ASSERT_NE(state, nullptr) << arc;
    for (std::size_t i = 0; i < 2; ++i)
      for (std::size_t j = 0; j < 2; ++j) {
        ConstraintPoint point;
        point.arc = arc;
        point.state = state->state_name;
        point.constrained_slew = slews[i];
        point.related_slew = slews[j];
        point.ok = true;
        point.value = values[i * 2 + j];
        kept.push_back(point);
      }
  };
  add("(D * SE)", false, {9, 3, 12, 10});
  add("(D * SE)", true, {8, 6, 11, 14});
  add("(!D * SE)", false, {7, 5, 13, 8});
  add("(!D * SE)", true, {6, 4, 12, 7});
  const auto build = build_cell(skeleton_cell(skeleton), {set}, tt_header(), 0.37);

  std::vector<ConstraintStimulus> bounding;
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == cell + "/SI->CLK/setup_rising/rise") bounding.push_back(stimulus);
  ASSERT_FALSE(bounding.empty());
  ASSERT_FALSE(bounding.front().cover_whens.empty());
  const liberty::Group* group = nullptr;
  for (const auto* timing : build.cell.child("pin", "SI")->children("timing"))
    if (timing->get_or("timing_type", "") == "setup_rising" && timing->get_or("when", "").empty()) group = timing->child("rise_constraint");
  ASSERT_NE(group, nullptr);
  const auto written = liberty::read_table(*group);
  EXPECT_EQ(written.values, (std::vector<double>{9, 6, 13, 14}));

  struct Expected {
    double constrained, related;
    std::string when;
    bool functional;
  };
  for (const auto& expected : std::vector<Expected>{{5, 5, "(D * SE)", false},
                                                    {5, 40, "(D * SE)", true},
                                                    {40, 5, "(!D * SE)", false},
                                                    {40, 40, "(D * SE)", true}}) {
    const auto& tried = gate_state(stimuli, bounding, kept, build.cell, written, expected.constrained, expected.related);
    EXPECT_EQ(tried.when, expected.when) << expected.constrained << " " << expected.related;
    EXPECT_EQ(tried.functional, expected.functional) << expected.constrained << " " << expected.related;
  }

  // a kept point missing from a history of the covering table that is tried fails
  kept.pop_back();
  EXPECT_THROW(gate_state(stimuli, bounding, kept, build.cell, written, 40, 5), std::runtime_error);
}
