#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "characterise/simulate.hpp"
#include "characterise/tables.hpp"
#include "compare/delta_report.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::compare;
using characterise::TableSet;

namespace {

const std::string cell = "DFFHQNx1_ASAP7_75t_R";
const std::string rise = cell + "/CLK->QN/rise";
const std::string leak = cell + "/leakage/(CLK*D*QN)";

// a 1x2 CLK to QN energy and delay and one leakage state, in one configuration
TableSet set(const std::string& config, double energy, double delay, double leakage) {
  TableSet tables;
  tables.cell = cell;
  tables.config = config;
  tables.entries.push_back({"rise_power", "QN", "CLK", "", "VDD", rise, {5}, {0.72, 46.08}, {energy, 2 * energy}, ""});
  tables.entries.push_back({"cell_rise", "QN", "CLK", "", "", rise, {5}, {0.72, 46.08}, {delay, 4 * delay}, ""});
  tables.entries.push_back({"leakage", "", "", "(CLK * D * QN)", "VDD", leak, {}, {}, {leakage}, ""});
  return tables;
}

// the tables of one configuration as the jobs leave them, with the other groups empty
void save(const std::string& root, const TableSet& tables) {
  for (const auto& group : characterise::cell_groups()) {
    TableSet part = group == "clk_q_rise" ? tables : TableSet{};
    part.cell = cell;
    part.config = tables.config;
    part.group = group;
    if (group != "clk_q_rise") part.failures = {};
    std::filesystem::create_directories(root + "/" + tables.config + "/DFFHQNx1");
    characterise::save_tables(part, root + "/" + tables.config + "/DFFHQNx1/" + group + ".json");
  }
}

FloorSet floors(const TableSet& reference, const std::vector<TableSet>& reruns) {
  std::vector<Variant> variants;
  for (const auto& rerun : reruns) variants.push_back({rerun.config, flatten(rerun)});
  return option_floors(flatten(reference), variants);
}

}  // namespace

TEST(DeltaReport, SensitiveListNamesMovedAndUnmeasuredArcs) {
  auto reference = set("tt", 1.0, 20, 100);
  auto moved = set("tt.step", 1.0, 20.7, 100);    // delay 3.5 % past its bound
  auto failed = set("tt.method", 1.0, 20, 100);
  failed.entries.pop_back();
  failed.failures.push_back({leak, "hold 60 ns", "leakage still drifting"});
  auto text = sensitive_list(floors(reference, {moved, failed}), "tt");
  EXPECT_NE(text.find("tt/" + rise + "\tcell_rise QN CLK - - @ 5 0.72\tmoves +3.5 %"), std::string::npos) << text;
  EXPECT_NE(text.find("tt/" + leak + "\t-\tno floor, the rerun failed in tt.method"), std::string::npos) << text;
  EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 2);

  auto inside = set("tt.step", 1.0, 20.5, 100);   // 2.5 %, inside
  EXPECT_TRUE(sensitive_list(floors(reference, {inside}), "tt").empty());
}

TEST(DeltaReport, ArcFailedInTheReferenceIsNotAnOptionRow) {
  auto reference = set("tt", 1.0, 20, 100);
  reference.entries.pop_back();
  reference.failures.push_back({leak, "hold 60 ns", "Timestep too small"});
  auto rerun = set("tt.step", 1.0, 20, 100);
  rerun.entries.pop_back();
  rerun.failures.push_back({leak, "hold 60 ns", "Timestep too small"});
  EXPECT_TRUE(sensitive_list(floors(reference, {rerun}), "tt").empty());
}

TEST(DeltaReport, PointMissingWithoutAFailureIsUnexplained) {
  auto reference = set("tt", 1.0, 20, 100);
  auto short_rerun = set("tt.step", 1.0, 20, 100);
  short_rerun.entries.pop_back();
  auto set_of = floors(reference, {short_rerun});
  auto stray = unexplained_missing(set_of, flatten(reference));
  ASSERT_EQ(stray.size(), 1u);
  EXPECT_EQ(stray.front(), "leakage - - (CLK * D * QN) VDD");
}

TEST(DeltaReport, Categories) {
  Delta delta;
  delta.kind = "rise_power";
  delta.point = "rise_power QN CLK - VDD @ 5 0.72";
  EXPECT_EQ(category(delta), "power");
  delta.point = "rise_power CLK - (D * QN) VDD @ 5";
  EXPECT_EQ(category(delta), "hidden");
  delta.kind = "fall_transition";
  EXPECT_EQ(category(delta), "transition");
  delta.kind = "nokind";
  EXPECT_THROW(category(delta), std::runtime_error);
}

// A whole report over hand-made tables: the candidate moves the energy by 10 % and the delay by
// 0.1 %, the reference's floor is 1 % of the energy and 0.5 % of the delay.
TEST(DeltaReport, ReportClassesAgainstTheFloor) {
  const std::string root = cases::run_folder("delta-report");
  save(root, set("tt", 1.0, 20, 100));
  save(root, set("tt.reltol", 1.01, 20, 100));
  save(root, set("tt.method", 1.0, 20.1, 100));
  save(root, set("tt.step", 1.0, 20, 101));
  save(root, set("tt.hold", 1.0, 20, 100));
  save(root, set("ss-models-at-tt", 1.1, 20.02, 80));

  auto env = characterise::environment();
  auto run = read_run_file(crossrun::characterise::source_folder() + "/runs/asap7_ci.toml", env);
  auto text = delta_report(run, env, {"DFFHQNx1"}, root, "crossrun report (test)");
  EXPECT_EQ(text.rfind("# crossrun report (test)\n", 0), 0u);
  // 5 points: both energies and the leakage above, both delays within
  EXPECT_NE(text.find("ss-models-at-tt  models"), std::string::npos) << text;
  EXPECT_NE(text.find("DFFHQNx1       5      3     0     0     2     0     0     1"), std::string::npos) << text;
  EXPECT_NE(text.find("largest delta -20 %"), std::string::npos) << text;

  std::filesystem::remove(root + "/tt.step/DFFHQNx1/leakage.json");
  EXPECT_THROW(delta_report(run, env, {"DFFHQNx1"}, root, "crossrun report (test)"), std::runtime_error);
  std::filesystem::remove_all(root);
}
