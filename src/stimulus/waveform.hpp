#pragma once
#include <string>
#include <vector>

#include "liberty/table.hpp"

namespace crossrun::stimulus {

struct Pwl {
  std::vector<double> time;    // seconds
  std::vector<double> value;   // volts
  std::string spice() const;   // pwl(t0 v0 t1 v1 ...)
};

// The kit's normalized_driver_waveform, looked up at one slew: time after the edge starts (seconds)
// for each normalized voltage of the table.
struct DriverEdge {
  std::vector<double> time;
  std::vector<double> fraction;
  double duration() const;
  double time_at(double fraction) const;
};

DriverEdge driver_edge(const liberty::Table& waveform, double slew, double time_unit);

struct Edge {
  double start;   // seconds, where the normalized waveform begins
  bool rise;
  double slew;    // seconds, in the library's slew thresholds
  bool shaped = true;   // the kit's driver waveform, or a plain ramp
};

Pwl pin_waveform(double vdd, bool initial_high, const std::vector<Edge>& edges,
                 const liberty::Table& rise_waveform, const liberty::Table& fall_waveform, double time_unit);

// The same edges as the sum of their normalized shapes, so that a second edge may start before the
// one before it ends: a pulse narrower than its edges is a runt that does not reach the other rail,
// as a linear driver would give it. Edges that do not overlap give the waveform of pin_waveform.
// Edges must alternate in direction from the initial level and start in order.
Pwl superposed_waveform(double vdd, bool initial_high, const std::vector<Edge>& edges,
                        const liberty::Table& rise_waveform, const liberty::Table& fall_waveform, double time_unit);

}  // namespace crossrun::stimulus
