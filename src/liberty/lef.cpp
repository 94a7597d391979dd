#include "liberty/lef.hpp"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace crossrun::liberty {

namespace {

double size_number(const std::string& text, const std::string& where) {
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE || !(value > 0))
    throw std::runtime_error(where + ": bad SIZE value '" + text + "'");
  return value;
}

}  // namespace

double lef_cell_area(const std::string& lef_path, const std::string& cell) {
  std::ifstream in(lef_path);
  if (!in) throw std::runtime_error("cannot open " + lef_path);

  std::string line;
  int line_number = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++line_number;
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.empty()) continue;

    if (!inside) {
      inside = tokens.size() >= 2 && tokens[0] == "MACRO" && tokens[1] == cell;
      continue;
    }
    std::string where = lef_path + ":" + std::to_string(line_number);
    if (tokens[0] == "END" && tokens.size() >= 2 && tokens[1] == cell)
      throw std::runtime_error(where + ": MACRO " + cell + " has no SIZE");
    if (tokens[0] != "SIZE") continue;

    // SIZE w BY h ;
    if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";")
      throw std::runtime_error(where + ": garbled SIZE line for " + cell);
    return size_number(tokens[1], where) * size_number(tokens[3], where);
  }
  if (inside) throw std::runtime_error(lef_path + ": MACRO " + cell + " is not closed");
  throw std::runtime_error(lef_path + ": no MACRO " + cell);
}

}  // namespace crossrun::liberty
