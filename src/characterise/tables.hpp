#pragma once
#include <string>
#include <vector>

#include "characterise/history.hpp"

namespace crossrun::characterise {

// One measured table or figure, in Liberty units (ps, fF, fJ, pW).
struct Entry {
  std::string kind;            // cell_rise, rise_transition, rise_power, capacitance, leakage, ...
  std::string pin;
  std::string related_pin;
  std::string when;
  std::string related_pg_pin;
  std::string arc;             // name of the arc this entry belongs to, for exclusion
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;  // row-major over index_1 then index_2; one value for a figure
  std::string timing_type;     // delay and slew tables of a preset or clear arc, which can share a when
  std::string history;         // a constraint table searched from its states' functional history
};

struct Failure {
  std::string arc;
  std::string point;
  std::string message;
};

// The short-circuit energy of one output-arc point, summed over the fingers that turn off, in fJ
// and ps, beside the point's internal energy (both supplies) for its share.
struct ShortCircuitPoint {
  std::string arc;
  double slew = 0, load = 0;
  double energy = 0, channel = 0, probe = 0;
  double internal = 0;
  double gate_transition = 0;   // 10 to 90 % of the first finger's gate
};

// A power group's states run at one point, to show that the side inputs its when leaves out move
// none of its energies past the option bound. Energies in fJ, one per state.
struct SideCheck {
  std::string arc;
  double slew = 0, load = 0;
  std::vector<std::string> states;
  std::vector<double> vdd, vss;
  double move = 0;    // the larger spread of the two supplies
  double bound = 0;   // the option bound of that supply's written entry
};

// Both sides of one leakage state's static current, as power at VDD in the library's unit.
struct LeakageSides {
  std::string arc;
  double vdd = 0;      // the VDD probe
  double vss = 0;      // the VSS probe less the inputs, the written reading
  double inputs = 0;   // the input probes
};

// One entry of a constraint table as its search found it, in ps. A floor rerun starts from the
// reference's last bracket.
struct ConstraintPoint {
  std::string arc;
  std::string state;            // a pulse searched in several states: which one, as a when string
  double constrained_slew = 0;
  double related_slew = 0;      // the constrained slew again for a pulse width
  bool ok = false;
  double value = 0;
  double fail_end = 0, pass_end = 0;
  bool estimated = false;       // from the criterion's measure inside the last bracket
  bool widened = false;
  int runs = 0;                 // every run of the entry, its reference and conditioning included
  double reference_delay = 0;   // CLK to output with the constrained edge far from the clock
  double cpu_seconds = 0;
};

// A hidden-power point of a state measured from more than one history: each history's energies, in
// fJ, and the entries written for all of them, with their worst ratio to the playback bound.
struct HistorySpread {
  std::string arc;
  double slew = 0;
  std::vector<HistoryEnergies> histories;
  double vdd = 0, vss = 0;
  double ratio = 0;
};

struct TableSet {
  std::string cell;
  std::string corner;
  std::string config;
  std::string configuration;   // describe() of the configuration that made the tables
  std::string group;
  std::string command;
  long runs = 0;
  long time_points = 0;
  long cache_hits = 0;
  double spice_seconds = 0;
  double cpu_seconds = 0;
  std::vector<Entry> entries;
  std::vector<Failure> failures;
  std::vector<ShortCircuitPoint> short_circuit;
  std::vector<std::string> notes;   // e.g. the side state an output arc was measured in
  std::vector<SideCheck> side_checks;
  std::vector<LeakageSides> leakage_sides;
  std::vector<ConstraintPoint> constraint_points;
  std::vector<HistorySpread> history_spreads;
};

void save_tables(const TableSet& tables, const std::string& path);
TableSet load_tables(const std::string& path);

}  // namespace crossrun::characterise
