// DFFASRHQNx1's recovery of RESETN and a non-sequential hold between its controls at tt, each against
// a sweep of the control's edge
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

class AsyncSweep : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DFFASRHQNx1"));
    cell_ = std::make_unique<SequentialCell>(read_cell(skeleton_cell(liberty::parse_file(setup_->skeleton_path))));
    folder_ = cases::run_folder("async-sweep");
  }
  static void TearDownTestSuite() {
    cell_.reset();
    setup_.reset();
  }

  static double searched(const std::string& arc) {
    return sweeps::searched_alone(*setup_, *cell_, arc, slew, folder_ + "/search");
  }

  static double half_swing(bool rise) { return sweeps::half_swing(setup_->header, slew, rise); }
  static double load() { return constraint_load(setup_->header) * setup_->header.capacitance_unit; }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<SequentialCell> cell_;
  static std::string folder_;
};

std::unique_ptr<characterise::Setup> AsyncSweep::setup_;
std::unique_ptr<SequentialCell> AsyncSweep::cell_;
std::string AsyncSweep::folder_;

}  // namespace

// RESETN, held low with D and SETN high, is released x before CLK rises: the edge stores D's 1 and QN
// falls. The kit's table has -29.8 ps here, so the release may come after the clock edge.
//
// The conditioning clocks the cell once with RESETN low, as the characteriser's does. With RESETN
// pulled low from the start and no clock pulse, the cell recovers faster: CLK to QN at x = -30 ps was
// 101.2 ps against 106.9 ps, and the sweep still passed 2 ps below the searched value, so the written
// table is the later of the two.
TEST_F(AsyncSweep, ResetRecoveryEntryMatchesAReleaseSweep) {
  const double value = searched("DFFASRHQNx1_ASAP7_75t_R/RESETN->CLK/recovery_rising/(D*SETN)/rise");
  Bench bench(*setup_, "sweep", {"CLK", "D", "RESETN", "SETN"}, {"QN"}, folder_ + "/recovery-sweep");
  Sequence conditioning;   // a clock pulse under RESETN asserted: QN high
  conditioning.initial = {{"CLK", false}, {"D", true}, {"RESETN", false}, {"SETN", true}};
  conditioning.edges = {{"CLK", {100 * ps, true, 80 * ps, false}}, {"CLK", {250 * ps, false, 80 * ps, false}}};
  conditioning.stop = 550 * ps;
  conditioning.expect = {{"QN", true}};

  const double clock_start = 300 * ps;
  const double clock_half = clock_start + half_swing(true);
  auto at = [&](double x) {
    const double release_start = clock_half - x - half_swing(true);
    const std::vector<PinEdge> edges = {{"CLK", {clock_start, true, slew}}, {"RESETN", {release_start, true, slew}}};
    return sweeps::read(bench, conditioning, edges, load(), 700 * ps, measure::OutputEdge::fall, clock_half);
  };
  const double first = sweeps::first_pass(at, 250 * ps, value, measure::OutputEdge::fall,
                                          {"reset release sweep", "QN", "CLK to QN", "", "searched"}, true);
  std::printf("searched recovery_rising of RESETN when (D*SETN) %.3f ps, first pass of the sweep %.3f ps\n", value / ps,
              first / ps);
  // the search ends on a 0.5 ps bracket, and the sweep puts the boundary in (first - 0.25 ps, first]
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}

// Both controls held low with CLK high and D low (QN low, as clear_preset_var1 says), SETN is released
// and RESETN x after it: QN rises with SETN's release and RESETN must not pull it back. The kit's table
// has 2.1 ps here.
TEST_F(AsyncSweep, NonSequentialHoldEntryMatchesAReleaseSweep) {
  const double value = searched("DFFASRHQNx1_ASAP7_75t_R/RESETN->SETN/non_seq_hold_rising/CLK/rise");
  Bench bench(*setup_, "sweep", {"CLK", "D", "RESETN", "SETN"}, {"QN"}, folder_ + "/non-seq-sweep");
  Sequence conditioning;   // SETN then RESETN asserted: QN low
  conditioning.initial = {{"CLK", true}, {"D", false}, {"RESETN", true}, {"SETN", true}};
  conditioning.edges = {{"SETN", {100 * ps, false, 80 * ps, false}}, {"RESETN", {250 * ps, false, 80 * ps, false}}};
  conditioning.stop = 600 * ps;
  conditioning.expect = {{"QN", false}};

  const double set_start = 300 * ps;
  const double set_half = set_start + half_swing(true);
  auto at = [&](double x) {
    const double release_start = set_half + x - half_swing(true);
    const std::vector<PinEdge> edges = {{"SETN", {set_start, true, slew}}, {"RESETN", {release_start, true, slew}}};
    return sweeps::read(bench, conditioning, edges, load(), 800 * ps, measure::OutputEdge::rise, set_half);
  };
  const double first = sweeps::first_pass(at, 250 * ps, value, measure::OutputEdge::rise,
                                          {"control race sweep", "QN", "SETN to QN", "", "searched"}, true);
  std::printf("searched non_seq_hold_rising of RESETN to SETN when CLK %.3f ps, first pass of the sweep %.3f ps\n",
              value / ps, first / ps);
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}
