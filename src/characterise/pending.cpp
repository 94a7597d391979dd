#include "characterise/pending.hpp"

#include <map>
#include <set>
#include <sstream>

namespace crossrun::characterise {

namespace {

std::set<std::string> listed_arcs(const std::string& text, const std::string& list, std::vector<std::string>& problems) {
  std::set<std::string> arcs;
  std::istringstream lines(text);
  int number = 0;
  for (std::string line; std::getline(lines, line);) {
    ++number;
    if (line.empty()) continue;
    auto first = line.find('\t');
    auto second = first == std::string::npos ? first : line.find('\t', first + 1);
    if (first == 0 || second == std::string::npos || line.find('\t', second + 1) != std::string::npos ||
        line.find(' ') < first) {
      problems.push_back(list + " list line " + std::to_string(number) + " is not ARC<tab>POINT<tab>MESSAGE");
      continue;
    }
    arcs.insert(line.substr(0, first));
  }
  return arcs;
}

}  // namespace

std::vector<std::string> pending_problems(const std::string& pending_text, const std::string& excluded_text,
                                          const std::string& sensitive_text) {
  std::vector<std::string> problems;
  struct List {
    std::string name;
    std::set<std::string> arcs;
    std::set<std::string> rows;
  };
  std::map<std::string, List> lists;
  lists["arc:"] = {"excluded", listed_arcs(excluded_text, "excluded", problems), {}};
  lists["option:"] = {"option-sensitive", listed_arcs(sensitive_text, "option-sensitive", problems), {}};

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
    for (auto& [prefix, list] : lists) {
      if (key.rfind(prefix, 0) != 0) continue;
      int reason_words = 0;
      for (std::string word; words >> word;) ++reason_words;
      if (reason_words < 3) problems.push_back("pending row " + key + " needs a reason of three words or more");
      if (!list.rows.insert(key.substr(prefix.size())).second) problems.push_back("pending row " + key + " is listed twice");
    }
  }

  for (const auto& [prefix, list] : lists) {
    for (const auto& arc : list.arcs) {
      if (!list.rows.count(arc)) problems.push_back(list.name + " arc " + arc + " has no row " + prefix + arc + " in signoff/pending");
    }
    for (const auto& arc : list.rows) {
      if (!list.arcs.count(arc)) problems.push_back("pending row " + prefix + arc + " names no " + list.name + " arc");
    }
  }
  return problems;
}

}  // namespace crossrun::characterise
