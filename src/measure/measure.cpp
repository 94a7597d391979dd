#include "measure/measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace crossrun::measure {

namespace {

void check_samples(const Samples& time, const Samples& value) {
  if (time.size() != value.size()) throw std::invalid_argument("time and value sample counts differ");
  if (time.size() < 2) throw std::invalid_argument("a waveform needs at least two samples");
}

void check_span(const Samples& time, double from, double to) {
  if (!(from <= to)) throw std::invalid_argument("span starts after it ends");
  if (from < time.front() || to > time.back())
    throw std::invalid_argument("span [" + std::to_string(from) + ", " + std::to_string(to) + "] outside the samples");
}

// index of the segment [i, i+1] holding `at`
std::size_t segment(const Samples& time, double at) {
  auto after = std::upper_bound(time.begin(), time.end(), at);
  auto i = static_cast<std::size_t>(after - time.begin());
  return std::clamp<std::size_t>(i, 1, time.size() - 1) - 1;
}

double interpolate(const Samples& time, const Samples& value, std::size_t i, double at) {
  double width = time[i + 1] - time[i];
  if (width <= 0) return value[i + 1];
  return value[i] + (value[i + 1] - value[i]) * (at - time[i]) / width;
}

}  // namespace

std::optional<double> crossing(const Samples& time, const Samples& value, double level, int direction, double after) {
  check_samples(time, value);
  if (direction != 1 && direction != -1) throw std::invalid_argument("crossing direction must be +1 or -1");

  for (std::size_t i = 0; i + 1 < time.size(); ++i) {
    if (time[i + 1] <= after) continue;
    bool crosses = direction > 0 ? value[i] < level && value[i + 1] >= level
                                 : value[i] > level && value[i + 1] <= level;
    if (!crosses) continue;
    double at = time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i]);
    if (at > after) return at;
  }
  return std::nullopt;
}

std::optional<double> last_crossing(const Samples& time, const Samples& value, double level, int direction) {
  check_samples(time, value);
  if (direction != 1 && direction != -1) throw std::invalid_argument("crossing direction must be +1 or -1");
  for (std::size_t i = time.size() - 1; i > 0; --i) {
    bool crosses = direction > 0 ? value[i - 1] < level && value[i] >= level : value[i - 1] > level && value[i] <= level;
    if (crosses) return time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]);
    // a sample back on the near side ends the search: the waveform does not stay past the level
    if (direction > 0 ? value[i] < level : value[i] > level) return std::nullopt;
  }
  return std::nullopt;
}

double integrate(const Samples& time, const Samples& value, double from, double to) {
  check_samples(time, value);
  check_span(time, from, to);
  if (from == to) return 0;

  std::size_t first = segment(time, from), last = segment(time, to);
  double from_value = interpolate(time, value, first, from);
  double to_value = interpolate(time, value, last, to);
  if (first == last) return 0.5 * (from_value + to_value) * (to - from);

  double sum = 0.5 * (from_value + value[first + 1]) * (time[first + 1] - from);
  for (std::size_t i = first + 1; i < last; ++i) sum += 0.5 * (value[i] + value[i + 1]) * (time[i + 1] - time[i]);
  return sum + 0.5 * (value[last] + to_value) * (to - time[last]);
}

double average(const Samples& time, const Samples& value, double from, double to) {
  if (!(to > from)) throw std::invalid_argument("average needs a span of positive length");
  return integrate(time, value, from, to) / (to - from);
}

double value_at(const Samples& time, const Samples& value, double at) {
  check_samples(time, value);
  check_span(time, at, at);
  return interpolate(time, value, segment(time, at), at);
}

std::optional<double> slew(const Samples& time, const Samples& value, double vdd, double lower_pct,
                           double upper_pct, int direction, double after, double derate) {
  if (!(lower_pct < upper_pct)) throw std::invalid_argument("slew thresholds out of order");
  double lower = vdd * lower_pct / 100, upper = vdd * upper_pct / 100;
  double finish_level = direction > 0 ? upper : lower;
  double start_level = direction > 0 ? lower : upper;

  auto finish = crossing(time, value, finish_level, direction, after);
  if (!finish) return std::nullopt;

  // latest crossing of the start threshold before the finish
  std::optional<double> start;
  for (auto at = crossing(time, value, start_level, direction); at && *at < *finish;
       at = crossing(time, value, start_level, direction, *at))
    start = at;
  if (!start) return std::nullopt;
  return (*finish - *start) * derate;
}

Window event_window(const Samples& time, const std::vector<const Samples*>& supply_currents, double start,
                    double earliest_end, double vdd, double residual_limit) {
  if (supply_currents.empty()) throw std::invalid_argument("event window needs at least one supply current");
  if (time.size() < 2) throw std::invalid_argument("a waveform needs at least two samples");
  double first = time.front(), last = time.back();
  if (!(start > first) || start >= last) throw std::invalid_argument("event start must lie inside the run, after its first sample");
  if (earliest_end < start) throw std::invalid_argument("event window would end before it starts");
  if (!(residual_limit > 0)) throw std::invalid_argument("residual limit must be positive");

  // charge still to come after each sample, summed over the supplies
  const std::size_t count = time.size();
  std::vector<double> remaining(count, 0.0);
  std::vector<double> settled_values;
  double span = last - start, slice = 0.05 * span;
  for (const Samples* current : supply_currents) {
    if (!current) throw std::invalid_argument("null supply current");
    check_samples(time, *current);
    // The settled current is extrapolated from three slices at the end of the run, because the
    // current before the edge may still carry the conditioning's own settling.
    double m0 = average(time, *current, last - 3 * slice, last - 2 * slice);
    double m1 = average(time, *current, last - 2 * slice, last - slice);
    double m2 = average(time, *current, last - slice, last);
    // A ratio near 1 puts the asymptote far off on noise, so a slower decay counts as none.
    double d1 = m0 - m1, d2 = m1 - m2;
    bool decaying = d1 != 0 && d2 / d1 > 0 && d2 / d1 < max_decay_ratio;
    double settled = decaying ? m2 - d2 * d2 / (d1 - d2) : m2;
    settled_values.push_back(settled);

    // The excess is taken over each step's mean current, because trapezoidal integration leaves the
    // probe current alternating from point to point about its true value, and that ringing carries
    // no charge.
    Samples excess(count - 1);
    for (std::size_t j = 0; j + 1 < count; ++j) excess[j] = std::abs(0.5 * ((*current)[j] + (*current)[j + 1]) - settled);

    // Charge after the run follows the same geometric decay. A current that is not decaying gets
    // the pessimistic estimate of its last mean excess for the whole event again.
    double late_charge = 0, late_span = 0;
    for (std::size_t j = count - 1; j-- > 0 && time[j + 1] > last - slice;) {
      const double width = time[j + 1] - std::max(time[j], last - slice);
      late_charge += excess[j] * width;
      late_span += width;
    }
    double late = late_span > 0 ? late_charge / late_span : 0;
    double tail = decaying ? std::abs(m2 - settled) * slice / std::log(d1 / d2) : late * (last - start);

    double after = tail;
    remaining[count - 1] += after;
    for (std::size_t j = count - 1; j-- > 0;) {
      after += excess[j] * (time[j + 1] - time[j]);
      remaining[j] += after;
    }
  }

  Window window{start, last, false, vdd * remaining[count - 1], settled_values};
  for (std::size_t j = 0; j < count; ++j) {
    if (time[j] < earliest_end) continue;
    if (vdd * remaining[j] < residual_limit) {
      window.end = time[j];
      window.complete = true;
      window.residual = vdd * remaining[j];
      break;
    }
  }
  return window;
}

EventEnergy event_energy(double raw_vdd, double raw_vss, double leakage_vdd, double leakage_vss, double window,
                         double load, double vdd, OutputEdge edge) {
  if (!(window > 0)) throw std::invalid_argument("event window must have positive length");
  if (load < 0) throw std::invalid_argument("negative load");

  EventEnergy energy;
  energy.charge_vdd = raw_vdd - leakage_vdd * window;
  energy.charge_vss = raw_vss - leakage_vss * window;

  // the load charges from VDD through the cell and discharges through the cell into VSS
  if (edge == OutputEdge::rise) energy.charge_vdd -= load * vdd;
  if (edge == OutputEdge::fall) energy.charge_vss -= load * vdd;

  energy.energy_vdd = vdd * energy.charge_vdd / 2;
  energy.energy_vss = vdd * energy.charge_vss / 2;
  return energy;
}

HoldReading hold_reading(const Samples& time, const Samples& current) {
  check_samples(time, current);
  const double first = time.front(), last = time.back();
  if (!(last > first)) throw std::invalid_argument("leakage hold of zero length");
  const double half = first + (last - first) / 2, three_quarters = first + 3 * (last - first) / 4;
  return {average(time, current, half, last), average(time, current, half, three_quarters),
          average(time, current, three_quarters, last)};
}

SupplyReadings supply_readings(const Samples& time, const Samples& vdd_in, const Samples& vss_out,
                               const std::vector<const Samples*>& inputs_in) {
  std::vector<const Samples*> currents = {&vdd_in, &vss_out};
  currents.insert(currents.end(), inputs_in.begin(), inputs_in.end());
  for (const auto* current : currents) {
    if (!current) throw std::invalid_argument("missing input probe current");
    check_samples(time, *current);
    for (double value : *current)
      if (!std::isfinite(value)) throw std::invalid_argument("probe current that is not a number");
  }

  Samples static_current = vss_out;
  for (const auto* input : inputs_in)
    for (std::size_t k = 0; k < static_current.size(); ++k) static_current[k] -= (*input)[k];

  SupplyReadings readings;
  readings.vdd = hold_reading(time, vdd_in);
  readings.vss = hold_reading(time, static_current);
  readings.inputs = hold_reading(time, vss_out).mean - readings.vss.mean;
  return readings;
}

double SupplyReadings::gap() const {
  if (vss.mean == 0) throw std::domain_error("no static current on the VSS side");
  return (vdd.mean - vss.mean) / vss.mean;
}

}  // namespace crossrun::measure
