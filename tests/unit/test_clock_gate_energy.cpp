#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/simulate.hpp"
#include "measure/measure.hpp"
#include "ramp_support.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;
constexpr double slew = 40 * ps;

// The deck and the characteriser agree to 0.0007 fJ, of which the driver waveform's shape accounts
// for 0.0005 fJ (CLK falling) and 0.0001 fJ (rising). The bench may also close its window with up to
// Bench::residual_limit (0.005 fJ) still to come, so we allow 0.01 fJ. A start that skips the CLK fall
// before the rise moves the rise figures by 0.020 fJ (VSS) and 0.022 fJ (VDD), the open gate's fall
// sits 0.25 fJ (VSS) and 0.32 fJ (VDD) away, and the two supplies swapped sit 0.4 fJ away.
constexpr double tolerance = 0.01e-15;

const std::string shut_when = "(!ENA * !SE * !GCLK)";
const std::string open_when = "(ENA * !SE * !GCLK)";

using ramps::number;
using ramps::points;

// a written hidden figure of CLK, in joules
double written(const TableSet& tables, bool rise, const std::string& when, const std::string& supply) {
  const std::string kind = rise ? "rise_power" : "fall_power";
  for (const auto& entry : tables.entries)
    if (entry.kind == kind && entry.pin == "CLK" && entry.related_pin.empty() && entry.when == when &&
        entry.related_pg_pin == supply)
      return entry.values.at(0) * 1e-15;
  ADD_FAILURE() << "no " << kind << " of CLK when \"" << when << "\" on " << supply;
  return std::nan("");
}

// ICGx2 with ENA and SE low and plain linear ramps on CLK. CLK starts high and falls at 100 ps, which
// opens the latch on the 0, and the measured rise comes at 1 ns; the measured fall comes at 2 ns after
// a rise at 1 ns. The deck starts from uic, as the other ramp decks do, and the opening fall sets the
// state.
//
// With CLK low from the uic start instead, IQ is still 0, but three stack nodes that float while CLK
// is low (between M8 and M9, M10 and M11, M18 and M19) are left at -0.10 V and 0.78 V and take
// nanoseconds to leak back. `open_first` false builds that start, to show that the tolerance catches it.
//
// The charges are split as measure::event_energy does, with the leakage read after the window. GCLK
// holds low, so no load charge is taken off.
measure::EventEnergy ramp_energy(const Setup& setup, bool rise, bool open_first = true) {
  const double vdd = setup.header.voltage;
  const double load = setup.header.delay_loads.front() * setup.header.capacitance_unit;
  const double edge_at = rise ? 1e-9 : 2e-9;
  const double window = 500 * ps;
  const double stop = edge_at + 2 * window;
  const double step = 0.5 * ps;

  // deck
  const double ramp = slew / ((setup.header.slew_upper_rise - setup.header.slew_lower_rise) / 100);
  std::vector<std::pair<double, double>> clock = {{0, 0}};
  if (open_first) clock = {{0, vdd}, {100 * ps, vdd}, {100 * ps + ramp, 0}};
  if (!rise) clock.insert(clock.end(), {{1e-9, 0}, {1e-9 + ramp, vdd}});
  clock.insert(clock.end(), {{edge_at, rise ? 0 : vdd}, {edge_at + ramp, rise ? vdd : 0}});
  const auto deck = ramps::kit_deck(setup, "clock_gate_ramp.sp",
                                    {{"$MODELS", setup.config.models},
                                     {"$TEMP", number(setup.temperature())},
                                     {"$VDD", number(vdd)},
                                     {"$LOAD", number(load)},
                                     {"$CLOCK", points(clock)}});

  // run
  const std::string name = std::string("clock-gate-") + (rise ? "rise" : "fall") + (open_first ? "" : "-closed-start");
  const auto run = ramps::run_transient(setup, deck, name, step, stop, "v(gclk)");
  EXPECT_TRUE(run.ok) << name << ": " << run.message;
  if (!run.ok) return {};
  const auto& time = run.vectors.at("time");
  const auto& gclk = run.vectors.at("v(gclk)");

  // GCLK low from the opening fall on
  double highest = 0;
  for (std::size_t k = 0; k < time.size(); ++k)
    if (time[k] >= 500 * ps) highest = std::max(highest, gclk[k]);
  EXPECT_LT(highest, 0.1 * vdd) << name;

  return ramps::window_energy(run, edge_at, window, stop, vdd, load, measure::OutputEdge::none);
}

class ClockGateEnergy : public ::testing::Test {
 protected:
  // One libngspice session lives at a time, and simulate_cell closes its bench before it returns.
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "ICGx2"));
    Sweep sweep;
    sweep.slews = {40};
    tables_ = simulate_cell(*setup_, "hidden_clock", cases::run_folder("clock-gate-energy"), sweep);
    ramp_rise_ = ramp_energy(*setup_, true);
    ramp_fall_ = ramp_energy(*setup_, false);
    closed_start_rise_ = ramp_energy(*setup_, true, false);
  }
  static void TearDownTestSuite() { setup_.reset(); }

  static void report(bool rise, const measure::EventEnergy& ramp) {
    std::printf("CLK %s when %s: written VDD %.4f VSS %.4f fJ, plain ramp VDD %.4f VSS %.4f fJ\n",
                rise ? "rise" : "fall", shut_when.c_str(), written(tables_, rise, shut_when, "VDD") * 1e15,
                written(tables_, rise, shut_when, "VSS") * 1e15, ramp.energy_vdd * 1e15, ramp.energy_vss * 1e15);
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static TableSet tables_;
  static measure::EventEnergy ramp_rise_, ramp_fall_, closed_start_rise_;
};

std::unique_ptr<characterise::Setup> ClockGateEnergy::setup_;
TableSet ClockGateEnergy::tables_;
measure::EventEnergy ClockGateEnergy::ramp_rise_, ClockGateEnergy::ramp_fall_, ClockGateEnergy::closed_start_rise_;

}  // namespace

TEST_F(ClockGateEnergy, ShutGateClockRiseMatchesPlainRamp) {
  for (const auto& failure : tables_.failures) ADD_FAILURE() << failure.arc << " " << failure.point << ": " << failure.message;
  report(true, ramp_rise_);
  std::printf("CLK rise from a start without the opening fall: plain ramp VDD %.4f VSS %.4f fJ\n",
              closed_start_rise_.energy_vdd * 1e15, closed_start_rise_.energy_vss * 1e15);
  const double vdd = written(tables_, true, shut_when, "VDD");
  const double vss = written(tables_, true, shut_when, "VSS");

  EXPECT_NEAR(vdd, ramp_rise_.energy_vdd, tolerance);
  EXPECT_NEAR(vss, ramp_rise_.energy_vss, tolerance);

  // the start without the opening fall, the falling edge and the supplies swapped all miss
  EXPECT_GT(std::fabs(vdd - closed_start_rise_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(vss - closed_start_rise_.energy_vss), tolerance);
  EXPECT_GT(std::fabs(written(tables_, false, shut_when, "VDD") - ramp_rise_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(written(tables_, false, shut_when, "VSS") - ramp_rise_.energy_vss), tolerance);
  EXPECT_GT(std::fabs(vss - ramp_rise_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(vdd - ramp_rise_.energy_vss), tolerance);
}

TEST_F(ClockGateEnergy, ShutGateClockFallMatchesPlainRamp) {
  for (const auto& failure : tables_.failures) ADD_FAILURE() << failure.arc << " " << failure.point << ": " << failure.message;
  report(false, ramp_fall_);
  std::printf("CLK fall when %s: written VDD %.4f VSS %.4f fJ\n", open_when.c_str(),
              written(tables_, false, open_when, "VDD") * 1e15, written(tables_, false, open_when, "VSS") * 1e15);
  const double vdd = written(tables_, false, shut_when, "VDD");
  const double vss = written(tables_, false, shut_when, "VSS");

  EXPECT_NEAR(vdd, ramp_fall_.energy_vdd, tolerance);
  EXPECT_NEAR(vss, ramp_fall_.energy_vss, tolerance);

  // the open gate's when, the rising edge and the supplies swapped all miss
  EXPECT_GT(std::fabs(written(tables_, false, open_when, "VDD") - ramp_fall_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(written(tables_, false, open_when, "VSS") - ramp_fall_.energy_vss), tolerance);
  EXPECT_GT(std::fabs(written(tables_, true, shut_when, "VDD") - ramp_fall_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(written(tables_, true, shut_when, "VSS") - ramp_fall_.energy_vss), tolerance);
  EXPECT_GT(std::fabs(vss - ramp_fall_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(vdd - ramp_fall_.energy_vss), tolerance);
}
