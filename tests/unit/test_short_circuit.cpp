#include <cmath>
#include <cstdio>
#include <string>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/devices.hpp"
#include "measure/short_circuit.hpp"
#include "spice/session.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::measure;

namespace {

constexpr double ps = 1e-12;
// The probe with I_GS added back and the channel current differed by 0.0027 fJ on the test inverter
// (20 ps input into 2.88 fF at tt), so the bound is 0.004 fJ. A flipped I_GS misses it by 0.0127 fJ.
constexpr double agreement_bound = 0.004e-15;

Samples grid(double from, double to, double step) {
  Samples time;
  for (double t = from; t <= to + step / 2; t += step) time.push_back(t);
  return time;
}

template <typename F>
Samples sampled(const Samples& time, F f) {
  Samples values;
  for (double t : time) values.push_back(f(t));
  return values;
}

// a gate ramping 0 to 0.7 V over 100 ps from 100 ps, cgs 0.1 fF, so I_GS is 0.7 uA along the ramp
struct Ramp {
  Samples time = grid(0, 300 * ps, 0.5 * ps);
  Samples gate = sampled(time, [](double t) { return std::clamp((t - 100 * ps) / (100 * ps), 0.0, 1.0) * 0.7; });
  Samples source = Samples(time.size(), 0.7);
  Samples cgs = Samples(time.size(), 1e-16);
  Samples channel = Samples(time.size(), 2e-6);
  Samples probe;
};

}  // namespace

// V_TN 0.3 V and V_TP 0.28 V open the window at 142.86 ps and close it at 160 ps on the rising ramp
TEST(ShortCircuit, WindowOnRisingAndFallingGate) {
  Ramp ramp;
  auto rising = gate_window(ramp.time, ramp.gate, 0.3, 0.28, 0.7, true, 0);
  ASSERT_TRUE(rising);
  EXPECT_NEAR(rising->open, 100 * ps + 0.3 / 0.7 * 100 * ps, 0.01 * ps);
  EXPECT_NEAR(rising->close, 160 * ps, 0.01 * ps);

  auto falling_gate = ramp.gate;
  for (auto& value : falling_gate) value = 0.7 - value;
  auto falling = gate_window(ramp.time, falling_gate, 0.3, 0.28, 0.7, false, 0);
  ASSERT_TRUE(falling);
  EXPECT_NEAR(falling->open, 140 * ps, 0.01 * ps);
  EXPECT_NEAR(falling->close, 100 * ps + 0.4 / 0.7 * 100 * ps, 0.01 * ps);

  EXPECT_FALSE(gate_window(ramp.time, ramp.gate, 0.3, 0.28, 0.7, false, 0));
  EXPECT_THROW(gate_window(ramp.time, ramp.gate, 0.45, 0.28, 0.7, true, 0), std::invalid_argument);
}

// The probe of a pmos reads 2 uA less 0.7 uA, so adding I_GS back gives the channel's own energy.
// A wrong sense of I_GS would take it off twice.
TEST(ShortCircuit, PmosEnergyByHand) {
  Ramp ramp;
  FingerWaveforms finger{true, nullptr, &ramp.channel, &ramp.cgs, &ramp.gate, &ramp.source};
  auto capacitive = gate_source_current(ramp.time, finger);
  EXPECT_NEAR(capacitive[300], 0.7e-6, 1e-12);   // 150 ps, on the ramp
  EXPECT_NEAR(capacitive[100], 0.0, 1e-12);
  ramp.probe = ramp.channel;
  for (std::size_t k = 0; k < ramp.probe.size(); ++k) ramp.probe[k] -= capacitive[k];
  finger.probe = &ramp.probe;

  const GateWindow window{120 * ps, 180 * ps};
  auto energy = short_circuit_energy(ramp.time, finger, window, 0.7);
  EXPECT_NEAR(energy.energy, 0.7 * 2e-6 * 60 * ps, 1e-22);
  EXPECT_NEAR(energy.channel_energy, 0.7 * 2e-6 * 60 * ps, 1e-22);
  EXPECT_NEAR(energy.probe_energy, 0.7 * 1.3e-6 * 60 * ps, 1e-22);
}

// on an nmos a rising gate drives I_GS against the channel's direction
TEST(ShortCircuit, NmosSenseIsOpposite) {
  Ramp ramp;
  const Samples ground(ramp.time.size(), 0.0);
  FingerWaveforms finger{false, &ramp.channel, &ramp.channel, &ramp.cgs, &ramp.gate, &ground};
  EXPECT_NEAR(gate_source_current(ramp.time, finger)[300], -0.7e-6, 1e-12);
}

TEST(ShortCircuit, GarbledWaveformsFail) {
  Ramp ramp;
  Samples short_cgs(ramp.cgs.begin(), ramp.cgs.begin() + 10);
  FingerWaveforms finger{true, &ramp.channel, &ramp.channel, &short_cgs, &ramp.gate, &ramp.source};
  EXPECT_THROW(gate_source_current(ramp.time, finger), std::invalid_argument);
  finger.cgs = &ramp.cgs;
  EXPECT_THROW(short_circuit_energy(ramp.time, finger, {150 * ps, 140 * ps}, 0.7), std::invalid_argument);
  finger.probe = nullptr;
  EXPECT_THROW(short_circuit_energy(ramp.time, finger, {140 * ps, 150 * ps}, 0.7), std::invalid_argument);
}

// the test inverter in ngspice

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

struct InverterRun {
  ShortCircuitEnergy energy;
  GateWindow window;
};

// A rising input ramp of `ramp` seconds into `load`; the pmos turns off. Thresholds come from the
// project's own fit of the inverter's devices at tt.
InverterRun rising_input(double ramp, double load) {
  auto setup = cases::case_setup("sc_inverter.sp", "SC_INV");
  const auto fingers = netlist::output_stage(setup.cell, "xdut", "Y");
  const auto devices = characterise::fit_devices(setup, fingers, cases::run_folder("sc-devices"));
  const double vdd = setup.header.voltage;

  std::vector<std::string> deck = {"* short-circuit test inverter", ".include \"" + setup.config.models + "\"", ".temp 25",
                                   ".options reltol=1e-4 abstol=1e-11 method=gear"};
  deck.insert(deck.end(), setup.cell.lines.begin(), setup.cell.lines.end());
  char sources[256];
  std::snprintf(sources, sizeof sources, "vin a 0 pwl(0 0 100p 0 %.6gp %.6g)", 100 + ramp * 1e12, vdd);
  deck.push_back("vdd vdd 0 " + number(vdd));
  deck.push_back("vss vss 0 0");
  deck.push_back(sources);
  deck.push_back("xdut vss vdd a y SC_INV");
  deck.push_back("cl y 0 " + number(load));
  deck.push_back(".end");

  spice::Session session(cases::run_folder("sc-inverter") + ".log");
  session.load_osdi(setup.config.osdi);
  session.load_circuit(deck);
  const std::string step = number(std::min(ramp, 80e-12) / 40);
  auto run = session.run({"save all @n.xdut.nmp[ids] @n.xdut.nmp[cgs]"}, "tran " + step + " 600p 0 " + step,
                         {"time", "v(a)", "v(xdut.sp)", "i(v.xdut.vscp)", "@n.xdut.nmp[ids]", "@n.xdut.nmp[cgs]"});
  EXPECT_TRUE(run.ok) << run.message;
  InverterRun result;
  if (!run.ok) return result;

  const auto& time = run.vectors.at("time");
  Samples channel = run.vectors.at("@n.xdut.nmp[ids]");
  for (auto& value : channel) value = -value;
  auto window = gate_window(time, run.vectors.at("v(a)"), characterise::threshold(devices, false),
                            characterise::threshold(devices, true), vdd, true, 0);
  EXPECT_TRUE(window);
  if (!window) return result;
  FingerWaveforms finger{true, &run.vectors.at("i(v.xdut.vscp)"), &channel, &run.vectors.at("@n.xdut.nmp[cgs]"),
                         &run.vectors.at("v(a)"), &run.vectors.at("v(xdut.sp)")};
  result.window = *window;
  result.energy = short_circuit_energy(time, finger, *window, vdd);
  return result;
}

}  // namespace

// E_sc from the probe with I_GS added back against the channel current alone, over the same window,
// and the reading that a flipped sign of I_GS would give, which must miss the bound.
TEST(ShortCircuitInverter, ProbeAndChannelAgree) {
  const auto run = rising_input(25e-12, 2.88e-15);
  const double flipped = 2 * run.energy.probe_energy - run.energy.energy;
  std::printf("E_sc %.5f fJ, channel %.5f fJ, probe %.5f fJ, with I_GS flipped %.5f fJ\n", run.energy.energy * 1e15,
              run.energy.channel_energy * 1e15, run.energy.probe_energy * 1e15, flipped * 1e15);
  EXPECT_LT(std::fabs(run.energy.energy - run.energy.channel_energy), agreement_bound);
  EXPECT_GT(std::fabs(flipped - run.energy.channel_energy), agreement_bound);
}

// Case E5: a 5 ps input into 46.08 fF, where the pmos carries next to no channel current inside the
// window. E_sc must not fall below minus the agreement bound, and the channel alone reads near zero.
TEST(ShortCircuitInverter, FastEdgeIntoLargeLoadIsNotNegative) {
  const auto run = rising_input(5e-12 / 0.8, 46.08e-15);
  std::printf("E_sc %.5f fJ, channel %.5f fJ, probe %.5f fJ\n", run.energy.energy * 1e15,
              run.energy.channel_energy * 1e15, run.energy.probe_energy * 1e15);
  EXPECT_GT(run.energy.energy, -agreement_bound);
  EXPECT_LT(std::fabs(run.energy.channel_energy), agreement_bound);
}
