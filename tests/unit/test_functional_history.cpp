#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/config.hpp"
#include "characterise/constraint.hpp"
#include "characterise/history.hpp"
#include "characterise/simulate.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;

// One run's energies against the written tables (VDD, VSS), each supply and their sum within the
// playback bound of the run's own figure; `label` heads each printed row.
void expect_within_bound(const std::string& label, const EventResult& result, const double (&table)[2]) {
  const double vdd = result.energy.energy_vdd * 1e15, vss = result.energy.energy_vss * 1e15;
  const double pairs[3][2] = {{vdd, table[0]}, {vss, table[1]}, {vdd + vss, table[0] + table[1]}};
  const char* supplies[3] = {"VDD", "VSS", "sum"};
  for (int k = 0; k < 3; ++k) {
    const double bound = std::max(blend_relative_bound * std::fabs(pairs[k][0]), hidden_absolute_bound);
    const double ratio = std::fabs(pairs[k][1] - pairs[k][0]) / bound;
    std::printf("%s %s: direct %.4f written %.4f fJ, ratio %.3f\n", label.c_str(), supplies[k], pairs[k][0], pairs[k][1], ratio);
    EXPECT_LE(ratio, 1) << label << " " << supplies[k];
  }
}

const Stimulus* find_hidden(const std::vector<Stimulus>& stimuli, const std::string& pin, const std::string& when, bool rise) {
  for (const auto& candidate : stimuli)
    if (candidate.kind == ArcKind::hidden && candidate.pin == pin && candidate.when == when && candidate.rise == rise) return &candidate;
  return nullptr;
}

// The written hidden tables of `pin` under `when` (VDD, VSS) at `slew` in ps; the number of supplies
// found, and a supply not found stays 0.
int written_hidden(const liberty::Group& written, const std::string& pin, const std::string& when, const std::string& kind,
                   double slew, double (&table)[2]) {
  int found = 0;
  for (const auto* group : written.child("pin", pin)->children("internal_power")) {
    if (group->get_or("when", "") != when || !group->child(kind)) continue;
    table[group->get("related_pg_pin") == "VSS"] = liberty::read_table(*group->child(kind)).lookup(slew);
    ++found;
  }
  return found;
}

// A hidden event of the committed library, played back from each history that its entries are
// measured from: each supply's table and their sum must hold every history within the playback bound.
struct HiddenCase {
  std::string pin, when;
  bool rise;
  double slew;   // ps
};

void play_hidden(const std::string& corner, const std::string& name, const std::vector<HiddenCase>& cases) {
  auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", corner), name);
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const auto written = cases::committed_cell(corner, name);
  const auto stimuli = derive_stimuli(cell);
  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("functional-" + corner + "-" + name));
  const double load = setup.header.power_loads.front() * setup.header.capacitance_unit;

  for (const auto& item : cases) {
    const Stimulus* stimulus = find_hidden(stimuli, item.pin, item.when, item.rise);
    ASSERT_NE(stimulus, nullptr) << item.pin << " " << item.when;
    const std::string kind = item.rise ? "rise_power" : "fall_power";
    double table[2] = {0, 0};
    ASSERT_EQ(written_hidden(written, item.pin, item.when, kind, item.slew, table), 2)
        << "the committed " << corner << " " << name << " has no " << kind << " of " << item.pin << " under " << item.when;
    const auto histories = hidden_histories(cell, stimulus->state);
    for (const auto& history : histories) {
      auto spec = stimulus_event(cell, *stimulus, stimulus->state, item.slew * ps, load);
      spec.conditioning = history.sequence;
      const auto result = bench.event(spec);
      ASSERT_TRUE(result.ok) << result.message;
      char at[32];
      std::snprintf(at, sizeof at, "at %.1f ps,", item.slew);
      expect_within_bound(corner + " " + name + " " + item.pin + " " + item.when + " " + kind + " " + at + " " + history.name, result,
                          table);
    }
  }
}

}  // namespace

// The low CLK pulse that stores the 0 with D low and both controls released, reached as a design
// reaches it (the 1 clocked in through D, D falling afterwards), must pass at the written table
// moved toward passing by the gate's bound and fail moved toward failure, at 11.9 ps and ss.
TEST(FunctionalHistory, AsyncLowClockPulseAtSs) {
  auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ss"), "DFFASRHQNx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const std::string arc = "DFFASRHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/(!D*RESETN*SETN)/fall";
  const auto stimuli = constraint_stimuli(cell);
  auto found = std::find_if(stimuli.begin(), stimuli.end(), [&](const ConstraintStimulus& stimulus) { return stimulus.arc == arc; });
  ASSERT_NE(found, stimuli.end());
  ConstraintStimulus stimulus = *found;
  stimulus.functional = true;
  stimulus.asserted_last = false;
  ASSERT_EQ(state_histories(cell, stimulus.state).size(), 2u);

  const liberty::Group* table = nullptr;
  const auto written_cell = cases::committed_cell("ss", "DFFASRHQNx1");
  for (const auto* timing : written_cell.child("pin", "CLK")->children("timing"))
    if (timing->get_or("timing_type", "") == "min_pulse_width" && timing->get_or("when", "") == "(!D * RESETN * SETN)")
      table = timing->child("fall_constraint");
  ASSERT_NE(table, nullptr) << "the committed ss library has no low pulse storing the 0";
  const double slew = 11.9 * ps;
  const double written = liberty::read_table(*table).lookup(slew / ps) * ps;

  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("functional-pulse"));
  ConstraintProbe probe(bench, cell, stimulus, slew, slew, constraint_load(setup.header) * setup.header.capacitance_unit,
                        setup.header, setup.config.max_step_scale / setup.config.step_divisor);
  ASSERT_TRUE(probe.message().empty()) << probe.message();
  const auto gate = gate_point(std::ref(probe), written);
  std::printf("ss low CLK pulse (!D * RESETN * SETN) at 11.9 ps: written %.3f ps, bound %.3f ps; toward passing %s, toward "
              "failure %s\n",
              written / ps, gate.bound / ps, gate.toward_pass.pass ? "passes" : "fails", gate.toward_fail.pass ? "passes" : "fails");
  EXPECT_TRUE(gate.judgement.ok) << gate.judgement.message;
}

// D rising with CLK high and QN low in each control state, SETN rising and CLK falling with the
// controls asserted, at ff.
TEST(FunctionalHistory, AsyncHiddenEnergiesAtFf) {
  play_hidden("ff", "DFFASRHQNx1",
              {{"D", "(CLK * RESETN * SETN * !QN)", true, 40},
               {"D", "(CLK * RESETN * !SETN * !QN)", true, 40},
               {"D", "(CLK * !RESETN * !SETN * !QN)", true, 40},
               {"SETN", "(!CLK * !D * RESETN * !QN)", true, 90.6},
               {"CLK", "(!D * !RESETN * !SETN * !QN)", false, 272.9}});
}

// CLK falling with D low and both controls asserted, at ff, at the kit's grid slews 160 and 320 ps,
// at 216.99 ps between them, the point that the playback drew, and at 200 ps, where the histories
// lie furthest from the written table's line.
TEST(FunctionalHistory, AsyncClockFallAtFf) {
  const std::string when = "(!D * !RESETN * !SETN * !QN)";
  play_hidden("ff", "DFFASRHQNx1",
              {{"CLK", when, false, 160}, {"CLK", when, false, 200}, {"CLK", when, false, 216.99}, {"CLK", when, false, 320}});
}

// CLK falling with SI selected and SE falling with CLK high, at ff.
TEST(FunctionalHistory, ScanHiddenEnergiesAtFf) {
  play_hidden("ff", "SDFHx1", {{"CLK", "(D * SE * !SI * QN)", false, 272.9}, {"SE", "(CLK * D * !SI * QN)", false, 11.0}});
}

// The entries of a hidden point serve every history of DFFASRHQNx1's D rising with CLK high and QN
// low (ff, 40 ps): by the runs of the case 0.087 fJ conditioned and 0.032 fJ functional, so
// an entry taken from the conditioning alone misses the functional history by 1.1 times the bound.
TEST(FunctionalHistory, HiddenPointServesBothHistories) {
  auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "DFFASRHQNx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const Stimulus* stimulus = nullptr;
  const auto stimuli = derive_stimuli(cell);
  for (const auto& candidate : stimuli)
    if (candidate.arc == "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*SETN*!QN)/rise") stimulus = &candidate;
  ASSERT_NE(stimulus, nullptr);
  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("functional-point"));
  const auto point = hidden_point(bench, cell, *stimulus, 40 * ps, setup.header.power_loads.front() * setup.header.capacitance_unit);
  ASSERT_TRUE(point.message.empty()) << point.message;
  ASSERT_EQ(point.energies.size(), 4u);
  EXPECT_EQ(point.energies[0].history, "conditioned");
  EXPECT_EQ(point.energies[1].history, "functional");
  const double conditioned = point.energies[0].vdd + point.energies[0].vss, functional = point.energies[1].vdd + point.energies[1].vss;
  const double written = point.blend.vdd + point.blend.vss;
  std::printf("ff D rising (CLK * RESETN * SETN * !QN) at 40 ps: conditioned %.4f, functional %.4f, written %.4f fJ, ratio %.3f\n",
              conditioned, functional, written, point.blend.ratio);
  EXPECT_NEAR(conditioned, 0.087, 0.005);
  EXPECT_NEAR(functional, 0.032, 0.005);
  EXPECT_LE(point.blend.ratio, 1);
  for (const auto& history : point.energies) {
    const double sum = history.vdd + history.vss;
    EXPECT_LE(std::fabs(written - sum), std::max(blend_relative_bound * std::fabs(sum), hidden_absolute_bound)) << history.history;
    EXPECT_LE(std::fabs(point.blend.vdd - history.vdd), std::max(blend_relative_bound * std::fabs(history.vdd), hidden_absolute_bound));
    EXPECT_LE(std::fabs(point.blend.vss - history.vss), std::max(blend_relative_bound * std::fabs(history.vss), hidden_absolute_bound));
  }
  EXPECT_GT(point.capacitance, 0);
}

// Output arcs are measured from the conditioning alone. Two power groups whose states the functional
// history reaches another way, against the written tables at 40 ps and 5.76 fF (ff): DFFASRHQNx1's
// SETN releasing the clear while RESETN presets, and ICGx2's GCLK falling with SE holding it on.
TEST(FunctionalHistory, OutputArcsAtFf) {
  struct OutputCase {
    std::string cell, related, when;   // the power group, its when compacted
    Levels state;
    bool rise;
  };
  const std::vector<OutputCase> cases = {
      {"DFFASRHQNx1", "SETN", "(CLK*!RESETN)", {{"CLK", true}, {"D", false}, {"RESETN", false}, {"SETN", false}, {"QN", false}}, true},
      {"ICGx2", "CLK", "(ENA)+(!ENA*SE)", {{"CLK", true}, {"ENA", false}, {"SE", true}, {"GCLK", true}}, false}};
  auto env = environment();
  for (const auto& item : cases) {
    const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), item.cell);
    const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
    const auto written = cases::committed_cell("ff", item.cell);
    const std::string kind = item.rise ? "rise_power" : "fall_power";
    double table[2] = {0, 0};
    int found = 0;
    for (const auto* group : written.child("pin", cell.output)->children("internal_power")) {
      if (group->get_or("related_pin", "") != item.related || compact(group->get_or("when", "")) != item.when || !group->child(kind))
        continue;
      table[group->get("related_pg_pin") == "VSS"] = liberty::read_table(*group->child(kind)).lookup(40, 5.76);
      ++found;
    }
    ASSERT_EQ(found, 2) << item.cell << " " << item.when;
    const Stimulus* stimulus = nullptr;
    const auto stimuli = derive_stimuli(cell);
    for (const auto& candidate : stimuli)
      if (candidate.kind == ArcKind::output && candidate.related_pin == item.related && (candidate.output_edge > 0) == item.rise &&
          std::find(candidate.side_states.begin(), candidate.side_states.end(), item.state) != candidate.side_states.end())
        stimulus = &candidate;
    ASSERT_NE(stimulus, nullptr) << item.cell << " " << item.when;
    Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("functional-output-" + item.cell));
    const auto histories = state_histories(cell, item.state);
    ASSERT_EQ(histories.size(), 2u);
    for (const auto& history : histories) {
      auto spec = stimulus_event(cell, *stimulus, item.state, 40 * ps, 5.76e-15);
      spec.conditioning = history.sequence;
      const auto result = bench.event(spec);
      ASSERT_TRUE(result.ok) << result.message;
      expect_within_bound("ff " + item.cell + " " + item.related + "->" + cell.output + " " + item.when + " " + kind + " " + history.name,
                          result, table);
    }
  }
}

namespace {

// SDFHx1's (!D * SE * SI * !QN) with CLK high as a scan chain reaches it: SE and SI high and D low
// from the uic start, and 20 ps CLK edges of the kit's driver waveform rising at 60 ps, falling at 300
// ps and rising again at 600 ps, so that the last rising edge stores the 1 that the flop already holds.
Sequence scan_restore() {
  Sequence scan;
  scan.initial = {{"CLK", false}, {"D", false}, {"SE", true}, {"SI", true}};
  scan.edges = {{"CLK", {60 * ps, true, 20 * ps, true}}, {"CLK", {300 * ps, false, 20 * ps, true}}, {"CLK", {600 * ps, true, 20 * ps, true}}};
  scan.stop = 1200 * ps;
  scan.expect = {{"QN", false}};
  return scan;
}

}  // namespace

// SDFHx1's CLK falling with D low, SE and SI high and QN low, reached as a scan chain reaches it: SE
// and SI high and D low from the uic start, and 20 ps CLK edges of the kit's driver waveform rising
// at 60 ps, falling at 300 ps and rising again at 600 ps, so that the last rising edge stores the 1
// that the flop already holds; CLK falls after 1200 ps with 0.72 fF on QN. At ff, 5 ps and 240 ps each
// supply and their sum must meet the written tables within the playback bound.
TEST(FunctionalHistory, ScanRestoreAtFf) {
  auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "SDFHx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const std::string when = "(!D * SE * SI * !QN)";
  const auto stimuli = derive_stimuli(cell);
  const Stimulus* stimulus = find_hidden(stimuli, "CLK", when, false);
  ASSERT_NE(stimulus, nullptr);
  const auto written = cases::committed_cell("ff", "SDFHx1");

  const Sequence scan = scan_restore();
  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("restore-scan"));
  for (double slew : {5.0, 240.0}) {
    double table[2] = {0, 0};
    ASSERT_EQ(written_hidden(written, "CLK", when, "fall_power", slew, table), 2)
        << "the committed ff library has no CLK fall " << when << " on both supplies";
    auto spec = stimulus_event(cell, *stimulus, stimulus->state, slew * ps, 0.72e-15);
    spec.conditioning = scan;
    const auto result = bench.event(spec);
    ASSERT_TRUE(result.ok) << result.message;
    char label[96];
    std::snprintf(label, sizeof label, "ff SDFHx1 CLK %s fall_power at %.0f ps, scan re-store", when.c_str(), slew);
    expect_within_bound(label, result, table);
  }
}

// The entries of a hidden point serve the scan route of ScanRestoreAtFf at ff and 5 ps, which the
// point does not run itself (its edges are 20 ps of the kit's driver waveform at other times): by the
// issue's runs the conditioning reads 0.834 fJ and the functional history 0.868 fJ, so entries blended
// over those two alone (0.851 fJ) miss the scan route's 0.796 fJ by 1.1 times the bound.
TEST(FunctionalHistory, HiddenPointServesRestoredHistory) {
  auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "SDFHx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const auto stimuli = derive_stimuli(cell);
  const Stimulus* stimulus = find_hidden(stimuli, "CLK", "(!D * SE * SI * !QN)", false);
  ASSERT_NE(stimulus, nullptr);
  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("restore-point"));
  const double load = 0.72e-15;
  const auto point = hidden_point(bench, cell, *stimulus, 5 * ps, load);
  ASSERT_TRUE(point.message.empty()) << point.message;
  for (const auto& history : point.energies) std::printf("  %s %.4f fJ\n", history.history.c_str(), history.vdd + history.vss);
  EXPECT_LE(point.blend.ratio, 1);
  auto spec = stimulus_event(cell, *stimulus, stimulus->state, 5 * ps, load);
  spec.conditioning = scan_restore();
  const auto result = bench.event(spec);
  ASSERT_TRUE(result.ok) << result.message;
  const double written[2] = {point.blend.vdd, point.blend.vss};
  expect_within_bound("ff SDFHx1 CLK (!D * SE * SI * !QN) fall at 5 ps, scan route against the point's entries", result, written);
}
