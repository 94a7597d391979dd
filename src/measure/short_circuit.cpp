#include "measure/short_circuit.hpp"

#include <stdexcept>

namespace crossrun::measure {

std::optional<GateWindow> gate_window(const Samples& time, const Samples& gate, double nmos_threshold,
                                      double pmos_threshold, double vdd, bool rising, double after) {
  const double low = nmos_threshold, high = vdd - pmos_threshold;
  if (!(low > 0 && high < vdd && low < high))
    throw std::invalid_argument("thresholds leave no window between V_TN and VDD - V_TP");
  const int direction = rising ? 1 : -1;
  auto open = crossing(time, gate, rising ? low : high, direction, after);
  if (!open) return std::nullopt;
  auto close = crossing(time, gate, rising ? high : low, direction, *open);
  if (!close) return std::nullopt;
  return GateWindow{*open, *close};
}

Samples gate_source_current(const Samples& time, const FingerWaveforms& finger) {
  if (!finger.cgs || !finger.gate || !finger.source) throw std::invalid_argument("finger without cgs, gate or source");
  const auto& cgs = *finger.cgs;
  const auto& gate = *finger.gate;
  const auto& source = *finger.source;
  const std::size_t count = time.size();
  if (count < 2 || cgs.size() != count || gate.size() != count || source.size() != count)
    throw std::invalid_argument("finger waveforms and time differ in length");

  // central differences inside, one-sided at the ends
  const double sense = finger.pmos ? 1.0 : -1.0;
  Samples current(count);
  for (std::size_t k = 0; k < count; ++k) {
    const std::size_t before = k == 0 ? 0 : k - 1, next = k + 1 == count ? k : k + 1;
    const double span = time[next] - time[before];
    if (!(span > 0)) throw std::invalid_argument("time does not increase");
    const double slope = ((gate[next] - source[next]) - (gate[before] - source[before])) / span;
    current[k] = sense * cgs[k] * slope;
  }
  return current;
}

ShortCircuitEnergy short_circuit_energy(const Samples& time, const FingerWaveforms& finger, const GateWindow& window,
                                        double vdd) {
  if (!finger.probe || !finger.channel) throw std::invalid_argument("finger without probe or channel current");
  if (!(window.close > window.open)) throw std::invalid_argument("short-circuit window closes before it opens");
  const Samples capacitive = gate_source_current(time, finger);
  Samples corrected(*finger.probe);
  if (corrected.size() != time.size()) throw std::invalid_argument("probe and time differ in length");
  for (std::size_t k = 0; k < corrected.size(); ++k) corrected[k] += capacitive[k];

  ShortCircuitEnergy energy;
  energy.energy = vdd * integrate(time, corrected, window.open, window.close);
  energy.channel_energy = vdd * integrate(time, *finger.channel, window.open, window.close);
  energy.probe_energy = vdd * integrate(time, *finger.probe, window.open, window.close);
  return energy;
}

}  // namespace crossrun::measure
