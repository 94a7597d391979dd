#include "characterise/devices.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <tuple>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/writer.hpp"
#include "spice/session.hpp"

namespace crossrun::characterise {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr double nominal_step = 0.025;   // volts; the sweep takes the nearest step that divides VDD

// biases halfway between sweep points, from near threshold to the top corner
const std::vector<std::pair<double, double>> playback_fractions = {
    {0.55, 0.05}, {0.6, 0.5}, {0.7, 0.2}, {0.8, 0.9}, {0.9, 0.35}, {1.0, 0.65}};

// one bias halfway between two sweep points
double between(double fraction, double vdd, double step) {
  const double below = std::floor(fraction * vdd / step);
  return std::min(below * step + step / 2, vdd - step / 2);
}

struct Terminals {
  std::string drain, gate, source;
};

Terminals terminals(std::size_t index) {
  const std::string k = std::to_string(index);
  return {"vd" + k, "vg" + k, "vs" + k};
}

}  // namespace

DeviceSet fit_devices(const Setup& setup, const std::vector<netlist::OutputFinger>& fingers, const std::string& run_dir) {
  const double vdd = setup.header.voltage;
  DeviceSet set;
  set.cell = setup.cell.name;
  set.config = setup.config.name;
  set.configuration = describe(setup.config, setup.header);
  set.vdd = vdd;
  set.temperature = setup.temperature();

  // one device per type and fin count
  std::vector<std::pair<bool, double>> kinds;
  for (const auto& finger : fingers)
    if (std::find(kinds.begin(), kinds.end(), std::make_pair(finger.pmos, finger.fins)) == kinds.end())
      kinds.emplace_back(finger.pmos, finger.fins);
  std::sort(kinds.begin(), kinds.end());
  if (kinds.empty()) throw std::runtime_error("no output-stage device to fit");

  // a pmos has its source at VDD, so its magnitudes are VDD less the node voltages
  std::string devices;
  for (std::size_t k = 0; k < kinds.size(); ++k) {
    const auto [pmos, fins] = kinds[k];
    const auto names = terminals(k);
    const std::string rail = pmos ? deck_number(vdd) : "0";
    devices += names.source + " s" + std::to_string(k) + " 0 " + rail + "\n";
    devices += names.drain + " d" + std::to_string(k) + " 0 " + rail + "\n";
    devices += names.gate + " g" + std::to_string(k) + " 0 " + rail + "\n";
    devices += "n" + std::to_string(k) + " d" + std::to_string(k) + " g" + std::to_string(k) + " s" + std::to_string(k) + " s" +
               std::to_string(k) + (pmos ? " pmos_rvt" : " nmos_rvt") + " l=2e-08 nfin=" + deck_number(fins) + "\n";
  }
  const std::string deck = fill_deck(read_file(setup.env.source_dir + "/decks/device.sp"),
                                     {{"models", setup.config.models},
                                      {"temperature", deck_number(setup.temperature())},
                                      {"reltol", deck_number(setup.config.reltol)},
                                      {"abstol", deck_number(setup.config.abstol)},
                                      {"devices", devices}});

  fs::create_directories(run_dir);
  std::ofstream(run_dir + "/deck.sp") << deck;
  spice::Session session(run_dir + "/ngspice.log");
  if (setup.cache) session.use_cache(setup.cache.get());
  session.load_osdi(setup.config.osdi);
  session.load_circuit(deck_lines(deck));

  const int steps = static_cast<int>(std::lround(vdd / nominal_step));
  const double sweep_step = vdd / steps;
  for (std::size_t k = 0; k < kinds.size(); ++k) {
    const auto [pmos, fins] = kinds[k];
    const auto names = terminals(k);
    // every other device sits at zero bias during this one's sweep
    std::vector<std::string> rest;
    for (std::size_t other = 0; other < kinds.size(); ++other) {
      const auto others = terminals(other);
      const std::string rail = kinds[other].first ? deck_number(vdd) : "0";
      rest.push_back("alter " + others.drain + " dc = " + rail);
      rest.push_back("alter " + others.gate + " dc = " + rail);
    }

    // Inner sweep on the drain, outer on the gate, from the source's rail outward. The stop lies half
    // a step past the far rail, because ngspice drops a last point that rounding puts past the stop.
    const std::string from = pmos ? deck_number(vdd) : "0";
    const std::string to = deck_number(pmos ? -sweep_step / 2 : vdd + sweep_step / 2);
    const std::string step = deck_number(pmos ? -sweep_step : sweep_step);
    auto run = session.run(rest,
                           "dc " + names.drain + " " + from + " " + to + " " + step + " " + names.gate + " " + from + " " + to +
                               " " + step,
                           {"i(" + names.drain + ")"});
    if (!run.ok) throw std::runtime_error("device sweep failed: " + run.message);
    const auto& current = run.vectors.at("i(" + names.drain + ")");
    if (current.size() != static_cast<std::size_t>((steps + 1) * (steps + 1)))
      throw std::runtime_error("device sweep returned " + std::to_string(current.size()) + " points, expected " +
                               std::to_string((steps + 1) * (steps + 1)));
    std::vector<measure::BiasPoint> sweep;
    for (int g = 0; g <= steps; ++g)
      for (int d = 0; d <= steps; ++d)
        sweep.push_back({g * sweep_step, d * sweep_step, std::fabs(current[static_cast<std::size_t>(g * (steps + 1) + d)])});

    DeviceFit device;
    device.pmos = pmos;
    device.fins = fins;
    device.fit = measure::fit_nth_power(sweep, measure::start_values(sweep));
    for (const auto& point : sweep) device.largest_current = std::max(device.largest_current, point.current);

    for (const auto& [gate_fraction, drain_fraction] : playback_fractions) {
      const double vgs = between(gate_fraction, vdd, sweep_step), vds = between(drain_fraction, vdd, sweep_step);
      auto commands = rest;
      commands.push_back("alter " + names.gate + " dc = " + deck_number(pmos ? vdd - vgs : vgs));
      commands.push_back("alter " + names.drain + " dc = " + deck_number(pmos ? vdd - vds : vds));
      auto point = session.run(commands, "op", {"i(" + names.drain + ")"});
      if (!point.ok) throw std::runtime_error("device playback failed: " + point.message);
      device.playback.push_back({vgs, vds, std::fabs(point.vectors.at("i(" + names.drain + ")").front()),
                                 measure::nth_power_current(device.fit.model, vgs, vds)});
    }
    for (const auto& [gate_fraction, drain_fraction, cgs] :
         {std::tuple{0.75, 0.05, &device.cgs_linear}, std::tuple{0.5, 1.0, &device.cgs_saturation}}) {
      auto commands = rest;
      const double vgs = gate_fraction * vdd, vds = drain_fraction * vdd;
      commands.push_back("alter " + names.gate + " dc = " + deck_number(pmos ? vdd - vgs : vgs));
      commands.push_back("alter " + names.drain + " dc = " + deck_number(pmos ? vdd - vds : vds));
      commands.push_back("save all @n" + std::to_string(k) + "[cgs]");
      auto point = session.run(commands, "op", {"@n" + std::to_string(k) + "[cgs]"});
      if (!point.ok) throw std::runtime_error("device cgs failed: " + point.message);
      *cgs = point.vectors.at("@n" + std::to_string(k) + "[cgs]").front();
    }
    set.devices.push_back(device);
  }
  const auto& stats = session.stats();
  set.runs = stats.runs;
  set.cache_hits = stats.cache_hits;
  set.time_points = stats.points;
  set.spice_seconds = stats.spice_seconds;
  return set;
}

void save_devices(const DeviceSet& set, const std::string& path) {
  json devices = json::array();
  for (const auto& device : set.devices) {
    const auto& model = device.fit.model;
    json playback = json::array();
    for (const auto& point : device.playback)
      playback.push_back({{"vgs", point.vgs}, {"vds", point.vds}, {"simulated", point.simulated}, {"modelled", point.modelled}});
    devices.push_back({{"type", device.pmos ? "pmos" : "nmos"},
                       {"fins", device.fins},
                       {"b", model.b},
                       {"n", model.n},
                       {"vt", model.vt},
                       {"k", model.k},
                       {"m", model.m},
                       {"lambda", model.lambda},
                       {"points", device.fit.points},
                       {"rms", device.fit.rms},
                       {"largest_residual", device.fit.largest},
                       {"largest_current", device.largest_current},
                       {"status", device.fit.status},
                       {"cgs_linear", device.cgs_linear},
                       {"cgs_saturation", device.cgs_saturation},
                       {"playback", playback}});
  }
  json document = {{"cell", set.cell},   {"config", set.config},           {"configuration", set.configuration},
                   {"vdd", set.vdd},     {"temperature", set.temperature}, {"devices", devices}};
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream(path) << document.dump(1) << "\n";
}

DeviceSet load_devices(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  json document;
  try {
    document = json::parse(file);
    DeviceSet set;
    set.cell = document.at("cell");
    set.config = document.at("config");
    set.configuration = document.at("configuration");
    set.vdd = document.at("vdd");
    set.temperature = document.at("temperature");
    for (const auto& entry : document.at("devices")) {
      DeviceFit device;
      device.pmos = entry.at("type") == "pmos";
      device.fins = entry.at("fins");
      device.fit.model = {entry.at("b"), entry.at("n"), entry.at("vt"), entry.at("k"), entry.at("m"), entry.at("lambda")};
      device.fit.points = entry.at("points");
      device.fit.rms = entry.at("rms");
      device.fit.largest = entry.at("largest_residual");
      device.fit.status = entry.at("status");
      device.largest_current = entry.at("largest_current");
      device.cgs_linear = entry.at("cgs_linear");
      device.cgs_saturation = entry.at("cgs_saturation");
      for (const auto& point : entry.at("playback"))
        device.playback.push_back({point.at("vgs"), point.at("vds"), point.at("simulated"), point.at("modelled")});
      set.devices.push_back(device);
    }
    return set;
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

const DeviceFit& device_of(const DeviceSet& set, bool pmos) {
  for (const auto& device : set.devices)
    if (device.pmos == pmos) return device;
  throw std::runtime_error("no " + std::string(pmos ? "pmos" : "nmos") + " fit for " + set.cell + " in " + set.config);
}

double threshold(const DeviceSet& set, bool pmos) { return device_of(set, pmos).fit.model.vt; }

}  // namespace crossrun::characterise
