#include "compare/supply_report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

#include "compare/deltas.hpp"

namespace crossrun::compare {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::map<std::string, const characterise::LeakageSides*> by_arc(const characterise::TableSet& tables) {
  if (tables.group != "leakage") throw std::runtime_error(tables.cell + " " + tables.config + ": " + tables.group + " is not a leakage job");
  std::map<std::string, const characterise::LeakageSides*> sides;
  for (const auto& entry : tables.leakage_sides) {
    if (!(entry.vss != 0) || !(entry.vdd != 0) || !std::isfinite(entry.vdd) || !std::isfinite(entry.vss) || !std::isfinite(entry.inputs))
      throw std::runtime_error(tables.cell + " " + tables.config + ": " + entry.arc + " has no usable reading");
    if (!sides.emplace(entry.arc, &entry).second)
      throw std::runtime_error(tables.cell + " " + tables.config + ": " + entry.arc + " read twice");
  }
  std::size_t written = 0;
  for (const auto& entry : tables.entries) written += entry.kind == "leakage";
  if (sides.size() != written)
    throw std::runtime_error(tables.cell + " " + tables.config + ": " + std::to_string(written) + " leakage entries but " +
                             std::to_string(sides.size()) + " with both sides");
  return sides;
}

}  // namespace

std::vector<LeakageState> leakage_states(const characterise::TableSet& reference,
                                         const std::vector<characterise::TableSet>& floors) {
  if (floors.empty()) throw std::runtime_error(reference.cell + " " + reference.config + ": no floor reruns");
  const auto sides = by_arc(reference);
  std::vector<std::map<std::string, const characterise::LeakageSides*>> floor_sides;
  for (const auto& floor : floors) {
    if (floor.cell != reference.cell) throw std::runtime_error("floor of " + floor.cell + " given for " + reference.cell);
    floor_sides.push_back(by_arc(floor));
  }

  std::vector<LeakageState> states;
  for (const auto& [arc, side] : sides) {
    LeakageState state;
    state.cell = reference.cell;
    state.corner = reference.config;
    state.arc = arc;
    state.vdd = side->vdd;
    state.vss = side->vss;
    state.inputs = side->inputs;
    state.gap = (side->vdd - side->vss) / side->vss;
    for (std::size_t k = 0; k < floors.size(); ++k) {
      auto found = floor_sides[k].find(arc);
      if (found == floor_sides[k].end()) throw std::runtime_error(floors[k].config + " lacks " + arc);
      const double vdd_move = (found->second->vdd - side->vdd) / side->vdd;
      const double vss_move = (found->second->vss - side->vss) / side->vss;
      if (std::fabs(vdd_move) > std::fabs(state.vdd_move)) {
        state.vdd_move = vdd_move;
        state.vdd_floor = floors[k].config;
      }
      if (std::fabs(vss_move) > std::fabs(state.vss_move)) {
        state.vss_move = vss_move;
        state.vss_floor = floors[k].config;
      }
    }
    states.push_back(state);
  }
  return states;
}

std::string leakage_sides_report(const std::vector<LeakageState>& states, const std::string& command) {
  std::string text = "# " + command + "\n";
  text += "Leakage of every state from both supplies, in pW at VDD. The VSS side less the inputs is written; the gap\n"
          "(VDD side - VSS side) / VSS side is reported and never gates. Moves are the largest under the corner's four\n"
          "floor reruns, against the option bound of 3 %.\n\n";

  // summary per corner
  std::map<std::string, std::vector<const LeakageState*>> corners;
  for (const auto& state : states) corners[state.corner].push_back(&state);
  char line[256];
  std::snprintf(line, sizeof line, "%-6s %7s %17s %22s %22s\n", "corner", "states", "gap least..largest",
                "VDD side past 3 %", "VSS side past 3 %");
  text += line;
  for (const auto& [corner, list] : corners) {
    double least = list.front()->gap, largest = list.front()->gap, vdd_worst = 0, vss_worst = 0;
    int vdd_past = 0, vss_past = 0;
    for (const auto* state : list) {
      least = std::min(least, state->gap);
      largest = std::max(largest, state->gap);
      vdd_past += std::fabs(state->vdd_move) > option_relative_bound;
      vss_past += std::fabs(state->vss_move) > option_relative_bound;
      vdd_worst = std::max(vdd_worst, std::fabs(state->vdd_move));
      vss_worst = std::max(vss_worst, std::fabs(state->vss_move));
    }
    std::snprintf(line, sizeof line, "%-6s %7zu %+7.2f..%+6.2f %% %6d, up to %6.2f %% %6d, up to %6.2f %%\n", corner.c_str(),
                  list.size(), 100 * least, 100 * largest, vdd_past, 100 * vdd_worst, vss_past, 100 * vss_worst);
    text += line;
  }

  text += "\n";
  std::snprintf(line, sizeof line, "%-6s %-52s %9s %9s %8s %8s %9s %-10s %9s %-10s\n", "corner", "state", "VDD side",
                "VSS side", "inputs", "gap %", "VDD move", "by", "VSS move", "by");
  text += line;
  for (const auto& state : states) {
    std::snprintf(line, sizeof line, "%-6s %-52s %9.2f %9.2f %8.3f %+8.2f %+8.2f%% %-10s %+8.2f%% %-10s\n",
                  state.corner.c_str(), state.arc.c_str(), state.vdd, state.vss, state.inputs, 100 * state.gap,
                  100 * state.vdd_move, state.vdd_floor.c_str(), 100 * state.vss_move, state.vss_floor.c_str());
    text += line;
  }
  return text;
}

std::string side_input_report(const std::vector<characterise::TableSet>& tables, const std::string& command) {
  std::string text = "# " + command + "\n";
  text += "Power groups whose when leaves a side input free: every state of the group run at one point, energies in fJ\n"
          "per supply. The group passes when neither supply's spread passes the option bound of its written entry.\n\n";
  int checks = 0, past = 0;
  for (const auto& set : tables) {
    for (const auto& check : set.side_checks) {
      ++checks;
      const bool passes = check.move <= check.bound;
      past += !passes;
      text += set.config + "  " + check.arc + "  slew " + format("%g", check.slew) + " load " + format("%g", check.load) +
              ": move " + format("%.4f", check.move) + " fJ, bound " + format("%.4f", check.bound) + " fJ, " +
              (passes ? "passes" : "PAST THE BOUND") + "\n";
      for (std::size_t k = 0; k < check.states.size(); ++k)
        text += "    " + check.states[k] + "  VDD " + format("%.4f", check.vdd.at(k)) + "  VSS " + format("%.4f", check.vss.at(k)) + "\n";
    }
  }
  if (checks == 0) throw std::runtime_error("no side check in the tables given");
  text += std::to_string(checks) + " groups checked, " + std::to_string(past) + " past the bound\n";
  return text;
}

std::string history_report(const std::vector<characterise::TableSet>& tables, const std::string& command) {
  std::string text = "# " + command + "\n";
  text += "Hidden-power states measured from more than one history (the conditioning, the functional history where\n"
          "it differs, and each again with its storing edge storing the value already held): per arc the slew whose\n"
          "written entries come nearest the playback bound (5 % or 0.05 fJ of each history, per supply and for the\n"
          "sum), energies in fJ as sums of VDD and VSS.\n\n";
  std::size_t arcs = 0, left_out = 0;
  std::map<std::size_t, std::size_t> by_count;   // arcs by their number of histories
  double worst = 0;
  std::string worst_arc;
  for (const auto& set : tables) {
    std::map<std::string, const characterise::HistorySpread*> by_arc;
    std::vector<std::string> order;
    for (const auto& spread : set.history_spreads) {
      if (spread.histories.size() < 2) throw std::runtime_error(spread.arc + ": a spread of one history");
      auto& kept = by_arc[spread.arc];
      if (!kept) order.push_back(spread.arc);
      if (!kept || spread.ratio > kept->ratio) kept = &spread;
    }
    for (const auto& arc : order) {
      const auto& spread = *by_arc.at(arc);
      bool failed = false;
      for (const auto& failure : set.failures) failed = failed || failure.arc == arc;
      ++arcs;
      ++by_count[spread.histories.size()];
      left_out += failed;
      if (spread.ratio > worst || worst_arc.empty()) {
        worst = spread.ratio;
        worst_arc = set.config + " " + arc;
      }
      text += set.config + "  " + arc + "  slew " + format("%g", spread.slew);
      for (const auto& history : spread.histories) text += "  " + history.history + " " + format("%.4f", history.vdd + history.vss);
      text += "  written " + format("%.4f", spread.vdd + spread.vss) + "  ratio " + format("%.3f", spread.ratio) +
              (failed ? "  LEFT OUT" : "") + "\n";
    }
  }
  if (arcs == 0) throw std::runtime_error("no state of more than one history in the tables given");
  std::string counts;
  for (const auto& [count, number] : by_count)
    counts += (counts.empty() ? "" : ", ") + std::to_string(number) + " of " + std::to_string(count) + " histories";
  text += std::to_string(arcs) + " arcs (" + counts + "), " + std::to_string(left_out) + " left out; the largest ratio " +
          format("%.3f", worst) + " (" + worst_arc + ")\n";
  return text;
}

}  // namespace crossrun::compare
