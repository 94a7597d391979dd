#include <gtest/gtest.h>

#include <set>
#include <stdexcept>
#include <string>

#include "characterise/cell.hpp"
#include "characterise/constraint.hpp"
#include "characterise/constraint_gate.hpp"
#include "characterise/inputs.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

std::string case_path(const std::string& name) { return crossrun::characterise::source_folder() + "/tests/cases/" + name; }

// the message of what `read` throws, or empty when it returns
template <typename Read>
std::string thrown(Read read) {
  try {
    read();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

liberty::Group written_without_constraints() {
  const auto library = liberty::parse_file(crossrun::characterise::source_folder() + "/liberty/asap7/tt/DFFHQNx1.lib");
  const auto* written = library.child("cell", "DFFHQNx1_ASAP7_75t_R");
  if (!written) throw std::runtime_error("the written tt library has no DFFHQNx1");
  liberty::Group cell = *written;
  int removed = 0;
  for (auto& pin : cell.groups) {
    auto& timings = pin.groups;
    for (auto timing = timings.begin(); timing != timings.end();) {
      const bool constraint = timing->type == "timing" && (timing->child("rise_constraint") || timing->child("fall_constraint"));
      removed += constraint;
      timing = constraint ? timings.erase(timing) : timing + 1;
    }
  }
  if (removed == 0) throw std::runtime_error("the written DFFHQNx1 at tt has no constraint table to remove");
  return cell;
}

std::set<std::string> every_constraint_arc(const Setup& setup) {
  std::set<std::string> arcs;
  for (const auto& stimulus : constraint_stimuli(read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)))))
    arcs.insert(stimulus.arc);
  return arcs;
}

const std::string unlisted = "DFFHQNx1_ASAP7_75t_R/D->CLK/setup_rising/rise";

}  // namespace

// gate and signoff misses
TEST(ReadMisses, LineWithBothTabsIsOneFailure) {
  const auto missed = read_misses(case_path("misses_two_tabs.tsv"), "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(missed.cell, "DFFHQNx1_ASAP7_75t_R");
  ASSERT_EQ(missed.failures.size(), 1u);
  EXPECT_EQ(missed.failures[0].arc, "DFFHQNx1_ASAP7_75t_R/D->CLK/setup_rising/rise");
  EXPECT_EQ(missed.failures[0].point, "constrained=5 related=40");
  EXPECT_EQ(missed.failures[0].message, "misses the constraint gate at written 12.000 ps");
}

TEST(ReadMisses, LineWithOneTabThrows) {
  const std::string path = case_path("misses_one_tab.tsv");
  EXPECT_EQ(thrown([&] { read_misses(path, "DFFHQNx1_ASAP7_75t_R"); }),
            path + ": a line without arc, point and error: DFFHQNx1_ASAP7_75t_R/D->CLK/hold_rising/fall\tconstrained=5 related=5");
}

TEST(ReadMisses, MissingFileThrows) {
  const std::string path = case_path("misses_absent.tsv");
  EXPECT_EQ(thrown([&] { read_misses(path, "DFFHQNx1_ASAP7_75t_R"); }), "cannot read " + path);
}

// exclusion lists
TEST(ReadLeftOut, RowsOfTheCornerLoseTheirPrefix) {
  const auto left_out = read_left_out(case_path("excluded_tt.excluded"), "tt");
  const std::set<std::string> expected = {"DFFHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/D/rise",
                                          "DFFHQNx1_ASAP7_75t_R/D->CLK/hold_rising/fall"};
  EXPECT_EQ(left_out, expected);
}

TEST(ReadLeftOut, RowOfAnotherCornerThrows) {
  const std::string path = case_path("excluded_tt.excluded");
  const std::string message = thrown([&] { read_left_out(path, "ss"); });
  EXPECT_EQ(message.rfind(path + ": a row of another corner: tt/DFFHQNx1_ASAP7_75t_R/CLK->CLK/min_pulse_width/D/rise", 0), 0u)
      << message;
}

// A floor configuration's name begins with its corner's, so only the slash tells its rows apart.
TEST(ReadLeftOut, RowOfAFloorConfigurationThrows) {
  const std::string path = case_path("excluded_floor_row.excluded");
  const std::string message = thrown([&] { read_left_out(path, "tt"); });
  EXPECT_EQ(message.rfind(path + ": a row of another corner: tt.reltol/", 0), 0u) << message;
}

TEST(ReadLeftOut, MissingFileThrows) {
  const std::string path = case_path("excluded_absent.excluded");
  EXPECT_EQ(thrown([&] { read_left_out(path, "tt"); }), "cannot read " + path);
}

// The written DFFHQNx1 at tt without its constraint tables, with every skeleton arc but one listed as
// left out. No written table is tried, so the bench loads its deck and runs nothing.
TEST(GateUnwritten, TableNeitherWrittenNorLeftOutMisses) {
  const auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "tt"), "DFFHQNx1");
  auto left_out = every_constraint_arc(setup);
  ASSERT_EQ(left_out.erase(unlisted), 1u);

  long runs = -1;
  const auto points = gate_cell(setup, written_without_constraints(), cases::run_folder("gate-unwritten"), 2, 1, left_out, {}, &runs);
  ASSERT_EQ(points.size(), 1u);
  EXPECT_EQ(points[0].table, unlisted);
  EXPECT_FALSE(points[0].ok);
  EXPECT_FALSE(points[0].searched);
  EXPECT_EQ(points[0].message, "the skeleton's table is neither written nor listed as left out");
  EXPECT_EQ(runs, 0);
}

TEST(GateUnwritten, TableListedAsLeftOutIsSkipped) {
  const auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "tt"), "DFFHQNx1");

  long runs = -1;
  const auto points = gate_cell(setup, written_without_constraints(), cases::run_folder("gate-left-out"), 2, 1,
                                every_constraint_arc(setup), {}, &runs);
  EXPECT_TRUE(points.empty());
  EXPECT_EQ(runs, 0);
}
