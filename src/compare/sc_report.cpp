#include "compare/sc_report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "measure/closed_form.hpp"
#include "measure/line_fit.hpp"

namespace crossrun::compare {

namespace {

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

std::pair<double, double> range(const std::vector<double>& values) {
  auto [least, largest] = std::minmax_element(values.begin(), values.end());
  return {*least, *largest};
}

}  // namespace

std::vector<ShareSummary> summarize_shares(const characterise::TableSet& tables, const characterise::DeviceSet& devices) {
  if (devices.config != tables.config || devices.cell != tables.cell)
    throw std::runtime_error("device fit of " + devices.cell + " " + devices.config + " given for " + tables.cell + " " +
                             tables.config);
  std::map<std::string, std::vector<const characterise::ShortCircuitPoint*>> by_arc;
  for (const auto& point : tables.short_circuit) by_arc[point.arc].push_back(&point);

  std::vector<ShareSummary> summaries;
  for (const auto& [arc, points] : by_arc) {
    ShareSummary summary;
    summary.cell = tables.cell;
    summary.config = tables.config;
    summary.arc = arc;
    summary.points = static_cast<int>(points.size());

    // QN falling turns the pmos off on a rising gate, QN rising the nmos on a falling one
    const bool pmos_off = arc.size() >= 5 && arc.compare(arc.size() - 5, 5, "/fall") == 0;
    if (!pmos_off && !(arc.size() >= 5 && arc.compare(arc.size() - 5, 5, "/rise") == 0))
      throw std::runtime_error(arc + ": not a rise or fall arc");
    const auto& off = characterise::device_of(devices, pmos_off);
    const double other_threshold = characterise::threshold(devices, !pmos_off);
    std::vector<double> closed, kaps, supply;

    std::vector<double> shares;
    std::set<double> slews;
    std::map<double, std::map<double, double>> by_load;   // load -> slew -> E_sc
    for (const auto* point : points) {
      if (!(point->internal != 0)) throw std::runtime_error(arc + ": a point with no internal energy");
      shares.push_back(point->energy / point->internal);
      summary.disagreement = std::max(summary.disagreement, std::fabs(point->energy - point->channel));
      slews.insert(point->slew);
      by_load[point->load][point->slew] = point->energy;
      const double tau = point->gate_transition * 1e-12 / 0.8;
      const double form = measure::closed_form_energy(off.fit.model, other_threshold, devices.vdd, tau, off.cgs_linear,
                                                      off.cgs_saturation).energy * 1e15;
      closed.push_back(form);
      supply.push_back(point->probe);
      kaps.push_back(point->probe / form);
    }
    std::tie(summary.closed_least, summary.closed_largest) = range(closed);
    std::tie(summary.supply_least, summary.supply_largest) = range(supply);
    std::tie(summary.kap_least, summary.kap_largest) = range(kaps);
    std::tie(summary.least, summary.largest) = range(shares);
    summary.median = median(shares);

    bool first = true;
    for (const auto& [load, energies] : by_load) {
      std::vector<double> x, y;
      for (double slew : slews) {
        auto found = energies.find(slew);
        if (found == energies.end()) {
          char text[160];
          std::snprintf(text, sizeof text, "%s: load %g lacks the point at slew %g", arc.c_str(), load, slew);
          throw std::runtime_error(text);
        }
        x.push_back(slew);
        y.push_back(found->second);
      }
      const auto line = measure::fit_line(x, y);
      summary.r2_least = first ? line.r2 : std::min(summary.r2_least, line.r2);
      summary.r2_largest = first ? line.r2 : std::max(summary.r2_largest, line.r2);
      summary.slope_least = first ? line.b : std::min(summary.slope_least, line.b);
      summary.slope_largest = first ? line.b : std::max(summary.slope_largest, line.b);
      first = false;
    }
    summaries.push_back(summary);
  }
  if (summaries.empty()) throw std::runtime_error(tables.cell + " " + tables.config + " " + tables.group + ": no short-circuit point");
  return summaries;
}

std::string share_report(const std::vector<ShareSummary>& summaries, const std::string& command) {
  std::string text = "# " + command + "\n";
  text += "Short-circuit share E_sc / internal energy of each output arc over its grid, the largest gap between\n"
          "E_sc and the channel current's own energy, R^2 and slope of E_sc = a + b tau over the slew axis at\n"
          "each load, the first paper's equation 17 (theta 0.65, K_ap 1), the paper's supply-side energy (the\n"
          "probe's own reading, the channel current less I_GS, which its equation 12 models) and the K_ap that\n"
          "would make the two equal. Reported, not a gate.\n\n";
  char line[480];
  std::snprintf(line, sizeof line, "%-9s %-6s %-13s %6s %8s %8s %8s %8s %13s %19s %17s %19s %15s\n", "cell", "config",
                "arc", "points", "least", "median", "largest", "gap fJ", "R^2", "b fJ/ps", "eq. 17 fJ", "supply-side fJ",
                "K_ap");
  text += line;
  for (const auto& summary : summaries) {
    std::string arc = summary.arc.substr(summary.arc.find('/') + 1);
    std::snprintf(line, sizeof line,
                  "%-9s %-6s %-13s %6d %7.3f%% %7.3f%% %7.3f%% %8.5f %6.3f..%-6.3f %+9.2e..%+9.2e %7.4f..%-7.4f "
                  "%+8.4f..%+8.4f %+6.2f..%+6.2f\n",
                  summary.cell.substr(0, summary.cell.find("_ASAP7")).c_str(), summary.config.c_str(), arc.c_str(),
                  summary.points, 100 * summary.least, 100 * summary.median, 100 * summary.largest, summary.disagreement,
                  summary.r2_least, summary.r2_largest, summary.slope_least, summary.slope_largest, summary.closed_least,
                  summary.closed_largest, summary.supply_least, summary.supply_largest, summary.kap_least,
                  summary.kap_largest);
    text += line;
  }
  return text;
}

}  // namespace crossrun::compare
