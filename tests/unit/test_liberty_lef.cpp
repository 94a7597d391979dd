#include <gtest/gtest.h>

#include <cstdlib>

#include "liberty/lef.hpp"
#include "characterise/config.hpp"

using namespace crossrun::liberty;

namespace {

std::string case_path(const std::string& name) { return crossrun::characterise::source_folder() + "/tests/cases/" + name; }

std::string kit_lef() {
  const char* flow_home = std::getenv("FLOW_HOME");
  if (!flow_home) throw std::runtime_error("FLOW_HOME is not set");
  return std::string(flow_home) + "/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef";
}

}  // namespace

TEST(LibertyLef, KitCellArea) {
  // the kit LEF gives SIZE 1.08 BY 0.27 for this cell
  EXPECT_NEAR(lef_cell_area(kit_lef(), "DFFHQNx1_ASAP7_75t_R"), 1.08 * 0.27, 1e-9);
}

TEST(LibertyLef, CaseCellArea) {
  EXPECT_NEAR(lef_cell_area(case_path("liberty_garbled_size.lef"), "GOOD_CELL"), 0.135, 1e-12);
}

TEST(LibertyLef, MissingCell) {
  std::string lef = case_path("liberty_garbled_size.lef");
  EXPECT_NEAR(lef_cell_area(lef, "GOOD_CELL"), 0.135, 1e-12);
  EXPECT_THROW(lef_cell_area(lef, "NO_SUCH_CELL"), std::runtime_error);
  // a prefix of a real name is not a match
  EXPECT_THROW(lef_cell_area(lef, "GOOD"), std::runtime_error);

  std::string kit = kit_lef();
  EXPECT_GT(lef_cell_area(kit, "DFFHQNx1_ASAP7_75t_R"), 0);
  EXPECT_THROW(lef_cell_area(kit, "DFFHQNx1_ASAP7_75t"), std::runtime_error);
}

TEST(LibertyLef, GarbledSize) {
  std::string lef = case_path("liberty_garbled_size.lef");
  EXPECT_GT(lef_cell_area(lef, "GOOD_CELL"), 0);
  EXPECT_THROW(lef_cell_area(lef, "BAD_CELL"), std::runtime_error);
  EXPECT_THROW(lef_cell_area(lef, "SHORT_CELL"), std::runtime_error);
  EXPECT_THROW(lef_cell_area(lef, "EMPTY_CELL"), std::runtime_error);
}

TEST(LibertyLef, MissingFile) {
  EXPECT_THROW(lef_cell_area(case_path("liberty_absent.lef"), "GOOD_CELL"), std::runtime_error);
}
