// Second opinions on the constraint search: one setup entry and one min_pulse_width entry of
// DFFHQNx1 at tt against sweeps in 0.25 ps steps around the written value. The sweeps write their own
// conditioning, place their own edges and read CLK to QN at its first crossing, so a setup whose
// rise and fall constraints were swapped, or whose data edge went the wrong side of the clock, lands
// several picoseconds from where the sweep first passes the 10 % pushout.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>

#include "characterise/bench.hpp"
#include "characterise/constraint.hpp"
#include "characterise/simulate.hpp"
#include "measure/measure.hpp"
#include "sweep_support.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;
constexpr double slew = 40 * ps;

class ConstraintSweep : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DFFHQNx1"));
    folder_ = cases::run_folder("constraint-sweep");
  }
  static void TearDownTestSuite() { setup_.reset(); }

  // the written entry of one table of a job at the 40 ps slews
  static double written(const std::string& group, const std::string& kind, const std::string& timing_type,
                        const std::string& when) {
    Sweep sweep;
    sweep.slews = {40};
    auto tables = simulate_cell(*setup_, group, folder_ + "/" + group, sweep);
    for (const auto& failure : tables.failures) ADD_FAILURE() << failure.arc << " " << failure.point << ": " << failure.message;
    for (const auto& entry : tables.entries)
      if (entry.kind == kind && entry.timing_type == timing_type && entry.when == when) return entry.values.at(0) * ps;
    ADD_FAILURE() << "no " << kind << " of " << timing_type << " when \"" << when << "\"";
    return 0;
  }

  static double half_swing(bool rise) { return sweeps::half_swing(setup_->header, slew, rise); }

  // from the clock's half swing to QN's first fall through half VDD
  static sweeps::Reading read(Bench& bench, const Sequence& conditioning, const std::vector<PinEdge>& edges,
                              double clock_half) {
    return sweeps::read(bench, conditioning, edges, 5.76e-15, 700 * ps, measure::OutputEdge::fall, clock_half);
  }

  static double first_pass(const std::function<sweeps::Reading(double)>& at, double far, double centre,
                           const std::string& what) {
    return sweeps::first_pass(at, far, centre, measure::OutputEdge::fall, {what + " sweep", "QN", "CLK to QN", what},
                              false);
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::string folder_;
};

std::unique_ptr<characterise::Setup> ConstraintSweep::setup_;
std::string ConstraintSweep::folder_;

}  // namespace

// setup_rising rise_constraint: D rises x before CLK rises, and the stored 1 takes QN low
TEST_F(ConstraintSweep, SetupRiseEntryMatchesADataEdgeSweep) {
  const double value = written("setup", "rise_constraint", "setup_rising", "");
  Bench bench(*setup_, "sweep", {"CLK", "D"}, {"QN"}, folder_ + "/setup-sweep");
  Sequence conditioning;   // D low stored by a CLK pulse: QN high
  conditioning.initial = {{"CLK", false}, {"D", false}};
  conditioning.edges = {{"CLK", {100 * ps, true, 80 * ps, false}}, {"CLK", {250 * ps, false, 80 * ps, false}}};
  conditioning.stop = 600 * ps;
  conditioning.expect = {{"QN", true}};

  const double clock_start = 300 * ps;
  const double clock_half = clock_start + half_swing(true);
  auto at = [&](double x) {
    const double data_start = clock_half - x - half_swing(true);
    return read(bench, conditioning, {{"CLK", {clock_start, true, slew}}, {"D", {data_start, true, slew}}}, clock_half);
  };
  const double first = first_pass(at, 250 * ps, value, "setup");
  std::printf("written setup rise_constraint %.3f ps, first pass of the sweep %.3f ps\n", value / ps, first / ps);
  // the written value lies in the last 0.5 ps bracket below the boundary, which the sweep puts in
  // (first - 0.25 ps, first]
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}

// min_pulse_width rise_constraint when D: a CLK high pulse of width x stores the 1 on D and QN falls
TEST_F(ConstraintSweep, PulseWidthEntryMatchesAPulseSweep) {
  const double value = written("min_pulse_width", "rise_constraint", "min_pulse_width", "D");
  Bench bench(*setup_, "sweep", {"CLK", "D"}, {"QN"}, folder_ + "/pulse-sweep");
  Sequence conditioning;   // D low stored, then D high with CLK low: QN high
  conditioning.initial = {{"CLK", false}, {"D", false}};
  conditioning.edges = {{"CLK", {100 * ps, true, 80 * ps, false}}, {"CLK", {250 * ps, false, 80 * ps, false}},
                        {"D", {400 * ps, true, 80 * ps, false}}};
  conditioning.stop = 800 * ps;
  conditioning.expect = {{"QN", true}};

  const double rise_start = 100 * ps;
  const double rise_half = rise_start + half_swing(true);
  auto at = [&](double width) {
    const double fall_start = rise_half + width - half_swing(false);
    return read(bench, conditioning, {{"CLK", {rise_start, true, slew}}, {"CLK", {fall_start, false, slew}}}, rise_half);
  };
  const double first = first_pass(at, 400 * ps, value, "pulse");
  std::printf("written min_pulse_width rise_constraint when D %.3f ps, first pass of the sweep %.3f ps\n", value / ps,
              first / ps);
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}
