#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "characterise/devices.hpp"
#include "compare/runfile.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

DeviceSet fitted(const std::string& config_name) {
  auto env = environment();
  auto run = compare::read_run_file(env.source_dir + "/runs/asap7_tt.toml", env);
  auto setup = make_setup(env, compare::find_config(run, env, config_name), "DFFHQNx1");
  auto fingers = netlist::output_stage(setup.cell, "xdut", "QN");
  return fit_devices(setup, fingers, cases::run_folder("devices-" + config_name));
}

}  // namespace

// A candidate that changes only the temperature gets its own fit: at 100 C both thresholds fall by
// tens of millivolts (measured 37 and 55 mV). Every unseen bias lies within 5 % of the largest
// current from the law.
TEST(DeviceFit, HotCandidateGetsItsOwnThresholds) {
  const auto cool = fitted("tt");
  const auto hot = fitted("tt-100C");
  EXPECT_EQ(cool.temperature, 25);
  EXPECT_EQ(hot.temperature, 100);
  EXPECT_NE(cool.configuration, hot.configuration);
  for (bool pmos : {false, true}) {
    EXPECT_GT(threshold(cool, pmos) - threshold(hot, pmos), 0.02) << (pmos ? "pmos" : "nmos");
    EXPECT_GT(threshold(cool, pmos), 0.2);
    EXPECT_LT(threshold(cool, pmos), 0.4);
  }
  for (const auto& set : {cool, hot}) {
    ASSERT_EQ(set.devices.size(), 2u);
    for (const auto& device : set.devices) {
      EXPECT_EQ(device.fins, 3);
      ASSERT_EQ(device.playback.size(), 6u);
      for (const auto& point : device.playback)
        EXPECT_NEAR(point.modelled, point.simulated, 0.05 * device.largest_current) << point.vgs << " " << point.vds;
    }
  }
}

TEST(DeviceFit, SavedSetReadsBackAndGarbledFileFails) {
  DeviceSet set;
  set.cell = "DFFHQNx1_ASAP7_75t_R";
  set.config = "tt";
  set.configuration = "kit=asap7";
  set.vdd = 0.7;
  set.temperature = 25;
  DeviceFit device;
  device.pmos = true;
  device.fins = 3;
  device.fit.model = {2e-4, 1.5, 0.28, 0.6, 0.65, 0.5};
  device.largest_current = 9.5e-5;
  device.playback.push_back({0.5125, 0.3625, 4e-5, 4.1e-5});
  set.devices.push_back(device);

  const std::string folder = cases::run_folder("devices-json");
  std::filesystem::create_directories(folder);
  save_devices(set, folder + "/tt.json");
  auto back = load_devices(folder + "/tt.json");
  ASSERT_EQ(back.devices.size(), 1u);
  EXPECT_TRUE(back.devices[0].pmos);
  EXPECT_DOUBLE_EQ(threshold(back, true), 0.28);
  EXPECT_THROW(threshold(back, false), std::runtime_error);
  EXPECT_DOUBLE_EQ(back.devices[0].playback.at(0).modelled, 4.1e-5);

  std::ofstream(folder + "/garbled.json") << "{\"cell\": \"DFF\", \"devices\": [";
  EXPECT_THROW(load_devices(folder + "/garbled.json"), std::runtime_error);
  EXPECT_THROW(load_devices(folder + "/missing.json"), std::runtime_error);
}
