#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "liberty/header.hpp"

using namespace crossrun::liberty;

namespace {

std::string flow_home() {
  const char* value = std::getenv("FLOW_HOME");
  if (!value) throw std::runtime_error("FLOW_HOME is not set");
  return value;
}

std::filesystem::path scratch(const std::string& name) {
  auto dir = std::filesystem::temp_directory_path() / ("crossrun_header_" + std::to_string(::getpid()));
  std::filesystem::create_directories(dir);
  return dir / name;
}

std::string save(const std::string& name, const std::string& text) {
  auto path = scratch(name);
  std::ofstream(path) << text;
  return path.string();
}

bool mentions(const std::vector<std::string>& lines, const std::string& word) {
  return std::any_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.find(word) != std::string::npos; });
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

void erase_group(Group& library, const std::string& type, const std::string& name) {
  auto& groups = library.groups;
  auto found = std::find_if(groups.begin(), groups.end(),
                            [&](const Group& group) { return group.type == type && group.names.at(0) == name; });
  ASSERT_NE(found, groups.end());
  groups.erase(found);
}

void erase_attribute(Group& group, const std::string& name) {
  auto& attributes = group.attributes;
  auto found = std::find_if(attributes.begin(), attributes.end(),
                            [&](const Attribute& attribute) { return attribute.name == name; });
  ASSERT_NE(found, attributes.end());
  attributes.erase(found);
}

std::string error_of(const std::string& path) {
  try {
    read_kit_header(path);
  } catch (const std::exception& e) {
    return e.what();
  }
  ADD_FAILURE() << "no error for " << path;
  return "";
}

// A failed read throws inside each test body, so every test that needs the header fails.
class KitHeader : public ::testing::Test {
 protected:
  void SetUp() override {
    static const Header typical = read_kit_header(kit_header_path(flow_home(), "asap7", "tt"));
    tt = &typical;
  }
  static void TearDownTestSuite() { std::filesystem::remove_all(scratch("x").parent_path()); }
  const Header* tt = nullptr;
};

}  // namespace

// kit paths

TEST(LibertyHeaderPath, Corners) {
  EXPECT_EQ(kit_header_path("/flow", "asap7", "tt"), "/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib");
  EXPECT_EQ(kit_header_path("/flow", "asap7", "ss"), "/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib");
  EXPECT_EQ(kit_header_path("/flow", "asap7", "ff"), "/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib");
}

TEST(LibertyHeaderPath, UnknownKitOrCorner) {
  try {
    kit_header_path("/flow", "nokit", "tt");
    ADD_FAILURE() << "nokit accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("nokit"), std::string::npos);
  }
  try {
    kit_header_path("/flow", "asap7", "sf");
    ADD_FAILURE() << "corner sf accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("sf"), std::string::npos);
  }
  EXPECT_THROW(kit_header_path("/flow", "asap7", ""), std::runtime_error);
}

// reading the kit

TEST_F(KitHeader, TypicalCorner) {
  const Header& header = *tt;
  EXPECT_DOUBLE_EQ(header.voltage, 0.7);
  EXPECT_DOUBLE_EQ(header.temperature, 25);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
  EXPECT_DOUBLE_EQ(header.slew_derate, 1);
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-15);
  EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-12);

  for (const auto* axis : {&header.delay_slews, &header.delay_loads, &header.power_slews, &header.power_loads,
                           &header.passive_slews}) {
    ASSERT_EQ(axis->size(), 7u);
    EXPECT_TRUE(std::is_sorted(axis->begin(), axis->end()));
    EXPECT_GT(axis->front(), 0);
  }
  EXPECT_EQ(header.power_slews, header.delay_slews);
  EXPECT_EQ(header.power_loads, header.delay_loads);

  for (const Table* driver : {&header.driver_rise, &header.driver_fall}) {
    EXPECT_EQ(driver->index_1.size(), 7u);
    EXPECT_GT(driver->index_2.size(), 2u);
    EXPECT_EQ(driver->index_2.front(), 0);
    EXPECT_EQ(driver->index_2.back(), 1);
    EXPECT_EQ(driver->values.size(), driver->index_1.size() * driver->index_2.size());
    EXPECT_GT(driver->lookup(driver->index_1.back(), 1), driver->lookup(driver->index_1.front(), 1));
  }
}

TEST_F(KitHeader, CellsRemovedRestKept) {
  const Group& library = tt->library;
  EXPECT_TRUE(library.children("cell").empty());
  EXPECT_NE(library.child("operating_conditions"), nullptr);
  EXPECT_NE(library.child("input_voltage"), nullptr);
  EXPECT_NE(library.child("output_voltage"), nullptr);
  EXPECT_NE(library.child("lu_table_template", "constraint_template_7x7"), nullptr);
  EXPECT_EQ(library.children("normalized_driver_waveform").size(), 3u);
  EXPECT_NE(library.find("voltage_map"), nullptr);
  EXPECT_EQ(library.get("default_operating_conditions"), library.child("operating_conditions")->names.at(0));
}

TEST(LibertyHeader, SlowAndFastCorners) {
  Header ss = read_kit_header(kit_header_path(flow_home(), "asap7", "ss"));
  EXPECT_DOUBLE_EQ(ss.voltage, 0.63);
  EXPECT_DOUBLE_EQ(ss.temperature, 100);
  Header ff = read_kit_header(kit_header_path(flow_home(), "asap7", "ff"));
  EXPECT_DOUBLE_EQ(ff.voltage, 0.77);
  EXPECT_DOUBLE_EQ(ff.temperature, 0);
  EXPECT_TRUE(ss.library.children("cell").empty());
  EXPECT_TRUE(ff.library.children("cell").empty());
}

// bad headers

TEST_F(KitHeader, MissingFile) {
  std::string path = kit_header_path(flow_home(), "asap7", "tt") + ".absent";
  EXPECT_NE(error_of(path).find(".absent"), std::string::npos);
}

TEST_F(KitHeader, TruncatedCopy) {
  std::ifstream in(kit_header_path(flow_home(), "asap7", "tt"));
  std::ostringstream text;
  text << in.rdbuf();
  std::string path = save("truncated.lib", text.str().substr(0, text.str().size() / 3));
  EXPECT_THROW(read_kit_header(path), ParseError);
}

TEST_F(KitHeader, MissingTemplate) {
  for (auto [type, name] : std::vector<std::pair<std::string, std::string>>{
           {"lu_table_template", "delay_template_7x7"},
           {"power_lut_template", "power_template_7x7"},
           {"power_lut_template", "passive_power_template_7x1"}}) {
    Group library = tt->library;
    erase_group(library, type, name);
    std::string message = error_of(save("no_template.lib", write(library)));
    EXPECT_NE(message.find(name), std::string::npos) << message;
  }
}

TEST_F(KitHeader, MissingDriverWaveform) {
  Group library = tt->library;
  for (auto& group : library.groups)
    if (group.get_or("driver_waveform_name", "") == "PreDriver20.5:fall") group.set("driver_waveform_name", "other", true);
  std::string message = error_of(save("no_driver.lib", write(library)));
  EXPECT_NE(message.find("PreDriver20.5:fall"), std::string::npos) << message;
}

TEST_F(KitHeader, MissingAttribute) {
  for (const char* name : {"nom_voltage", "slew_derate_from_library", "time_unit", "capacitive_load_unit",
                           "leakage_power_unit", "output_threshold_pct_fall", "slew_upper_threshold_pct_rise"}) {
    Group library = tt->library;
    erase_attribute(library, name);
    std::string message = error_of(save("no_attribute.lib", write(library)));
    EXPECT_NE(message.find(name), std::string::npos) << message;
  }
}

TEST_F(KitHeader, Units) {
  Group library = tt->library;
  library.set("time_unit", "1ns", true);
  library.set("leakage_power_unit", "1nW", true);
  for (auto& attribute : library.attributes)
    if (attribute.name == "capacitive_load_unit") attribute.values[1].text = "pf";
  Header header = read_kit_header(save("units.lib", write(library)));
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);

  library.set("leakage_power_unit", "1uW", true);
  EXPECT_DOUBLE_EQ(read_kit_header(save("units.lib", write(library))).leakage_unit, 1e-6);

  library.set("time_unit", "1parsec", true);
  EXPECT_NE(error_of(save("units.lib", write(library))).find("time_unit"), std::string::npos);
}

// header comparison

TEST_F(KitHeader, CompareWrittenCopyIsClean) {
  Group again = parse(write(tt->library), "written");
  EXPECT_TRUE(compare_headers(tt->library, again).empty()) << joined(compare_headers(tt->library, again));

  // cells, the library name, date, revision and comment do not count
  again.names = {"other_name"};
  again.set("date", "today", true);
  again.set("revision", "2.0", true);
  again.set("comment", "generated", true);
  again.add("cell", {"DFF_T"}).set("area", "1");
  EXPECT_TRUE(compare_headers(tt->library, again).empty()) << joined(compare_headers(tt->library, again));
}

TEST_F(KitHeader, CompareFindsChanges) {
  Group changed = tt->library;
  changed.set("time_unit", "1ns", true);
  changed.set("input_threshold_pct_rise", "40");
  erase_group(changed, "lu_table_template", "delay_template_7x7");

  auto differences = compare_headers(tt->library, changed);
  EXPECT_EQ(differences.size(), 3u) << joined(differences);
  EXPECT_TRUE(mentions(differences, "time_unit")) << joined(differences);
  EXPECT_TRUE(mentions(differences, "input_threshold_pct_rise")) << joined(differences);
  EXPECT_TRUE(mentions(differences, "missing group lu_table_template(delay_template_7x7)")) << joined(differences);

  // the other way round the template is extra
  auto reverse = compare_headers(changed, tt->library);
  EXPECT_EQ(reverse.size(), 3u) << joined(reverse);
  EXPECT_TRUE(mentions(reverse, "extra group lu_table_template(delay_template_7x7)")) << joined(reverse);
}

TEST_F(KitHeader, CompareNestedAndCounted) {
  Group changed = tt->library;
  for (auto& group : changed.groups)
    if (group.type == "power_lut_template" && group.names.at(0) == "power_template_7x7")
      group.attributes.back().values[0].text = "1, 2, 3, 4, 5, 6, 7";
  changed.add_complex("voltage_map", {{"VDDX", false}, {"0.7", false}});

  auto differences = compare_headers(tt->library, changed);
  EXPECT_EQ(differences.size(), 2u) << joined(differences);
  EXPECT_TRUE(mentions(differences, "power_lut_template(power_template_7x7)")) << joined(differences);
  EXPECT_TRUE(mentions(differences, "extra attribute voltage_map")) << joined(differences);
  EXPECT_TRUE(mentions(compare_headers(changed, tt->library), "missing attribute voltage_map"));

  // equal numbers written differently are the same
  Group respelled = tt->library;
  respelled.set("nom_voltage", "0.700");
  EXPECT_TRUE(compare_headers(tt->library, respelled).empty()) << joined(compare_headers(tt->library, respelled));
}
