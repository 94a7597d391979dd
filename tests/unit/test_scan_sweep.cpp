// SDFHx1's scan enable setup at tt against a sweep of the SE edge
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/constraint.hpp"
#include "characterise/simulate.hpp"
#include "liberty/liberty.hpp"
#include "measure/measure.hpp"
#include "sweep_support.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;
constexpr double slew = 40 * ps;

class ScanSweep : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "SDFHx1"));
    cell_ = std::make_unique<SequentialCell>(read_cell(skeleton_cell(liberty::parse_file(setup_->skeleton_path))));
    folder_ = cases::run_folder("scan-sweep");
  }
  static void TearDownTestSuite() {
    cell_.reset();
    setup_.reset();
  }

  static double searched(const std::string& arc) {
    return sweeps::searched_alone(*setup_, *cell_, arc, slew, folder_ + "/search");
  }

  static double half_swing(bool rise) { return sweeps::half_swing(setup_->header, slew, rise); }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<SequentialCell> cell_;
  static std::string folder_;
};

std::unique_ptr<characterise::Setup> ScanSweep::setup_;
std::unique_ptr<SequentialCell> ScanSweep::cell_;
std::string ScanSweep::folder_;

}  // namespace

// SE rises x before CLK rises with D high and SI low: the flip-flop takes SI's 0 instead of D's 1,
// and QN rises
TEST_F(ScanSweep, ScanEnableSetupEntryMatchesAnEdgeSweep) {
  const double value = searched("SDFHx1_ASAP7_75t_R/SE->CLK/setup_rising/(D*!SI)/rise");
  Bench bench(*setup_, "sweep", {"CLK", "D", "SE", "SI"}, {"QN"}, folder_ + "/enable-sweep");
  Sequence conditioning;   // D's 1 stored by a CLK pulse with SE low: QN low
  conditioning.initial = {{"CLK", false}, {"D", true}, {"SE", false}, {"SI", false}};
  conditioning.edges = {{"CLK", {100 * ps, true, 80 * ps, false}}, {"CLK", {250 * ps, false, 80 * ps, false}}};
  conditioning.stop = 600 * ps;
  conditioning.expect = {{"QN", false}};

  const double clock_start = 300 * ps;
  const double clock_half = clock_start + half_swing(true);
  const double load = constraint_load(setup_->header) * setup_->header.capacitance_unit;
  auto at = [&](double x) {
    const double enable_start = clock_half - x - half_swing(true);
    const std::vector<PinEdge> edges = {{"CLK", {clock_start, true, slew}}, {"SE", {enable_start, true, slew}}};
    return sweeps::read(bench, conditioning, edges, load, 700 * ps, measure::OutputEdge::rise, clock_half);
  };
  const double first = sweeps::first_pass(at, 250 * ps, value, measure::OutputEdge::rise,
                                          {"scan enable sweep", "QN", "CLK to QN", "", "searched"}, true);
  std::printf("searched setup_rising rise_constraint of SE when (D*!SI) %.3f ps, first pass of the sweep %.3f ps\n",
              value / ps, first / ps);
  // the search ends on a 0.5 ps bracket, and the sweep puts the boundary in (first - 0.25 ps, first]
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}

// SDFHx1's low pulse storing a 1 at a 5 ps CLK slew, in the state where the search of the first state
// alone was short (CLK high, D high, SE and SI low): the committed table lets the cell store the 1
// there, and 2 ps less does not. This state sets the entry, so the written value lies on its
// boundary: the pushout there was 0.0999 against the bound of 0.1 at tt.
TEST_F(ScanSweep, LowPulseStoringAOneHoldsInTheStateThatWasShort) {
  const std::string when = "(D * SE * SI) + (D * !SE) + (!D * SE * SI)";
  const std::string arc = "SDFHx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/" + compact(when) + "/fall";
  const auto stimuli = constraint_stimuli(*cell_);
  const ConstraintStimulus* stimulus = nullptr;
  for (const auto& candidate : stimuli)
    if (candidate.arc == arc && candidate.state_name == "(CLK * D * !SE * !SI * QN)") stimulus = &candidate;
  ASSERT_NE(stimulus, nullptr);

  const auto library = liberty::parse_file(crossrun::characterise::source_folder() + "/liberty/asap7/tt/SDFHx1.lib");
  const liberty::Group* table = nullptr;
  for (const auto* cell : library.children("cell"))
    if (const auto* clock = cell->child("pin", "CLK"))
      for (const auto* timing : clock->children("timing"))
        if (timing->get_or("timing_type", "") == "min_pulse_width" && timing->get_or("when", "") == when)
          table = timing->child("fall_constraint");
  ASSERT_NE(table, nullptr) << "the committed tt library has no low pulse storing a 1";
  const double pulse_slew = 5 * ps;
  const double written = liberty::read_table(*table).lookup(pulse_slew / ps) * ps;

  const auto& header = setup_->header;
  Bench bench(*setup_, stimulus->group, cell_->inputs, {cell_->output}, folder_ + "/short-state");
  const double load = constraint_load(header) * header.capacitance_unit;
  ConstraintProbe probe(bench, *cell_, *stimulus, pulse_slew, pulse_slew, load, header,
                        setup_->config.max_step_scale / setup_->config.step_divisor);
  ASSERT_TRUE(probe.message().empty()) << probe.message();
  const Trial at_written = probe(written), shorter = probe(written - 2 * ps);
  std::printf("written %.3f ps: measure %.4f (%s); 2 ps less: measure %.4f (%s)\n", written / ps, at_written.measure,
              at_written.pass ? "pass" : "fail", shorter.measure, shorter.pass ? "pass" : "fail");
  EXPECT_TRUE(at_written.message.empty()) << at_written.message;
  EXPECT_TRUE(at_written.pass);
  EXPECT_FALSE(shorter.pass);
}
