#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "characterise/tables.hpp"
#include "compare/deltas.hpp"
#include "compare/runfile.hpp"

namespace crossrun::compare {

// Tables of one configuration and cell, read from ROOT/CONFIG/CELL/GROUP.json for every arc group.
std::vector<characterise::TableSet> config_tables(const std::string& root, const std::string& config,
                                                  const std::string& cell);

// The floors of a corner reference from its four reruns under ROOT. Fails where a rerun's tables
// are missing, or lack points of an arc that did not fail.
FloorSet floors_of(const std::string& root, const Config& config, const std::string& cell);

// points with no floor whose arc failed in no rerun
std::vector<std::string> unexplained_missing(const FloorSet& floors, const PointSet& reference);

// Option-sensitive arcs as CORNER/ARC, point and move, one line each, for the pending check. An arc
// whose floor could not be measured because a rerun failed is listed too.
std::string sensitive_list(const FloorSet& floors, const std::string& corner);

// what a point measures: delay, transition, power, hidden, capacitance or leakage
std::string category(const Delta& delta);

// The delta report of a run file over some cells: a summary row for each candidate, each of its
// one-change steps and each cell, then a histogram for each whole candidate and cell.
std::string delta_report(const RunFile& run, const characterise::Environment& env, const std::vector<std::string>& cells,
                         const std::string& root, const std::string& command);

}  // namespace crossrun::compare
