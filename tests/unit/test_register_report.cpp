#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "compare/register_power.hpp"

using crossrun::compare::CornerPower;
using crossrun::compare::parse_power_report;
using crossrun::compare::register_power_report;

namespace {

const std::string banner = "OpenSTA 3.1.0\nWarning 1212: SIMPLE.lib line 13178, timing group from output port.\n";

std::string report(double gate_internal, double flop_internal) {
  return banner + "instance clock_gate ICGx2_ASAP7_75t_R " + std::to_string(gate_internal) + "e-6 2e-6 2e-10 " +
         std::to_string(gate_internal + 2.0002e0) + "e-6\n" + "instance _16_ INVx1_ASAP7_75t_R 0.03e-6 0.05e-6 0 0.08e-6\n" +
         "instance plain[1]_reg DFFHQNx1_ASAP7_75t_R " + std::to_string(flop_internal) + "e-6 0.1e-6 0 " +
         std::to_string(flop_internal + 0.1) + "e-6\n" + "design 3e-6 2.15e-6 2e-10 5.15e-6\nend\n";
}

}  // namespace

TEST(RegisterPower, ReadsInstancesSortedAndTheDesign) {
  const auto parsed = parse_power_report(report(1.3, 0.85));
  ASSERT_EQ(parsed.instances.size(), 3u);
  EXPECT_EQ(parsed.instances[0].instance, "_16_");
  EXPECT_EQ(parsed.instances[1].instance, "clock_gate");
  EXPECT_EQ(parsed.instances[2].cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_DOUBLE_EQ(parsed.instances[2].internal, 0.85e-6);
  EXPECT_DOUBLE_EQ(parsed.design.total, 5.15e-6);
}

TEST(RegisterPower, GarbledOrMissingLinesFail) {
  const std::string good = report(1.3, 0.85);
  EXPECT_THROW(parse_power_report(banner), std::runtime_error);
  EXPECT_THROW(parse_power_report(good.substr(0, good.find("end"))), std::runtime_error);
  EXPECT_THROW(parse_power_report(good.substr(0, good.find("design"))), std::runtime_error);

  std::string short_line = good;
  short_line.replace(short_line.find(" 0 0.08e-6"), 10, " 0");
  EXPECT_THROW(parse_power_report(short_line), std::runtime_error);

  std::string word = good;
  word.replace(word.find("0.05e-6"), 7, "0.05e-6x");
  EXPECT_THROW(parse_power_report(word), std::runtime_error);

  std::string negative = good;
  negative.replace(negative.find("0.03e-6"), 7, "-0.03e-6");
  EXPECT_THROW(parse_power_report(negative), std::runtime_error);

  std::string not_a_number = good;
  not_a_number.replace(not_a_number.find("0.03e-6"), 7, "nan");
  EXPECT_THROW(parse_power_report(not_a_number), std::runtime_error);

  EXPECT_THROW(parse_power_report(good + "instance _16_ INVx1_ASAP7_75t_R 0 0 0 0\n"), std::runtime_error);
  std::string twice = good;
  twice.insert(twice.find("design"), "instance _16_ INVx1_ASAP7_75t_R 0 0 0 0\n");
  EXPECT_THROW(parse_power_report(twice), std::runtime_error);
}

TEST(RegisterPower, ReportSetsOursBesideTheKitsWithGroupSums) {
  CornerPower corner{"tt", parse_power_report(report(1.3, 0.85)), parse_power_report(report(0.65, 1.7))};
  const std::string text = register_power_report({corner}, "test");
  // ours is twice the kit's on the clock gate and half on the flop
  EXPECT_NE(text.find("clock_gate       ICGx2_ASAP7_75t_R           1.3000    0.6500    100.0 %"), std::string::npos) << text;
  EXPECT_NE(text.find("plain[1]_reg     DFFHQNx1_ASAP7_75t_R        0.8500    1.7000    -50.0 %"), std::string::npos) << text;
  EXPECT_NE(text.find("clock gate                                   1.3000    0.6500    100.0 %"), std::string::npos) << text;
  EXPECT_NE(text.find("flops, latches                               0.8500    1.7000    -50.0 %"), std::string::npos) << text;
  EXPECT_NE(text.find("combinational                                0.0300    0.0300      0.0 %"), std::string::npos) << text;
}

TEST(RegisterPower, ReportsOfDifferentNetlistsFail) {
  auto ours = parse_power_report(report(1.3, 0.85));
  auto kit = ours;
  kit.instances[0].cell = "INVx2_ASAP7_75t_R";
  EXPECT_THROW(register_power_report({{"tt", ours, kit}}, "test"), std::runtime_error);
  kit = ours;
  kit.instances.pop_back();
  EXPECT_THROW(register_power_report({{"tt", ours, kit}}, "test"), std::runtime_error);
  EXPECT_THROW(register_power_report({{"tt", kit, ours}}, "test"), std::runtime_error);
}
