#include "characterise/inputs.hpp"

#include <fstream>
#include <stdexcept>

namespace crossrun::characterise {

TableSet read_misses(const std::string& path, const std::string& cell) {
  std::ifstream misses(path);
  if (!misses) throw std::runtime_error("cannot read " + path);
  TableSet missed;
  missed.cell = cell;
  for (std::string line; std::getline(misses, line);) {
    if (line.empty() || line.front() == '#') continue;
    const auto first = line.find('\t'), second = line.find('\t', first == std::string::npos ? first : first + 1);
    if (first == std::string::npos || second == std::string::npos)
      throw std::runtime_error(path + ": a line without arc, point and error: " + line);
    missed.failures.push_back({line.substr(0, first), line.substr(first + 1, second - first - 1), line.substr(second + 1)});
  }
  return missed;
}

std::set<std::string> read_left_out(const std::string& path, const std::string& config) {
  std::ifstream excluded(path);
  if (!excluded) throw std::runtime_error("cannot read " + path);
  std::set<std::string> left_out;
  const std::string prefix = config + "/";
  for (std::string line; std::getline(excluded, line);) {
    if (line.empty()) continue;
    const std::string arc = line.substr(0, line.find('\t'));
    if (arc.rfind(prefix, 0) != 0) throw std::runtime_error(path + ": a row of another corner: " + line);
    left_out.insert(arc.substr(prefix.size()));
  }
  return left_out;
}

}  // namespace crossrun::characterise
