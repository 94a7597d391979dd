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
#include "characterise/simulate.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;

// the playback bound, in fJ
constexpr double relative_bound = 0.05;
constexpr double absolute_bound = 0.05;

liberty::Group committed_cell(const std::string& corner, const std::string& cell) {
  const auto library = liberty::parse_file(source_folder() + "/liberty/asap7/" + corner + "/" + cell + ".lib");
  for (const auto* group : library.children("cell")) return *group;
  throw std::runtime_error("no cell in the committed " + corner + " " + cell);
}

// A hidden event of the committed library, played back from each history of its state: each supply's
// table and their sum must hold every history within the playback bound.
struct HiddenCase {
  std::string pin, when;
  bool rise;
  double slew;   // ps
};

void play_hidden(const std::string& corner, const std::string& name, const std::vector<HiddenCase>& cases) {
  auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", corner), name);
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const auto written = committed_cell(corner, name);
  const auto stimuli = derive_stimuli(cell);
  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("functional-" + corner + "-" + name));
  const double load = setup.header.power_loads.front() * setup.header.capacitance_unit;

  for (const auto& item : cases) {
    const Stimulus* stimulus = nullptr;
    for (const auto& candidate : stimuli)
      if (candidate.kind == ArcKind::hidden && candidate.pin == item.pin && candidate.when == item.when && candidate.rise == item.rise)
        stimulus = &candidate;
    ASSERT_NE(stimulus, nullptr) << item.pin << " " << item.when;
    const std::string kind = item.rise ? "rise_power" : "fall_power";
    double table[2] = {0, 0};
    for (const auto* group : written.child("pin", item.pin)->children("internal_power")) {
      if (group->get_or("when", "") != item.when || !group->child(kind)) continue;
      table[group->get("related_pg_pin") == "VSS"] = liberty::read_table(*group->child(kind)).lookup(item.slew);
    }
    const auto histories = state_histories(cell, stimulus->state);
    for (const auto& history : histories) {
      auto spec = stimulus_event(cell, *stimulus, stimulus->state, item.slew * ps, load);
      spec.conditioning = history.sequence;
      const auto result = bench.event(spec);
      ASSERT_TRUE(result.ok) << result.message;
      const double vdd = result.energy.energy_vdd * 1e15, vss = result.energy.energy_vss * 1e15;
      const double pairs[3][2] = {{vdd, table[0]}, {vss, table[1]}, {vdd + vss, table[0] + table[1]}};
      const char* labels[3] = {"VDD", "VSS", "sum"};
      for (int k = 0; k < 3; ++k) {
        const double bound = std::max(relative_bound * std::fabs(pairs[k][0]), absolute_bound);
        const double ratio = std::fabs(pairs[k][1] - pairs[k][0]) / bound;
        std::printf("%s %s %s %s %s at %.1f ps, %s: direct %.4f written %.4f fJ, ratio %.3f\n", corner.c_str(), name.c_str(),
                    item.pin.c_str(), item.when.c_str(), kind.c_str(), item.slew, (history.name + " " + labels[k]).c_str(),
                    pairs[k][0], pairs[k][1], ratio);
        EXPECT_LE(ratio, 1) << item.pin << " " << item.when << " " << kind << " " << history.name << " " << labels[k];
      }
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
  const auto written_cell = committed_cell("ss", "DFFASRHQNx1");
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

// CLK falling with SI selected and SE falling with CLK high, at ff.
TEST(FunctionalHistory, ScanHiddenEnergiesAtFf) {
  play_hidden("ff", "SDFHx1", {{"CLK", "(D * SE * !SI * QN)", false, 272.9}, {"SE", "(CLK * D * !SI * QN)", false, 11.0}});
}
