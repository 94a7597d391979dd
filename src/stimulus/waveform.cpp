#include "stimulus/waveform.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

namespace crossrun::stimulus {

std::string Pwl::spice() const {
  if (time.size() != value.size() || time.empty()) throw std::invalid_argument("pwl needs matching time and value points");
  std::string text = "pwl(";
  char number[64];
  for (std::size_t i = 0; i < time.size(); ++i) {
    std::snprintf(number, sizeof number, "%s%.9g %.9g", i ? " " : "", time[i], value[i]);
    text += number;
  }
  return text + ")";
}

double DriverEdge::duration() const {
  if (time.empty()) throw std::logic_error("empty driver edge");
  return time.back();
}

double DriverEdge::time_at(double at) const {
  if (fraction.size() < 2 || at < fraction.front() || at > fraction.back())
    throw std::out_of_range("fraction " + std::to_string(at) + " outside the driver edge");
  std::size_t i = 1;
  while (i + 1 < fraction.size() && fraction[i] < at) ++i;
  double share = (at - fraction[i - 1]) / (fraction[i] - fraction[i - 1]);
  return time[i - 1] + share * (time[i] - time[i - 1]);
}

DriverEdge driver_edge(const liberty::Table& waveform, double slew, double time_unit) {
  const auto& voltages = waveform.index_2;
  if (!(slew > 0) || !(time_unit > 0)) throw std::invalid_argument("driver edge needs a positive slew and time unit");
  if (voltages.size() < 2 || voltages.front() != 0.0 || voltages.back() != 1.0)
    throw std::invalid_argument("driver waveform voltages must run from 0 to 1");

  DriverEdge edge;
  for (double voltage : voltages) {
    double time = waveform.lookup(slew / time_unit, voltage) * time_unit;
    if (!edge.time.empty() && !(time > edge.time.back() && voltage > edge.fraction.back()))
      throw std::invalid_argument("driver waveform times do not rise at voltage " + std::to_string(voltage));
    if (edge.time.empty() && time < 0) throw std::invalid_argument("driver waveform starts before its edge");
    edge.time.push_back(time);
    edge.fraction.push_back(voltage);
  }
  return edge;
}

Pwl pin_waveform(double vdd, bool initial_high, const std::vector<Edge>& edges,
                 const liberty::Table& rise_waveform, const liberty::Table& fall_waveform, double time_unit) {
  Pwl pwl{{0.0}, {initial_high ? vdd : 0.0}};
  bool high = initial_high;
  double busy_until = 0;

  for (const auto& edge : edges) {
    if (edge.rise == high)
      throw std::invalid_argument(std::string(high ? "rise" : "fall") + " at " + std::to_string(edge.start) +
                                  " while the pin is already " + (high ? "high" : "low"));
    if (edge.start < busy_until)
      throw std::invalid_argument("edge at " + std::to_string(edge.start) + " overlaps the edge before it");

    // a plain ramp whose 10 to 90 % time is the slew, for edges that only set a state
    DriverEdge shape = edge.shaped ? driver_edge(edge.rise ? rise_waveform : fall_waveform, edge.slew, time_unit)
                                   : DriverEdge{{0.0, edge.slew / 0.8}, {0.0, 1.0}};
    for (std::size_t i = 0; i < shape.time.size(); ++i) {
      double time = edge.start + shape.time[i];
      double value = vdd * (edge.rise ? shape.fraction[i] : 1.0 - shape.fraction[i]);
      // a point that repeats the previous one (edge at t=0, or edges back to back) is dropped
      if (time == pwl.time.back() && value == pwl.value.back()) continue;
      if (time <= pwl.time.back())
        throw std::invalid_argument("pwl time " + std::to_string(time) + " does not follow " +
                                    std::to_string(pwl.time.back()));
      pwl.time.push_back(time);
      pwl.value.push_back(value);
    }
    busy_until = edge.start + shape.duration();
    high = edge.rise;
  }
  return pwl;
}

Pwl superposed_waveform(double vdd, bool initial_high, const std::vector<Edge>& edges,
                        const liberty::Table& rise_waveform, const liberty::Table& fall_waveform, double time_unit) {
  std::vector<DriverEdge> shapes;
  bool high = initial_high;
  double previous_start = -1;
  for (const auto& edge : edges) {
    if (edge.rise == high)
      throw std::invalid_argument(std::string(high ? "rise" : "fall") + " at " + std::to_string(edge.start) +
                                  " while the pin is already " + (high ? "high" : "low"));
    if (edge.start < 0 || edge.start <= previous_start)
      throw std::invalid_argument("edge at " + std::to_string(edge.start) + " does not follow the edge before it");
    shapes.push_back(edge.shaped ? driver_edge(edge.rise ? rise_waveform : fall_waveform, edge.slew, time_unit)
                                 : DriverEdge{{0.0, edge.slew / 0.8}, {0.0, 1.0}});
    previous_start = edge.start;
    high = edge.rise;
  }

  // every breakpoint of every edge, and the value there as the sum of the edges' shares
  std::vector<double> times = {0.0};
  for (std::size_t k = 0; k < edges.size(); ++k)
    for (double time : shapes[k].time) times.push_back(edges[k].start + time);
  std::sort(times.begin(), times.end());
  times.erase(std::unique(times.begin(), times.end()), times.end());

  auto share = [](const DriverEdge& shape, double after) {
    if (after <= 0) return 0.0;
    if (after >= shape.duration()) return 1.0;
    std::size_t i = 1;
    while (i + 1 < shape.time.size() && shape.time[i] < after) ++i;
    double part = (after - shape.time[i - 1]) / (shape.time[i] - shape.time[i - 1]);
    return shape.fraction[i - 1] + part * (shape.fraction[i] - shape.fraction[i - 1]);
  };
  Pwl pwl;
  for (double time : times) {
    double level = initial_high ? 1.0 : 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k)
      level += (edges[k].rise ? 1.0 : -1.0) * share(shapes[k], time - edges[k].start);
    pwl.time.push_back(time);
    pwl.value.push_back(vdd * std::clamp(level, 0.0, 1.0));
  }
  return pwl;
}

}  // namespace crossrun::stimulus
