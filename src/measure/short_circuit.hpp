#pragma once
#include <optional>

#include "measure/measure.hpp"

namespace crossrun::measure {

// Where the gate of an output-stage finger passes both thresholds in the direction of its edge: from
// V_TN up to VDD - V_TP on a rising gate, and back down on a falling one.
struct GateWindow {
  double open = 0, close = 0;
};

std::optional<GateWindow> gate_window(const Samples& time, const Samples& gate, double nmos_threshold,
                                      double pmos_threshold, double vdd, bool rising, double after);

// Currents count in the channel's direction: into the source of a pmos and out of the source of an
// nmos. The source probe then reads the channel current less I_GS, the current of the
// gate-to-source capacitance, which is cgs d(V_G - V_S)/dt on a pmos and its negative on an nmos.
struct ShortCircuitEnergy {
  double energy = 0;          // VDD times the integral of the probe plus I_GS
  double channel_energy = 0;  // VDD times the integral of the channel current alone
  double probe_energy = 0;    // VDD times the integral of the probe alone
};

struct FingerWaveforms {
  bool pmos = false;
  const Samples* probe = nullptr;     // amperes, channel direction
  const Samples* channel = nullptr;   // amperes, channel direction (ids, with its sign turned for a pmos)
  const Samples* cgs = nullptr;       // farads
  const Samples* gate = nullptr;      // volts
  const Samples* source = nullptr;    // volts
};

ShortCircuitEnergy short_circuit_energy(const Samples& time, const FingerWaveforms& finger, const GateWindow& window,
                                        double vdd);

// I_GS of one finger in the channel's direction, sample by sample
Samples gate_source_current(const Samples& time, const FingerWaveforms& finger);

}  // namespace crossrun::measure
