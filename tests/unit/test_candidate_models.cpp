#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "cache/cache.hpp"
#include "characterise/bench.hpp"
#include "characterise/flipflop.hpp"
#include "compare/deltas.hpp"
#include "compare/runfile.hpp"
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
  const auto flop = read_flip_flop(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  const std::string folder = cases::run_folder("candidate-models-" + config.name);
  Bench bench(setup, "models", {flop.clock, flop.data}, {flop.output}, folder);

  Measured measured;
  auto& tables = measured.tables;
  tables.cell = flop.cell;
  tables.config = config.name;
  auto event = bench.event(output_event(flop, +1, 20e-12, 2.88e-15, 0));
  auto hold = bench.hold(state_sequence(flop, false, true, false), 60e-9);
  const std::string arc = flop.cell + "/CLK->QN/rise";
  if (event.ok) {
    tables.entries.push_back({"cell_rise", "QN", "CLK", "", "", arc, {20}, {2.88}, {event.delay * 1e12}});
    tables.entries.push_back({"rise_power", "QN", "CLK", "", "VDD", arc, {20}, {2.88}, {event.energy.energy_vdd * 1e15}});
    tables.entries.push_back({"rise_power", "QN", "CLK", "", "VSS", arc, {20}, {2.88}, {event.energy.energy_vss * 1e15}});
  } else {
    tables.failures.push_back({arc, "slew=20 load=2.88", event.message});
  }
  if (hold.ok) {
    tables.entries.push_back({"leakage", "", "", "(!CLK*D*!QN)", "VDD", flop.cell + "/leakage", {}, {}, {hold.power * 1e12}});
  } else {
    tables.failures.push_back({flop.cell + "/leakage", "hold", hold.message});
  }
  measured.key = bench.session().key_inputs({}, "tran 1e-12 1e-9", {"time"});
  std::filesystem::remove_all(folder);
  return measured;
}

}  // namespace

// The candidate that changes only the model file must simulate 7nm_SS.pm, and its delay, energy and
// leakage must move by more than the option floor of the reference at the same points.
TEST(CandidateModels, ModelFileReachesTheSessionAndMovesEveryKind) {
  auto env = environment();
  auto run = compare::read_run_file(std::string(CROSSRUN_SOURCE_DIR) + "/runs/asap7_tt.toml", env);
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
