// DHLx1's setup at tt against sweeps of the data edge at two CLK high times
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/simulate.hpp"
#include "measure/measure.hpp"
#include "sweep_support.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;
constexpr double slew = 40 * ps;

class LatchSweep : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DHLx1"));
    folder_ = cases::run_folder("latch-sweep");
  }
  static void TearDownTestSuite() { setup_.reset(); }

  // the written entry at the 40 ps slews
  static double written(const std::string& kind, const std::string& timing_type) {
    Sweep sweep;
    sweep.slews = {40};
    auto tables = simulate_cell(*setup_, "setup", folder_ + "/setup", sweep);
    for (const auto& failure : tables.failures) ADD_FAILURE() << failure.arc << " " << failure.point << ": " << failure.message;
    for (const auto& entry : tables.entries) {
      if (entry.pin != "D" || entry.kind != kind || entry.timing_type != timing_type || !entry.when.empty()) continue;
      for (const auto& point : tables.constraint_points)
        if (point.arc == entry.arc)
          std::printf("search: bracket [%.3f, %.3f] ps, reference D to Q %.3f ps, %d runs\n", point.fail_end,
                      point.pass_end, point.reference_delay, point.runs);
      return entry.values.at(0) * ps;
    }
    ADD_FAILURE() << "no " << kind << " of D " << timing_type;
    return 0;
  }

  static double half_swing(bool rise) { return sweeps::half_swing(setup_->header, slew, rise); }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::string folder_;
};

std::unique_ptr<characterise::Setup> LatchSweep::setup_;
std::string LatchSweep::folder_;

}  // namespace

// D falls x before CLK falls, the latch closes on the 0, and Q falls with D
TEST_F(LatchSweep, SetupFallEntryMatchesADataEdgeSweepAtTwoHighTimes) {
  const double value = written("fall_constraint", "setup_falling");
  Bench bench(*setup_, "sweep", {"CLK", "D"}, {"Q"}, folder_ + "/data-sweep");
  Sequence conditioning;   // D high stored by a CLK pulse: Q high, CLK low
  conditioning.initial = {{"CLK", false}, {"D", true}};
  conditioning.edges = {{"CLK", {100 * ps, true, 80 * ps, false}}, {"CLK", {250 * ps, false, 80 * ps, false}}};
  conditioning.stop = 600 * ps;
  conditioning.expect = {{"Q", true}};

  // The CLK rising edge is placed in the trial rather than in the conditioning, because a restart
  // from a conditioned state with CLK high carries a latch that has settled open, whatever the
  // high time. The latch then opens on the stored 1.
  const double clock_start = 620 * ps;
  const double clock_half = clock_start + half_swing(false);
  const double length = clock_half + 300 * ps;
  const double load = constraint_load(setup_->header) * setup_->header.capacitance_unit;
  auto at = [&](double x, double high_time) {
    const double rise_start = clock_half - high_time - half_swing(true);
    const double data_half = clock_half - x;
    const std::vector<PinEdge> edges = {{"CLK", {rise_start, true, slew}},
                                        {"CLK", {clock_start, false, slew}},
                                        {"D", {data_half - half_swing(false), false, slew}}};
    return sweeps::read(bench, conditioning, edges, load, length, measure::OutputEdge::fall, data_half);
  };

  // The reference has D falling 250 ps before CLK falls, so it needs a latch open for longer than
  // that. It is taken at a 500 ps high time and serves both sweeps.
  const sweeps::Reading reference = at(250 * ps, 500 * ps);
  ASSERT_TRUE(reference.settled && reference.delay);
  std::printf("reference: x = 250.00 ps at a 500 ps high time  D to Q %.3f ps\n", *reference.delay / ps);

  std::vector<double> firsts;
  for (double high_time : {100 * ps, 250 * ps}) {
    char what[64];
    std::snprintf(what, sizeof what, "high %3.0f ps", high_time / ps);
    firsts.push_back(sweeps::first_pass([&](double x) { return at(x, high_time); }, reference, value,
                                        measure::OutputEdge::fall, {what, "Q", "D to Q", what}));
    std::printf("written setup_falling fall_constraint %.3f ps, first pass at a %.0f ps high time %.3f ps\n", value / ps,
                high_time / ps, firsts.back() / ps);
    // the search ends on a 0.5 ps bracket, and the sweep puts the boundary in (first - 0.25 ps, first]
    EXPECT_LE(std::fabs(value - firsts.back()), 0.5 * ps + 1e-3 * ps) << what;
  }
  EXPECT_LE(std::fabs(firsts[0] - firsts[1]), 0.5 * ps) << "the first pass moves with the CLK high time";
}
