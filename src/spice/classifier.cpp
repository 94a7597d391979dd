#include <algorithm>
#include <array>
#include <cctype>

#include "spice/session.hpp"

namespace crossrun::spice {

namespace {

enum class Match { contains, starts_with, unknown_parameter };

struct Rule {
  Match match;
  const char* text;  // lower case
  const char* reason;
};

// First matching row wins, so the include and exit rows sit above the generic Error row.
const Rule rules[] = {
    {Match::contains, "timestep too small", "did not converge"},
    {Match::contains, "singular matrix", "did not converge"},
    {Match::contains, "gmin stepping failed", "did not converge"},
    {Match::contains, "source stepping failed", "did not converge"},
    {Match::contains, "transient op failed", "did not converge"},
    {Match::contains, "simulation(s) aborted", "did not converge"},
    {Match::contains, "iteration limit reached", "did not converge"},
    {Match::unknown_parameter, "unrecognized parameter (", "model card runs on default values"},
    {Match::contains, "could not find include file", "input missing"},
    {Match::contains, "asks for resetting or detaching", "ngspice exited"},
    {Match::contains, "cannot recover and awaits to be reset", "ngspice exited"},
    {Match::starts_with, "error", "error"},
    {Match::contains, "non-existent node", "deck and netlist disagree"},
    {Match::contains, "no such command available", "unknown command"},
};

// The kit's BSIM-CMG cards carry these for HSPICE, and the OSDI model has no such parameters.
const std::array<const char*, 4> kit_only_parameters = {"version", "coremod", "capmod", "nseg"};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

bool unknown_parameter_fails(const std::string& lowered, std::size_t at) {
  std::size_t start = at + std::char_traits<char>::length("unrecognized parameter (");
  std::size_t end = lowered.find(')', start);
  if (end == std::string::npos) return true;
  std::string name = lowered.substr(start, end - start);
  return std::find(kit_only_parameters.begin(), kit_only_parameters.end(), name) ==
         kit_only_parameters.end();
}

}  // namespace

std::optional<std::string> classify(const std::string& line) {
  std::string text = line;
  std::string head = lower(text.substr(0, 7));
  if (head == "stdout " || head == "stderr ") text.erase(0, 7);
  text.erase(0, std::min(text.find_first_not_of(" \t"), text.size()));
  while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
  std::string lowered = lower(text);

  for (const Rule& rule : rules) {
    bool hit = false;
    std::size_t at = lowered.find(rule.text);
    switch (rule.match) {
      case Match::contains: hit = at != std::string::npos; break;
      case Match::starts_with: hit = at == 0; break;
      case Match::unknown_parameter:
        hit = at != std::string::npos && unknown_parameter_fails(lowered, at);
        break;
    }
    if (hit) return std::string(rule.reason) + ": " + text;
  }
  return std::nullopt;
}

}  // namespace crossrun::spice
