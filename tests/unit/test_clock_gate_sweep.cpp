// ICGx2's enable setup at tt against a sweep of the enable edge
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/simulate.hpp"
#include "measure/measure.hpp"
#include "stimulus/waveform.hpp"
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

  // the time after an edge's start at which it crosses half the swing
  static double half_swing(bool rise) {
    const auto& header = setup_->header;
    auto shape = stimulus::driver_edge(rise ? header.driver_rise : header.driver_fall, slew, header.time_unit);
    return shape.time_at(0.5);
  }

  struct Reading {
    bool high_at_end = false;
    std::optional<double> delay;   // from CLK's half swing to GCLK's first rise through half VDD
  };

  static Reading read(Bench& bench, const Sequence& conditioning, const std::vector<PinEdge>& edges, double clock_half) {
    TrialSpec spec;
    spec.conditioning = conditioning;
    spec.edges = edges;
    spec.load = constraint_load(setup_->header) * setup_->header.capacitance_unit;
    spec.length = 700 * ps;
    spec.max_step = 1 * ps;
    spec.output_high = false;
    auto run = bench.trial(spec);
    EXPECT_TRUE(run.ok) << run.message;
    Reading reading;
    if (!run.ok) return reading;
    const double vdd = bench.vdd();
    reading.high_at_end = run.output.back() > 0.9 * vdd;
    if (auto rise = measure::crossing(run.time, run.output, 0.5 * vdd, +1, clock_half)) reading.delay = *rise - clock_half;
    return reading;
  }

  // The first x of the sweep at which GCLK ends high and CLK to GCLK is within 10 % of the far
  // reading; every x from it on must pass.
  static double first_pass(const std::function<Reading(double)>& at, double far, double centre) {
    const Reading reference = at(far);
    EXPECT_TRUE(reference.high_at_end && reference.delay);
    if (!reference.delay) return 0;
    std::printf("enable sweep: far x = %.2f ps  CLK to GCLK %.3f ps\n", far / ps, *reference.delay / ps);
    std::optional<double> first;
    for (int k = -8; k <= 8; ++k) {
      const double x = centre + 0.25 * ps * k;
      const Reading reading = at(x);
      const bool pass = reading.high_at_end && reading.delay && *reading.delay <= 1.1 * *reference.delay;
      std::printf("enable sweep: x = %7.2f ps  GCLK %s  CLK to GCLK %s  %s\n", x / ps, reading.high_at_end ? "high" : "low ",
                  reading.delay ? (std::to_string(*reading.delay / ps) + " ps").c_str() : "-", pass ? "pass" : "fail");
      if (pass && !first) first = x;
      if (first) {
        EXPECT_TRUE(pass) << "fails at " << x / ps << " ps above its first pass";
      }
    }
    EXPECT_TRUE(first) << "no pass within 2 ps of the written value";
    return first.value_or(centre + 1e-9);
  }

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
  auto at = [&](double x) {
    const double enable_start = clock_half - x - half_swing(true);
    return read(bench, conditioning, {{"CLK", {clock_start, true, slew}}, {"ENA", {enable_start, true, slew}}}, clock_half);
  };
  const double first = first_pass(at, 250 * ps, value);
  std::printf("written setup_rising rise_constraint of ENA when !SE %.3f ps, first pass of the sweep %.3f ps\n",
              value / ps, first / ps);
  // the search ends on a 0.5 ps bracket, and the sweep puts the boundary in (first - 0.25 ps, first]
  EXPECT_LE(std::fabs(value - first), 0.5 * ps + 1e-3 * ps);
}
