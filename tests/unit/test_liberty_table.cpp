#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>

#include <unistd.h>

#include "liberty/liberty.hpp"
#include "liberty/table.hpp"

using namespace crossrun::liberty;

namespace {

// corners 10, 22, 20, 45 all differ, and no cell is separable (19 - 14 - 13 + 10 != 0)
Table grid() {
  Table table;
  table.index_1 = {10, 20, 40};
  table.index_2 = {1, 2, 4};
  table.values = {10, 14, 22,
                  13, 19, 29,
                  20, 27, 45};
  return table;
}

std::filesystem::path scratch_dir() {
  auto dir = std::filesystem::temp_directory_path() / ("crossrun_table_" + std::to_string(::getpid()));
  std::filesystem::create_directories(dir);
  return dir;
}

Group parse_table(const std::string& body) {
  Group library = parse("library (x) { cell_rise (t) { " + body + " } }");
  return library.groups.at(0);
}

}  // namespace

// number lists

TEST(LibertyTable, ParseNumbers) {
  EXPECT_EQ(parse_numbers("5, 10, 20"), (std::vector<double>{5, 10, 20}));
  EXPECT_EQ(parse_numbers(" -1.5e-3 ,2"), (std::vector<double>{-1.5e-3, 2}));
  EXPECT_EQ(parse_numbers("7"), (std::vector<double>{7}));
  EXPECT_THROW(parse_numbers("5, x, 20"), std::runtime_error);
  EXPECT_THROW(parse_numbers("5, 10x"), std::runtime_error);
  EXPECT_THROW(parse_numbers("5,, 10"), std::runtime_error);
  EXPECT_THROW(parse_numbers("5, 10,"), std::runtime_error);
  EXPECT_THROW(parse_numbers("5 10"), std::runtime_error);
  EXPECT_THROW(parse_numbers(""), std::runtime_error);
  EXPECT_THROW(parse_numbers("nan"), std::runtime_error);
}

TEST(LibertyTable, FormatNumbers) {
  EXPECT_EQ(format_numbers({5, 10, 0.72}), "5, 10, 0.72");
  EXPECT_EQ(format_numbers({1.0 / 3.0, -0.0, 123456789.0, 1e-7}), "0.333333, 0, 1.23457e+08, 1e-07");
  EXPECT_EQ(format_numbers({}), "");
  std::vector<double> numbers = {0.158744, 46.08, -2.5};
  EXPECT_EQ(parse_numbers(format_numbers(numbers)), numbers);
}

// lookup

TEST(LibertyTable, At) {
  Table table = grid();
  EXPECT_EQ(table.at(0, 2), 22);
  EXPECT_EQ(table.at(2, 0), 20);
  EXPECT_THROW(table.at(3, 0), std::out_of_range);
  EXPECT_THROW(table.at(0, 3), std::out_of_range);
}

TEST(LibertyTable, LookupOnGrid) {
  Table table = grid();
  EXPECT_DOUBLE_EQ(table.lookup(10, 1), 10);
  EXPECT_DOUBLE_EQ(table.lookup(10, 4), 22);
  EXPECT_DOUBLE_EQ(table.lookup(40, 1), 20);
  EXPECT_DOUBLE_EQ(table.lookup(40, 4), 45);
  EXPECT_DOUBLE_EQ(table.lookup(20, 2), 19);
}

TEST(LibertyTable, LookupOffGrid) {
  Table table = grid();
  // first interval in both axes, d1 = 0.5, d2 = 0.5 over 10, 14, 13, 19
  EXPECT_DOUBLE_EQ(table.lookup(15, 1.5), 14);
  // first slew interval, last load interval, d1 = 0.2, d2 = 0.25 over 14, 22, 19, 29
  EXPECT_NEAR(table.lookup(12, 2.5), 0.8 * 0.75 * 14 + 0.8 * 0.25 * 22 + 0.2 * 0.75 * 19 + 0.2 * 0.25 * 29, 1e-12);
  // last interval in both axes, d1 = 0.35, d2 = 0.3 over 19, 29, 27, 45
  EXPECT_NEAR(table.lookup(27, 2.6), 25.64, 1e-12);
  // the swapped query must land elsewhere
  EXPECT_GT(std::abs(table.lookup(27, 2.6) - table.lookup(2.6, 27)), 1.0);
}

TEST(LibertyTable, LookupExtrapolates) {
  Table table = grid();
  // below both axes, d1 = -0.5, d2 = -0.5 over 10, 14, 13, 19
  EXPECT_DOUBLE_EQ(table.lookup(5, 0.5), 7);
  // above both axes, d1 = 2, d2 = 2 over 19, 29, 27, 45
  EXPECT_DOUBLE_EQ(table.lookup(60, 6), 87);
  // above in slew only, d1 = 1.5 on the load grid line 2
  EXPECT_DOUBLE_EQ(table.lookup(50, 2), 31);
  // below in load only, d2 = -1 on the slew grid line 20
  EXPECT_DOUBLE_EQ(table.lookup(20, 0), 7);
}

TEST(LibertyTable, LookupOneAxis) {
  Table table;
  table.index_1 = {10, 20, 40};
  table.values = {1, 3, 4};
  EXPECT_DOUBLE_EQ(table.lookup(15), 2);
  EXPECT_DOUBLE_EQ(table.lookup(30, 99), 3.5);
  EXPECT_DOUBLE_EQ(table.lookup(50), 4.5);
  EXPECT_DOUBLE_EQ(table.lookup(0), -1);
}

TEST(LibertyTable, LookupAxisOfOne) {
  Table table;
  table.index_1 = {10};
  table.index_2 = {1, 2, 4};
  table.values = {1, 2, 6};
  EXPECT_DOUBLE_EQ(table.lookup(999, 3), 4);
  EXPECT_DOUBLE_EQ(table.lookup(-5, 5), 8);

  Table column;
  column.index_1 = {10, 20};
  column.index_2 = {3};
  column.values = {1, 5};
  EXPECT_DOUBLE_EQ(column.lookup(12.5, 100), 2);
}

TEST(LibertyTable, LookupBadShape) {
  Table table = grid();
  table.values.pop_back();
  EXPECT_THROW(table.lookup(15, 1.5), std::runtime_error);
}

// reading and writing groups

TEST(LibertyTable, ReadTwoAxes) {
  Table table = read_table(parse_table(
      "index_1 (\"10, 20, 40\"); index_2 (\"1, 2, 4\");"
      "values (\"10, 14, 22\", \\\n \"13, 19, 29\", \"20, 27, 45\");"));
  EXPECT_EQ(table.index_1, grid().index_1);
  EXPECT_EQ(table.index_2, grid().index_2);
  EXPECT_EQ(table.values, grid().values);
}

TEST(LibertyTable, ReadOneAxis) {
  Table table = read_table(parse_table("index_1 (\"5, 10, 20\"); values (\"0.5, 0.25, 0.125\");"));
  EXPECT_EQ(table.index_1, (std::vector<double>{5, 10, 20}));
  EXPECT_TRUE(table.index_2.empty());
  EXPECT_EQ(table.values, (std::vector<double>{0.5, 0.25, 0.125}));
}

TEST(LibertyTable, ReadScalar) {
  Group library = parse("library (x) { rise_power (scalar) { values (\"0.25\"); } }");
  Table table = read_table(library.groups.at(0));
  EXPECT_DOUBLE_EQ(table.lookup(123, 456), 0.25);
}

TEST(LibertyTable, ReadRejectsBadShapes) {
  // a row short, a row missing, an extra row, a garbled number
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3\");")),
               std::runtime_error);
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\");")),
               std::runtime_error);
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\", \"5, 6\");")),
               std::runtime_error);
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, x\");")),
               std::runtime_error);
  // one axis with too many numbers, or one number per row
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\"); values (\"1, 2, 3\");")), std::runtime_error);
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\"); values (\"1\", \"2\");")), std::runtime_error);
  // missing parts, an axis out of order
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 2\");")), std::runtime_error);
  EXPECT_THROW(read_table(parse_table("values (\"1, 2\");")), std::runtime_error);
  EXPECT_THROW(read_table(parse_table("index_1 (\"2, 1\"); values (\"1, 2\");")), std::runtime_error);
  EXPECT_THROW(read_table(parse_table("index_1 (\"1, 1.5x\"); values (\"1, 2\");")), std::runtime_error);
}

TEST(LibertyTable, GroupRoundTrip) {
  Group group = table_group("cell_rise", "delay_template_3x3", grid());
  EXPECT_EQ(group.type, "cell_rise");
  EXPECT_EQ(group.names, (std::vector<std::string>{"delay_template_3x3"}));
  EXPECT_EQ(group.find("index_2")->values.at(0).text, "1, 2, 4");
  EXPECT_EQ(group.find("values")->values.size(), 3u);
  EXPECT_EQ(group.find("values")->values[2].text, "20, 27, 45");

  Group library;
  library.type = "library";
  library.names = {"x"};
  library.groups.push_back(group);
  Table back = read_table(parse(write(library)).groups.at(0));
  EXPECT_EQ(back.index_1, grid().index_1);
  EXPECT_EQ(back.index_2, grid().index_2);
  EXPECT_EQ(back.values, grid().values);

  Table line;
  line.index_1 = {5, 10};
  line.values = {0.5, 0.75};
  Group one = table_group("rise_power", "passive_power_template_2x1", line);
  EXPECT_EQ(one.find("index_2"), nullptr);
  ASSERT_EQ(one.find("values")->values.size(), 1u);
  EXPECT_EQ(one.find("values")->values[0].text, "0.5, 0.75");

  line.values.push_back(1);
  EXPECT_THROW(table_group("rise_power", "passive_power_template_2x1", line), std::runtime_error);
}

// OpenSTA as a second opinion on one off-grid point

TEST(LibertyTable, LookupMatchesOpenSta) {
  Group library;
  library.type = "library";
  library.names = {"tiny"};
  library.set("delay_model", "table_lookup");
  library.set("time_unit", "1ps", true);
  library.set("voltage_unit", "1V", true);
  library.set("current_unit", "1mA", true);
  library.set("leakage_power_unit", "1pW", true);
  library.set("pulling_resistance_unit", "1kohm", true);
  library.add_complex("capacitive_load_unit", {{"1", false}, {"ff", false}});
  library.set("nom_process", "1");
  library.set("nom_temperature", "25");
  library.set("nom_voltage", "0.7");
  for (const char* name : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                           "output_threshold_pct_fall"})
    library.set(name, "50");
  library.set("slew_lower_threshold_pct_rise", "10");
  library.set("slew_lower_threshold_pct_fall", "10");
  library.set("slew_upper_threshold_pct_rise", "90");
  library.set("slew_upper_threshold_pct_fall", "90");
  library.set("slew_derate_from_library", "1");
  Group& lut = library.add("lu_table_template", {"delay_template_3x3"});
  lut.set("variable_1", "input_net_transition");
  lut.set("variable_2", "total_output_net_capacitance");
  lut.add_complex("index_1", {{"10, 20, 40", true}});
  lut.add_complex("index_2", {{"1, 2, 4", true}});

  Group& cell = library.add("cell", {"BUF_T"});
  cell.set("area", "1");
  Group& input = cell.add("pin", {"A"});
  input.set("direction", "input");
  input.set("capacitance", "0.5");
  Group& output = cell.add("pin", {"Y"});
  output.set("direction", "output");
  output.set("function", "A", true);
  Group& timing = output.add("timing");
  timing.set("related_pin", "A", true);
  timing.set("timing_sense", "positive_unate");
  timing.groups.push_back(table_group("cell_rise", "delay_template_3x3", grid()));
  Table fall = grid();
  for (auto& value : fall.values) value *= 2;
  timing.groups.push_back(table_group("cell_fall", "delay_template_3x3", fall));
  Table transition = grid();
  for (auto& value : transition.values) value *= 0.5;
  timing.groups.push_back(table_group("rise_transition", "delay_template_3x3", transition));
  timing.groups.push_back(table_group("fall_transition", "delay_template_3x3", transition));

  auto dir = scratch_dir();
  std::ofstream(dir / "tiny.lib") << write(library);
  std::ofstream(dir / "top.v") << "module top (a, y);\n  input a;\n  output y;\n  BUF_T u1 (.A(a), .Y(y));\nendmodule\n";
  std::ofstream(dir / "run.tcl") << "read_liberty " << (dir / "tiny.lib").string() << "\n"
                                 << "read_verilog " << (dir / "top.v").string() << "\n"
                                 << "link_design top\n"
                                 << "set_input_transition 27 [get_ports a]\n"
                                 << "set_load 2.6 [get_ports y]\n"
                                 << "report_dcalc -from u1/A -to u1/Y -digits 6\n";

  std::string command = "sta -no_init -no_splash -exit " + (dir / "run.tcl").string() + " 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  ASSERT_NE(pipe, nullptr);
  std::string output_text;
  char buffer[4096];
  while (std::size_t count = fread(buffer, 1, sizeof buffer, pipe)) output_text.append(buffer, count);
  int status = pclose(pipe);
  ASSERT_EQ(status, 0) << output_text;
  EXPECT_EQ(output_text.find("Warning"), std::string::npos) << output_text;
  EXPECT_EQ(output_text.find("Error"), std::string::npos) << output_text;

  // the rise arc section comes first in the report and ends with its Delay line
  std::size_t rise = output_text.find("A ^ -> Y ^");
  ASSERT_NE(rise, std::string::npos) << output_text;
  std::smatch match;
  std::string after = output_text.substr(rise);
  ASSERT_TRUE(std::regex_search(after, match, std::regex(R"(Delay = ([-0-9.eE+]+))"))) << output_text;
  double sta_delay = std::stod(match[1].str());
  EXPECT_NEAR(sta_delay, grid().lookup(27, 2.6), 1e-3) << output_text;

  std::filesystem::remove_all(dir);
}
