#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/config.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"
#include "measure/measure.hpp"
#include "ramp_support.hpp"
#include "test_support.hpp"

using namespace crossrun;

namespace {

constexpr double ps = 1e-12;
constexpr double fJ = 1e-15;

// clock
constexpr double opening_fall = 100 * ps;
constexpr double first_rise = 1000 * ps;
constexpr double period = 1000 * ps;
constexpr int periods = 4;
constexpr double step = 0.5 * ps;
constexpr double settled = 100 * ps;  // the end of each half period read as leakage

// Two successive periods whose supply charges, times VDD, differ by less than this are taken as
// the periodic steady state.
constexpr double steady_limit = 0.001 * fJ;

// Each of the four tables may leave up to 0.005 fJ still to come when its window closes, and the rise
// pair sits 0.012 fJ above the rise half of this cycle, a gap we have not traced. With 0.003 fJ for the
// ramp's shape, the step and the side state, we allow 0.025 fJ.
constexpr double tolerance = 0.025 * fJ;
// one table against its half: the window's 0.005 fJ and the untraced rise gap of up to 0.0071 fJ
constexpr double table_tolerance = 0.0125 * fJ;

const std::string cell_name = "ICGx2_ASAP7_75t_R";
const std::string enabled_when = "(ENA) + (!ENA * SE)";

// one CLK to GCLK internal_power table of the enabled gate
const liberty::Group& power_table(const liberty::Group& library, const std::string& kind, const std::string& pg_pin) {
  const liberty::Group* cell = library.child("cell", cell_name);
  if (!cell) throw std::runtime_error("no cell " + cell_name);
  const liberty::Group* pin = cell->child("pin", "GCLK");
  if (!pin) throw std::runtime_error(cell_name + " has no pin GCLK");
  for (const liberty::Group* power : pin->children("internal_power")) {
    if (power->get_or("related_pin", "") != "CLK" || power->get_or("when", "") != enabled_when ||
        power->get_or("related_pg_pin", "") != pg_pin)
      continue;
    if (const liberty::Group* table = power->child(kind)) return *table;
  }
  throw std::runtime_error(cell_name + "/GCLK from CLK when \"" + enabled_when + "\" has no " + kind + " on " + pg_pin);
}

struct FourTables {
  double rise_vdd = 0, rise_vss = 0, fall_vdd = 0, fall_vss = 0;  // joules
  double rise() const { return rise_vdd + rise_vss; }
  double sum() const { return rise() + fall_vdd + fall_vss; }
};

// read in fJ, returned in joules
FourTables four_tables(const liberty::Group& library, double slew, double load) {
  auto at = [&](const std::string& kind, const std::string& pg_pin) {
    return liberty::read_table(power_table(library, kind, pg_pin)).lookup(slew, load) * fJ;
  };
  FourTables tables;
  tables.rise_vdd = at("rise_power", "VDD");
  tables.rise_vss = at("rise_power", "VSS");
  tables.fall_vdd = at("fall_power", "VDD");
  tables.fall_vss = at("fall_power", "VSS");
  return tables;
}

liberty::Group our_library() {
  return liberty::parse_file(crossrun::characterise::source_folder() + "/liberty/asap7/tt/ICGx2.lib");
}

struct Cycle {
  std::vector<double> charge_vdd, charge_vss;  // each period's raw charge, coulombs
  double leakage_vdd = 0, leakage_vss = 0;     // over the last period, coulombs
  double energy_vdd = 0, energy_vss = 0;       // the last period, joules
  FourTables halves;                           // the last period split at the CLK fall
  double total() const { return energy_vdd + energy_vss; }
};

// ICGx2 with ENA high and SE low and plain linear ramps on CLK. CLK starts high and falls at 100 ps,
// which opens the latch on the 1, as the ramp decks of ClockGateEnergy do. Then come `periods` whole
// periods, each from a rise to the next, high for its first half.
//
// A plain ramp keeps the deck apart from the characteriser's waveform code. In a trial run the kit's
// driver waveform moved the cycle by 0.0002 fJ.
//
// Each period's charges are read from its rise to the next. The last one loses the leakage read at
// the end of each of its halves and C_L VDD on either supply, and is split as measure::event_energy
// splits one edge, so that its two supplies sum to VDD Q - C_L VDD^2 of a closed cycle.
Cycle run_cycle(const characterise::Setup& setup, double slew, double load) {
  const double vdd = setup.header.voltage;
  const double rise_ramp = slew / ((setup.header.slew_upper_rise - setup.header.slew_lower_rise) / 100);
  const double fall_ramp = slew / ((setup.header.slew_upper_fall - setup.header.slew_lower_fall) / 100);
  const double stop = first_rise + periods * period;

  // deck
  std::vector<std::pair<double, double>> clock = {{0, vdd}, {opening_fall, vdd}, {opening_fall + fall_ramp, 0}};
  for (int k = 0; k < periods; ++k) {
    const double rise_at = first_rise + k * period, fall_at = rise_at + period / 2;
    clock.insert(clock.end(), {{rise_at, 0}, {rise_at + rise_ramp, vdd}, {fall_at, vdd}, {fall_at + fall_ramp, 0}});
  }
  const auto deck = ramps::kit_deck(setup, "clock_gate_cycle.sp",
                                    {{"$MODELS", setup.config.models},
                                     {"$TEMP", ramps::number(setup.temperature())},
                                     {"$VDD", ramps::number(vdd)},
                                     {"$LOAD", ramps::number(load)},
                                     {"$CLOCK", ramps::points(clock)}});

  // run
  const auto run = ramps::run_transient(setup, deck, "clock-gate-cycle", step, stop, "v(gclk)");
  if (!run.ok) throw std::runtime_error("clock-gate-cycle: " + run.message);
  const auto& time = run.vectors.at("time");
  const auto& gclk = run.vectors.at("v(gclk)");
  measure::Samples vdd_current = run.vectors.at("i(vvdd)");
  for (auto& value : vdd_current) value = -value;
  const auto& vss_current = run.vectors.at("i(vvss)");

  // GCLK follows CLK in every period
  for (int k = 0; k < periods; ++k) {
    const double rise_at = first_rise + k * period, fall_at = rise_at + period / 2;
    EXPECT_GT(measure::value_at(time, gclk, fall_at), 0.99 * vdd) << "period " << k;
    EXPECT_LT(measure::value_at(time, gclk, rise_at + period), 0.01 * vdd) << "period " << k;
  }

  // charges
  Cycle cycle;
  for (int k = 0; k < periods; ++k) {
    const double from = first_rise + k * period;
    cycle.charge_vdd.push_back(measure::integrate(time, vdd_current, from, from + period));
    cycle.charge_vss.push_back(measure::integrate(time, vss_current, from, from + period));
  }

  // each half of the last period less its own leakage
  const double last = first_rise + (periods - 1) * period, high_end = last + period / 2;
  auto half = [&](const measure::Samples& current, double from, double to) {
    return measure::integrate(time, current, from, to) - measure::average(time, current, to - settled, to) * (to - from);
  };
  const double load_charge = load * vdd;
  cycle.halves.rise_vdd = vdd * (half(vdd_current, last, high_end) - load_charge) / 2;
  cycle.halves.rise_vss = vdd * half(vss_current, last, high_end) / 2;
  cycle.halves.fall_vdd = vdd * half(vdd_current, high_end, stop) / 2;
  cycle.halves.fall_vss = vdd * (half(vss_current, high_end, stop) - load_charge) / 2;

  // the whole period
  auto leakage = [&](const measure::Samples& current) {
    return (measure::average(time, current, high_end - settled, high_end) +
            measure::average(time, current, stop - settled, stop)) * period / 2;
  };
  cycle.leakage_vdd = leakage(vdd_current);
  cycle.leakage_vss = leakage(vss_current);
  cycle.energy_vdd = vdd * (cycle.charge_vdd.back() - cycle.leakage_vdd - load_charge) / 2;
  cycle.energy_vss = vdd * (cycle.charge_vss.back() - cycle.leakage_vss - load_charge) / 2;
  return cycle;
}

}  // namespace

TEST(ClockGateCycle, EnabledCycleMatchesTheFourTables) {
  const auto env = characterise::environment();
  const auto setup = characterise::make_setup(env, characterise::reference_config(env, "asap7", "tt"), "ICGx2");
  const double vdd = setup.header.voltage;

  // the middle point of the written grid
  const liberty::Group ours = our_library();
  const auto grid = liberty::read_table(power_table(ours, "rise_power", "VDD"));
  ASSERT_EQ(grid.index_1.size(), 7u);
  ASSERT_EQ(grid.index_2.size(), 7u);
  const double slew = grid.index_1[3], load = grid.index_2[3];
  const double load_farads = load * setup.header.capacitance_unit;

  const FourTables written = four_tables(ours, slew, load);
  const FourTables kit = four_tables(liberty::parse_file(liberty::kit_header_path(env.flow_home, "asap7", "tt")), slew, load);
  const Cycle cycle = run_cycle(setup, slew * setup.header.time_unit, load_farads);

  // steady state
  const std::size_t n = cycle.charge_vdd.size();
  const double drift_vdd = vdd * std::fabs(cycle.charge_vdd[n - 1] - cycle.charge_vdd[n - 2]);
  const double drift_vss = vdd * std::fabs(cycle.charge_vss[n - 1] - cycle.charge_vss[n - 2]);
  std::printf("slew %g ps, load %g fF; periods of %g ps, each VDD Q on VDD and VSS in fJ:", slew, load, period / ps);
  for (std::size_t k = 0; k < n; ++k)
    std::printf(" %.5f/%.5f", vdd * cycle.charge_vdd[k] / fJ, vdd * cycle.charge_vss[k] / fJ);
  std::printf("\nlast two periods differ by %.6f fJ (VDD) and %.6f fJ (VSS), limit %.4f fJ\n", drift_vdd / fJ,
              drift_vss / fJ, steady_limit / fJ);
  EXPECT_LT(drift_vdd, steady_limit);
  EXPECT_LT(drift_vss, steady_limit);

  // the first period, out of the uic start, is not yet steady
  EXPECT_GT(vdd * std::fabs(cycle.charge_vdd.front() - cycle.charge_vdd.back()), steady_limit);

  // cycle against the tables
  std::printf("cycle: VDD %.4f VSS %.4f total %.4f fJ (leakage VDD %.4f and VSS %.4f fJ, C_L VDD^2 %.4f fJ taken off)\n",
              cycle.energy_vdd / fJ, cycle.energy_vss / fJ, cycle.total() / fJ, vdd * cycle.leakage_vdd / 2 / fJ,
              vdd * cycle.leakage_vss / 2 / fJ, load_farads * vdd * vdd / fJ);
  std::printf("cycle split at the CLK fall: rise VDD %.4f VSS %.4f, fall VDD %.4f VSS %.4f fJ\n",
              cycle.halves.rise_vdd / fJ, cycle.halves.rise_vss / fJ, cycle.halves.fall_vdd / fJ,
              cycle.halves.fall_vss / fJ);
  std::printf("ours: rise VDD %.4f VSS %.4f, fall VDD %.4f VSS %.4f, sum %.4f fJ; rise tables %.4f fJ (%.1f %%)\n",
              written.rise_vdd / fJ, written.rise_vss / fJ, written.fall_vdd / fJ, written.fall_vss / fJ,
              written.sum() / fJ, written.rise() / fJ, 100 * written.rise() / written.sum());
  std::printf("kit:  rise VDD %.4f VSS %.4f, fall VDD %.4f VSS %.4f, sum %.4f fJ\n", kit.rise_vdd / fJ,
              kit.rise_vss / fJ, kit.fall_vdd / fJ, kit.fall_vss / fJ, kit.sum() / fJ);
  std::printf("cycle less ours %.4f fJ, less the kit's %.4f fJ, tolerance %.4f fJ\n",
              (cycle.total() - written.sum()) / fJ, (cycle.total() - kit.sum()) / fJ, tolerance / fJ);

  EXPECT_LT(tolerance, written.rise());
  EXPECT_NEAR(cycle.total(), written.sum(), tolerance);

  // Each table against its half of the cycle, split at the CLK fall, so that swapped edges or
  // supplies miss: the halves lay 0.0071 fJ (rise, VDD) and 0.0046 fJ (rise, VSS) from our tables,
  // while a swap moves a table by 0.5 fJ or more.
  EXPECT_NEAR(cycle.halves.rise_vdd, written.rise_vdd, table_tolerance);
  EXPECT_NEAR(cycle.halves.rise_vss, written.rise_vss, table_tolerance);
  EXPECT_NEAR(cycle.halves.fall_vdd, written.fall_vdd, table_tolerance);
  EXPECT_NEAR(cycle.halves.fall_vss, written.fall_vss, table_tolerance);

  // without the rise tables, and the kit's sum with its rise power 0, both miss
  EXPECT_GT(std::fabs(cycle.total() - (written.sum() - written.rise())), tolerance);
  EXPECT_GT(std::fabs(cycle.total() - kit.sum()), tolerance);
}

TEST(ClockGateCycle, MissingDeckThrows) {
  const auto env = characterise::environment();
  const auto setup = characterise::make_setup(env, characterise::reference_config(env, "asap7", "tt"), "ICGx2");
  EXPECT_THROW(ramps::kit_deck(setup, "clock_gate_cycle_missing.sp", {}), std::runtime_error);
}

TEST(ClockGateCycle, MissingTableThrows) {
  for (const std::string kind : {"rise_power", "fall_power"}) {
    for (const std::string pg_pin : {"VDD", "VSS"}) {
      liberty::Group library = our_library();
      for (auto& cell : library.groups)
        for (auto& pin : cell.groups)
          for (auto& power : pin.groups)
            if (power.type == "internal_power" && power.get_or("related_pg_pin", "") == pg_pin &&
                power.get_or("when", "") == enabled_when)
              power.groups.erase(std::remove_if(power.groups.begin(), power.groups.end(),
                                                [&](const liberty::Group& table) { return table.type == kind; }),
                                 power.groups.end());
      EXPECT_THROW(four_tables(library, 40, 11.52), std::runtime_error) << kind << " " << pg_pin;
    }
  }
  EXPECT_NO_THROW(four_tables(our_library(), 40, 11.52));
}
