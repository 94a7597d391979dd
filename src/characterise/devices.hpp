#pragma once
#include <string>
#include <vector>

#include "characterise/config.hpp"
#include "measure/nth_power.hpp"
#include "netlist/netlist.hpp"

namespace crossrun::characterise {

// ngspice's current against the fitted law at a bias the sweep never held
struct DevicePlayback {
  double vgs = 0, vds = 0;   // magnitudes, volts
  double simulated = 0, modelled = 0;   // amperes
};

struct DeviceFit {
  bool pmos = false;
  double fins = 0;
  measure::NthPowerFit fit;
  double largest_current = 0;
  std::vector<DevicePlayback> playback;
  // BSIM-CMG's cgs in the linear region (|V_GS| = 0.75 VDD, |V_DS| = 0.05 VDD) and in saturation
  // (|V_GS| = 0.5 VDD, |V_DS| = VDD), farads, for the first paper's closed form
  double cgs_linear = 0, cgs_saturation = 0;
};

struct DeviceSet {
  std::string cell, config, configuration;
  double vdd = 0, temperature = 0;
  std::vector<DeviceFit> devices;   // one per type and fin count of the output stage
  long runs = 0, cache_hits = 0, time_points = 0;
  double spice_seconds = 0;
};

// DC sweeps of the output-stage devices of the cell at about 25 mV in V_GS and V_DS, fitted with the
// nth-power law, and played back at fixed biases between the sweep's points.
DeviceSet fit_devices(const Setup& setup, const std::vector<netlist::OutputFinger>& fingers, const std::string& run_dir);

void save_devices(const DeviceSet& set, const std::string& path);
DeviceSet load_devices(const std::string& path);

// the fitted threshold of the given type, which opens and closes the short-circuit windows
double threshold(const DeviceSet& set, bool pmos);
const DeviceFit& device_of(const DeviceSet& set, bool pmos);

}  // namespace crossrun::characterise
