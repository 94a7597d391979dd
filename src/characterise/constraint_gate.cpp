#include "characterise/constraint_gate.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/constraint.hpp"
#include "characterise/playback.hpp"
#include "characterise/simulate.hpp"
#include "liberty/table.hpp"

namespace crossrun::characterise {

namespace {

constexpr double ps = 1e-12;

const liberty::Group* constraint_group(const liberty::Group& cell, const ConstraintStimulus& stimulus,
                                       const std::string& when) {
  const auto* pin = cell.child("pin", stimulus.pin);
  if (!pin) return nullptr;
  for (const auto* timing : pin->children("timing"))
    if (timing->get_or("related_pin", "") == stimulus.related_pin && timing->get_or("timing_type", "") == stimulus.timing_type &&
        timing->get_or("when", "") == when)
      return timing->child(stimulus.kind);
  return nullptr;
}

std::string verdict(const ConstraintGatePoint& point) {
  return (point.ok ? std::string("pass") : "MISS: " + point.message) + (point.state.empty() ? "" : " in " + point.state);
}

std::string point_text(const ConstraintGatePoint& point) {
  char text[64];
  std::snprintf(text, sizeof text, "constrained=%g related=%g", point.constrained, point.related);
  return text;
}

}  // namespace

// A table that bounds its covering groups is tried in the state of the one that sets it at the
// point: the covering stimulus whose written table is largest there.
const ConstraintStimulus& worst_stimulus(const std::vector<ConstraintStimulus>& stimuli, const ConstraintStimulus& stimulus,
                                         const liberty::Group& written_cell, double constrained, double related) {
  const ConstraintStimulus* worst = nullptr;
  double largest = 0;
  for (const auto& when : stimulus.cover_whens) {
    const auto* group = constraint_group(written_cell, stimulus, when);
    if (!group) throw std::runtime_error(stimulus.arc + ": the covering group with when \"" + when + "\" is not written");
    const double value = liberty::read_table(*group).lookup(constrained, related);
    for (const auto& other : stimuli)
      if (other.pin == stimulus.pin && other.related_pin == stimulus.related_pin && other.timing_type == stimulus.timing_type &&
          other.kind == stimulus.kind && other.when == when && (!worst || value > largest)) {
        worst = &other;
        largest = value;
      }
  }
  if (!worst) throw std::runtime_error(stimulus.arc + ": no stimulus of its covering groups");
  return *worst;
}

const ConstraintStimulus& setting_state(const std::vector<ConstraintStimulus>& states, const std::vector<ConstraintPoint>& kept,
                                        const liberty::Table& written, double constrained, double related) {
  if (states.empty()) throw std::invalid_argument("a table of no states");
  const bool pulse = written.index_2.empty();
  const std::size_t columns = pulse ? 1 : written.index_2.size();
  std::vector<StateTable> tables;
  for (const auto& state : states) {
    StateTable table{state.state_name, std::vector<double>(written.index_1.size() * columns)};
    for (std::size_t i = 0; i < written.index_1.size(); ++i)
      for (std::size_t j = 0; j < columns; ++j) {
        const double row = written.index_1[i], column = pulse ? row : written.index_2[j];
        const auto found = std::find_if(kept.begin(), kept.end(), [&](const ConstraintPoint& point) {
          return point.ok && point.arc == state.arc && point.state == state.state_name && point.constrained_slew == row &&
                 point.related_slew == column;
        });
        if (found == kept.end())
          throw std::runtime_error(state.arc + ": no kept entry of state " + state.state_name + " at " + std::to_string(row) + " ps");
        table.values[i * columns + j] = found->value;
      }
    tables.push_back(table);
  }
  const auto largest = largest_over_states(tables);
  for (std::size_t k = 0; k < largest.values.size(); ++k)
    if (std::fabs(largest.values[k] - written.values.at(k)) > 1e-5 * std::fabs(written.values[k]) + 1e-9)
      throw std::runtime_error(states.front().arc + ": the written table is not the largest of its states' kept tables at entry " +
                               std::to_string(k));

  const ConstraintStimulus* setting = nullptr;
  double value = 0;
  for (std::size_t k = 0; k < states.size(); ++k) {
    const liberty::Table table{written.index_1, written.index_2, tables[k].values};
    const double at = pulse ? table.lookup(constrained) : table.lookup(constrained, related);
    if (!setting || at > value) {
      setting = &states[k];
      value = at;
    }
  }
  return *setting;
}

const ConstraintStimulus& gate_state(const std::vector<ConstraintStimulus>& stimuli, const std::vector<ConstraintStimulus>& states,
                                     const std::vector<ConstraintPoint>& kept, const liberty::Group& written_cell,
                                     const liberty::Table& written, double constrained, double related) {
  if (states.empty()) throw std::invalid_argument("a table of no states");
  const auto& stimulus = states.front();
  if (stimulus.cover_whens.empty())
    return states.size() > 1 ? setting_state(states, kept, written, constrained, related) : stimulus;
  const auto& covering = worst_stimulus(stimuli, stimulus, written_cell, constrained, related);
  std::vector<ConstraintStimulus> covering_states;
  for (const auto& other : stimuli)
    if (other.arc == covering.arc) covering_states.push_back(other);
  const auto& chosen = covering_states.size() > 1
                           ? setting_state(covering_states, kept, liberty::read_table(*constraint_group(written_cell, covering, covering.when)),
                                           constrained, related)
                           : covering;
  // a reference into the caller's stimuli, not into the copies above
  for (const auto& other : stimuli)
    if (other.arc == chosen.arc && other.state_name == chosen.state_name && other.functional == chosen.functional &&
        other.asserted_last == chosen.asserted_last)
      return other;
  throw std::logic_error(chosen.arc + ": the state to try is not among the stimuli");
}

std::vector<ConstraintGatePoint> gate_cell(const Setup& setup, const liberty::Group& written_cell, const std::string& run_dir,
                                           int count, unsigned seed, const std::set<std::string>& left_out,
                                           const std::vector<ConstraintPoint>& kept, long* runs) {
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  const SequentialCell cell = read_cell(skeleton_cell(skeleton));
  const auto& header = setup.header;
  const double load = constraint_load(header) * header.capacitance_unit;
  const double step_scale = setup.config.max_step_scale / setup.config.step_divisor;
  std::vector<ConstraintGatePoint> points;
  const auto stimuli = constraint_stimuli(cell);
  if (stimuli.empty()) return points;
  Bench bench(setup, "constraint-gate", cell.inputs, {cell.output}, run_dir);

  for (const auto& states : tables_of(stimuli)) {
    const auto& stimulus = states.front();
    const auto* group = constraint_group(written_cell, stimulus, stimulus.when);
    if (!group) {
      if (left_out.count(stimulus.arc)) continue;   // listed as left out, with its reason
      ConstraintGatePoint missing;
      missing.table = stimulus.arc;
      missing.message = "the skeleton's table is neither written nor listed as left out";
      points.push_back(missing);
      continue;
    }
    const auto table = liberty::read_table(*group);
    const bool pulse = stimulus.timing_type == "min_pulse_width";
    if (table.index_1.empty() || (pulse != table.index_2.empty()))
      throw std::runtime_error(stimulus.arc + ": the written table has the wrong axes");
    for (auto [constrained, related] : draw_points(stimulus.arc, seed, count, table.index_1, table.index_2)) {
      ConstraintGatePoint point;
      point.table = stimulus.arc;
      point.constrained = constrained;
      point.related = pulse ? constrained : related;
      point.written = pulse ? table.lookup(constrained) : table.lookup(constrained, related);
      point.bound = gate_bound(point.written * ps) / ps;

      const auto& tried = gate_state(stimuli, states, kept, written_cell, table, constrained, related);
      point.state = tried.state_name;
      ConstraintProbe probe(bench, cell, tried, constrained * header.time_unit, point.related * header.time_unit, load,
                            header, step_scale);
      if (!probe.message().empty()) {
        point.message = probe.message();
        points.push_back(point);
        continue;
      }
      // the search below starts from the gate's own two trials, so they are kept
      std::map<double, Trial> done;
      auto trial = [&](double x) {
        auto found = done.find(x);
        if (found != done.end()) return found->second;
        return done[x] = probe(x);
      };
      auto gate = gate_point(trial, point.written * ps);
      point.ok = gate.judgement.ok;
      point.message = gate.judgement.message;
      auto search = search_boundary(trial, {gate.written - gate.bound, gate.written + gate.bound}, wide_bracket(stimulus),
                                    pushout_bound);
      if (search.ok) {
        point.searched = true;
        point.boundary = search.value / ps;
      } else if (point.ok) {
        point.message = "passes the gate, but the search of its boundary failed: " + search.message;
      }
      points.push_back(point);
    }
  }
  if (runs) *runs = bench.stats().runs + bench.stats().cache_hits;
  return points;
}

std::string gate_report(const std::vector<ConstraintGatePoint>& points) {
  std::ostringstream out;
  char line[320];
  std::snprintf(line, sizeof line, "%-58s %11s %9s %9s %7s %9s %8s %8s  %s\n", "table", "constrained", "related", "written",
                "bound", "direct", "error", "margin", "verdict");
  out << line;
  int misses = 0;
  double worst = 0;
  bool any = false;
  for (const auto& point : points) {
    if (!point.ok) ++misses;
    if (point.searched) {
      std::snprintf(line, sizeof line, "%-58s %11.2f %9.2f %9.3f %7.3f %9.3f %+8.3f %8.3f  %s\n", point.table.c_str(),
                    point.constrained, point.related, point.written, point.bound, point.boundary, point.error(),
                    point.margin(), verdict(point).c_str());
      if (!any || point.margin() < worst) worst = point.margin();
      any = true;
    } else {
      std::snprintf(line, sizeof line, "%-58s %11.2f %9.2f %9.3f %7.3f %9s %8s %8s  %s\n", point.table.c_str(), point.constrained,
                    point.related, point.written, point.bound, "-", "-", "-", verdict(point).c_str());
    }
    out << line;
  }
  if (points.empty()) {
    out << "no constraint arcs in the cell's skeleton\n";
    return out.str();
  }
  if (any) std::snprintf(line, sizeof line, "worst margin %.3f ps; %d of %zu points miss\n", worst, misses, points.size());
  else std::snprintf(line, sizeof line, "no point searched; %d of %zu points miss\n", misses, points.size());
  out << line;
  return out.str();
}

std::string gate_misses(const std::vector<ConstraintGatePoint>& points) {
  std::string text;
  for (const auto& point : points) {
    if (point.ok) continue;
    char error[160];
    if (point.searched)
      std::snprintf(error, sizeof error, "misses the constraint gate: written %.3f ps, direct %.3f ps, error %+.3f ps against %.3f ps",
                    point.written, point.boundary, point.error(), point.bound);
    else
      std::snprintf(error, sizeof error, "misses the constraint gate at written %.3f ps", point.written);
    text += point.table + "\t" + point_text(point) + "\t" + error + (point.message.empty() ? "" : "; " + point.message) +
            (point.state.empty() ? "" : " in " + point.state) + "\n";
  }
  return text;
}

}  // namespace crossrun::characterise
