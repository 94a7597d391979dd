#pragma once
#include <array>
#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/tables.hpp"

namespace crossrun::compare {

// Points: one value of one table at one index point, in Liberty units (ps, fF, fJ, pW).

struct Point {
  std::string name;           // "rise_power QN CLK - VDD @ 5 0.72": kind, pin, related_pin, when, related_pg_pin
                              // (empty as -), then the index values with %g; a figure has no @ part
  std::string kind;
  std::string arc;
  std::vector<double> index;  // index_1 value, then index_2 value, as far as the table has axes
  double value = 0;
};

struct PointSet {
  std::string cell;                   // from the table sets, which must agree
  std::string config;                 // the sets' config, which must agree where given
  std::map<std::string, Point> points;
  std::set<std::string> failed_arcs;  // arcs of the sets' failures
};

// Throws std::runtime_error on a duplicate point name, a value count that does not match the axes,
// a non-finite value or index, an entry without kind, a failure without arc, or sets of two cells or
// two configs.
PointSet flatten(const std::vector<characterise::TableSet>& sets);
PointSet flatten(const characterise::TableSet& set);

// The option bound: a point may move by the larger of 3 % of |reference| and, for *_power, 0.03 fJ.
constexpr double option_relative_bound = 0.03;
constexpr double option_energy_bound = 0.03;  // fJ
bool is_energy_kind(const std::string& kind);
double option_bound(const std::string& kind, double reference);

// delta / |reference|; a reference of exactly 0 gives +-infinity in the sign of delta, or 0 when delta is 0
double relative_delta(double delta, double reference);

// Option floors: the reference rerun with reltol / 10, the other integration method, half the step.

struct Variant {
  std::string name;  // "reltol/10", "gear", "step/2", ...
  PointSet points;
};

struct Floor {
  std::string kind;
  std::string arc;
  double reference = 0;
  double bound = 0;     // option_bound(kind, reference)
  double floor = 0;     // the largest |variant - reference| over the variants
  double move = 0;      // variant - reference of the variant that made the floor
  std::string variant;  // on equal |move|, the first variant by name
};

struct FloorSet {
  std::string cell;
  std::string config;                                       // the reference's
  std::vector<std::string> variants;                        // names, as given
  std::map<std::string, Floor> points;                      // only points that every variant wrote
  std::map<std::string, std::vector<std::string>> missing;  // reference point -> variants without it; no floor
  std::map<std::string, std::vector<std::string>> failed;   // arc -> "reference" and the variants it failed in
};

// Points of an arc that failed in a variant count as missing from it. Throws std::runtime_error on no
// variants, duplicate or empty variant names, or a variant of another cell.
FloorSet option_floors(const PointSet& reference, const std::vector<Variant>& variants);

struct ArcSensitivity {
  std::string arc;
  std::string point;    // the arc's worst point by floor / bound
  std::string variant;  // the variant that made its floor
  double move = 0;      // variant - reference
  double relative = 0;  // move / |reference|
  double ratio = 0;     // |move| / bound; infinity for a move against a bound of 0
  bool sensitive = false;  // some point of the arc moved past its bound (ratio > 1)
};

// Every arc of the floor set, worst ratio first, then by arc name.
std::vector<ArcSensitivity> option_sensitivity(const FloorSet& floors);

// Comparison of a candidate against a reference, or of one split step against the step before it.

struct Delta {
  std::string point;
  std::string kind;
  std::string arc;
  double reference = 0;
  double candidate = 0;
  double delta = 0;     // candidate - reference
  double relative = 0;  // relative_delta(delta, reference)
  bool classed = false; // some floor set covers the point
  double floor = 0;     // the largest floor of the sets that cover it
  bool above = false;   // classed and |delta| > floor
};

struct FailedArc {
  std::string arc;
  bool reference = false;  // failed in the reference
  bool candidate = false;  // failed in the candidate
};

struct Comparison {
  std::string cell;
  std::string reference;  // configuration labels, from the point sets
  std::string candidate;
  std::vector<Delta> deltas;  // every compared point, by name
  std::size_t above = 0;
  std::size_t unclassed = 0;  // compared points that no floor set covers
  std::vector<std::string> only_reference;  // points of arcs that failed nowhere, written on one side only
  std::vector<std::string> only_candidate;
  std::vector<FailedArc> failed;  // by arc; their points are neither compared nor one-sided
  bool has_largest = false;
  Delta largest;  // by |relative|, then |delta|, then the first name
};

// floors: the reference's floor set and, where it exists, the candidate's own; none may be null.
// Throws std::runtime_error when the point sets or floor sets are of another cell.
Comparison compare_points(const PointSet& reference, const PointSet& candidate, const std::vector<const FloorSet*>& floors);

// Histogram of relative deltas in percent. Bin 0 is below -30 %, bin 10 is 30 % and above, and bin k
// between is [edge k-1, edge k): a value exactly on an edge goes to the bin above it.
constexpr std::array<double, 10> histogram_edges = {-30, -10, -3, -1, -0.3, 0.3, 1, 3, 10, 30};

struct Histogram {
  std::array<std::size_t, 11> counts{};
};

Histogram histogram_of_percents(const std::vector<double>& percents);  // throws on NaN
Histogram histogram(const Comparison& comparison);                     // relative * 100 of every delta
// One line per bin: range, count, and a bar of # scaled so the largest count is 40 (at least 1 when non-zero).
std::string draw(const Histogram& histogram);

// Report text.
std::string delta_section(const Comparison& comparison);  // one candidate, one cell
std::string floor_summary(const FloorSet& floors);        // one configuration, one cell

}  // namespace crossrun::compare
