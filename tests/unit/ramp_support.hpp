#pragma once
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/config.hpp"
#include "measure/measure.hpp"
#include "netlist/netlist.hpp"
#include "spice/session.hpp"
#include "test_support.hpp"

namespace crossrun::ramps {

// a figure for a deck line
inline std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// PWL corners as time and value pairs
inline std::string points(const std::vector<std::pair<double, double>>& corners) {
  std::string text;
  for (const auto& [time, value] : corners) text += (text.empty() ? "" : " ") + number(time) + " " + number(value);
  return text;
}

// a deck from tests/cases with its placeholders filled and the kit's netlist of the cell at $NETLIST
inline std::vector<std::string> kit_deck(const characterise::Setup& setup, const std::string& name,
                                         const std::map<std::string, std::string>& fills) {
  auto deck = cases::case_deck(name, fills);
  const auto kit = netlist::prepare_cell(netlist::kit_netlist_path(setup.env.pdk_root, setup.config.kit), setup.cell.name);
  auto marker = std::find(deck.begin(), deck.end(), "$NETLIST");
  if (marker == deck.end()) throw std::runtime_error(name + " has no $NETLIST line");
  marker = deck.erase(marker);
  deck.insert(marker, kit.lines.begin(), kit.lines.end());
  return deck;
}

// a transient from the uic start, with its log in a run folder of its own
inline spice::Run run_transient(const characterise::Setup& setup, const std::vector<std::string>& deck,
                                const std::string& folder, double step, double stop, const std::string& output) {
  spice::Session session(cases::run_folder(folder) + ".log");
  session.load_osdi(setup.config.osdi);
  session.load_circuit(deck);
  return session.run({}, "tran " + number(step) + " " + number(stop) + " 0 " + number(step) + " uic",
                     {"time", output, "i(vvdd)", "i(vvss)"});
}

// The supply charges from the edge to the window's end, less the leakage read from there to the stop
// and less C_L VDD on the supply that moves the load (none when the output holds). This is the split
// of measure::event_energy written out again, so that the check does not lean on it.
inline measure::EventEnergy window_energy(const spice::Run& run, double edge_at, double window, double stop, double vdd,
                                          double load, measure::OutputEdge edge) {
  const auto& time = run.vectors.at("time");
  measure::Samples vdd_current = run.vectors.at("i(vvdd)");
  for (auto& value : vdd_current) value = -value;
  const auto& vss_current = run.vectors.at("i(vvss)");
  const double end = edge_at + window;
  const double leakage_vdd = measure::average(time, vdd_current, end, stop);
  const double leakage_vss = measure::average(time, vss_current, end, stop);

  // the last 100 ps of the window must carry next to nothing beyond leakage
  const double late = 100e-12;
  EXPECT_LT(std::fabs(measure::integrate(time, vdd_current, end - late, end) - leakage_vdd * late) * vdd, 1e-18);
  EXPECT_LT(std::fabs(measure::integrate(time, vss_current, end - late, end) - leakage_vss * late) * vdd, 1e-18);

  measure::EventEnergy split;
  split.charge_vdd = measure::integrate(time, vdd_current, edge_at, end) - leakage_vdd * window;
  split.charge_vss = measure::integrate(time, vss_current, edge_at, end) - leakage_vss * window;
  if (edge == measure::OutputEdge::rise) split.charge_vdd -= load * vdd;
  if (edge == measure::OutputEdge::fall) split.charge_vss -= load * vdd;
  split.energy_vdd = vdd * split.charge_vdd / 2;
  split.energy_vss = vdd * split.charge_vss / 2;
  return split;
}

}  // namespace crossrun::ramps
