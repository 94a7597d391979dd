#include "liberty/header.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <stdexcept>

namespace crossrun::liberty {

namespace {

// "1ps" gives 1e-12 through the ps entry of units
double unit_value(const std::string& text, const std::map<std::string, double>& units, const std::string& what) {
  const char* begin = text.c_str();
  char* end = nullptr;
  double count = std::strtod(begin, &end);
  if (end == begin) count = 1.0;
  std::string suffix(end);
  for (auto& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  auto found = units.find(suffix);
  if (found == units.end() || !(count > 0)) throw std::runtime_error("unknown " + what + " '" + text + "'");
  return count * found->second;
}

const Group& template_group(const Group& library, const std::string& type, const std::string& name) {
  const Group* group = library.child(type, name);
  if (!group) throw std::runtime_error("library has no " + type + " (" + name + ")");
  return *group;
}

Table driver_waveform(const Group& library, const std::string& name) {
  for (const Group* group : library.children("normalized_driver_waveform"))
    if (group->get_or("driver_waveform_name", "") == name) return read_table(*group);
  throw std::runtime_error("library has no normalized_driver_waveform named " + name);
}

// comparison

std::string label(const Group& group) {
  std::string text = group.type + "(";
  for (std::size_t i = 0; i < group.names.size(); ++i) text += (i ? "," : "") + group.names[i];
  return text + ")";
}

std::string render(const Attribute& attribute) {
  std::string text = attribute.complex ? "(" : "";
  for (std::size_t i = 0; i < attribute.values.size(); ++i)
    text += (i ? ", " : "") + (attribute.values[i].quoted ? "\"" + attribute.values[i].text + "\"" : attribute.values[i].text);
  return attribute.complex ? text + ")" : text;
}

bool same_numbers(const std::string& a, const std::string& b) {
  try {
    std::vector<double> x = parse_numbers(a);
    std::vector<double> y = parse_numbers(b);
    if (x.size() != y.size()) return false;
    for (std::size_t i = 0; i < x.size(); ++i)
      if (std::fabs(x[i] - y[i]) > 1e-9 * std::max(std::fabs(x[i]), std::fabs(y[i]))) return false;
    return true;
  } catch (const std::exception&) {
    return false;
  }
}

// quoting is ignored, and numbers compare by value ("0.70" equals "0.7")
bool same_attribute(const Attribute& a, const Attribute& b) {
  if (a.complex != b.complex || a.values.size() != b.values.size()) return false;
  for (std::size_t i = 0; i < a.values.size(); ++i)
    if (a.values[i].text != b.values[i].text && !same_numbers(a.values[i].text, b.values[i].text)) return false;
  return true;
}

void compare_groups(const Group& expected, const Group& actual, const std::string& path, bool top,
                    std::vector<std::string>& differences) {
  auto ignored = [top](const std::string& name) {
    return top && (name == "date" || name == "revision" || name == "comment");
  };

  // attributes, matched by name and occurrence
  std::map<std::string, std::vector<const Attribute*>> want, have;
  std::vector<std::string> order;
  for (const auto& attribute : expected.attributes) {
    if (ignored(attribute.name)) continue;
    if (!want.count(attribute.name)) order.push_back(attribute.name);
    want[attribute.name].push_back(&attribute);
  }
  for (const auto& attribute : actual.attributes) {
    if (ignored(attribute.name)) continue;
    if (!want.count(attribute.name) && !have.count(attribute.name)) order.push_back(attribute.name);
    have[attribute.name].push_back(&attribute);
  }
  for (const auto& name : order) {
    const auto& a = want[name];
    const auto& b = have[name];
    for (std::size_t k = 0; k < std::max(a.size(), b.size()); ++k) {
      if (k >= b.size())
        differences.push_back(path + ": missing attribute " + name + " " + render(*a[k]));
      else if (k >= a.size())
        differences.push_back(path + ": extra attribute " + name + " " + render(*b[k]));
      else if (!same_attribute(*a[k], *b[k]))
        differences.push_back(path + ": " + name + " is " + render(*b[k]) + ", expected " + render(*a[k]));
    }
  }

  // groups by type, names and occurrence, without cells
  std::map<std::string, std::vector<const Group*>> want_groups, have_groups;
  std::vector<std::string> group_order;
  for (const auto& group : expected.groups) {
    if (group.type == "cell") continue;
    std::string key = label(group);
    if (!want_groups.count(key)) group_order.push_back(key);
    want_groups[key].push_back(&group);
  }
  for (const auto& group : actual.groups) {
    if (group.type == "cell") continue;
    std::string key = label(group);
    if (!want_groups.count(key) && !have_groups.count(key)) group_order.push_back(key);
    have_groups[key].push_back(&group);
  }
  for (const auto& key : group_order) {
    const auto& a = want_groups[key];
    const auto& b = have_groups[key];
    for (std::size_t k = 0; k < std::max(a.size(), b.size()); ++k) {
      std::string where = path + "/" + key + (std::max(a.size(), b.size()) > 1 ? "#" + std::to_string(k + 1) : "");
      if (k >= b.size())
        differences.push_back(path + ": missing group " + key);
      else if (k >= a.size())
        differences.push_back(path + ": extra group " + key);
      else
        compare_groups(*a[k], *b[k], where, false, differences);
    }
  }
}

}  // namespace

std::string kit_header_path(const std::string& flow_home, const std::string& kit, const std::string& corner) {
  if (kit != "asap7") throw std::runtime_error("no Liberty header known for kit '" + kit + "'");
  static const std::map<std::string, std::string> corners = {{"tt", "TT"}, {"ss", "SS"}, {"ff", "FF"}};
  auto found = corners.find(corner);
  if (found == corners.end()) throw std::runtime_error("unknown corner '" + corner + "' for kit " + kit);
  return flow_home + "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_" + found->second + "_nldm_220123.lib";
}

Header read_kit_header(const std::string& path) {
  Header header;
  header.path = path;
  header.library = parse_file(path);
  Group& library = header.library;

  std::vector<Group> kept;
  for (auto& group : library.groups)
    if (group.type != "cell") kept.push_back(std::move(group));
  library.groups = std::move(kept);

  try {
    header.voltage = library.number("nom_voltage");
    header.temperature = library.number("nom_temperature");
    header.input_threshold_rise = library.number("input_threshold_pct_rise");
    header.input_threshold_fall = library.number("input_threshold_pct_fall");
    header.output_threshold_rise = library.number("output_threshold_pct_rise");
    header.output_threshold_fall = library.number("output_threshold_pct_fall");
    header.slew_lower_rise = library.number("slew_lower_threshold_pct_rise");
    header.slew_upper_rise = library.number("slew_upper_threshold_pct_rise");
    header.slew_lower_fall = library.number("slew_lower_threshold_pct_fall");
    header.slew_upper_fall = library.number("slew_upper_threshold_pct_fall");
    header.slew_derate = library.number("slew_derate_from_library");

    header.time_unit = unit_value(library.get("time_unit"), {{"ns", 1e-9}, {"ps", 1e-12}, {"us", 1e-6}}, "time_unit");
    header.leakage_unit = unit_value(library.get("leakage_power_unit"),
                                     {{"mw", 1e-3}, {"uw", 1e-6}, {"nw", 1e-9}, {"pw", 1e-12}}, "leakage_power_unit");

    const Attribute* load_unit = library.find("capacitive_load_unit");
    if (!load_unit) throw std::runtime_error("library has no attribute capacitive_load_unit");
    if (load_unit->values.size() != 2) throw std::runtime_error("capacitive_load_unit needs two values");
    header.capacitance_unit = unit_value(load_unit->values[0].text + load_unit->values[1].text,
                                         {{"ff", 1e-15}, {"pf", 1e-12}}, "capacitive_load_unit");

    const Group& delay = template_group(library, "lu_table_template", "delay_template_7x7");
    const Group& power = template_group(library, "power_lut_template", "power_template_7x7");
    const Group& passive = template_group(library, "power_lut_template", "passive_power_template_7x1");
    header.delay_slews = parse_numbers(delay.get("index_1"));
    header.delay_loads = parse_numbers(delay.get("index_2"));
    header.power_slews = parse_numbers(power.get("index_1"));
    header.power_loads = parse_numbers(power.get("index_2"));
    header.passive_slews = parse_numbers(passive.get("index_1"));
    const Group& constraint = template_group(library, "lu_table_template", "constraint_template_7x7");
    const Group& pulse = template_group(library, "lu_table_template", "mpw_constraint_template_7x7");
    if (constraint.get("variable_1") != "constrained_pin_transition" || constraint.get("variable_2") != "related_pin_transition")
      throw std::runtime_error("constraint_template_7x7 is not constrained by related pin transition");
    if (pulse.get("variable_1") != "constrained_pin_transition")
      throw std::runtime_error("mpw_constraint_template_7x7 is not over constrained_pin_transition");
    header.constrained_slews = parse_numbers(constraint.get("index_1"));
    header.related_slews = parse_numbers(constraint.get("index_2"));
    header.pulse_slews = parse_numbers(pulse.get("index_1"));

    header.driver_rise = driver_waveform(library, "PreDriver20.5:rise");
    header.driver_fall = driver_waveform(library, "PreDriver20.5:fall");
  } catch (const ParseError&) {
    throw;
  } catch (const std::exception& e) {
    throw std::runtime_error(path + ": " + e.what());
  }
  return header;
}

std::vector<std::string> compare_headers(const Group& expected, const Group& actual) {
  std::vector<std::string> differences;
  if (expected.type != actual.type)
    differences.push_back("top group is " + actual.type + ", expected " + expected.type);
  compare_groups(expected, actual, "library", true, differences);
  return differences;
}

}  // namespace crossrun::liberty
