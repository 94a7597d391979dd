#pragma once
#include <set>
#include <string>

#include "characterise/tables.hpp"

namespace crossrun::characterise {

// A list of tables left out of a cell (the gate's or signoff's misses), one line each of arc, point
// and error separated by tabs, read as failures of `cell`. Empty lines and lines that start with #
// are skipped. A line without both tabs or a file that cannot be read throws.
TableSet read_misses(const std::string& path, const std::string& cell);

// The arcs that a cell's exclusion list names, each row without its `config/` prefix. A row of
// another configuration or a file that cannot be read throws.
std::set<std::string> read_left_out(const std::string& path, const std::string& config);

}  // namespace crossrun::characterise
