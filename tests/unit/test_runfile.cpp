#include <algorithm>
#include <string>

#include <gtest/gtest.h>

#include "compare/runfile.hpp"
#include "characterise/config.hpp"

using namespace crossrun;
using namespace crossrun::compare;

namespace {

std::string source(const std::string& path) { return crossrun::characterise::source_folder() + "/" + path; }

RunFile project_run() { return read_run_file(source("runs/asap7_tt.toml"), characterise::environment()); }

// the message of the error that reading a case throws
std::string error_of(const std::string& name) {
  try {
    read_run_file(source("tests/cases/" + name), characterise::environment());
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "no error";
}

const Config& candidate(const RunFile& run, const std::string& name) {
  for (const auto& config : run.candidates) {
    if (config.name == name) return config;
  }
  throw std::runtime_error("no candidate " + name);
}

std::vector<std::string> names(const std::vector<Config>& configs) {
  std::vector<std::string> out;
  for (const auto& config : configs) out.push_back(config.name);
  return out;
}

}  // namespace

// the project's run file

TEST(RunFile, CandidatesInheritTheReference) {
  auto run = project_run();
  EXPECT_EQ(run.reference.name, "tt");
  EXPECT_EQ(run.reference.method, "gear");
  EXPECT_DOUBLE_EQ(run.reference.reltol, 1e-4);
  const auto& models = candidate(run, "ss-models-at-tt");
  EXPECT_EQ(models.corner, "tt");
  EXPECT_NE(models.models.find("7nm_SS.pm"), std::string::npos);
  EXPECT_DOUBLE_EQ(temperature_of(run, models), 25);
  const auto& hot = candidate(run, "tt-100C");
  EXPECT_EQ(hot.models, run.reference.models);
  EXPECT_DOUBLE_EQ(temperature_of(run, hot), 100);
  const auto& ss = candidate(run, "ss");
  EXPECT_DOUBLE_EQ(temperature_of(run, ss), 100);
  EXPECT_DOUBLE_EQ(ss.reltol, 1e-4);
  EXPECT_DOUBLE_EQ(candidate(run, "tt-reltol-1e-3").reltol, 1e-3);
}

TEST(RunFile, FloorsChangeOneOptionEach) {
  auto run = project_run();
  auto variants = floor_variants(run.reference);
  ASSERT_EQ(variants.size(), 4u);
  EXPECT_EQ(variants[0].name, "tt.reltol");
  EXPECT_DOUBLE_EQ(variants[0].reltol, 1e-5);
  EXPECT_EQ(variants[1].name, "tt.method");
  EXPECT_EQ(variants[1].method, "trap");
  EXPECT_EQ(variants[2].name, "tt.step");
  EXPECT_DOUBLE_EQ(variants[2].max_step_scale, 0.5);
  EXPECT_DOUBLE_EQ(variants[2].hold_scale, 1);
  EXPECT_EQ(variants[3].name, "tt.hold");
  EXPECT_DOUBLE_EQ(variants[3].hold_scale, 2);
  EXPECT_DOUBLE_EQ(variants[3].max_step_scale, 1);
  for (const auto& variant : variants) EXPECT_EQ(variant.models, run.reference.models);

  Config trap = run.reference;
  trap.method = "trap";
  EXPECT_EQ(floor_variants(trap)[1].method, "gear");
}

// ss against tt splits into the model file, the temperature and VDD with its header
TEST(RunFile, CornerCandidateSplitsOneChangeAtATime) {
  auto run = project_run();
  auto steps = split(run, candidate(run, "ss"));
  ASSERT_EQ(steps.size(), 3u);
  EXPECT_EQ(steps[0].change, "models");
  EXPECT_EQ(steps[0].config.name, "ss-models-at-tt");
  EXPECT_EQ(steps[1].change, "temperature");
  EXPECT_EQ(steps[1].config.name, "ss.temperature");
  EXPECT_EQ(steps[1].config.corner, "tt");
  EXPECT_DOUBLE_EQ(temperature_of(run, steps[1].config), 100);
  EXPECT_NE(steps[1].config.models.find("7nm_SS.pm"), std::string::npos);
  EXPECT_EQ(steps[2].change, "corner");
  EXPECT_EQ(steps[2].config.name, "ss");
}

TEST(RunFile, SingleChangeIsItsOwnStep) {
  auto run = project_run();
  auto hot = split(run, candidate(run, "tt-100C"));
  ASSERT_EQ(hot.size(), 1u);
  EXPECT_EQ(hot[0].change, "temperature");
  auto loose = split(run, candidate(run, "tt-reltol-1e-3"));
  ASSERT_EQ(loose.size(), 1u);
  EXPECT_EQ(loose[0].change, "options");
}

// model file, temperature and options at once
TEST(RunFile, MixedCandidateEndsWithItsOptions) {
  auto run = read_run_file(source("tests/cases/run_mixed.toml"), characterise::environment());
  auto steps = split(run, run.candidates.at(0));
  ASSERT_EQ(steps.size(), 3u);
  EXPECT_EQ(steps[0].change, "models");
  EXPECT_DOUBLE_EQ(steps[0].config.reltol, 1e-4);
  EXPECT_EQ(steps[1].change, "temperature");
  EXPECT_DOUBLE_EQ(steps[1].config.reltol, 1e-4);
  EXPECT_EQ(steps[2].change, "options");
  EXPECT_EQ(steps[2].config.name, "ss-hot-loose");
  EXPECT_DOUBLE_EQ(steps[2].config.reltol, 1e-2);
}

TEST(RunFile, EveryConfigurationOnce) {
  auto run = project_run();
  auto all = names(all_configs(run, characterise::environment()));
  const std::vector<std::string> expected = {"tt", "ss-models-at-tt", "tt-100C", "tt-reltol-1e-3", "ss", "ff",
                                             "ss.temperature", "ff.models", "ff.temperature", "tt.reltol",
                                             "tt.method", "tt.step", "tt.hold", "ss.reltol", "ss.method",
                                             "ss.step", "ss.hold", "ff.reltol", "ff.method", "ff.step", "ff.hold"};
  EXPECT_EQ(all, expected);
  EXPECT_EQ(find_config(run, characterise::environment(), "ss.step").max_step_scale, 0.5);
  EXPECT_THROW(find_config(run, characterise::environment(), "nokit"), std::runtime_error);
}

TEST(RunFile, OnlyStandardCornersGetFloors) {
  auto run = project_run();
  auto env = characterise::environment();
  EXPECT_TRUE(is_corner_reference(run, run.reference, env));
  EXPECT_TRUE(is_corner_reference(run, candidate(run, "ss"), env));
  EXPECT_FALSE(is_corner_reference(run, candidate(run, "ss-models-at-tt"), env));
  EXPECT_FALSE(is_corner_reference(run, candidate(run, "tt-100C"), env));
  EXPECT_FALSE(is_corner_reference(run, candidate(run, "tt-reltol-1e-3"), env));
}

// bad run files name their line

TEST(RunFile, MissingFileFails) { EXPECT_NE(error_of("run_absent.toml").find("does not exist"), std::string::npos); }

TEST(RunFile, UnknownKeyNamesItsLine) {
  EXPECT_NE(error_of("run_unknown_key.toml").find("run_unknown_key.toml:8: unknown key abstol"), std::string::npos)
      << error_of("run_unknown_key.toml");
}

TEST(RunFile, BadValuesNameTheirLine) {
  EXPECT_NE(error_of("run_bad_method.toml").find(":3: method must be gear or trap"), std::string::npos)
      << error_of("run_bad_method.toml");
  EXPECT_NE(error_of("run_bad_reltol.toml").find(":6: reltol must be a number"), std::string::npos)
      << error_of("run_bad_reltol.toml");
  EXPECT_NE(error_of("run_wrong_kit.toml").find(":3: unknown kit nokit"), std::string::npos)
      << error_of("run_wrong_kit.toml");
}

TEST(RunFile, MissingModelFileNamesItsLine) {
  EXPECT_NE(error_of("run_missing_models.toml").find(":6: models file"), std::string::npos)
      << error_of("run_missing_models.toml");
}

TEST(RunFile, GarbledTomlNamesItsLine) {
  EXPECT_NE(error_of("run_garbled.toml").find("run_garbled.toml:3:"), std::string::npos) << error_of("run_garbled.toml");
}

TEST(RunFile, ReferenceIsRequired) {
  EXPECT_NE(error_of("run_no_reference.toml").find("needs one [reference]"), std::string::npos);
}

TEST(RunFile, NamesAreUniqueAndCandidatesChangeSomething) {
  EXPECT_NE(error_of("run_twice.toml").find("named twice"), std::string::npos) << error_of("run_twice.toml");
  EXPECT_NE(error_of("run_unchanged.toml").find("changes nothing"), std::string::npos) << error_of("run_unchanged.toml");
}
