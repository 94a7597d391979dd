#include <cstdio>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "cache/cache.hpp"
#include "characterise/bench.hpp"
#include "characterise/simulate.hpp"
#include "compare/deltas.hpp"
#include "compare/runfile.hpp"
#include "spice/session.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

struct Measured {
  TableSet tables;
  cache::KeyInputs key;
};

// DFFHQNx1 at one CLK to QN point (20 ps, 2.88 fF) and one held state, in one configuration
Measured measure_at(const Environment& env, const Config& config) {
  auto setup = make_setup(env, config, "DFFHQNx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const std::string folder = cases::run_folder("candidate-models-" + config.name);
  Bench bench(setup, "models", cell.inputs, {cell.output}, folder);

  Measured measured;
  auto& tables = measured.tables;
  tables.cell = cell.name;
  tables.config = config.name;
  const Stimulus* rise = nullptr;
  const auto stimuli = derive_stimuli(cell);
  for (const auto& stimulus : stimuli)
    if (stimulus.kind == ArcKind::output && stimulus.output_edge > 0) rise = &stimulus;
  EXPECT_NE(rise, nullptr);
  if (!rise) return measured;
  auto event = bench.event(stimulus_event(cell, *rise, rise->state, 20e-12, 2.88e-15));
  auto hold = bench.hold(state_sequence(cell, {{"CLK", false}, {"D", true}, {"QN", false}}), 60e-9);
  const std::string arc = cell.name + "/CLK->QN/rise";
  if (event.ok) {
    tables.entries.push_back({"cell_rise", "QN", "CLK", "", "", arc, {20}, {2.88}, {event.delay * 1e12}, ""});
    tables.entries.push_back({"rise_power", "QN", "CLK", "", "VDD", arc, {20}, {2.88}, {event.energy.energy_vdd * 1e15}, ""});
    tables.entries.push_back({"rise_power", "QN", "CLK", "", "VSS", arc, {20}, {2.88}, {event.energy.energy_vss * 1e15}, ""});
  } else {
    tables.failures.push_back({arc, "slew=20 load=2.88", event.message});
  }
  if (hold.ok) {
    tables.entries.push_back({"leakage", "", "", "(!CLK*D*!QN)", "VDD", cell.name + "/leakage", {}, {}, {hold.power * 1e12}, ""});
  } else {
    tables.failures.push_back({cell.name + "/leakage", "hold", hold.message});
  }
  measured.key = bench.session().key_inputs({}, "tran 1e-12 1e-9", {"time"});
  std::filesystem::remove_all(folder);
  return measured;
}

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// C_GS of one nmos_rvt (nfin 3, VGS = VDS = 0.7 V) as the OSDI model reports it, so the figure comes
// from the card that ngspice actually read
double gate_source_capacitance(const compare::RunFile& run, const Config& config) {
  spice::Session session;
  session.load_osdi(config.osdi);
  session.load_circuit(cases::case_deck(
      "nmos_cgs.sp", {{"$MODELS", config.models}, {"$TEMP", number(compare::temperature_of(run, config))}}));
  auto op = session.run({"save @n1[cgs]"}, "op", {"@n1[cgs]"});
  if (!op.ok) throw std::runtime_error(config.name + ": " + op.message);
  return op.vectors.at("@n1[cgs]").at(0);
}

// VDD current of the kit inverter with its input low plus that with its input high
double inverter_leakage(const compare::RunFile& run, const Config& config) {
  spice::Session session;
  session.load_osdi(config.osdi);
  // the inverter deck is written for 25 C, so its .temp line is replaced
  session.load_circuit(cases::case_deck("inverter_asap7.sp",
                                        {{"$MODELS", config.models},
                                         {"$LOAD", "1f"},
                                         {".temp 25", ".temp " + number(compare::temperature_of(run, config))}}));
  double total = 0;
  for (const char* input : {"0", "0.7"}) {
    auto op = session.run({std::string("alter vin dc ") + input}, "op", {"i(vdd)"});
    if (!op.ok) throw std::runtime_error(config.name + " with the input at " + input + " V: " + op.message);
    total += -op.vectors.at("i(vdd)").at(0);
  }
  return total;
}

}  // namespace

// The candidate that changes only the model file must simulate 7nm_SS.pm, and its delay, energy and
// leakage must move by more than the option floor of the reference at the same points.
TEST(CandidateModels, ModelFileReachesTheSessionAndMovesEveryKind) {
  auto env = environment();
  auto run = compare::read_run_file(crossrun::characterise::source_folder() + "/runs/asap7_tt.toml", env);
  auto reference = compare::find_config(run, env, "tt");
  auto candidate = compare::find_config(run, env, "ss-models-at-tt");
  const std::string ss_card = env.pdk_root + "/asap7/models/ngspice/7nm_SS.pm";
  const std::string tt_card = env.pdk_root + "/asap7/models/ngspice/7nm_TT.pm";

  auto measured = measure_at(env, candidate);
  EXPECT_TRUE(measured.key.names_file(ss_card, cache::file_sha256(ss_card)));
  EXPECT_FALSE(measured.key.names_file(tt_card, cache::file_sha256(tt_card)));

  auto base = compare::flatten(measure_at(env, reference).tables);
  std::vector<compare::Variant> variants;
  for (const auto& variant : compare::floor_variants(reference)) {
    variants.push_back({variant.name, compare::flatten(measure_at(env, variant).tables)});
  }
  auto floors = compare::option_floors(base, variants);
  EXPECT_TRUE(floors.missing.empty());
  EXPECT_TRUE(floors.failed.empty());
  auto comparison = compare::compare_points(base, compare::flatten(measured.tables), {&floors});

  ASSERT_EQ(comparison.deltas.size(), 4u);
  for (const auto& delta : comparison.deltas) {
    EXPECT_TRUE(delta.above) << delta.point << " moved " << delta.delta << " against a floor of " << delta.floor;
  }
}

// A second opinion on the model file: BSIM-CMG's own C_GS, which 7nm_SS.pm makes about a fifth smaller.
// At 25 C we read 137.6 aF with 7nm_TT.pm and 112.3 aF with 7nm_SS.pm.
TEST(CandidateModels, SimulatorReadsTheCandidateModelFile) {
  auto env = environment();
  auto run = compare::read_run_file(crossrun::characterise::source_folder() + "/runs/asap7_tt.toml", env);
  auto reference = compare::find_config(run, env, "tt");
  auto candidate = compare::find_config(run, env, "ss-models-at-tt");
  ASSERT_EQ(compare::temperature_of(run, reference), 25);
  ASSERT_EQ(compare::temperature_of(run, candidate), 25);

  const double tt = gate_source_capacitance(run, reference);
  const double ss = gate_source_capacitance(run, candidate);
  EXPECT_NEAR(tt * 1e18, 137.6, 2.0);
  EXPECT_NEAR(ss * 1e18, 112.3, 2.0) << "ss-models-at-tt reads " << ss * 1e18 << " aF against " << tt * 1e18
                                     << " aF in tt";
}

// With SS models at 100 C, the split must show the model file lowering leakage and the temperature
// raising it, rather than one step carrying the whole rise. Measured on the kit inverter, the models
// step reads 0.68 of tt and the temperature step 17 times tt.
TEST(CandidateModels, MixedCandidateSplitsLeakageBetweenModelsAndTemperature) {
  auto env = environment();
  auto run = compare::read_run_file(crossrun::characterise::source_folder() + "/tests/cases/run_mixed.toml", env);
  auto steps = compare::split(run, run.candidates.at(0));
  ASSERT_GE(steps.size(), 2u);
  ASSERT_EQ(steps[0].change, "models");
  ASSERT_EQ(steps[1].change, "temperature");
  ASSERT_EQ(compare::temperature_of(run, steps[1].config), 100);

  const double tt = inverter_leakage(run, run.reference);
  const double models = inverter_leakage(run, steps[0].config);
  const double hot = inverter_leakage(run, steps[1].config);
  EXPECT_GT(models / tt, 0.6);
  EXPECT_LT(models / tt, 0.95);
  EXPECT_GT(hot / tt, 6);
  EXPECT_LT(hot / tt, 25);
  std::printf("leakage %.4g pA in tt, %.3g of it with SS models, %.3g times it with SS models at 100 C\n", tt * 1e12,
              models / tt, hot / tt);
}
