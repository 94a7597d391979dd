#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "netlist/netlist.hpp"
#include "characterise/config.hpp"

using namespace crossrun::netlist;

namespace {

std::string case_path(const std::string& name) { return crossrun::characterise::source_folder() + "/tests/cases/" + name; }

std::string kit_netlist() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set");
  return kit_netlist_path(root, "asap7");
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// every rewrite the kit file needs has been applied
void expect_clean(const PreparedCell& cell) {
  ASSERT_FALSE(cell.lines.empty());
  for (const auto& line : cell.lines) {
    EXPECT_EQ(line.find('%'), std::string::npos) << line;
    EXPECT_EQ(line.find('$'), std::string::npos) << line;
    EXPECT_EQ(lower(line).find(" w="), std::string::npos) << line;
    EXPECT_NE(line[0], '*') << line;
    EXPECT_NE(line[0], '+') << line;
    EXPECT_NE(line[0], 'M') << line;
    if (line[0] == 'N') {
      EXPECT_NE(line.find("nfin="), std::string::npos) << line;
    }
  }
}

std::size_t count_lines(const PreparedCell& cell, char first) {
  return std::count_if(cell.lines.begin(), cell.lines.end(),
                       [&](const std::string& line) { return !line.empty() && line[0] == first; });
}

std::size_t count_subckts(const PreparedCell& cell) {
  return std::count_if(cell.lines.begin(), cell.lines.end(),
                       [](const std::string& line) { return line.rfind(".subckt ", 0) == 0; });
}

}  // namespace

// kit path

TEST(KitNetlist, Asap7UsesTheParasiticSpice) {
  EXPECT_EQ(kit_netlist_path("/pdk", "asap7"), "/pdk/asap7/netlist/asap7sc7p5t_28_R.sp");
}

TEST(KitNetlist, UnknownKitThrowsNamingIt) {
  try {
    kit_netlist_path("/pdk", "nokit");
    FAIL() << "no throw";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
  }
}

// real kit cells

TEST(PrepareCell, DffhqnFromTheKit) {
  auto cell = prepare_cell(kit_netlist(), "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(cell.name, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"VSS", "VDD", "CLK", "D", "QN"}));
  EXPECT_EQ(cell.devices, 24u);
  EXPECT_EQ(count_lines(cell, 'N'), 24u);
  EXPECT_EQ(cell.lines.front(), ".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN");
  EXPECT_GT(count_subckts(cell), 1u);
  EXPECT_EQ(count_subckts(cell), count_lines(cell, '.') / 2);
  expect_clean(cell);

  // continuation of M15 joined, so its nfin survives
  auto m15 = std::find_if(cell.lines.begin(), cell.lines.end(),
                          [](const std::string& line) { return line.rfind("NM15 ", 0) == 0; });
  ASSERT_NE(m15, cell.lines.end());
  EXPECT_EQ(*m15, "NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3");

  // the parasitic network is defined under the rewritten name
  EXPECT_NE(std::find(cell.lines.begin(), cell.lines.end(),
                      ".subckt PM_DFFHQNx1_ASAP7_75t_R_CLK vss 17 9 15 3 1 7 8 4 5 6"),
            cell.lines.end());
}

TEST(PrepareCell, DfflqnFromTheKit) {
  auto cell = prepare_cell(kit_netlist(), "DFFLQNx1_ASAP7_75t_R");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"VSS", "VDD", "CLK", "D", "QN"}));
  EXPECT_GT(cell.devices, 0u);
  EXPECT_EQ(count_lines(cell, 'N'), cell.devices);
  expect_clean(cell);
}

TEST(PrepareCell, IcgFromTheKit) {
  auto cell = prepare_cell(kit_netlist(), "ICGx2_ASAP7_75t_R");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"VSS", "VDD", "ENA", "SE", "CLK", "GCLK"}));
  EXPECT_GT(cell.devices, 0u);
  EXPECT_EQ(count_lines(cell, 'N'), cell.devices);
  expect_clean(cell);
}

TEST(PrepareCell, CellNameIsCaseInsensitive) {
  auto cell = prepare_cell(kit_netlist(), "dffhqnx1_asap7_75t_r");
  EXPECT_EQ(cell.name, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(cell.devices, 24u);
}

// small case

TEST(PrepareCell, SmallCaseRewrites) {
  auto cell = prepare_cell(case_path("netlist_small.sp"), "TOY_CELL");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  EXPECT_EQ(cell.devices, 2u);
  expect_clean(cell);

  // PM_TOY%A is called twice and LEAF%R from inside it, each defined once
  EXPECT_EQ(count_subckts(cell), 3u);
  auto has = [&](const std::string& line) {
    return std::find(cell.lines.begin(), cell.lines.end(), line) != cell.lines.end();
  };
  EXPECT_TRUE(has("NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2"));
  EXPECT_TRUE(has("NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2"));
  EXPECT_TRUE(has("x_PM_TOY_A vss A N_M0_g N_M1_g PM_TOY_A"));
  EXPECT_TRUE(has("x_PM_TOY_B vss A N_M0_g N_M1_g PM_TOY_A"));
  EXPECT_TRUE(has("cc_1 A Y 0.0001f"));
  EXPECT_TRUE(has(".subckt PM_TOY_A vss 3 1 2"));
  EXPECT_TRUE(has("r1 1 2 3.2"));
  EXPECT_TRUE(has("x_inner vss 2 LEAF_R"));
  EXPECT_TRUE(has(".subckt LEAF_R vss 1"));
  EXPECT_EQ(count_lines(cell, '.'), 6u);
}

// garbled inputs

void expect_throw_naming(const std::string& file, const std::string& cell, const std::string& named) {
  try {
    prepare_cell(file, cell);
    FAIL() << "no throw for " << file;
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find(named), std::string::npos) << error.what();
  }
}

TEST(PrepareCell, MissingFileThrows) {
  expect_throw_naming(case_path("netlist_absent.sp"), "TOY_CELL", "netlist_absent.sp");
}

TEST(PrepareCell, MissingCellThrows) {
  expect_throw_naming(case_path("netlist_small.sp"), "NOCELL", "NOCELL");
}

TEST(PrepareCell, SubcktWithoutEndsThrows) {
  expect_throw_naming(case_path("netlist_no_ends.sp"), "TOY_CELL", "TOY_CELL");
}

TEST(PrepareCell, MissingSubcircuitThrows) {
  expect_throw_naming(case_path("netlist_missing_sub.sp"), "TOY_CELL", "PM_TOY%A");
}

TEST(PrepareCell, ShortDeviceLineThrows) {
  expect_throw_naming(case_path("netlist_short_device.sp"), "TOY_CELL", "M0");
}

TEST(PrepareCell, PortCountMismatchThrows) {
  expect_throw_naming(case_path("netlist_port_mismatch.sp"), "TOY_CELL", "LEAF");
}

// probed instance

TEST(ProbedInstance, ProbedPortsGoThroughSources) {
  auto cell = prepare_cell(case_path("netlist_small.sp"), "TOY_CELL");
  auto lines = probed_instance(cell, "xdut", {"VDD", "VSS"});
  ASSERT_EQ(lines.size(), 3u);
  EXPECT_EQ(lines[0], "vprobe_VDD VDD VDD_dut 0");
  EXPECT_EQ(lines[1], "vprobe_VSS VSS VSS_dut 0");
  EXPECT_EQ(lines[2], "xdut VSS_dut VDD_dut A Y TOY_CELL");
  EXPECT_EQ(probe_current("VDD"), "i(vprobe_VDD)");
}

TEST(ProbedInstance, NoProbesLeavesPlainNets) {
  auto cell = prepare_cell(case_path("netlist_small.sp"), "TOY_CELL");
  auto lines = probed_instance(cell, "xdut", {});
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_EQ(lines[0], "xdut VSS VDD A Y TOY_CELL");
}

TEST(ProbedInstance, UnknownPortThrows) {
  auto cell = prepare_cell(case_path("netlist_small.sp"), "TOY_CELL");
  EXPECT_THROW(probed_instance(cell, "xdut", {"VDD", "Q"}), std::invalid_argument);
  EXPECT_THROW(probed_instance(cell, "xdut", {"VDD", "VDD"}), std::invalid_argument);
  EXPECT_THROW(probed_instance(cell, "dut", {"VDD"}), std::invalid_argument);
}

// internal nets, for the initial conditions of a restart

TEST(InternalNets, ToyCellHasItsGateNetsOnly) {
  auto cell = prepare_cell(case_path("netlist_small.sp"), "TOY_CELL");
  auto nets = internal_nets(cell, "xdut");
  std::sort(nets.begin(), nets.end());
  EXPECT_EQ(nets, (std::vector<std::string>{"xdut.n_m0_g", "xdut.n_m1_g"}));
}

// ngspice listed 396 nets under xdut for this cell, none of them a port
TEST(InternalNets, FlipFlopNetsAsNgspiceNamesThem) {
  auto cell = prepare_cell(kit_netlist(), "DFFHQNx1_ASAP7_75t_R");
  auto nets = internal_nets(cell, "xdut");
  EXPECT_EQ(nets.size(), 396u);
  for (const char* net : {"xdut.n_m1_d", "xdut.x_pm_dffhqnx1_asap7_75t_r_4.18", "xdut.n_13_5"})
    EXPECT_NE(std::find(nets.begin(), nets.end(), net), nets.end()) << net;
  for (const char* port : {"xdut.qn", "xdut.clk", "xdut.vdd", "xdut.vss", "xdut.d"})
    EXPECT_EQ(std::find(nets.begin(), nets.end(), port), nets.end()) << port;
}

TEST(InternalNets, UnknownElementThrows) {
  auto cell = prepare_cell(case_path("netlist_small.sp"), "TOY_CELL");
  cell.lines.insert(cell.lines.end() - 1, "q1 a b c npn");
  EXPECT_THROW(internal_nets(cell, "xdut"), std::runtime_error);
}

// output stage

namespace {

std::string describe(const OutputFinger& finger) {
  return finger.device + (finger.pmos ? " p " : " n ") + finger.gate + " " + finger.source + " " +
         std::to_string(static_cast<int>(finger.fins));
}

std::vector<std::string> described(const std::vector<OutputFinger>& fingers) {
  std::vector<std::string> lines;
  for (const auto& finger : fingers) lines.push_back(describe(finger));
  std::sort(lines.begin(), lines.end());
  return lines;
}

}  // namespace

TEST(OutputStage, FingersInEitherOrderWithUnequalFins) {
  const std::vector<std::string> expected = {"n.xdut.nm0 n a vss 2", "n.xdut.nm1 p a vdd 3"};
  for (const char* name : {"FINGERS_AB", "FINGERS_BA"}) {
    auto cell = prepare_cell(case_path("output_stage.sp"), name);
    EXPECT_EQ(described(output_stage(cell, "xdut", "Y")), expected) << name;
  }
}

TEST(OutputStage, FlipFlopOutputIsOnePair) {
  auto cell = prepare_cell(kit_netlist(), "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(described(output_stage(cell, "xdut", "QN")),
            (std::vector<std::string>{"n.xdut.nm11 n xdut.n_m11_g vss 3", "n.xdut.nm23 p xdut.n_m23_g vdd 3"}));
}

// the clock gate drives GCLK with two fingers of each type, all of which count
TEST(OutputStage, ClockGateHasFourFingers) {
  auto cell = prepare_cell(kit_netlist(), "ICGx2_ASAP7_75t_R");
  auto fingers = output_stage(cell, "xdut", "GCLK");
  ASSERT_EQ(fingers.size(), 4u);
  double nmos = 0, pmos = 0;
  for (const auto& finger : fingers) (finger.pmos ? pmos : nmos) += finger.fins;
  EXPECT_DOUBLE_EQ(nmos, 6);
  EXPECT_DOUBLE_EQ(pmos, 6);
}

TEST(OutputStage, UndrivenOutputFailsNamingIt) {
  auto cell = prepare_cell(case_path("output_stage.sp"), "UNDRIVEN");
  try {
    output_stage(cell, "xdut", "Y");
    FAIL() << "no throw";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("output Y"), std::string::npos) << error.what();
  }
  EXPECT_THROW(output_stage(cell, "xdut", "Q"), std::runtime_error);
}

// source probes

TEST(SourceProbes, EachFingerGetsItsProbeInTheChannelDirection) {
  auto cell = prepare_cell(case_path("output_stage.sp"), "FINGERS_BA");
  auto fingers = output_stage(cell, "xdut", "Y");
  auto probed = with_source_probes(cell, fingers, "xdut");
  std::vector<std::string> lines;
  for (const auto& line : probed.lines) lines.push_back(lower(line));
  auto has = [&](const std::string& text) { return std::find(lines.begin(), lines.end(), text) != lines.end(); };
  EXPECT_TRUE(has("vsc_nm0 sc_nm0 vss 0"));
  EXPECT_TRUE(has("vsc_nm1 vdd sc_nm1 0"));
  EXPECT_TRUE(has("nm0 n_m0_d a sc_nm0 vss nmos_rvt l=2e-08 nfin=2"));
  EXPECT_TRUE(has("nm1 sc_nm1 a n_m1_d vdd pmos_rvt l=2e-08 nfin=3"));
  for (const auto& finger : fingers) EXPECT_EQ(finger.source.rfind("xdut.sc_", 0), 0u) << finger.source;
  EXPECT_EQ(source_probe_current(fingers.front(), "xdut").rfind("i(v.xdut.vsc_nm", 0), 0u);
  // the finder still finds both fingers through the probed netlist
  EXPECT_EQ(output_stage(probed, "xdut", "Y").size(), 2u);
}

TEST(SourceProbes, FingerOutsideTheCellFails) {
  auto cell = prepare_cell(case_path("output_stage.sp"), "FINGERS_AB");
  auto fingers = output_stage(cell, "xdut", "Y");
  fingers.front().device = "n.xdut.x_inner.nm0";
  EXPECT_THROW(with_source_probes(cell, fingers, "xdut"), std::runtime_error);
}
