#pragma once
#include <set>
#include <string>
#include <vector>

#include "characterise/config.hpp"
#include "characterise/constraint.hpp"
#include "characterise/tables.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"

namespace crossrun::characterise {

// One unseen point of a written constraint table, run directly: a trial at the interpolated value
// moved toward passing by the bound must pass and one moved toward failure must fail. The boundary
// is then searched from those two trials, so the table's measured error is reported beside the
// verdict. Times in ps.
struct ConstraintGatePoint {
  std::string table;           // the arc, as tables and pending rows name it
  std::string state;           // the state tried, for a table searched in several states
  double constrained = 0, related = 0;
  double written = 0, bound = 0;
  bool ok = false;
  std::string message;         // why the point misses, or why it could not be judged
  bool searched = false;
  double boundary = 0;         // the direct boundary, where searched
  double error() const { return written - boundary; }
  double margin() const { return bound - (written > boundary ? written - boundary : boundary - written); }
};

// The covering stimulus whose written table is largest at the point, for a table without `when`
// that bounds its covering groups.
const ConstraintStimulus& worst_stimulus(const std::vector<ConstraintStimulus>& stimuli, const ConstraintStimulus& stimulus,
                                         const liberty::Group& written_cell, double constrained, double related);

// A table searched in several states is tried in the state whose kept table is largest at the
// point. The kept tables come from the batch's points of each state; their entry-wise largest must be
// the written table, or the batch is not the one the table was written from and this throws, as it
// does where a state has no kept point at a grid entry.
const ConstraintStimulus& setting_state(const std::vector<ConstraintStimulus>& states, const std::vector<ConstraintPoint>& kept,
                                        const liberty::Table& written, double constrained, double related);

// The stimulus that the gate tries at a point of a table (its states, `written` its written table):
// the state that sets a table of several states or histories, and for a table that bounds its
// covering groups, the state that sets the covering table whose written value is largest there.
const ConstraintStimulus& gate_state(const std::vector<ConstraintStimulus>& stimuli, const std::vector<ConstraintStimulus>& states,
                                     const std::vector<ConstraintPoint>& kept, const liberty::Group& written_cell,
                                     const liberty::Table& written, double constrained, double related);

// Every constraint table of the cell's skeleton that the written cell holds, at `count` drawn points
// each (inside the grid, then in its last interval). A skeleton arc with no written table must be
// among `left_out`, the arcs that the cell's exclusion list names; otherwise it is a miss. `kept`
// holds the points of the cell's kept batches, which a table searched in several states needs.
std::vector<ConstraintGatePoint> gate_cell(const Setup& setup, const liberty::Group& written_cell, const std::string& run_dir,
                                           int count, unsigned seed, const std::set<std::string>& left_out,
                                           const std::vector<ConstraintPoint>& kept, long* runs = nullptr);

std::string gate_report(const std::vector<ConstraintGatePoint>& points);
// the arcs that miss, one line each: arc, point and the measured error, as an exclusion list reads
std::string gate_misses(const std::vector<ConstraintGatePoint>& points);

}  // namespace crossrun::characterise
