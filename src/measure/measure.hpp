#pragma once
#include <limits>
#include <optional>
#include <vector>

namespace crossrun::measure {

using Samples = std::vector<double>;

std::optional<double> crossing(const Samples& time, const Samples& value, double level, int direction,
                               double after = -std::numeric_limits<double>::infinity());
// The last crossing of `level` in `direction`: after it the waveform stays on the far side.
std::optional<double> last_crossing(const Samples& time, const Samples& value, double level, int direction);
double integrate(const Samples& time, const Samples& value, double from, double to);
double average(const Samples& time, const Samples& value, double from, double to);
double value_at(const Samples& time, const Samples& value, double at);

// Slew between the lower and upper thresholds (percent of vdd) of the first edge after `after`.
std::optional<double> slew(const Samples& time, const Samples& value, double vdd, double lower_pct,
                           double upper_pct, int direction, double after, double derate = 1.0);

struct Window {
  double start = 0;
  double end = 0;
  bool complete = false;
  double residual = 0;   // joules still to come at `end`, as estimated
  std::vector<double> settled;   // each supply's settled current after the event, amperes
};

// The window opens at `start` and closes at the first time after `earliest_end` at which the energy
// still to come from every supply, estimated from the decay of its current toward the settled value
// at the end of the run, is below `residual_limit` joules.
// the largest ratio of successive slice drops that still counts as a geometric decay
constexpr double max_decay_ratio = 0.9;

Window event_window(const Samples& time, const std::vector<const Samples*>& supply_currents, double start,
                    double earliest_end, double vdd, double residual_limit);

enum class OutputEdge { none, rise, fall };

struct EventEnergy {
  double charge_vdd = 0;   // coulombs from VDD, leakage and load charge removed
  double charge_vss = 0;   // coulombs into VSS, leakage and load charge removed
  double energy_vdd = 0;   // joules written for related_pg_pin VDD: vdd * charge_vdd / 2
  double energy_vss = 0;
};

// Raw charges are the window integrals of the probe currents, VDD's flowing into the cell and VSS's
// flowing out of it. Leakage currents are the settled means of each supply (same sense).
EventEnergy event_energy(double raw_vdd, double raw_vss, double leakage_vdd, double leakage_vss,
                         double window, double load, double vdd, OutputEdge edge);

// A leakage hold read over its second half. The quarters tell whether it still drifts.
struct HoldReading {
  double mean = 0;     // over the second half
  double third = 0;    // over the third quarter
  double fourth = 0;   // over the last quarter
};

HoldReading hold_reading(const Samples& time, const Samples& current);

// Both sides of a hold's static current, each read as hold_reading reads one probe. Over the cell
// the current out through VSS less the current into the inputs equals the current in through VDD.
struct SupplyReadings {
  HoldReading vdd;      // into the cell through VDD
  HoldReading vss;      // out of the cell through VSS, less the current into the inputs
  double inputs = 0;    // mean current into the inputs over the second half
  double gap() const;   // (vdd - vss) / vss of the means
};

SupplyReadings supply_readings(const Samples& time, const Samples& vdd_in, const Samples& vss_out,
                               const std::vector<const Samples*>& inputs_in);

}  // namespace crossrun::measure
