#include "liberty/table.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace crossrun::liberty {

namespace {

std::size_t columns(const Table& table) { return std::max<std::size_t>(1, table.index_2.size()); }

std::size_t rows(const Table& table) { return std::max<std::size_t>(1, table.index_1.size()); }

// OpenSTA picks axis[i] <= x < axis[i+1] and uses the edge interval outside the grid
std::size_t interval(const std::vector<double>& axis, double x) {
  std::size_t n = axis.size();
  if (n < 2 || x <= axis[0]) return 0;
  if (x >= axis[n - 1]) return n - 2;
  return static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
}

double fraction(const std::vector<double>& axis, std::size_t i, double x) {
  return (x - axis[i]) / (axis[i + 1] - axis[i]);
}

std::string owner(const Group& group) {
  return group.type + " (" + (group.names.empty() ? "" : group.names[0]) + ")";
}

std::vector<double> list_attribute(const Group& group, const std::string& name) {
  const Attribute* attribute = group.find(name);
  if (!attribute || attribute->values.empty()) throw std::runtime_error(owner(group) + " has no " + name);
  std::string joined;
  for (const auto& value : attribute->values) joined += (joined.empty() ? "" : ", ") + value.text;
  try {
    return parse_numbers(joined);
  } catch (const std::exception& e) {
    throw std::runtime_error(owner(group) + " line " + std::to_string(attribute->line) + ": " + name + ": " + e.what());
  }
}

void check_axis(const Group& group, const std::string& name, const std::vector<double>& axis) {
  for (std::size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1])) throw std::runtime_error(owner(group) + ": " + name + " is not increasing");
}

}  // namespace

double Table::at(std::size_t i, std::size_t j) const {
  if (i >= rows(*this) || j >= columns(*this) || values.size() != rows(*this) * columns(*this))
    throw std::out_of_range("table index out of range");
  return values[i * columns(*this) + j];
}

double Table::lookup(double x1, double x2) const {
  if (values.size() != rows(*this) * columns(*this)) throw std::runtime_error("table shape does not match its axes");

  bool vary_1 = index_1.size() >= 2;
  bool vary_2 = index_2.size() >= 2;
  std::size_t i = vary_1 ? interval(index_1, x1) : 0;
  std::size_t j = vary_2 ? interval(index_2, x2) : 0;
  double d1 = vary_1 ? fraction(index_1, i, x1) : 0.0;
  double d2 = vary_2 ? fraction(index_2, j, x2) : 0.0;

  double y00 = at(i, j);
  double y10 = vary_1 ? at(i + 1, j) : y00;
  double y01 = vary_2 ? at(i, j + 1) : y00;
  double y11 = vary_1 && vary_2 ? at(i + 1, j + 1) : (vary_1 ? y10 : y01);
  return (1 - d1) * (1 - d2) * y00 + d1 * (1 - d2) * y10 + d1 * d2 * y11 + (1 - d1) * d2 * y01;
}

std::vector<double> parse_numbers(const std::string& list) {
  std::vector<double> numbers;
  std::size_t start = 0;
  while (true) {
    std::size_t comma = list.find(',', start);
    std::string item = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    std::size_t first = item.find_first_not_of(" \t\r\n");
    std::size_t last = item.find_last_not_of(" \t\r\n");
    if (first == std::string::npos) throw std::runtime_error("empty number in '" + list + "'");
    item = item.substr(first, last - first + 1);

    const char* begin = item.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      throw std::runtime_error("bad number '" + item + "' in '" + list + "'");
    numbers.push_back(value);

    if (comma == std::string::npos) return numbers;
    start = comma + 1;
  }
}

std::string format_numbers(const std::vector<double>& numbers) {
  std::string out;
  char buffer[32];
  for (std::size_t i = 0; i < numbers.size(); ++i) {
    double value = numbers[i] == 0.0 ? 0.0 : numbers[i];  // no "-0"
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    if (i) out += ", ";
    out += buffer;
  }
  return out;
}

Table read_table(const Group& group) {
  Table table;
  bool scalar = !group.find("index_1") && !group.names.empty() && group.names[0] == "scalar";
  if (!scalar) {
    table.index_1 = list_attribute(group, "index_1");
    if (group.find("index_2")) table.index_2 = list_attribute(group, "index_2");
    check_axis(group, "index_1", table.index_1);
    check_axis(group, "index_2", table.index_2);
  }

  const Attribute* values = group.find("values");
  if (!values || values->values.empty()) throw std::runtime_error(owner(group) + " has no values");
  std::size_t expected_rows = table.index_2.empty() ? 1 : table.index_1.size();
  std::size_t row_length = table.index_2.empty() ? rows(table) : table.index_2.size();
  if (values->values.size() != expected_rows)
    throw std::runtime_error(owner(group) + " line " + std::to_string(values->line) + ": " +
                             std::to_string(values->values.size()) + " value rows, expected " +
                             std::to_string(expected_rows));
  for (const auto& row : values->values) {
    std::vector<double> numbers;
    try {
      numbers = parse_numbers(row.text);
    } catch (const std::exception& e) {
      throw std::runtime_error(owner(group) + " line " + std::to_string(values->line) + ": " + e.what());
    }
    if (numbers.size() != row_length)
      throw std::runtime_error(owner(group) + " line " + std::to_string(values->line) + ": row of " +
                               std::to_string(numbers.size()) + " values, expected " + std::to_string(row_length));
    table.values.insert(table.values.end(), numbers.begin(), numbers.end());
  }
  return table;
}

Group table_group(const std::string& type, const std::string& template_name, const Table& table) {
  if (table.values.size() != rows(table) * columns(table))
    throw std::runtime_error(type + ": table shape does not match its axes");

  Group group;
  group.type = type;
  group.names = {template_name};
  if (!table.index_1.empty()) group.add_complex("index_1", {Value{format_numbers(table.index_1), true}});
  if (!table.index_2.empty()) group.add_complex("index_2", {Value{format_numbers(table.index_2), true}});

  std::vector<Value> row_values;
  if (table.index_2.empty()) {
    row_values.push_back(Value{format_numbers(table.values), true});
  } else {
    std::size_t width = table.index_2.size();
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
      std::vector<double> row(table.values.begin() + i * width, table.values.begin() + (i + 1) * width);
      row_values.push_back(Value{format_numbers(row), true});
    }
  }
  group.add_complex("values", std::move(row_values));
  return group;
}

}  // namespace crossrun::liberty
