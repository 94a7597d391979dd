#include <algorithm>
#include <map>

#include <gtest/gtest.h>

#include "characterise/config.hpp"
#include "characterise/constraint_gate.hpp"
#include "characterise/simulate.hpp"
#include "characterise/writer.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

liberty::Header tt_header() {
  auto env = environment();
  return liberty::read_kit_header(liberty::kit_header_path(env.flow_home, "asap7", "tt"));
}

liberty::Group skeleton() {
  auto env = environment();
  return liberty::parse_file(env.source_dir + "/cells/DFFHQNx1.lib");
}

Entry entry(const std::string& kind, const std::string& pin, const std::string& related, const std::string& when,
            const std::string& pg_pin, const std::string& arc, std::vector<double> index_1,
            std::vector<double> index_2, std::vector<double> values) {
  return {kind, pin, related, when, pg_pin, arc, index_1, index_2, values};
}

TableSet tables(bool larger_first) {
  const std::string cell = "DFFHQNx1_ASAP7_75t_R";
  TableSet set;
  set.cell = cell;
  const std::vector<double> slews = {5, 40}, loads = {0.72, 46.08};
  set.entries.push_back(entry("cell_rise", "QN", "CLK", "", "", cell + "/CLK->QN/rise", slews, loads, {40, 200, 50, 210}));
  set.entries.push_back(entry("rise_power", "QN", "CLK", "", "VDD", cell + "/CLK->QN/rise", slews, loads, {0.5, 0.6, 0.55, 0.65}));
  set.entries.push_back(entry("cell_fall", "QN", "CLK", "", "", cell + "/CLK->QN/fall", slews, loads, {41, 201, 51, 211}));
  set.entries.push_back(entry("fall_power", "CLK", "", "(D * QN)", "VSS", cell + "/CLK/hidden/(D*QN)/fall", slews, {}, {0.2, 0.3}));
  const double first = larger_first ? 0.5 : 0.4, second = larger_first ? 0.4 : 0.5;
  set.entries.push_back(entry("rise_capacitance", "CLK", "", "(D * !QN)", "", cell + "/CLK/hidden/(D*!QN)/rise", {}, {}, {first}));
  set.entries.push_back(entry("rise_capacitance", "CLK", "", "(!D * QN)", "", cell + "/CLK/hidden/(!D*QN)/rise", {}, {}, {second}));
  set.entries.push_back(entry("leakage", "", "", "(CLK * D * QN)", "VDD", cell + "/leakage/(CLK*D*QN)", {}, {}, {100}));
  set.entries.push_back(entry("leakage", "", "", "(CLK * D * !QN)", "VDD", cell + "/leakage/(CLK*D*!QN)", {}, {}, {300}));
  set.failures.push_back({cell + "/CLK->QN/fall", "slew=5 load=0.72", "did not converge"});
  return set;
}

}  // namespace

TEST(Writer, FailedArcIsLeftOutAndListed) {
  auto build = build_cell(skeleton_cell(skeleton()), {tables(true)}, tt_header(), 0.29);
  ASSERT_EQ(build.excluded.size(), 1u);
  const auto* timing = build.cell.child("pin", "QN")->child("timing");
  ASSERT_NE(timing, nullptr);
  EXPECT_NE(timing->child("cell_rise"), nullptr);
  EXPECT_EQ(timing->child("cell_fall"), nullptr);
  EXPECT_EQ(excluded_text("tt", build.excluded),
            "tt/DFFHQNx1_ASAP7_75t_R/CLK->QN/fall\tslew=5 load=0.72\tdid not converge\n");
}

TEST(Writer, CapacitanceIsTheLargestStateInBothOrders) {
  for (bool larger_first : {true, false}) {
    auto build = build_cell(skeleton_cell(skeleton()), {tables(larger_first)}, tt_header(), 0.29);
    const auto* clock = build.cell.child("pin", "CLK");
    EXPECT_DOUBLE_EQ(clock->number("rise_capacitance"), 0.5);
    EXPECT_DOUBLE_EQ(clock->number("capacitance"), 0.5);
    const auto* range = clock->find("rise_capacitance_range");
    ASSERT_NE(range, nullptr);
    EXPECT_EQ(range->values.at(0).text, "0.4");
    EXPECT_EQ(range->values.at(1).text, "0.5");
  }
}

TEST(Writer, HiddenGroupHoldsOnlyWhatWasMeasured) {
  auto build = build_cell(skeleton_cell(skeleton()), {tables(true)}, tt_header(), 0.29);
  const auto* clock = build.cell.child("pin", "CLK");
  auto groups = clock->children("internal_power");
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups.front()->get("when"), "(D * QN)");
  EXPECT_EQ(groups.front()->get("related_pg_pin"), "VSS");
  EXPECT_EQ(groups.front()->child("rise_power"), nullptr);
  auto table = liberty::read_table(*groups.front()->child("fall_power"));
  EXPECT_DOUBLE_EQ(table.lookup(40), 0.3);
}

TEST(Writer, LeakageStatesAndTheirMean) {
  auto build = build_cell(skeleton_cell(skeleton()), {tables(true)}, tt_header(), 0.29);
  auto groups = build.cell.children("leakage_power");
  ASSERT_EQ(groups.size(), 3u);
  EXPECT_DOUBLE_EQ(groups.back()->number("value"), 200);
  EXPECT_EQ(groups.back()->find("when"), nullptr);
  EXPECT_DOUBLE_EQ(build.cell.number("area"), 0.29);
}

TEST(Writer, WrittenLibraryReadsBackWithTheKitHeader) {
  auto header = tt_header();
  auto build = build_cell(skeleton_cell(skeleton()), {tables(true)}, header, 0.29);
  auto text = library_text(header, "crossrun_test", {build.cell}, "test library");
  auto library = liberty::parse(text, "written");
  liberty::Group without_cells = library;
  without_cells.groups.erase(std::remove_if(without_cells.groups.begin(), without_cells.groups.end(),
                                            [](const liberty::Group& g) { return g.type == "cell"; }),
                             without_cells.groups.end());
  EXPECT_TRUE(liberty::compare_headers(header.library, without_cells).empty());
  EXPECT_EQ(library.children("cell").size(), 1u);
}

TEST(Writer, TablesOfAnotherCellAreRefused) {
  auto set = tables(true);
  set.cell = "DFFLQNx1_ASAP7_75t_R";
  EXPECT_THROW(build_cell(skeleton_cell(skeleton()), {set}, tt_header(), 0.29), std::runtime_error);
}

// Every committed library carries the header of its own corner's kit library, and the check tells
// the corners apart.
TEST(Writer, CommittedLibrariesMatchTheirCornersHeader) {
  auto env = environment();
  auto cells_removed = [](liberty::Group library) {
    library.groups.erase(std::remove_if(library.groups.begin(), library.groups.end(),
                                        [](const liberty::Group& g) { return g.type == "cell"; }),
                         library.groups.end());
    return library;
  };
  int checked = 0;
  for (const std::string corner : {"tt", "ss", "ff"}) {
    auto kit = liberty::read_kit_header(liberty::kit_header_path(env.flow_home, "asap7", corner));
    const std::string other = corner == "tt" ? "ss" : "tt";
    auto other_kit = liberty::read_kit_header(liberty::kit_header_path(env.flow_home, "asap7", other));
    for (const std::string cell : {"DFFHQNx1", "DFFLQNx1"}) {
      auto written = cells_removed(liberty::parse_file(env.source_dir + "/liberty/asap7/" + corner + "/" + cell + ".lib"));
      EXPECT_TRUE(liberty::compare_headers(kit.library, written).empty()) << corner << " " << cell;
      EXPECT_FALSE(liberty::compare_headers(other_kit.library, written).empty()) << corner << " " << cell;
      ++checked;
    }
  }
  EXPECT_EQ(checked, 6);
}

// Constraint tables go into the skeleton's timing groups of their pin by related pin, timing type and
// when, on the kit's constraint templates; a group whose arc failed is left out with the rest of it.
TEST(Writer, ConstraintTablesFillTheirGroups) {
  const std::string cell = "DFFHQNx1_ASAP7_75t_R";
  TableSet set;
  set.cell = cell;
  const std::vector<double> slews = {5, 40};
  Entry setup{"rise_constraint", "D", "CLK", "", "", cell + "/D->CLK/setup_rising/rise", slews, slews, {9, 7, 12, 10}, "setup_rising"};
  Entry hold{"rise_constraint", "D", "CLK", "", "", cell + "/D->CLK/hold_rising/rise", slews, slews, {-2, 1, -4, -1}, "hold_rising"};
  Entry pulse{"rise_constraint", "CLK", "CLK", "D", "", cell + "/CLK->CLK/min_pulse_width/D/rise", slews, {}, {48, 52}, "min_pulse_width"};
  set.entries = {setup, hold, pulse};
  set.failures.push_back({cell + "/CLK->CLK/min_pulse_width/!D/rise", "constrained=5 related=5", "fails at both ends"});
  auto build = build_cell(skeleton_cell(skeleton()), {set}, tt_header(), 0.29);

  const auto* data = build.cell.child("pin", "D");
  std::map<std::string, const liberty::Group*> groups;
  for (const auto* timing : data->children("timing")) groups[timing->get("timing_type")] = timing;
  ASSERT_EQ(groups.size(), 2u);
  const auto* written_setup = groups.at("setup_rising")->child("rise_constraint");
  ASSERT_NE(written_setup, nullptr);
  EXPECT_EQ(written_setup->names.front(), "constraint_template_7x7");
  EXPECT_EQ(liberty::read_table(*written_setup).values, setup.values);
  EXPECT_EQ(liberty::read_table(*groups.at("hold_rising")->child("rise_constraint")).values, hold.values);
  EXPECT_EQ(groups.at("setup_rising")->child("fall_constraint"), nullptr);

  // the clock keeps the pulse-width group of D, on the one-axis template, and loses that of !D
  const auto* clock = build.cell.child("pin", "CLK");
  auto timings = clock->children("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_EQ(timings.front()->get("when"), "D");
  const auto* written_pulse = timings.front()->child("rise_constraint");
  ASSERT_NE(written_pulse, nullptr);
  EXPECT_EQ(written_pulse->names.front(), "mpw_constraint_template_7x7");
  EXPECT_EQ(liberty::read_table(*written_pulse).values, pulse.values);
  EXPECT_EQ(build.excluded.size(), 1u);
}

// SDFHx1's groups of D without `when` take the entry-wise largest of the two with `when`, whichever
// holds the larger value at each entry; a covering table that is missing leaves the group out
TEST(Writer, GroupWithoutWhenTakesTheWorstOfItsCoveringGroups) {
  auto env = environment();
  const auto skeleton = liberty::parse_file(env.source_dir + "/cells/SDFHx1.lib");
  const std::string cell = "SDFHx1_ASAP7_75t_R";
  const std::vector<double> slews = {5, 40};
  auto setup = [&](const std::string& when, std::vector<double> values) {
    return Entry{"rise_constraint", "D", "CLK", when, "", cell + "/D->CLK/setup_rising/" + when + "/rise", slews, slews,
                 std::move(values), "setup_rising"};
  };
  TableSet set;
  set.cell = cell;
  set.entries = {setup("(!SE * SI)", {9, 3, 12, 10}), setup("(!SE * !SI)", {7, 5, 13, 8}), setup("", {1, 1, 1, 1})};
  auto build = build_cell(skeleton_cell(skeleton), {set}, tt_header(), 0.37);

  const liberty::Group* bounding = nullptr;
  for (const auto* timing : build.cell.child("pin", "D")->children("timing"))
    if (timing->get_or("timing_type", "") == "setup_rising" && timing->get_or("when", "").empty()) bounding = timing;
  ASSERT_NE(bounding, nullptr);
  ASSERT_NE(bounding->child("rise_constraint"), nullptr);
  EXPECT_EQ(liberty::read_table(*bounding->child("rise_constraint")).values, (std::vector<double>{9, 5, 13, 10}));

  set.entries.erase(set.entries.begin() + 1);
  auto missing = build_cell(skeleton_cell(skeleton), {set}, tt_header(), 0.37);
  for (const auto* timing : missing.cell.child("pin", "D")->children("timing"))
    EXPECT_FALSE(timing->get_or("timing_type", "") == "setup_rising" && timing->get_or("when", "").empty());
}

// A covering table that is left out (a failed search or a gate miss) takes the group without when
// with it, listed for the covering table's reason, so that the pending check asks for its row.
TEST(Writer, ACoveringTableLeftOutTakesItsBoundingGroupWithIt) {
  auto env = environment();
  const auto skeleton = liberty::parse_file(env.source_dir + "/cells/SDFHx1.lib");
  const std::string cell = "SDFHx1_ASAP7_75t_R";
  const std::vector<double> slews = {5, 40};
  auto setup = [&](const std::string& when, std::vector<double> values) {
    return Entry{"rise_constraint", "D", "CLK", when, "", cell + "/D->CLK/setup_rising/" + compact(when) + (when.empty() ? "" : "/") + "rise",
                 slews, slews, std::move(values), "setup_rising"};
  };
  const std::string covering = cell + "/D->CLK/setup_rising/(!SE*!SI)/rise", bounding = cell + "/D->CLK/setup_rising/rise";
  for (const bool left_out : {false, true}) {
    TableSet set;
    set.cell = cell;
    set.entries = {setup("(!SE * SI)", {9, 3, 12, 10}), setup("(!SE * !SI)", {7, 5, 13, 8}), setup("", {1, 1, 1, 1})};
    if (left_out) set.failures.push_back({covering, "constrained=40 related=5", "fails at both ends after widening once"});
    auto build = build_cell(skeleton_cell(skeleton), {set}, tt_header(), 0.37);
    bool written = false;
    for (const auto* timing : build.cell.child("pin", "D")->children("timing"))
      if (timing->get_or("timing_type", "") == "setup_rising" && timing->get_or("when", "").empty())
        written = timing->child("rise_constraint") != nullptr;
    EXPECT_EQ(written, !left_out);
    std::vector<std::string> arcs;
    for (const auto& failure : build.excluded) arcs.push_back(failure.arc);
    if (!left_out) {
      EXPECT_TRUE(arcs.empty());
      continue;
    }
    ASSERT_EQ(arcs, (std::vector<std::string>{covering, bounding}));
    EXPECT_EQ(build.excluded[1].point, "constrained=40 related=5");
    EXPECT_NE(build.excluded[1].message.find(covering), std::string::npos);
    EXPECT_NE(build.excluded[1].message.find("fails at both ends"), std::string::npos);
    // the fall tables and the other pins keep theirs
    EXPECT_EQ(std::count(arcs.begin(), arcs.end(), cell + "/D->CLK/setup_rising/fall"), 0);
  }
}

// the gate tries a bounding table in the state of whichever covering table is larger at its point
TEST(Writer, GateTriesTheCoveringStateThatSetsTheBound) {
  auto env = environment();
  const auto skeleton = liberty::parse_file(env.source_dir + "/cells/SDFHx1.lib");
  const std::string cell = "SDFHx1_ASAP7_75t_R";
  const std::vector<double> slews = {5, 40};
  auto setup = [&](const std::string& when, std::vector<double> values) {
    return Entry{"rise_constraint", "D", "CLK", when, "", cell + "/D->CLK/setup_rising/" + when + "/rise", slews, slews,
                 std::move(values), "setup_rising"};
  };
  TableSet set;
  set.cell = cell;
  set.entries = {setup("(!SE * SI)", {9, 3, 12, 10}), setup("(!SE * !SI)", {7, 5, 13, 8})};
  auto build = build_cell(skeleton_cell(skeleton), {set}, tt_header(), 0.37);
  const auto stimuli = constraint_stimuli(read_cell(skeleton_cell(skeleton)));
  const ConstraintStimulus* bounding = nullptr;
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == cell + "/D->CLK/setup_rising/rise") bounding = &stimulus;
  ASSERT_NE(bounding, nullptr);
  EXPECT_EQ(worst_stimulus(stimuli, *bounding, build.cell, 5, 5).when, "(!SE * SI)");
  EXPECT_EQ(worst_stimulus(stimuli, *bounding, build.cell, 5, 40).when, "(!SE * !SI)");
  EXPECT_EQ(worst_stimulus(stimuli, *bounding, build.cell, 40, 5).when, "(!SE * !SI)");
  EXPECT_EQ(worst_stimulus(stimuli, *bounding, build.cell, 40, 40).when, "(!SE * SI)");
  // the tables cross between the grid points, so the choice follows the interpolation
  EXPECT_EQ(worst_stimulus(stimuli, *bounding, build.cell, 5, 12).when, "(!SE * SI)");
  EXPECT_EQ(worst_stimulus(stimuli, *bounding, build.cell, 5, 30).when, "(!SE * !SI)");
}
