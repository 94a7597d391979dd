#include <gtest/gtest.h>
#include <zlib.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "liberty/liberty.hpp"
#include "characterise/config.hpp"

using namespace crossrun::liberty;

namespace {

std::string case_path(const std::string& name) { return crossrun::characterise::source_folder() + "/tests/cases/" + name; }

std::string kit_seq_lib() {
  const char* flow_home = std::getenv("FLOW_HOME");
  if (!flow_home) throw std::runtime_error("FLOW_HOME is not set");
  return std::string(flow_home) + "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream out;
  out << in.rdbuf();
  return out.str();
}

std::filesystem::path scratch(const std::string& name) {
  auto dir = std::filesystem::temp_directory_path() / ("crossrun_liberty_" + std::to_string(::getpid()));
  std::filesystem::create_directories(dir);
  return dir / name;
}

int error_line(const std::string& text) {
  try {
    parse(text, "case");
  } catch (const ParseError& e) {
    EXPECT_EQ(std::string(e.what()).rfind("case:", 0), 0u) << e.what();
    return e.line;
  }
  ADD_FAILURE() << "no ParseError for:\n" << text;
  return -1;
}

// runs a command through the shell and returns its exit status and output
std::pair<int, std::string> run(const std::string& command) {
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return {-1, "popen failed"};
  std::string output;
  char buffer[4096];
  while (std::size_t count = fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
  return {pclose(pipe), output};
}

std::size_t count_groups(const Group& group) {
  std::size_t count = 1;
  for (const auto& child : group.groups) count += count_groups(child);
  return count;
}

}  // namespace

// small case

TEST(LibertyParse, SmallCaseStructure) {
  Group library = parse_file(case_path("liberty_small.lib"));
  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.names.size(), 1u);
  EXPECT_EQ(library.names[0], "small_case");
  EXPECT_EQ(library.line, 2);

  const Attribute* load = library.find("capacitive_load_unit");
  ASSERT_NE(load, nullptr);
  EXPECT_TRUE(load->complex);
  ASSERT_EQ(load->values.size(), 2u);
  EXPECT_EQ(load->values[0].text, "1");
  EXPECT_EQ(load->values[1].text, "ff");
  EXPECT_FALSE(load->values[1].quoted);
  EXPECT_EQ(load->line, 4);

  EXPECT_EQ(library.get("time_unit"), "1ps");
  EXPECT_TRUE(library.find("time_unit")->values[0].quoted);
  EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 0.7);

  const Group* cell = library.child("cell", "LATCH_A");
  ASSERT_NE(cell, nullptr);
  EXPECT_DOUBLE_EQ(cell->number("area"), 0.2);
  const Group* latch = cell->child("latch");
  ASSERT_NE(latch, nullptr);
  EXPECT_EQ(latch->names, (std::vector<std::string>{"IQ", "IQN"}));

  const Group* statetable = cell->child("statetable");
  ASSERT_NE(statetable, nullptr);
  EXPECT_EQ(statetable->names, (std::vector<std::string>{"CLK ENA", "IQ"}));
  EXPECT_EQ(statetable->get("table").find('\\'), std::string::npos);
  EXPECT_NE(statetable->get("table").find("H - : - : N"), std::string::npos);

  const Group* timing = cell->child("pin", "Q")->child("timing");
  ASSERT_NE(timing, nullptr);
  EXPECT_TRUE(timing->names.empty());
  const Group* rise = timing->child("cell_rise");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(rise->line, 31);
  const Attribute* values = rise->find("values");
  ASSERT_NE(values, nullptr);
  ASSERT_EQ(values->values.size(), 2u);
  EXPECT_EQ(values->values[1].text, "4, 5, -6.5e-3");
  EXPECT_EQ(values->line, 34);
}

TEST(LibertyParse, SmallCaseRoundTrip) {
  Group first = parse_file(case_path("liberty_small.lib"));
  std::string text = write(first);
  Group second = parse(text);
  EXPECT_TRUE(same_structure(first, second)) << text;
  EXPECT_EQ(write(second), text);

  // parsed order is kept, so the default follows its operating_conditions group
  EXPECT_LT(text.find("operating_conditions (PVT_0P7V_25C)"), text.find("default_operating_conditions"));
}

TEST(LibertyParse, WriterFormat) {
  Group library;
  library.type = "library";
  library.names = {"made"};
  library.set("time_unit", "1ps", true);
  library.set("nom_voltage", "0.7");
  library.add_complex("capacitive_load_unit", {{"1", false}, {"ff", false}});
  Group& cell = library.add("cell", {"X"});
  Group& table = cell.add("cell_rise", {"delay_template_2x2"});
  table.add_complex("index_1", {{"5, 10", true}});
  table.add_complex("values", {{"1, 2", true}, {"3, 4", true}});
  cell.add("statetable", {"CLK ENA", "IQ"});

  std::string expected =
      "library (made) {\n"
      "  time_unit : \"1ps\";\n"
      "  nom_voltage : 0.7;\n"
      "  capacitive_load_unit (1, ff);\n"
      "  cell (X) {\n"
      "    cell_rise (delay_template_2x2) {\n"
      "      index_1 (\"5, 10\");\n"
      "      values ( \\\n"
      "        \"1, 2\", \\\n"
      "        \"3, 4\" \\\n"
      "      );\n"
      "    }\n"
      "    statetable (\"CLK ENA\", IQ) {\n"
      "    }\n"
      "  }\n"
      "}\n";
  EXPECT_EQ(write(library), expected);
}

// group helpers

TEST(LibertyParse, GroupHelpers) {
  Group library = parse("library (x) { a : 1; a : 2; b : \"text\"; c (1, 2); pin (P) { } pin (Q) { } }");
  EXPECT_EQ(library.get("a"), "1");
  EXPECT_EQ(library.get_or("missing", "fallback"), "fallback");
  EXPECT_EQ(library.get_or("b", "fallback"), "text");
  EXPECT_THROW(library.get("missing"), std::runtime_error);
  EXPECT_THROW(library.number("missing"), std::runtime_error);
  EXPECT_THROW(library.number("b"), std::runtime_error);
  EXPECT_DOUBLE_EQ(library.number("c"), 1.0);
  EXPECT_EQ(library.find("missing"), nullptr);

  library.set("a", "9");
  EXPECT_EQ(library.get("a"), "9");
  EXPECT_EQ(library.attributes[1].values[0].text, "2");
  library.set("c", "5");  // the complex c is left alone and a simple one appended
  EXPECT_EQ(library.attributes.size(), 5u);
  EXPECT_TRUE(library.find("c")->complex);
  EXPECT_FALSE(library.attributes.back().complex);

  EXPECT_EQ(library.children("pin").size(), 2u);
  EXPECT_EQ(library.children("cell").size(), 0u);
  ASSERT_NE(library.child("pin", "Q"), nullptr);
  EXPECT_EQ(library.child("pin", "Q")->names[0], "Q");
  EXPECT_EQ(library.child("pin")->names[0], "P");
  EXPECT_EQ(library.child("pin", "R"), nullptr);
}

TEST(LibertyParse, NumberRejectsTrailingText) {
  Group library = parse("library (x) { a : 1.5x; b : 2e-3; }");
  EXPECT_THROW(library.number("a"), std::runtime_error);
  EXPECT_DOUBLE_EQ(library.number("b"), 2e-3);
}

// malformed input

TEST(LibertyParse, Errors) {
  EXPECT_EQ(error_line(""), 1);
  EXPECT_EQ(error_line("/* only a comment */\n\n"), 3);
  EXPECT_EQ(error_line("cell (x) { }"), 1);
  EXPECT_EQ(error_line("library (x) {\n  a : 1;\n  pin (A) {\n"), 3);
  EXPECT_EQ(error_line("library (x) {\n  b : \"open\n  c : 1;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  a : 1 b : 2;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  a : 1\n  b : 2;"), 1);
  EXPECT_EQ(error_line("library (x) {\n  c (1, 2)\n  b : 2;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  a : 1;\n  ; \n}\n"), 3);
  EXPECT_EQ(error_line("library (x) {\n  a 1;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  a : ;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  c (1 2);\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  a : 1; \\ b : 2;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  /* open comment\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n}\n}\n"), 3);
  EXPECT_EQ(error_line("library (x) {\n}\nlibrary (y) {\n}\n"), 3);
}

TEST(LibertyParse, SemicolonMissingAtEndOfLine) {
  Group library = parse("library (x) {\n  area : 0.5\n  pin (A) {\n  }\n}\n");
  EXPECT_DOUBLE_EQ(library.number("area"), 0.5);
  EXPECT_EQ(library.groups.size(), 1u);
  EXPECT_NE(write(library).find("area : 0.5;"), std::string::npos);
}

TEST(LibertyParse, MissingFile) {
  EXPECT_THROW(parse_file(case_path("liberty_absent.lib")), std::runtime_error);
  EXPECT_THROW(parse_file(case_path("liberty_absent.lib.gz")), std::runtime_error);
}

TEST(LibertyParse, GzipFile) {
  std::string text = read_text(case_path("liberty_small.lib"));
  auto path = scratch("small.lib.gz");
  gzFile file = gzopen(path.c_str(), "wb");
  ASSERT_NE(file, nullptr);
  ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
  ASSERT_EQ(gzclose(file), Z_OK);

  Group zipped = parse_file(path.string());
  EXPECT_TRUE(same_structure(zipped, parse_file(case_path("liberty_small.lib"))));

  // a truncated archive must not pass as a shorter library
  std::string bytes = read_text(path.string());
  auto cut = scratch("cut.lib.gz");
  std::ofstream(cut, std::ios::binary) << bytes.substr(0, bytes.size() / 2);
  try {
    parse_file(cut.string());
    ADD_FAILURE() << "truncated archive accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("decompress"), std::string::npos) << e.what();
  }
  std::filesystem::remove_all(path.parent_path());
}

// kit library

TEST(LibertyParse, KitRoundTrip) {
  auto start = std::chrono::steady_clock::now();
  Group kit = parse_file(kit_seq_lib());
  double parse_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_LT(parse_seconds, 2.0);

  EXPECT_EQ(kit.names[0], "asap7sc7p5t_SEQ_RVT_TT_nldm_220123");
  EXPECT_GT(kit.children("cell").size(), 10u);
  EXPECT_GT(count_groups(kit), 3000u);
  ASSERT_NE(kit.child("cell", "DFFHQNx1_ASAP7_75t_R"), nullptr);

  std::string text = write(kit);
  Group again = parse(text, "written");
  EXPECT_TRUE(same_structure(kit, again));
  EXPECT_EQ(write(again), text);
}

TEST(LibertyParse, KitGzipLibrary) {
  const char* flow_home = std::getenv("FLOW_HOME");
  ASSERT_NE(flow_home, nullptr);
  Group library =
      parse_file(std::string(flow_home) + "/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
  EXPECT_EQ(library.type, "library");
  EXPECT_GT(library.children("cell").size(), 5u);
}

TEST(LibertyParse, KitWrittenReadsInTools) {
  Group kit = parse_file(kit_seq_lib());
  auto lib = scratch("kit_written.lib");
  std::ofstream(lib) << write(kit);
  auto script = scratch("read.tcl");
  std::ofstream(script) << "read_liberty " << lib.string() << "\nputs \"cells [llength [get_lib_cells */*]]\"\n";

  auto [sta_status, sta_output] = run("sta -no_init -no_splash -exit " + script.string());
  ASSERT_EQ(sta_status, 0) << sta_output;
  EXPECT_EQ(sta_output.find("Warning"), std::string::npos) << sta_output;
  EXPECT_EQ(sta_output.find("Error"), std::string::npos) << sta_output;
  EXPECT_NE(sta_output.find("cells " + std::to_string(kit.children("cell").size())), std::string::npos) << sta_output;

  auto [yosys_status, yosys_output] = run("yosys -q -p 'read_liberty -lib " + lib.string() + "'");
  EXPECT_EQ(yosys_status, 0) << yosys_output;
  EXPECT_EQ(yosys_output.find("ERROR"), std::string::npos) << yosys_output;
  std::filesystem::remove_all(lib.parent_path());
}
