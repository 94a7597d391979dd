#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/config.hpp"
#include "characterise/simulate.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

const std::vector<double> kit_grid = {5, 10, 20, 40, 80, 160, 320};
const std::string flop = "DFFASRHQNx1_ASAP7_75t_R";
const std::string arc = flop + "/CLK/hidden/(!D*!RESETN*!SETN*!QN)/fall";

std::string written(const std::string& name, const std::string& text) {
  const std::string folder = cases::run_folder("added-slews");
  std::filesystem::create_directories(folder);
  const std::string path = folder + "/" + name;
  std::ofstream(path) << text;
  return path;
}

}  // namespace

TEST(AddedSlews, ReadsTheRowsOfItsCornerAndCell) {
  const auto path = written("rows.tsv", "# corner, arc, slews, reason\n"
                                        "ff\t" + arc + "\t220\tbows\n"
                                        "ss\t" + arc + "\t200,240\tbows too\n"
                                        "ff\tDFFHQNx1_ASAP7_75t_R/CLK/hidden/(D*QN)/rise\t100\tanother cell\n");
  const auto ff = read_added_slews(path, "ff", flop);
  ASSERT_EQ(ff.size(), 1u);
  EXPECT_EQ(ff.at(arc), std::vector<double>({220}));
  EXPECT_EQ(read_added_slews(path, "ss", flop).at(arc), std::vector<double>({200, 240}));
  EXPECT_TRUE(read_added_slews(path, "tt", flop).empty());
  // a cell whose name begins another's takes none of its rows
  EXPECT_TRUE(read_added_slews(path, "ff", "DFFASRHQNx").empty());
}

TEST(AddedSlews, MissingOrGarbledFileFails) {
  EXPECT_THROW(read_added_slews(cases::run_folder("added-slews") + "/none.tsv", "ff", flop), std::runtime_error);
  const std::vector<std::string> garbled = {
      "ff\t" + arc + "\t220\n",                         // no reason
      "ff\t" + arc + "\t220\t \n",                      // an empty reason
      "ff\t" + arc + "\t220\tbows\textra\n",            // a fifth field
      "ff " + arc + " 220 bows\n",                      // spaces, not tabs
      "nokit\t" + arc + "\t220\tbows\n",                // a corner the kit lacks
      "ff\tCLK\t220\tbows\n",                           // no arc name
      "ff\t" + arc + "\t\tbows\n",                      // no slew
      "ff\t" + arc + "\t220ps\tbows\n",                 // a unit
      "ff\t" + arc + "\tabc\tbows\n",                   // not a number
      "ff\t" + arc + "\t0\tbows\n",                     // not positive
      "ff\t" + arc + "\t220,\tbows\n",                  // an empty item
      "ff\t" + arc + "\t220\tbows\nff\t" + arc + "\t240\tagain\n"};   // one arc twice at a corner
  for (std::size_t k = 0; k < garbled.size(); ++k)
    EXPECT_THROW(read_added_slews(written("garbled" + std::to_string(k) + ".tsv", garbled[k]), "ff", flop), std::runtime_error)
        << garbled[k];
  // a row of another corner is read, and judged, too
  EXPECT_THROW(read_added_slews(written("other.tsv", "ss\t" + arc + "\t-1\tbows\n"), "ff", flop), std::runtime_error);
  // the same arc at two corners is two rows
  EXPECT_NO_THROW(read_added_slews(written("two.tsv", "ff\t" + arc + "\t220\tbows\nss\t" + arc + "\t220\tbows\n"), "ff", flop));
}

TEST(AddedSlews, MergedIntoTheGridInOrder) {
  EXPECT_EQ(with_added_slews(kit_grid, {}), kit_grid);
  EXPECT_EQ(with_added_slews(kit_grid, {220}), std::vector<double>({5, 10, 20, 40, 80, 160, 220, 320}));
  const std::vector<double> both = {5, 10, 20, 40, 80, 160, 200, 240, 320};
  EXPECT_EQ(with_added_slews(kit_grid, {200, 240}), both);
  EXPECT_EQ(with_added_slews(kit_grid, {240, 200}), both);
  // just inside either end, just outside, on the grid, twice
  EXPECT_EQ(with_added_slews(kit_grid, {319.999}).at(6), 319.999);
  EXPECT_EQ(with_added_slews(kit_grid, {5.001}).at(1), 5.001);
  EXPECT_THROW(with_added_slews(kit_grid, {320.001}), std::runtime_error);
  EXPECT_THROW(with_added_slews(kit_grid, {4.999}), std::runtime_error);
  EXPECT_THROW(with_added_slews(kit_grid, {160}), std::runtime_error);
  EXPECT_THROW(with_added_slews(kit_grid, {220, 220}), std::runtime_error);
  EXPECT_THROW(with_added_slews({160}, {220}), std::runtime_error);
}

// The committed list: DFFASRHQNx1's CLK fall with D low and both controls asserted gains 220 ps at ff
// and at its floors, and nothing at tt.
TEST(AddedSlews, SetupReadsTheCommittedList) {
  auto env = environment();
  auto ff = reference_config(env, "asap7", "ff");
  const auto setup = make_setup(env, ff, "DFFASRHQNx1");
  ASSERT_EQ(setup.added_slews.count(arc), 1u);
  EXPECT_EQ(setup.added_slews.at(arc), std::vector<double>({220}));
  ff.name = "ff.step";
  ff.max_step_scale = 0.5;
  EXPECT_EQ(make_setup(env, ff, "DFFASRHQNx1").added_slews.at(arc), std::vector<double>({220}));
  EXPECT_TRUE(make_setup(env, reference_config(env, "asap7", "tt"), "DFFASRHQNx1").added_slews.empty());
  EXPECT_TRUE(make_setup(env, reference_config(env, "asap7", "ff"), "DFFHQNx1").added_slews.empty());
}

// A slew added to an arc that the cell has no hidden event for fails the job before any run.
TEST(AddedSlews, JobRefusesAnArcThatIsNoHiddenEvent) {
  auto env = environment();
  auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "DFFASRHQNx1");
  setup.added_slews = {{flop + "/CLK/hidden/(D*QN)/fall", {220}}};
  EXPECT_THROW(simulate_cell(setup, "leakage", cases::run_folder("added-slews-job"), {}), std::runtime_error);
  // an output arc is no hidden event either
  setup.added_slews = {{flop + "/CLK->QN/rise", {220}}};
  EXPECT_THROW(simulate_cell(setup, "leakage", cases::run_folder("added-slews-job"), {}), std::runtime_error);
}

// The committed ff table carries the added slew in its own index_1, and the lookup between the added
// point and its neighbours, on it and in the last interval reads the straight line between their
// entries.
TEST(AddedSlews, WrittenTableInterpolatesOnItsOwnAxis) {
  const auto written = cases::committed_cell("ff", "DFFASRHQNx1");
  const liberty::Group* cell = &written;
  int found = 0;
  for (const auto* group : cell->child("pin", "CLK")->children("internal_power")) {
    if (group->get_or("when", "") != "(!D * !RESETN * !SETN * !QN)" || !group->child("fall_power")) continue;
    const auto table = liberty::read_table(*group->child("fall_power"));
    ASSERT_EQ(table.index_1, std::vector<double>({5, 10, 20, 40, 80, 160, 220, 320}));
    const auto& v = table.values;
    EXPECT_NEAR(table.lookup(216.99), v[5] + (216.99 - 160) / 60 * (v[6] - v[5]), 1e-12);
    EXPECT_NEAR(table.lookup(300), v[6] + (300.0 - 220) / 100 * (v[7] - v[6]), 1e-12);
    EXPECT_NEAR(table.lookup(220), v[6], 1e-12);
    ++found;
  }
  EXPECT_EQ(found, 2);
  // the pin's capacitance is still read at the passive grid's middle, 40 ps, as before the slew was
  // added: CLK's largest fall capacitance stays the 0.499717 fF of that writing
  EXPECT_NEAR(std::stod(cell->child("pin", "CLK")->get("fall_capacitance")), 0.499717, 1e-6);
}
