// ICGx2's enable setup at tt against a sweep of the enable edge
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

class ClockGateSweep : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "ICGx2"));
    folder_ = cases::run_folder("clock-gate-sweep");
  }
  static void TearDownTestSuite() { setup_.reset(); }

  // the written entry at the 40 ps slews
  static double written(const std::string& pin, const std::string& kind, const std::string& timing_type,
                        const std::string& when) {
    Sweep sweep;
    sweep.slews = {40};
    auto tables = simulate_cell(*setup_, "setup", folder_ + "/setup", sweep);
    for (const auto& failure : tables.failures) ADD_FAILURE() << failure.arc << " " << failure.point << ": " << failure.message;
    for (const auto& entry : tables.entries)
      if (entry.pin == pin && entry.kind == kind && entry.timing_type == timing_type && entry.when == when)
        return entry.values.at(0) * ps;
    ADD_FAILURE() << "no " << kind << " of " << pin << " " << timing_type << " when \"" << when << "\"";
    return 0;
  }

  static double half_swing(bool rise) { return sweeps::half_swing(setup_->header, slew, rise); }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::string folder_;
};

std::unique_ptr<characterise::Setup> ClockGateSweep::setup_;
std::string ClockGateSweep::folder_;

}  // namespace

// ENA rises x before CLK rises, the open latch takes the 1, and GCLK follows CLK up
TEST_F(ClockGateSweep, EnableSetupEntryMatchesAnEnableEdgeSweep) {
  const double value = written("ENA", "rise_constraint", "setup_rising", "!SE");
  Bench bench(*setup_, "sweep", {"CLK", "ENA", "SE"}, {"GCLK"}, folder_ + "/enable-sweep");
  Sequence conditioning;   // CLK falls with ENA and SE low: the latch opens on the 0 and GCLK is low
  conditioning.initial = {{"CLK", true}, {"ENA", false}, {"SE", false}};
  conditioning.edges = {{"CLK", {100 * ps, false, 80 * ps, false}}};
  conditioning.stop = 450 * ps;
  conditioning.expect = {{"GCLK", false}};

  const double clock_start = 300 * ps;
  const double clock_half = clock_start + half_swing(true);
  const double load = constraint_load(setup_->header) * setup_->header.capacitance_unit;
  auto at = [&](double x) {
    const double enable_start = clock_half - x - half_swing(true);
    const std::vector<PinEdge> edges = {{"CLK", {clock_start, true, slew}}, {"ENA", {enable_start, true, slew}}};
    return sweeps::read(bench, conditioning, edges, load, 700 * ps, measure::OutputEdge::rise, clock_half);
  };
  const double first = sweeps::first_pass(at, 250 * ps, value, measure::OutputEdge::rise,
                                          {"enable sweep", "GCLK", "CLK to GCLK", "", "written"}, true);
  std::printf("written setup_rising rise_constraint of ENA when !SE %.3f ps, first pass of the sweep %.3f ps\n",
              value / ps, first / ps);
  // the search ends on a 0.5 ps bracket, and the sweep puts the boundary in (first - 0.25 ps, first]
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}
