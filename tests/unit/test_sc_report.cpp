#include <stdexcept>

#include <gtest/gtest.h>

#include "compare/sc_report.hpp"

using namespace crossrun;

namespace {

// E_sc = 0.001 + 0.0001 tau at 0.72 fF and 0.002 + 0.0002 tau at 46.08 fF, internal energy 1 fJ
characterise::TableSet shares() {
  characterise::TableSet tables;
  tables.cell = "DFFHQNx1_ASAP7_75t_R";
  tables.config = "tt";
  tables.group = "clk_q_rise";
  const std::string arc = "DFFHQNx1_ASAP7_75t_R/CLK->QN/rise";
  for (double load : {0.72, 46.08}) {
    const double scale = load < 1 ? 1 : 2;
    for (double slew : {5.0, 40.0, 320.0}) {
      const double energy = scale * (0.001 + 0.0001 * slew);
      tables.short_circuit.push_back({arc, slew, load, energy, energy + 0.0005 * scale, energy - 0.005, 1.0, 50});
    }
  }
  return tables;
}

// the closed form's own test case for the pmos: equation 17 gives 0.011755 fJ at a 40 ps gate
// transition (50 ps ramp), against which the probe's -0.005 fJ asks for K_ap = -0.4253
characterise::DeviceSet devices() {
  characterise::DeviceSet set;
  set.cell = "DFFHQNx1_ASAP7_75t_R";
  set.config = "tt";
  set.vdd = 0.7;
  characterise::DeviceFit nmos, pmos;
  nmos.fit.model = {2e-4, 1.3, 0.25, 0.6, 0.7, 0.3};
  pmos.pmos = true;
  pmos.fit.model = {2e-4, 1.3, 0.3, 0.6, 0.7, 0.3};
  pmos.cgs_linear = 1e-16;
  pmos.cgs_saturation = 0.8e-16;
  nmos.cgs_linear = pmos.cgs_linear;
  nmos.cgs_saturation = pmos.cgs_saturation;
  set.devices = {nmos, pmos};
  return set;
}

}  // namespace

TEST(ShareReport, ClosedFormAndKapOfAFallingOutput) {
  auto tables = shares();
  for (auto& point : tables.short_circuit) {
    point.arc = "DFFHQNx1_ASAP7_75t_R/CLK->QN/fall";
    point.gate_transition = 40;
    point.probe = -0.005;
  }
  auto summary = compare::summarize_shares(tables, devices()).front();
  EXPECT_NEAR(summary.closed_least, 0.011755, 0.000002);
  EXPECT_NEAR(summary.closed_largest, 0.011755, 0.000002);
  EXPECT_NEAR(summary.kap_least, -0.005 / 0.011755, 0.0001);
  EXPECT_NEAR(summary.supply_least, -0.005, 1e-12);
  EXPECT_NEAR(summary.supply_largest, -0.005, 1e-12);
}

TEST(ShareReport, SharesAndSlewFitByHand) {
  auto summaries = compare::summarize_shares(shares(), devices());
  ASSERT_EQ(summaries.size(), 1u);
  const auto& summary = summaries.front();
  EXPECT_EQ(summary.points, 6);
  EXPECT_NEAR(summary.least, 0.0015, 1e-12);
  EXPECT_NEAR(summary.largest, 2 * 0.033, 1e-12);
  EXPECT_NEAR(summary.median, (0.005 + 0.01) / 2, 1e-12);   // 0.0015 0.005 0.003 0.010 0.033 0.066
  EXPECT_NEAR(summary.disagreement, 0.001, 1e-12);
  EXPECT_NEAR(summary.r2_least, 1.0, 1e-12);
  EXPECT_NEAR(summary.slope_least, 0.0001, 1e-12);
  EXPECT_NEAR(summary.slope_largest, 0.0002, 1e-12);
  auto text = compare::share_report(summaries, "crossrun sc-report (test)");
  EXPECT_EQ(text.rfind("# crossrun sc-report (test)\n", 0), 0u);
  EXPECT_NE(text.find("CLK->QN/rise"), std::string::npos) << text;
}

TEST(ShareReport, MissingPointOrNoPointFails) {
  auto tables = shares();
  tables.short_circuit.erase(tables.short_circuit.begin() + 4);
  EXPECT_THROW(compare::summarize_shares(tables, devices()), std::runtime_error);
  tables.short_circuit.clear();
  EXPECT_THROW(compare::summarize_shares(tables, devices()), std::runtime_error);
  auto other = devices();
  other.config = "ss";
  EXPECT_THROW(compare::summarize_shares(shares(), other), std::runtime_error);
}
