// The constraint arcs of the skeletons and the stimuli that the search runs from them.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>

#include "characterise/cell.hpp"
#include "characterise/constraint.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"
#include "stimulus/waveform.hpp"
#include "characterise/config.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;

// the stimuli searched from the conditioning; FunctionalSequence.ConstraintStatesGetFunctionalJobs
// covers the functional ones
std::vector<ConstraintStimulus> conditioned(const std::vector<ConstraintStimulus>& stimuli) {
  std::vector<ConstraintStimulus> kept;
  for (const auto& stimulus : stimuli)
    if (!stimulus.functional) kept.push_back(stimulus);
  return kept;
}

SequentialCell kit_cell(const std::string& name) {
  return read_cell(skeleton_cell(liberty::parse_file(crossrun::characterise::source_folder() + "/cells/" + name + ".lib")));
}

const ConstraintStimulus& find(const std::vector<ConstraintStimulus>& stimuli, const std::string& arc) {
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == arc) return stimulus;
  throw std::runtime_error("no constraint stimulus " + arc);
}

// a skeleton text with one timing group added to pin D of the rising flip-flop
std::string with_group(const std::string& group) {
  return "library (x) { cell (F) { pin (QN) { direction : output; function : \"IQN\"; }\n"
         "pin (CLK) { direction : input; clock : true; }\n"
         "pin (D) { direction : input; " + group + " }\n"
         "ff (IQN,IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; } } }";
}

std::string read_error(const std::string& text) {
  try {
    read_cell(skeleton_cell(liberty::parse(text)));
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "read without an error";
  return "";
}

}  // namespace

TEST(ConstraintStimuli, RisingFlipFlopSetupHoldAndPulses) {
  const auto cell = kit_cell("DFFHQNx1");
  ASSERT_EQ(cell.constraints.size(), 4u);
  const auto stimuli = constraint_stimuli(cell);
  ASSERT_EQ(stimuli.size(), 8u);

  // setup rise: D rises from low before CLK rises; the stored 1 takes QN from high to low
  const auto& setup_rise = find(stimuli, "DFFHQNx1_ASAP7_75t_R/D->CLK/setup_rising/rise");
  EXPECT_EQ(setup_rise.group, "setup");
  EXPECT_EQ(setup_rise.kind, "rise_constraint");
  EXPECT_EQ(setup_rise.state, (Levels{{"CLK", false}, {"D", false}, {"QN", true}}));
  EXPECT_FALSE(setup_rise.output_after);

  // hold rise: D rises after CLK rises; the old 0 is stored and QN rises
  const auto& hold_rise = find(stimuli, "DFFHQNx1_ASAP7_75t_R/D->CLK/hold_rising/rise");
  EXPECT_EQ(hold_rise.group, "hold");
  EXPECT_EQ(hold_rise.state, (Levels{{"CLK", false}, {"D", false}, {"QN", false}}));
  EXPECT_TRUE(hold_rise.output_after);

  // hold fall: the old 1 is stored and QN falls
  const auto& hold_fall = find(stimuli, "DFFHQNx1_ASAP7_75t_R/D->CLK/hold_rising/fall");
  EXPECT_EQ(hold_fall.kind, "fall_constraint");
  EXPECT_EQ(hold_fall.state, (Levels{{"CLK", false}, {"D", true}, {"QN", true}}));
  EXPECT_FALSE(hold_fall.output_after);

  // a high pulse with D high starts low and stores the 1; a low pulse starts high
  const auto& high = find(stimuli, "DFFHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/D/rise");
  EXPECT_EQ(high.group, "min_pulse_width");
  EXPECT_EQ(high.state, (Levels{{"CLK", false}, {"D", true}, {"QN", true}}));
  const auto& low = find(stimuli, "DFFHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/!D/fall");
  EXPECT_EQ(low.kind, "fall_constraint");
  EXPECT_EQ(low.state, (Levels{{"CLK", true}, {"D", false}, {"QN", false}}));
  EXPECT_TRUE(low.output_after);
}

TEST(ConstraintStimuli, FallingFlipFlopStartsWithTheClockHigh) {
  const auto stimuli = constraint_stimuli(kit_cell("DFFLQNx1"));
  const auto& setup_fall = find(stimuli, "DFFLQNx1_ASAP7_75t_R/D->CLK/setup_falling/fall");
  EXPECT_EQ(setup_fall.state, (Levels{{"CLK", true}, {"D", true}, {"QN", false}}));
  EXPECT_TRUE(setup_fall.output_after);
}

// The edges' thresholds: setup puts the data edge x before the clock's, hold x after, and a pulse
// ends x after it starts; the capture is the edge into the active level.
TEST(ConstraintStimuli, TrialEdgesSitWhereTheirKindSays) {
  const auto cell = kit_cell("DFFHQNx1");
  const auto stimuli = constraint_stimuli(cell);
  const auto header = liberty::read_kit_header(liberty::kit_header_path(std::getenv("FLOW_HOME"), "asap7", "tt"));
  auto threshold = [&](const PinEdge& edge) {
    auto shape = stimulus::driver_edge(edge.edge.rise ? header.driver_rise : header.driver_fall, edge.edge.slew, header.time_unit);
    return edge.edge.start + shape.time_at(edge.edge.rise ? 0.5 : 0.5);
  };
  for (const char* arc : {"DFFHQNx1_ASAP7_75t_R/D->CLK/setup_rising/rise", "DFFHQNx1_ASAP7_75t_R/D->CLK/hold_rising/fall"}) {
    const auto& stimulus = find(stimuli, arc);
    const auto edges = trial_edges(cell, stimulus, 12 * ps, 40 * ps, 160 * ps, header);
    ASSERT_EQ(edges.edges.size(), 2u);
    const auto& clock = edges.edges[0].pin == "CLK" ? edges.edges[0] : edges.edges[1];
    const auto& data = edges.edges[0].pin == "D" ? edges.edges[0] : edges.edges[1];
    EXPECT_TRUE(clock.edge.rise);
    EXPECT_EQ(data.edge.rise, stimulus.rise);
    EXPECT_NEAR(clock.edge.slew, 160 * ps, 1e-6 * ps);
    EXPECT_NEAR(data.edge.slew, 40 * ps, 1e-6 * ps);
    const double sign = stimulus.group == "setup" ? -1 : 1;
    EXPECT_NEAR(threshold(data) - threshold(clock), sign * 12 * ps, 1e-3 * ps) << arc;
    EXPECT_NEAR(edges.capture, threshold(clock), 1e-3 * ps);
    EXPECT_NEAR(std::min(clock.edge.start, data.edge.start), 20 * ps, 1e-6 * ps);
  }
  const auto& low = find(stimuli, "DFFHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/D/fall");
  const auto pulse = trial_edges(cell, low, 30 * ps, 20 * ps, 20 * ps, header);
  ASSERT_EQ(pulse.edges.size(), 2u);
  EXPECT_FALSE(pulse.edges[0].edge.rise);
  EXPECT_TRUE(pulse.edges[1].edge.rise);
  EXPECT_NEAR(threshold(pulse.edges[1]) - threshold(pulse.edges[0]), 30 * ps, 1e-3 * ps);
  // a low pulse of a rising flip-flop stores at its end
  EXPECT_NEAR(pulse.capture, threshold(pulse.edges[1]), 1e-3 * ps);
  EXPECT_THROW(trial_edges(cell, low, -30 * ps, 20 * ps, 20 * ps, header), std::invalid_argument);
}

TEST(ConstraintStimuli, GarbledGroupsThrow) {
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : setup_falling; }")).find("other edge"),
            std::string::npos);
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"D\"; timing_type : setup_rising; }")).find("not to the clock"),
            std::string::npos);
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : skew_rising; }")).find("not built yet"),
            std::string::npos);
  // recovery, removal and the non-sequential checks are a clear's or a preset's, and D is neither
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : recovery_rising; }")).find("no clear or preset"),
            std::string::npos);
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : non_seq_setup_rising; }"))
                .find("not another clear or preset"),
            std::string::npos);
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : min_pulse_width; }")).find("clock's own"),
            std::string::npos);
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : setup_rising; when : \"E\"; }"))
                .find("not a side input"),
            std::string::npos);
  EXPECT_NE(read_error(with_group("timing () { related_pin : \"CLK\"; timing_type : setup_rising; }"
                                  "timing () { related_pin : \"CLK\"; timing_type : setup_rising; }"))
                .find("same when"),
            std::string::npos);
}

// a skeleton text of a flip-flop with active-low clear and preset, with one group added to RESETN
std::string with_control_group(const std::string& group) {
  return "library (x) { cell (F) { pin (QN) { direction : output; function : \"IQN\"; }\n"
         "pin (CLK) { direction : input; clock : true; }\n"
         "pin (D) { direction : input; }\n"
         "pin (RESETN) { direction : input; " + group + " }\n"
         "pin (SETN) { direction : input; }\n"
         "ff (IQN,IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; clear : \"!SETN\"; preset : \"!RESETN\";\n"
         "clear_preset_var1 : L; clear_preset_var2 : H; } } }";
}

TEST(ConstraintStimuli, GarbledControlGroupsThrow) {
  EXPECT_NE(read_error(with_control_group("timing () { related_pin : \"CLK\"; timing_type : min_pulse_width; }")).find("control's own"),
            std::string::npos);
  EXPECT_NE(read_error(with_control_group("timing () { related_pin : \"RESETN\"; timing_type : non_seq_setup_rising; }"))
                .find("not another clear or preset"),
            std::string::npos);
  EXPECT_NE(read_error(with_control_group("timing () { related_pin : \"D\"; timing_type : recovery_rising; }")).find("not to the clock"),
            std::string::npos);
  // well-formed, but in no state that the when allows does the order of the release and the clock
  // edge decide anything: D low stores what the preset set
  const auto cell = read_cell(skeleton_cell(
      liberty::parse(with_control_group("timing () { related_pin : \"CLK\"; timing_type : recovery_rising; when : \"(!D * SETN)\"; }"))));
  EXPECT_THROW(constraint_stimuli(cell), std::runtime_error);
  const auto right = read_cell(skeleton_cell(
      liberty::parse(with_control_group("timing () { related_pin : \"CLK\"; timing_type : recovery_rising; when : \"(D * SETN)\"; }"))));
  EXPECT_EQ(conditioned(constraint_stimuli(right)).size(), 2u);   // both histories of the assertion
}

// a cell whose skeleton has no constraint groups has no constraint stimuli
TEST(ConstraintStimuli, NoGroupsNoStimuli) {
  EXPECT_TRUE(constraint_stimuli(read_cell(skeleton_cell(liberty::parse(with_group(""))))).empty());
}

// ICGx2: which result each constraint wants and what the output must do for it
TEST(ConstraintStimuli, ClockGateEnableArcsAndPulses) {
  const auto cell = kit_cell("ICGx2");
  const auto stimuli = conditioned(constraint_stimuli(cell));
  struct Row {
    std::string arc;
    std::string group;
    Criterion criterion;
    Levels state;
    bool output_after;
    std::string state_name;
  };
  auto levels = [](bool clock, bool enable, bool scan, bool gated) {
    return Levels{{"CLK", clock}, {"ENA", enable}, {"SE", scan}, {"GCLK", gated}};
  };
  const std::string name = "ICGx2_ASAP7_75t_R/";
  const std::string high = name + "CLK->CLK/min_pulse_width/(ENA)+(!ENA*SE)/rise";
  const std::string low = name + "CLK->CLK/min_pulse_width/(ENA)+(!ENA*SE)/fall";
  const std::vector<Row> expected = {
      // a high pulse passes through an enabled gate in each of the three enabled states; a low pulse
      // must let the latch take the 1
      {high, "min_pulse_width", Criterion::through, levels(false, false, true, false), false, "(!CLK * !ENA * SE * !GCLK)"},
      {high, "min_pulse_width", Criterion::through, levels(false, true, false, false), false, "(!CLK * ENA * !SE * !GCLK)"},
      {high, "min_pulse_width", Criterion::through, levels(false, true, true, false), false, "(!CLK * ENA * SE * !GCLK)"},
      {low, "min_pulse_width", Criterion::edge, levels(true, false, true, false), true, "(CLK * !ENA * SE * !GCLK)"},
      {low, "min_pulse_width", Criterion::edge, levels(true, true, false, false), true, "(CLK * ENA * !SE * !GCLK)"},
      {low, "min_pulse_width", Criterion::edge, levels(true, true, true, false), true, "(CLK * ENA * SE * !GCLK)"},
      // a disabled gate's low pulse must let the latch take the 0, so GCLK stays low after it
      {name + "CLK->CLK/min_pulse_width/(!ENA*!SE)/fall", "min_pulse_width", Criterion::edge, levels(true, false, false, true), false, ""},
      // ENA rising after CLK must not open the gate; ENA falling after CLK must not shut it
      {name + "ENA->CLK/hold_rising/!SE/rise", "hold", Criterion::still, levels(false, false, false, false), false, ""},
      {name + "ENA->CLK/hold_rising/!SE/fall", "hold", Criterion::edge, levels(false, true, false, false), true, ""},
      {name + "ENA->CLK/hold_rising/rise", "hold", Criterion::still, levels(false, false, false, false), false, ""},
      {name + "ENA->CLK/hold_rising/fall", "hold", Criterion::edge, levels(false, true, false, false), true, ""},
      {name + "ENA->CLK/setup_rising/!SE/rise", "setup", Criterion::edge, levels(false, false, false, false), true, ""},
      {name + "ENA->CLK/setup_rising/!SE/fall", "setup", Criterion::still, levels(false, true, false, false), false, ""},
      {name + "ENA->CLK/setup_rising/rise", "setup", Criterion::edge, levels(false, false, false, false), true, ""},
      {name + "ENA->CLK/setup_rising/fall", "setup", Criterion::still, levels(false, true, false, false), false, ""},
      {name + "SE->CLK/hold_rising/!ENA/rise", "hold", Criterion::still, levels(false, false, false, false), false, ""},
      {name + "SE->CLK/hold_rising/!ENA/fall", "hold", Criterion::edge, levels(false, false, true, false), true, ""},
      {name + "SE->CLK/hold_rising/rise", "hold", Criterion::still, levels(false, false, false, false), false, ""},
      {name + "SE->CLK/hold_rising/fall", "hold", Criterion::edge, levels(false, false, true, false), true, ""},
      {name + "SE->CLK/setup_rising/!ENA/rise", "setup", Criterion::edge, levels(false, false, false, false), true, ""},
      {name + "SE->CLK/setup_rising/!ENA/fall", "setup", Criterion::still, levels(false, false, true, false), false, ""},
      {name + "SE->CLK/setup_rising/rise", "setup", Criterion::edge, levels(false, false, false, false), true, ""},
      {name + "SE->CLK/setup_rising/fall", "setup", Criterion::still, levels(false, false, true, false), false, ""},
  };
  ASSERT_EQ(stimuli.size(), expected.size());
  for (std::size_t k = 0; k < expected.size(); ++k) {
    SCOPED_TRACE(expected[k].arc + " " + expected[k].state_name);
    EXPECT_EQ(stimuli[k].arc, expected[k].arc);
    EXPECT_EQ(stimuli[k].group, expected[k].group);
    EXPECT_EQ(stimuli[k].criterion, expected[k].criterion);
    EXPECT_EQ(stimuli[k].state, expected[k].state);
    EXPECT_EQ(stimuli[k].output_after, expected[k].output_after);
    EXPECT_EQ(stimuli[k].state_name, expected[k].state_name);
  }
  // the enabled low pulse's GCLK rises at the pulse's end, the disabled one's falls at its start and
  // must then keep within its band
  for (std::size_t k : {3, 4, 5}) {
    EXPECT_TRUE(stimuli[k].capture_second);
    EXPECT_FALSE(stimuli[k].band_after_pulse);
  }
  EXPECT_FALSE(stimuli[6].capture_second);
  EXPECT_TRUE(stimuli[6].band_after_pulse);
  // 22 stimuli in 19 tables, the states of a pulse width one after another
  const auto tables = tables_of(stimuli);
  ASSERT_EQ(tables.size(), 19u);
  EXPECT_EQ(tables[0].size(), 3u);
  EXPECT_EQ(tables[1].size(), 3u);
  EXPECT_EQ(tables[2].size(), 1u);
  // a flip-flop's pulses keep the criterion they had, each in the one state its when allows
  for (const auto& stimulus : constraint_stimuli(kit_cell("DFFHQNx1"))) {
    EXPECT_EQ(stimulus.criterion, Criterion::edge);
    EXPECT_FALSE(stimulus.band_after_pulse);
    EXPECT_TRUE(stimulus.state_name.empty());
  }
}

// a still criterion's band starts at the event's first edge; the clock gate stores on CLK rising
TEST(ConstraintStimuli, ClockGateTrialEdges) {
  const auto cell = kit_cell("ICGx2");
  const auto stimuli = constraint_stimuli(cell);
  const auto header = liberty::read_kit_header(liberty::kit_header_path(std::getenv("FLOW_HOME"), "asap7", "tt"));
  const auto& hold = find(stimuli, "ICGx2_ASAP7_75t_R/ENA->CLK/hold_rising/!SE/rise");
  const auto edges = trial_edges(cell, hold, -30 * ps, 40 * ps, 40 * ps, header);
  ASSERT_EQ(edges.edges.size(), 2u);
  EXPECT_EQ(edges.edges[0].pin, "CLK");
  EXPECT_TRUE(edges.edges[0].edge.rise);
  EXPECT_NEAR(edges.band_start, Bench::pre_event, 1e-6 * ps);
  EXPECT_NEAR(std::min(edges.edges[0].edge.start, edges.edges[1].edge.start), Bench::pre_event, 1e-6 * ps);
  const auto& setup = find(stimuli, "ICGx2_ASAP7_75t_R/ENA->CLK/setup_rising/!SE/rise");
  EXPECT_LT(trial_edges(cell, setup, 30 * ps, 40 * ps, 40 * ps, header).band_start, 0);
}

// DHLx1 is open while CLK is high and stores at CLK falling. Its setup is read at the data edge,
// which Q follows while the latch is open; a hold keeps the old value, so Q must not move.
TEST(ConstraintStimuli, TransparentLatchSetupFollowsTheDataEdge) {
  const auto cell = kit_cell("DHLx1");
  EXPECT_TRUE(cell.transparent());
  EXPECT_FALSE(kit_cell("ICGx2").transparent());
  EXPECT_FALSE(kit_cell("DFFHQNx1").transparent());
  const auto stimuli = constraint_stimuli(cell);
  ASSERT_EQ(stimuli.size(), 6u);
  const std::string name = "DHLx1_ASAP7_75t_R/";

  const auto& setup_fall = find(stimuli, name + "D->CLK/setup_falling/fall");
  EXPECT_EQ(setup_fall.state, (Levels{{"CLK", true}, {"D", true}, {"Q", true}}));
  EXPECT_FALSE(setup_fall.output_after);
  EXPECT_EQ(setup_fall.criterion, Criterion::edge);
  EXPECT_TRUE(setup_fall.capture_data);

  const auto& hold_rise = find(stimuli, name + "D->CLK/hold_falling/rise");
  EXPECT_EQ(hold_rise.state, (Levels{{"CLK", true}, {"D", false}, {"Q", false}}));
  EXPECT_FALSE(hold_rise.output_after);
  EXPECT_EQ(hold_rise.criterion, Criterion::still);
  EXPECT_FALSE(hold_rise.capture_data);

  // a high pulse opens the latch on D unlike Q; a low pulse stores nothing, so the kit has none
  const auto& high = find(stimuli, name + "CLK->CLK/min_pulse_width/D/rise");
  EXPECT_EQ(high.state, (Levels{{"CLK", false}, {"D", true}, {"Q", false}}));
  EXPECT_EQ(high.criterion, Criterion::edge);
  EXPECT_FALSE(high.capture_second);
  EXPECT_TRUE(high.band_after_pulse);
  EXPECT_THROW(find(stimuli, name + "CLK->CLK/min_pulse_width/D/fall"), std::runtime_error);

  const auto header = liberty::read_kit_header(liberty::kit_header_path(std::getenv("FLOW_HOME"), "asap7", "tt"));
  const auto edges = trial_edges(cell, setup_fall, 15 * ps, 40 * ps, 40 * ps, header);
  ASSERT_EQ(edges.edges.size(), 2u);
  EXPECT_EQ(edges.edges[0].pin, "CLK");
  EXPECT_FALSE(edges.edges[0].edge.rise);
  auto threshold = [&](const PinEdge& edge) {
    auto shape = stimulus::driver_edge(edge.edge.rise ? header.driver_rise : header.driver_fall, edge.edge.slew, header.time_unit);
    return edge.edge.start + shape.time_at(0.5);
  };
  EXPECT_NEAR(edges.capture, threshold(edges.edges[1]), 1e-3 * ps);
  EXPECT_NEAR(threshold(edges.edges[0]) - threshold(edges.edges[1]), 15 * ps, 1e-3 * ps);
}

// SDFHx1 carries three groups a pin and type: two with the kit's when and one without, which takes
// the first side state under which the pin moves the stored value, so it repeats one of the two
TEST(ConstraintStimuli, ScanFlipFlopWhensAndSideStates) {
  const auto cell = kit_cell("SDFHx1");
  const auto stimuli = conditioned(constraint_stimuli(cell));
  ASSERT_EQ(stimuli.size(), 52u);
  const std::string name = "SDFHx1_ASAP7_75t_R/";
  struct Row {
    std::string pin, when;
    Levels sides;
  };
  const std::vector<Row> expected = {
      {"D", "(!SE*SI)", {{"SE", false}, {"SI", true}}},   {"D", "(!SE*!SI)", {{"SE", false}, {"SI", false}}},
      {"D", "", {{"SE", false}, {"SI", false}}},          {"SE", "(D*!SI)", {{"D", true}, {"SI", false}}},
      {"SE", "(!D*SI)", {{"D", false}, {"SI", true}}},    {"SE", "", {{"D", false}, {"SI", true}}},
      {"SI", "(D*SE)", {{"D", true}, {"SE", true}}},      {"SI", "(!D*SE)", {{"D", false}, {"SE", true}}},
      {"SI", "", {{"D", false}, {"SE", true}}},
  };
  for (const auto& row : expected)
    for (const char* type : {"setup_rising", "hold_rising"})
      for (const char* edge : {"rise", "fall"}) {
        const std::string arc = name + row.pin + "->CLK/" + type + "/" + (row.when.empty() ? "" : row.when + "/") + edge;
        SCOPED_TRACE(arc);
        const auto& stimulus = find(stimuli, arc);
        for (const auto& [side, level] : row.sides) EXPECT_EQ(stimulus.state.at(side), level);
        EXPECT_FALSE(stimulus.state.at("CLK"));
        EXPECT_EQ(stimulus.state.at(row.pin), std::string(edge) == "fall");
        EXPECT_EQ(stimulus.criterion, Criterion::edge);
      }
}

// Each pulse width of SDFHx1 is searched in the four side states its when allows. The low pulse
// storing a 1 was short in the second of them (D high, SE and SI low) when only the first was searched.
TEST(ConstraintStimuli, ScanFlipFlopPulseStates) {
  const auto tables = tables_of(conditioned(constraint_stimuli(kit_cell("SDFHx1"))));
  const std::string name = "SDFHx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/";
  const std::string one = "(D*SE*SI)+(D*!SE)+(!D*SE*SI)/", zero = "(D*SE*!SI)+(!D*SE*!SI)+(!D*!SE)/";
  const std::vector<std::pair<std::string, std::vector<std::string>>> expected = {
      {name + one + "rise",
       {"(!CLK * !D * SE * SI * QN)", "(!CLK * D * !SE * !SI * QN)", "(!CLK * D * !SE * SI * QN)", "(!CLK * D * SE * SI * QN)"}},
      {name + one + "fall",
       {"(CLK * !D * SE * SI * QN)", "(CLK * D * !SE * !SI * QN)", "(CLK * D * !SE * SI * QN)", "(CLK * D * SE * SI * QN)"}},
      {name + zero + "rise",
       {"(!CLK * !D * !SE * !SI * !QN)", "(!CLK * !D * !SE * SI * !QN)", "(!CLK * !D * SE * !SI * !QN)", "(!CLK * D * SE * !SI * !QN)"}},
      {name + zero + "fall",
       {"(CLK * !D * !SE * !SI * !QN)", "(CLK * !D * !SE * SI * !QN)", "(CLK * !D * SE * !SI * !QN)", "(CLK * D * SE * !SI * !QN)"}},
  };
  std::size_t found = 0;
  for (const auto& states : tables) {
    if (states.front().timing_type != "min_pulse_width") continue;
    ASSERT_LT(found, expected.size());
    const auto& [arc, names] = expected[found++];
    EXPECT_EQ(states.front().arc, arc);
    ASSERT_EQ(states.size(), names.size()) << arc;
    for (std::size_t k = 0; k < names.size(); ++k) {
      EXPECT_EQ(states[k].arc, arc);
      EXPECT_EQ(states[k].state_name, names[k]);
      // each state stores the value that the when names, at the pulse's second edge for a low pulse
      EXPECT_EQ(states[k].output_after, arc.find(zero) != std::string::npos) << names[k];
      EXPECT_EQ(states[k].criterion, Criterion::edge) << names[k];
    }
  }
  EXPECT_EQ(found, expected.size());
}

TEST(ConstraintStimuli, ScanFlipFlopWhenNamingAnUnknownPinThrows) {
  auto skeleton = liberty::parse_file(crossrun::characterise::source_folder() + "/cells/SDFHx1.lib");
  auto& cell = skeleton.groups.front();
  bool changed = false;
  for (auto& pin : cell.groups) {
    if (pin.type != "pin" || pin.names.front() != "SE") continue;
    for (auto& timing : pin.groups)
      if (timing.type == "timing" && timing.get_or("when", "") == "(D * !SI)") {
        timing.set("when", "(D * !SJ)", true);
        changed = true;
      }
  }
  ASSERT_TRUE(changed);
  try {
    read_cell(skeleton_cell(skeleton));
    ADD_FAILURE() << "read without an error";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("SJ"), std::string::npos) << error.what();
  }
}

// a group without `when` is bounded by the pin's groups with `when` only where they hold every state
// in which the pin moves the stored value
TEST(ConstraintStimuli, GroupsWithoutWhenAndTheirCoveringWhens) {
  for (const auto& stimulus : constraint_stimuli(kit_cell("SDFHx1"))) {
    if (stimulus.timing_type == "min_pulse_width" || !stimulus.when.empty()) {
      EXPECT_TRUE(stimulus.cover_whens.empty()) << stimulus.arc;
      continue;
    }
    const std::vector<std::string> expected =
        stimulus.pin == "D" ? std::vector<std::string>{"(!SE * SI)", "(!SE * !SI)"}
        : stimulus.pin == "SE" ? std::vector<std::string>{"(D * !SI)", "(!D * SI)"}
                               : std::vector<std::string>{"(D * SE)", "(!D * SE)"};
    EXPECT_EQ(stimulus.cover_whens, expected) << stimulus.arc;
  }
  for (const auto& stimulus : constraint_stimuli(kit_cell("ICGx2")))
    if (stimulus.timing_type != "min_pulse_width" && stimulus.when.empty())
      EXPECT_EQ(stimulus.cover_whens, std::vector<std::string>{stimulus.pin == "ENA" ? "!SE" : "!ENA"}) << stimulus.arc;
  // one of the two states left out: the group is searched in its own state
  auto skeleton = liberty::parse_file(crossrun::characterise::source_folder() + "/cells/SDFHx1.lib");
  auto& cell = skeleton.groups.front();
  for (auto& pin : cell.groups) {
    if (pin.type != "pin" || pin.names.front() != "SI") continue;
    pin.groups.erase(std::remove_if(pin.groups.begin(), pin.groups.end(),
                                    [](const liberty::Group& group) { return group.get_or("when", "") == "(!D * SE)"; }),
                     pin.groups.end());
  }
  for (const auto& stimulus : constraint_stimuli(read_cell(skeleton_cell(skeleton))))
    if (stimulus.pin == "SI" && stimulus.when.empty()) EXPECT_TRUE(stimulus.cover_whens.empty()) << stimulus.arc;
  for (const auto& stimulus : constraint_stimuli(kit_cell("DFFHQNx1"))) EXPECT_TRUE(stimulus.cover_whens.empty());
}

// DFFASRHQNx1: every constraint group of the kit's library, the state each table is searched from and
// what QN must do. A control's release must come before the clock edge for the edge to store D
// (recovery) and after it for QN to keep the level that the control set (removal). Between the two
// releases, the control released last sets QN, so a non-sequential setup or hold is a race of the
// two releases from both controls asserted, where QN is low (clear_preset_var1 L). An assertion
// changes nothing that its order could decide, so the kit's tables of these groups are rise only, as
// ours are, and a control's pulse width is its low pulse.
TEST(ConstraintStimuli, AsyncFlipFlopGroupsStatesAndCriteria) {
  const auto cell = kit_cell("DFFASRHQNx1");
  ASSERT_EQ(cell.constraints.size(), 30u);
  const auto tables = tables_of(conditioned(constraint_stimuli(cell)));
  struct Row {
    std::string arc;
    std::string state;   // the first state of the table, as a when string
    std::size_t states;
    Criterion criterion;
    bool output_after, capture_data;
    std::vector<std::string> cover_whens;
  };
  const std::string name = "DFFASRHQNx1_ASAP7_75t_R/";
  const auto edge = Criterion::edge, still = Criterion::still;
  const std::vector<Row> expected = {
      {name + "CLK->CLK/min_pulse_width/(D*RESETN*SETN)/rise", "(!CLK * D * RESETN * SETN * QN)", 1, edge, false, false, {}},
      {name + "CLK->CLK/min_pulse_width/(D*RESETN*SETN)/fall", "(CLK * D * RESETN * SETN * QN)", 1, edge, false, false, {}},
      {name + "CLK->CLK/min_pulse_width/(!D*RESETN*SETN)/rise", "(!CLK * !D * RESETN * SETN * !QN)", 1, edge, true, false, {}},
      {name + "CLK->CLK/min_pulse_width/(!D*RESETN*SETN)/fall", "(CLK * !D * RESETN * SETN * !QN)", 1, edge, true, false, {}},
      {name + "D->CLK/hold_rising/(RESETN*SETN)/rise", "(!CLK * !D * RESETN * SETN * !QN)", 1, edge, true, false, {}},
      {name + "D->CLK/hold_rising/(RESETN*SETN)/fall", "(!CLK * D * RESETN * SETN * QN)", 1, edge, false, false, {}},
      {name + "D->CLK/hold_rising/rise", "(!CLK * !D * RESETN * SETN * !QN)", 1, edge, true, false, {"(RESETN * SETN)"}},
      {name + "D->CLK/hold_rising/fall", "(!CLK * D * RESETN * SETN * QN)", 1, edge, false, false, {"(RESETN * SETN)"}},
      {name + "D->CLK/setup_rising/(RESETN*SETN)/rise", "(!CLK * !D * RESETN * SETN * QN)", 1, edge, false, false, {}},
      {name + "D->CLK/setup_rising/(RESETN*SETN)/fall", "(!CLK * D * RESETN * SETN * !QN)", 1, edge, true, false, {}},
      {name + "D->CLK/setup_rising/rise", "(!CLK * !D * RESETN * SETN * QN)", 1, edge, false, false, {"(RESETN * SETN)"}},
      {name + "D->CLK/setup_rising/fall", "(!CLK * D * RESETN * SETN * !QN)", 1, edge, true, false, {"(RESETN * SETN)"}},
      // RESETN released before CLK rises: the edge stores D's 1 and QN falls; after it: QN stays high
      {name + "RESETN->CLK/recovery_rising/(D*SETN)/rise", "(!CLK * D * !RESETN * SETN * QN)", 2, edge, false, false, {}},
      {name + "RESETN->CLK/recovery_rising/rise", "(!CLK * D * !RESETN * SETN * QN)", 2, edge, false, false, {"(D * SETN)"}},
      {name + "RESETN->CLK/removal_rising/(D*SETN)/rise", "(!CLK * D * !RESETN * SETN * QN)", 2, still, true, false, {}},
      {name + "RESETN->CLK/removal_rising/rise", "(!CLK * D * !RESETN * SETN * QN)", 2, still, true, false, {"(D * SETN)"}},
      // a low pulse of RESETN must set QN high, with D either way
      {name + "RESETN->RESETN/min_pulse_width/(CLK*SETN)/fall", "(CLK * !D * RESETN * SETN * !QN)", 2, edge, true, false, {}},
      {name + "RESETN->RESETN/min_pulse_width/(!CLK*SETN)/fall", "(!CLK * !D * RESETN * SETN * !QN)", 2, edge, true, false, {}},
      // SETN released before RESETN: QN rises with SETN and stays high; RESETN first: QN stays low
      {name + "RESETN->SETN/non_seq_hold_rising/CLK/rise", "(CLK * !D * !RESETN * !SETN * !QN)", 1, edge, true, false, {}},
      {name + "RESETN->SETN/non_seq_hold_rising/!CLK/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, edge, true, false, {}},
      {name + "RESETN->SETN/non_seq_hold_rising/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, edge, true, false, {"CLK", "!CLK"}},
      {name + "RESETN->SETN/non_seq_setup_rising/CLK/rise", "(CLK * !D * !RESETN * !SETN * !QN)", 1, still, false, false, {}},
      {name + "RESETN->SETN/non_seq_setup_rising/!CLK/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, still, false, false, {}},
      {name + "RESETN->SETN/non_seq_setup_rising/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, still, false, false, {"CLK", "!CLK"}},
      // SETN released before CLK rises: the edge stores D's 0 and QN rises; after it: QN stays low
      {name + "SETN->CLK/recovery_rising/(!D*RESETN)/rise", "(!CLK * !D * RESETN * !SETN * !QN)", 2, edge, true, false, {}},
      {name + "SETN->CLK/recovery_rising/rise", "(!CLK * !D * RESETN * !SETN * !QN)", 2, edge, true, false, {"(!D * RESETN)"}},
      {name + "SETN->CLK/removal_rising/(!D*RESETN)/rise", "(!CLK * !D * RESETN * !SETN * !QN)", 2, still, false, false, {}},
      {name + "SETN->CLK/removal_rising/rise", "(!CLK * !D * RESETN * !SETN * !QN)", 2, still, false, false, {"(!D * RESETN)"}},
      // the same races seen from SETN: released first, QN rises with SETN's own edge
      {name + "SETN->RESETN/non_seq_hold_rising/CLK/rise", "(CLK * !D * !RESETN * !SETN * !QN)", 1, still, false, false, {}},
      {name + "SETN->RESETN/non_seq_hold_rising/!CLK/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, still, false, false, {}},
      {name + "SETN->RESETN/non_seq_hold_rising/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, still, false, false, {"CLK", "!CLK"}},
      {name + "SETN->RESETN/non_seq_setup_rising/CLK/rise", "(CLK * !D * !RESETN * !SETN * !QN)", 1, edge, true, true, {}},
      {name + "SETN->RESETN/non_seq_setup_rising/!CLK/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, edge, true, true, {}},
      {name + "SETN->RESETN/non_seq_setup_rising/rise", "(!CLK * !D * !RESETN * !SETN * !QN)", 1, edge, true, true, {"CLK", "!CLK"}},
      // a low pulse of SETN must clear QN low, with D either way
      {name + "SETN->SETN/min_pulse_width/(CLK*RESETN)/fall", "(CLK * !D * RESETN * SETN * QN)", 2, edge, false, false, {}},
      {name + "SETN->SETN/min_pulse_width/(!CLK*RESETN)/fall", "(!CLK * !D * RESETN * SETN * QN)", 2, edge, false, false, {}},
  };
  ASSERT_EQ(tables.size(), expected.size());
  for (std::size_t k = 0; k < expected.size(); ++k) {
    const auto& row = expected[k];
    const auto& stimulus = tables[k].front();
    SCOPED_TRACE(row.arc);
    EXPECT_EQ(stimulus.arc, row.arc);
    EXPECT_EQ(state_when(cell, stimulus.state), row.state);
    EXPECT_EQ(tables[k].size(), row.states);
    EXPECT_EQ(stimulus.criterion, row.criterion);
    EXPECT_EQ(stimulus.output_after, row.output_after);
    EXPECT_EQ(stimulus.capture_data, row.capture_data);
    EXPECT_EQ(stimulus.cover_whens, row.cover_whens);
    EXPECT_EQ(stimulus.related_rise, stimulus.timing_type != "min_pulse_width");
  }
  // a recovery or removal is searched again from its control asserted last, with no clock edge under it
  for (const auto& states : tables)
    if (states.front().group == "recovery" || states.front().group == "removal") {
      EXPECT_FALSE(states[0].asserted_last);
      EXPECT_TRUE(states[1].asserted_last);
      EXPECT_EQ(states[1].state, states[0].state);
      EXPECT_EQ(states[0].state_name, state_when(cell, states[0].state) + " clocked");
      EXPECT_EQ(states[1].state_name, state_when(cell, states[0].state) + " asserted last");
    } else {
      for (const auto& state : states) EXPECT_FALSE(state.asserted_last) << state.arc;
    }
  const auto conditioning = asserted_sequence(cell, tables[12].front().state, "RESETN");
  EXPECT_EQ(conditioning.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", true}, {"SETN", true}}));
  ASSERT_EQ(conditioning.edges.size(), 1u);
  EXPECT_EQ(conditioning.edges[0].pin, "RESETN");
  EXPECT_FALSE(conditioning.edges[0].edge.rise);
  EXPECT_THROW(asserted_sequence(cell, tables[0].front().state, "RESETN"), std::runtime_error);

  // the controls' releases come first for recovery and the non-sequential setup, last for the others
  const auto header = liberty::read_kit_header(liberty::kit_header_path(std::getenv("FLOW_HOME"), "asap7", "tt"));
  for (const auto& states : tables) {
    const auto& stimulus = states.front();
    if (stimulus.timing_type == "min_pulse_width") continue;
    const auto edges = trial_edges(cell, stimulus, 30 * ps, 40 * ps, 40 * ps, header);
    ASSERT_EQ(edges.edges.size(), 2u);
    EXPECT_EQ(edges.edges[0].pin, stimulus.related_pin);
    EXPECT_EQ(edges.edges[1].pin, stimulus.pin);
    const bool first = stimulus.timing_type.find("setup") != std::string::npos || stimulus.timing_type.find("recovery") == 0;
    EXPECT_EQ(edges.edges[1].edge.start < edges.edges[0].edge.start, first) << stimulus.arc;
  }
}

// The groups of a cell's stimuli are the ones whose timing types its skeleton names; a functional job
// is counted with its group.
TEST(ConstraintStimuli, SkeletonTextNamesTheGroupsOfTheStimuli) {
  for (const char* name : {"DFFHQNx1", "DFFLQNx1", "DHLx1", "SDFHx1", "DFFASRHQNx1", "ICGx2"}) {
    const std::string path = crossrun::characterise::source_folder() + "/cells/" + name + ".lib";
    std::ifstream in(path);
    ASSERT_TRUE(in) << path;
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::vector<std::string> by_text, by_stimuli;
    for (const auto& group : constraint_groups())
      if (text.find("timing_type : " + group) != std::string::npos) by_text.push_back(group);
    for (const auto& group : constraint_groups())
      for (const auto& stimulus : constraint_stimuli(kit_cell(name)))
        if (job_group(stimulus.group) == group) {
          by_stimuli.push_back(group);
          break;
        }
    EXPECT_EQ(by_text, by_stimuli) << name;
  }
}
