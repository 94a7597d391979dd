#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "characterise/config.hpp"
#include "test_support.hpp"

namespace {

struct Mapping {
  int status = -1;
  std::string output, folder;
};

const std::string root = crossrun::characterise::source_folder();

// synth/map.tcl with the committed tt cells, the kit's tt combinational libraries unpacked into the
// run folder unless KIT_LIBS is given
Mapping map(const std::string& rtl, const std::string& liberty = "", const char* kit_libs = nullptr) {
  const std::string folder = crossrun::cases::run_folder("register-mapping");
  std::filesystem::create_directories(folder);
  std::string libs;
  if (kit_libs) {
    libs = kit_libs;
  } else {
    for (const char* family : {"AO", "INVBUF", "OA", "SIMPLE"}) {
      const std::string lib = folder + "/" + family + ".lib";
      const std::string unpack = "mkdir -p " + folder + " && gzip -dc $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_" +
                                 family + "_RVT_TT_nldm_*.lib.gz > " + lib;
      if (std::system(unpack.c_str()) != 0) throw std::runtime_error("cannot unpack the kit's " + std::string(family));
      libs += lib + " ";
    }
  }
  const std::string cells = liberty.empty() ? root + "/liberty/asap7/tt/*.lib" : liberty;
  const std::string command = "cd " + root + " && TMPDIR=/tmp LIBERTY=\"$(echo " + cells + ")\" KIT_LIBS=\"" + libs +
                              "\" MODELS=verilog RTL=" + rtl + " OUT=" + folder + "/out/reg8_cg.v yosys -q -c synth/map.tcl > " +
                              folder + "/map.txt 2>&1";
  Mapping run;
  run.folder = folder;
  run.status = std::system(command.c_str());
  std::ifstream file(folder + "/map.txt");
  std::stringstream text;
  text << file.rdbuf();
  run.output = text.str();
  return run;
}

}  // namespace

TEST(RegisterMapping, GarbledLibraryFailsWithYosysMessage) {
  const Mapping run = map("rtl/reg8_cg.v", root + "/tests/cases/register/garbled.lib", "");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("ERROR:"), std::string::npos) << run.output;
}

TEST(RegisterMapping, GarbledRtlFailsWithYosysMessage) {
  const Mapping run = map("tests/cases/register/garbled_rtl.v", "", "");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("ERROR:"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("garbled_rtl.v"), std::string::npos) << run.output;
}

TEST(RegisterMapping, NoCombinationalLibraryFails) {
  const Mapping run = map("rtl/reg8_cg.v", "", "");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("no -liberty"), std::string::npos) << run.output;
}

TEST(RegisterMapping, AnInternalCellLeftFails) {
  const Mapping run = map("tests/cases/register/display.v");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("Assertion failed: selection is not empty: t:$*"), std::string::npos) << run.output;
}

// A corner library that lost its latch gives a netlist without DHLx1.
TEST(RegisterMapping, ALibraryWithoutTheLatchFails) {
  std::string cells;
  for (const char* cell : {"DFFHQNx1", "DFFLQNx1", "SDFHx1", "DFFASRHQNx1", "ICGx2"})
    cells += root + "/liberty/asap7/tt/" + cell + ".lib ";
  const Mapping run = map("rtl/reg8_cg.v", cells);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("t:DHLx1_ASAP7_75t_R"), std::string::npos) << run.output;
}

TEST(RegisterMapping, ALibraryWithoutTheFallingEdgeFlopFails) {
  std::string cells;
  for (const char* cell : {"DFFHQNx1", "DHLx1", "SDFHx1", "DFFASRHQNx1", "ICGx2"})
    cells += root + "/liberty/asap7/tt/" + cell + ".lib ";
  const Mapping run = map("rtl/reg8_cg.v", cells);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("t:DFFLQNx1_ASAP7_75t_R"), std::string::npos) << run.output;
}

TEST(RegisterMapping, CommittedCellsMapAsTheSample) {
  const Mapping run = map("rtl/reg8_cg.v");
  ASSERT_EQ(run.status, 0) << run.output;
  std::ifstream sample(root + "/synth/reg8_cg_tt.v"), mapped(run.folder + "/out/reg8_cg.v");
  std::string first_line;
  std::getline(sample, first_line);
  std::stringstream expected, actual;
  expected << sample.rdbuf();
  actual << mapped.rdbuf();
  EXPECT_EQ(actual.str(), expected.str());
}
