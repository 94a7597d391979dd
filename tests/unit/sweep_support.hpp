#pragma once
#include <cstdio>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/config.hpp"
#include "characterise/constraint.hpp"
#include "characterise/simulate.hpp"
#include "liberty/header.hpp"
#include "measure/measure.hpp"
#include "stimulus/waveform.hpp"

namespace crossrun::sweeps {

constexpr double ps = 1e-12;

// the time after an edge's start at which it crosses half the swing
inline double half_swing(const liberty::Header& header, double slew, bool rise) {
  auto shape = stimulus::driver_edge(rise ? header.driver_rise : header.driver_fall, slew, header.time_unit);
  return shape.time_at(0.5);
}

struct Reading {
  bool settled = false;          // the output ends at the level it moves to
  std::optional<double> delay;   // from the reference time to the output's first crossing of half VDD
};

// One trial from the conditioned state. The output starts at the level that `edge` leaves, and the delay
// is read from `from` to its first crossing of half VDD after that time.
inline Reading read(characterise::Bench& bench, const characterise::Sequence& conditioning,
                    const std::vector<characterise::PinEdge>& edges, double load, double length,
                    measure::OutputEdge edge, double from) {
  const bool rise = edge == measure::OutputEdge::rise;
  characterise::TrialSpec spec;
  spec.conditioning = conditioning;
  spec.edges = edges;
  spec.load = load;
  spec.length = length;
  spec.max_step = 1 * ps;
  spec.output_high = !rise;
  auto run = bench.trial(spec);
  EXPECT_TRUE(run.ok) << run.message;
  Reading reading;
  if (!run.ok) return reading;

  const double vdd = bench.vdd();
  reading.settled = rise ? run.output.back() > 0.9 * vdd : run.output.back() < 0.1 * vdd;
  if (auto crossing = measure::crossing(run.time, run.output, 0.5 * vdd, rise ? +1 : -1, from))
    reading.delay = *crossing - from;
  return reading;
}

// names in a sweep's printed lines and failure messages
struct Labels {
  std::string sweep;                // leads every printed line
  std::string output;               // the output pin
  std::string delay;                // heads the delay column
  std::string tag;                  // leads every failure message when set
  std::string source = "written";   // where the centre value came from
};

// The sweep steps x by 0.25 ps from 2 ps below the centre to 2 ps above it and returns the first x at
// which the output settles with a delay within 10 % of the reference. Every x from it on must pass.
inline double first_pass(const std::function<Reading(double)>& at, const Reading& reference, double centre,
                         measure::OutputEdge edge, const Labels& labels) {
  const bool rise = edge == measure::OutputEdge::rise;
  std::optional<double> first;
  for (int k = -8; k <= 8; ++k) {
    const double x = centre + 0.25 * ps * k;
    const Reading reading = at(x);
    const bool pass = reading.settled && reading.delay && *reading.delay <= 1.1 * *reference.delay;
    const bool high = rise ? reading.settled : !reading.settled;
    std::printf("%s: x = %7.2f ps  %s %s  %s %s  %s\n", labels.sweep.c_str(), x / ps, labels.output.c_str(),
                high ? "high" : "low ", labels.delay.c_str(),
                reading.delay ? (std::to_string(*reading.delay / ps) + " ps").c_str() : "-", pass ? "pass" : "fail");
    if (pass && !first) first = x;
    if (first) {
      EXPECT_TRUE(pass) << (labels.tag.empty() ? "" : labels.tag + " ") << "fails at " << x / ps
                        << " ps above its first pass";
    }
  }
  EXPECT_TRUE(first) << (labels.tag.empty() ? "" : labels.tag + ": ") << "no pass within 2 ps of the "
                     << labels.source << " value";
  return first.value_or(centre + 1e-9);
}

// The same sweep held against the reading at a far x, which must settle and cross. With `far_line`
// that reading is printed ahead of the sweep.
inline double first_pass(const std::function<Reading(double)>& at, double far, double centre, measure::OutputEdge edge,
                         const Labels& labels, bool far_line) {
  const Reading reference = at(far);
  EXPECT_TRUE(reference.settled && reference.delay);
  if (!reference.delay) return 0;
  if (far_line)
    std::printf("%s: far x = %.2f ps  %s %.3f ps\n", labels.sweep.c_str(), far / ps, labels.delay.c_str(),
                *reference.delay / ps);
  return first_pass(at, reference, centre, edge, labels);
}

// One entry searched alone with both pins at `slew`, from the wide bracket, as the first entry of a
// table is; the search's ends and run count are printed.
inline double searched_alone(const characterise::Setup& setup, const characterise::SequentialCell& cell,
                             const std::string& arc, double slew, const std::string& folder) {
  const auto stimuli = characterise::constraint_stimuli(cell);
  const characterise::ConstraintStimulus* stimulus = nullptr;
  for (const auto& candidate : stimuli)
    if (!stimulus && candidate.arc == arc) stimulus = &candidate;
  if (!stimulus) {
    ADD_FAILURE() << "no stimulus " << arc;
    return 0;
  }
  const auto& header = setup.header;
  characterise::Bench bench(setup, stimulus->group, cell.inputs, {cell.output}, folder);
  const double load = characterise::constraint_load(header) * header.capacitance_unit;
  const double step_scale = setup.config.max_step_scale / setup.config.step_divisor;
  characterise::ConstraintProbe probe(bench, cell, *stimulus, slew, slew, load, header, step_scale);
  EXPECT_TRUE(probe.message().empty()) << probe.message();
  if (!probe.message().empty()) return 0;
  const auto wide = characterise::wide_bracket(*stimulus);
  const auto result = characterise::search_boundary(std::ref(probe), wide, wide, characterise::pushout_bound);
  EXPECT_TRUE(result.ok) << result.message;
  std::printf("search: bracket [%.3f, %.3f] ps, %s, reference %s to %s %.3f ps, %d runs\n", result.fail_end / ps,
              result.pass_end / ps, result.estimated ? "estimated" : "pass end", stimulus->related_pin.c_str(),
              cell.output.c_str(), probe.reference_delay() / ps, result.runs);
  return result.value;
}

}  // namespace crossrun::sweeps
