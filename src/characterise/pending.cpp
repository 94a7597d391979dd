#include "characterise/pending.hpp"

#include <set>
#include <sstream>

namespace crossrun::characterise {

std::vector<std::string> pending_problems(const std::string& pending_text, const std::string& excluded_text) {
  std::vector<std::string> problems;

  std::set<std::string> excluded;
  std::istringstream excluded_lines(excluded_text);
  int number = 0;
  for (std::string line; std::getline(excluded_lines, line);) {
    ++number;
    if (line.empty()) continue;
    auto first = line.find('\t');
    auto second = first == std::string::npos ? first : line.find('\t', first + 1);
    if (first == 0 || second == std::string::npos || line.find('\t', second + 1) != std::string::npos ||
        line.find(' ') < first) {
      problems.push_back("excluded list line " + std::to_string(number) + " is not ARC<tab>POINT<tab>MESSAGE");
      continue;
    }
    excluded.insert(line.substr(0, first));
  }

  std::set<std::string> listed;
  std::istringstream pending_lines(pending_text);
  for (std::string line; std::getline(pending_lines, line);) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#') continue;

    // an accuracy gate fails when it is missed and never waits on the list
    if (key.find(":accuracy") != std::string::npos || key.find("accuracy:") != std::string::npos) {
      problems.push_back("pending row " + key + " holds an accuracy gate, which must pass instead");
      continue;
    }
    if (key.rfind("arc:", 0) != 0) continue;
    int reason_words = 0;
    for (std::string word; words >> word;) ++reason_words;
    const std::string arc = key.substr(4);
    if (reason_words < 3) problems.push_back("pending row " + key + " needs a reason of three words or more");
    if (!listed.insert(arc).second) problems.push_back("pending row " + key + " is listed twice");
  }

  for (const auto& arc : excluded) {
    if (!listed.count(arc)) problems.push_back("excluded arc " + arc + " has no row arc:" + arc + " in signoff/pending");
  }
  for (const auto& arc : listed) {
    if (!excluded.count(arc)) problems.push_back("pending row arc:" + arc + " names no excluded arc");
  }
  return problems;
}

}  // namespace crossrun::characterise
