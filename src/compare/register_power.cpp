#include "compare/register_power.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace crossrun::compare {

namespace {

double figure(const std::string& word, const std::string& line) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(word, &used);
  } catch (const std::exception&) {
    throw std::runtime_error("register power: not a number in \"" + line + "\"");
  }
  if (used != word.size() || !std::isfinite(value) || value < 0)
    throw std::runtime_error("register power: bad figure in \"" + line + "\"");
  return value;
}

void read_figures(std::istringstream& words, InstancePower& power, const std::string& line) {
  std::string internal, switching, leakage, total, extra;
  if (!(words >> internal >> switching >> leakage >> total) || (words >> extra))
    throw std::runtime_error("register power: garbled line \"" + line + "\"");
  power.internal = figure(internal, line);
  power.switching = figure(switching, line);
  power.leakage = figure(leakage, line);
  power.total = figure(total, line);
}

enum class Group { clock_gate, sequential, combinational };

Group group_of(const std::string& cell) {
  if (cell.rfind("ICG", 0) == 0) return Group::clock_gate;
  for (const char* prefix : {"DFF", "SDF", "DHL", "DLL"})
    if (cell.rfind(prefix, 0) == 0) return Group::sequential;
  return Group::combinational;
}

std::string microwatts(double watts) {
  char text[32];
  std::snprintf(text, sizeof text, "%9.4f", watts * 1e6);
  return text;
}

std::string percent(double ours, double kit) {
  if (kit == 0) return ours == 0 ? "     0.0 %" : "       n/a";
  char text[32];
  std::snprintf(text, sizeof text, "%8.1f %%", 100 * (ours - kit) / kit);
  return text;
}

std::string row(const std::string& name, const std::string& cell, const InstancePower& ours, const InstancePower& kit) {
  char text[96];
  std::snprintf(text, sizeof text, "%-16s %-24s", name.c_str(), cell.c_str());
  return std::string(text) + " " + microwatts(ours.internal) + " " + microwatts(kit.internal) + " " +
         percent(ours.internal, kit.internal) + "  " + microwatts(ours.total) + " " + microwatts(kit.total) + " " +
         percent(ours.total, kit.total) + "\n";
}

void add(InstancePower& sum, const InstancePower& power) {
  sum.internal += power.internal;
  sum.switching += power.switching;
  sum.leakage += power.leakage;
  sum.total += power.total;
}

}  // namespace

PowerReport parse_power_report(const std::string& text) {
  PowerReport report;
  std::set<std::string> seen;
  bool design = false, end = false;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string kind;
    words >> kind;
    if (kind == "instance") {
      if (design || end) throw std::runtime_error("register power: instance after the design line: \"" + line + "\"");
      InstancePower power;
      if (!(words >> power.instance >> power.cell))
        throw std::runtime_error("register power: garbled line \"" + line + "\"");
      read_figures(words, power, line);
      if (!seen.insert(power.instance).second)
        throw std::runtime_error("register power: instance " + power.instance + " twice");
      report.instances.push_back(power);
    } else if (kind == "design") {
      if (design) throw std::runtime_error("register power: two design lines");
      report.design.instance = "design";
      read_figures(words, report.design, line);
      design = true;
    } else if (kind == "end") {
      end = true;
    }
  }
  if (report.instances.empty()) throw std::runtime_error("register power: no instance in the report");
  if (!design) throw std::runtime_error("register power: no design line");
  if (!end) throw std::runtime_error("register power: the report has no end line");
  std::sort(report.instances.begin(), report.instances.end(),
            [](const InstancePower& a, const InstancePower& b) { return a.instance < b.instance; });
  return report;
}

std::string register_power_report(const std::vector<CornerPower>& corners, const std::string& made_by) {
  std::string text = "# " + made_by + "\n";
  text +=
      "# report_power of the mapped reg8_cg at 1 GHz (sta/register_power.tcl), in uW, with our library and the kit's\n"
      "# sequential library, each beside the kit's combinational libraries of the corner\n";
  for (const auto& corner : corners) {
    if (corner.ours.instances.size() != corner.kit.instances.size())
      throw std::runtime_error("register power: the two reports of " + corner.corner + " hold different instances");
    std::map<Group, std::pair<InstancePower, InstancePower>> groups;
    text += "\n== " + corner.corner + "\n";
    text += "instance         cell                      internal      kit       diff       total      kit       diff\n";
    for (std::size_t index = 0; index < corner.ours.instances.size(); ++index) {
      const auto& ours = corner.ours.instances[index];
      const auto& kit = corner.kit.instances[index];
      if (ours.instance != kit.instance || ours.cell != kit.cell)
        throw std::runtime_error("register power: " + corner.corner + " has " + ours.instance + " (" + ours.cell +
                                 ") against " + kit.instance + " (" + kit.cell + ")");
      text += row(ours.instance, ours.cell, ours, kit);
      auto& sums = groups[group_of(ours.cell)];
      add(sums.first, ours);
      add(sums.second, kit);
    }
    text += "-- sums\n";
    const std::pair<Group, const char*> names[] = {{Group::clock_gate, "clock gate"},
                                                   {Group::sequential, "flops, latches"},
                                                   {Group::combinational, "combinational"}};
    for (const auto& [group, name] : names)
      if (groups.count(group)) text += row(name, "", groups[group].first, groups[group].second);
    text += row("design", "", corner.ours.design, corner.kit.design);
  }
  return text;
}

}  // namespace crossrun::compare
