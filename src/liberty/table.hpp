#pragma once
#include <string>
#include <vector>

#include "liberty/liberty.hpp"

namespace crossrun::liberty {

// values are row-major: index_1 rows, index_2 columns (one column for a one-axis table)
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  double at(std::size_t i, std::size_t j = 0) const;
  double lookup(double x1, double x2 = 0.0) const;
};

std::vector<double> parse_numbers(const std::string& list);
std::string format_numbers(const std::vector<double>& numbers);
Table read_table(const Group& table_group);
Group table_group(const std::string& type, const std::string& template_name, const Table& table);

}  // namespace crossrun::liberty
