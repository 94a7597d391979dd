#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/config.hpp"
#include "liberty/header.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

liberty::Header kit_header() {
  return liberty::read_kit_header(liberty::kit_header_path(std::getenv("FLOW_HOME"), "asap7", "tt"));
}

}  // namespace

// ICGx2 declares 92.16 fF, and its grid is the kit's doubled, as in the kit's own tables of the cell
TEST(DriveLoads, StrongerDriveScalesTheKitGrid) {
  const auto header = kit_header();
  ASSERT_EQ(header.delay_loads, (std::vector<double>{0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}));
  const auto loads = drive_loads(header, "92.16");
  const std::vector<double> doubled{1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16};
  ASSERT_EQ(loads.size(), doubled.size());
  for (std::size_t k = 0; k < loads.size(); ++k) EXPECT_NEAR(loads[k], doubled[k], 1e-9);
  EXPECT_NEAR(drive_loads(header, "46.08").back(), 46.08, 1e-12);
}

TEST(DriveLoads, GarbledOrMissingCapacitanceThrows) {
  const auto header = kit_header();
  for (const std::string text : {"", "0", "-92.16", "92.16 fF", "large"}) EXPECT_THROW(drive_loads(header, text), std::runtime_error) << text;
  liberty::Header empty;
  EXPECT_THROW(drive_loads(empty, "92.16"), std::runtime_error);
}

TEST(DriveLoads, SetupWithoutItsOwnGridTakesTheKits) {
  characterise::Setup setup;
  setup.header = kit_header();
  EXPECT_EQ(setup.loads(), setup.header.delay_loads);
  setup.output_loads = drive_loads(setup.header, "92.16");
  EXPECT_NEAR(setup.loads().back(), 92.16, 1e-9);
}
