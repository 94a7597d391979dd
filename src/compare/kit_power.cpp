#include "compare/kit_power.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "liberty/table.hpp"

namespace crossrun::compare {

namespace {

using Product = std::set<std::string>;
using Condition = std::set<Product>;  // a sum of products; empty means always

// when conditions

std::string trim(const std::string& text) {
  std::size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  std::size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

bool name_character(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
}

std::string literal(const std::string& token, const std::string& when) {
  std::string name = token;
  bool negated = false;
  if (!name.empty() && name.front() == '!') {
    negated = true;
    name.erase(0, 1);
  }
  if (!name.empty() && name.back() == '\'') {
    negated = !negated;
    name.pop_back();
  }
  if (name.empty() || !std::all_of(name.begin(), name.end(), name_character))
    throw std::runtime_error("when \"" + when + "\": bad literal '" + token + "'");
  return negated ? "!" + name : name;
}

Product product(const std::string& term, const std::string& when) {
  std::string flat;
  int depth = 0;
  for (std::size_t i = 0; i < term.size(); ++i) {
    char c = term[i];
    if (c == '(') {
      if (i > 0 && term[i - 1] == '!') throw std::runtime_error("when \"" + when + "\": negated group is not supported");
      ++depth;
      flat += ' ';
    } else if (c == ')') {
      if (--depth < 0) throw std::runtime_error("when \"" + when + "\": unbalanced parentheses");
      flat += ' ';
    } else {
      flat += c == '&' ? '*' : c;
    }
  }
  if (depth != 0) throw std::runtime_error("when \"" + when + "\": unbalanced parentheses");

  // a blank between literals is an AND as well
  Product literals;
  std::size_t start = 0;
  while (true) {
    std::size_t star = flat.find('*', start);
    std::string piece = trim(flat.substr(start, star == std::string::npos ? std::string::npos : star - start));
    if (piece.empty()) throw std::runtime_error("when \"" + when + "\": empty factor");
    std::size_t begin = 0;
    while (begin < piece.size()) {
      std::size_t end = piece.find_first_of(" \t", begin);
      if (end == std::string::npos) end = piece.size();
      if (end > begin) literals.insert(literal(piece.substr(begin, end - begin), when));
      begin = end + 1;
    }
    if (star == std::string::npos) return literals;
    start = star + 1;
  }
}

Condition condition(const std::string& when) {
  Condition sum;
  if (trim(when).empty()) return sum;
  if (when.find_first_of("^") != std::string::npos)
    throw std::runtime_error("when \"" + when + "\": only sums of products are supported");

  int depth = 0;
  std::size_t start = 0;
  for (std::size_t i = 0; i <= when.size(); ++i) {
    char c = i < when.size() ? when[i] : '+';
    if (c == '(') ++depth;
    if (c == ')') --depth;
    if (c != '+' && c != '|') continue;
    if (depth != 0) throw std::runtime_error("when \"" + when + "\": only sums of products are supported");
    sum.insert(product(when.substr(start, i - start), when));
    start = i + 1;
  }
  return sum;
}

bool contains(const Product& larger, const Product& smaller) {
  return std::includes(larger.begin(), larger.end(), smaller.begin(), smaller.end());
}

// For plain products this is the literal count of a kit condition that ours implies; with sums,
// each of our products must contain a kit product, and the weakest such match sets the score.
// An identical condition always wins. Minus one means ours does not imply the kit condition.
long specificity(const Condition& ours, const Condition& kit) {
  if (ours == kit) return 1L << 30;
  if (kit.empty()) return 0;
  Condition our_products = ours.empty() ? Condition{Product{}} : ours;
  long score = 1L << 29;
  for (const Product& our_product : our_products) {
    long best = -1;
    for (const Product& kit_product : kit)
      if (contains(our_product, kit_product)) best = std::max(best, static_cast<long>(kit_product.size()));
    if (best < 0) return -1;
    score = std::min(score, best);
  }
  return score;
}

// internal_power tables of one cell

struct Figure {
  std::string when;
  Condition condition;
  std::map<std::string, const liberty::Group*> tables;  // by related_pg_pin
};

using Arc = std::tuple<std::string, std::string, std::string>;  // pin, related pin, table type

std::string label(const std::string& cell, const Arc& arc, const std::string& when) {
  std::string text = cell + "/" + std::get<0>(arc);
  if (!std::get<1>(arc).empty()) text += " from " + std::get<1>(arc);
  if (!when.empty()) text += " when \"" + when + "\"";
  return text + " " + std::get<2>(arc);
}

// figures in file order, so points and reports follow the library
std::vector<std::pair<Arc, Figure>> collect(const liberty::Group& cell) {
  std::string cell_name = cell.names.empty() ? "" : cell.names[0];
  std::vector<std::pair<Arc, Figure>> figures;
  for (const liberty::Group* pin : cell.children("pin")) {
    for (const std::string& pin_name : pin->names) {
      for (const liberty::Group* power : pin->children("internal_power")) {
        std::string related = power->get_or("related_pin", "");
        std::string when = power->get_or("when", "");
        std::string pg_pin = power->get_or("related_pg_pin", "");
        Condition parsed;
        try {
          parsed = condition(when);
        } catch (const std::exception& e) {
          throw std::runtime_error(cell_name + "/" + pin_name + " line " + std::to_string(power->line) + ": " + e.what());
        }

        for (const liberty::Group& table : power->groups) {
          if (table.type != "rise_power" && table.type != "fall_power" && table.type != "power") continue;
          Arc arc{pin_name, related, table.type};
          auto same = std::find_if(figures.begin(), figures.end(), [&](const auto& entry) {
            return entry.first == arc && entry.second.condition == parsed;
          });
          if (same == figures.end()) {
            figures.push_back({arc, Figure{when, parsed, {}}});
            same = figures.end() - 1;
          }
          if (!same->second.tables.emplace(pg_pin, &table).second)
            throw std::runtime_error(label(cell_name, arc, when) + ": two tables for related_pg_pin '" + pg_pin +
                                     "' (line " + std::to_string(table.line) + ")");
        }
      }
    }
  }
  return figures;
}

const Figure* best_match(const Figure& ours, const std::vector<const Figure*>& candidates, const std::string& name) {
  const Figure* best = nullptr;
  long best_score = -1;
  bool tied = false;
  for (const Figure* candidate : candidates) {
    long score = specificity(ours.condition, candidate->condition);
    if (score < 0) continue;
    if (score > best_score) {
      best = candidate;
      best_score = score;
      tied = false;
    } else if (score == best_score) {
      tied = true;
    }
  }
  if (tied) {
    std::string names;
    for (const Figure* candidate : candidates)
      if (specificity(ours.condition, candidate->condition) == best_score) names += " \"" + candidate->when + "\"";
    throw std::runtime_error(name + ": kit conditions match equally well:" + names);
  }
  return best;
}

bool scalar(const liberty::Group& table) {
  return !table.find("index_1") || (!table.names.empty() && table.names[0] == "scalar");
}

// A scalar table may name a template and still carry no axes, so it is read here rather than by
// read_table, which wants the axes of any named template.
liberty::Table scalar_table(const liberty::Group& table) {
  const liberty::Attribute* values = table.find("values");
  if (!values || values->values.empty()) throw std::runtime_error("scalar table has no values");
  std::vector<double> numbers;
  for (const auto& row : values->values) {
    auto parsed = liberty::parse_numbers(row.text);
    numbers.insert(numbers.end(), parsed.begin(), parsed.end());
  }
  if (numbers.size() != 1)
    throw std::runtime_error("scalar table has " + std::to_string(numbers.size()) + " values (line " +
                             std::to_string(values->line) + ")");
  liberty::Table single;
  single.values = numbers;
  return single;
}

liberty::Table read(const liberty::Group& table, const std::string& name, const std::string& side) {
  try {
    return scalar(table) ? scalar_table(table) : liberty::read_table(table);
  } catch (const std::exception& e) {
    throw std::runtime_error(name + ": " + side + " table: " + e.what());
  }
}

double sum_at(const std::vector<liberty::Table>& tables, double x1, double x2) {
  double total = 0;
  for (const auto& table : tables) total += table.lookup(x1, x2);
  return total;
}

std::size_t middle(std::size_t count) { return (count - 1) / 2; }

// our figure at the middle point of the first of its tables that has an axis
Unmatched left_out(const std::string& name, const std::string& reason, const Figure& ours) {
  std::vector<liberty::Table> tables;
  for (const auto& entry : ours.tables) tables.push_back(read(*entry.second, name, "our"));

  Unmatched entry{name, reason, {}, {}, {}};
  double x1 = 0, x2 = 0;
  auto grid = std::find_if(tables.begin(), tables.end(), [](const liberty::Table& table) { return !table.index_1.empty(); });
  if (grid != tables.end()) {
    x1 = grid->index_1[middle(grid->index_1.size())];
    entry.slew = x1;
    if (!grid->index_2.empty()) {
      x2 = grid->index_2[middle(grid->index_2.size())];
      entry.load = x2;
    }
  }
  double total = sum_at(tables, x1, x2);
  if (!std::isfinite(total)) throw std::runtime_error(name + ": value is not finite");
  entry.ours = total;
  return entry;
}

std::string format(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g", value);
  return buffer;
}

// Empty when no kit table of the figure is scalar. "scalar 0" needs every scalar table at exactly 0.
std::string scalar_reason(const std::string& name, const Figure& kit) {
  std::string pins, values;
  bool zero = true;
  std::size_t count = 0;
  for (const auto& [pg_pin, table] : kit.tables) {
    if (!scalar(*table)) continue;
    double value = read(*table, name, "kit").values.front();
    zero = zero && value == 0.0;
    pins += (count ? " and " : "") + pg_pin;
    values += (count ? ", " : "") + pg_pin + " " + format(value);
    ++count;
  }
  if (!count) return "";
  std::string text = zero ? "kit table is scalar 0" : "kit table is scalar and not 0 (" + values + ")";
  if (count < kit.tables.size()) text += " on " + pins + " only";
  return text;
}

void compare_figure(const std::string& name, const Figure& ours, const Figure& kit, KitPowerResult& result) {
  std::string kit_scalar = scalar_reason(name, kit);
  if (!kit_scalar.empty()) {
    result.unmatched.push_back(left_out(name, kit_scalar, ours));
    return;
  }
  for (const auto& entry : ours.tables)
    if (scalar(*entry.second)) {
      result.unmatched.push_back(left_out(name, "our table is scalar", ours));
      return;
    }

  std::vector<liberty::Table> our_tables, kit_tables;
  for (const auto& entry : ours.tables) our_tables.push_back(read(*entry.second, name, "our"));
  for (const auto& entry : kit.tables) kit_tables.push_back(read(*entry.second, name, "kit"));

  const liberty::Table& grid = our_tables.front();
  bool two_axes = !grid.index_2.empty();
  for (const auto& table : our_tables)
    if (table.index_2.empty() == two_axes) throw std::runtime_error(name + ": our tables differ in their axes");
  for (const auto& table : kit_tables)
    if (table.index_2.empty() == two_axes) {
      result.unmatched.push_back(left_out(name, std::string("kit table has ") + (two_axes ? "one axis" : "two axes"), ours));
      return;
    }

  std::size_t zeros = 0, count = 0;
  std::vector<double> index_2 = two_axes ? grid.index_2 : std::vector<double>{0.0};
  for (double x1 : grid.index_1) {
    for (double x2 : index_2) {
      ++count;
      double our_value = sum_at(our_tables, x1, x2);
      double kit_value = sum_at(kit_tables, x1, x2);
      if (!std::isfinite(our_value) || !std::isfinite(kit_value))
        throw std::runtime_error(name + ": value is not finite");
      if (kit_value == 0.0) {
        ++zeros;
        continue;
      }
      PowerPoint point{name, our_value, kit_value, std::fabs(our_value - kit_value) / std::fabs(kit_value), x1, {}};
      if (two_axes) point.load = x2;
      result.points.push_back(point);
    }
  }
  if (zeros)
    result.unmatched.push_back(left_out(
        name, std::to_string(zeros) + " of " + std::to_string(count) + " points left out where the kit is 0", ours));
}

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  std::size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

constexpr std::size_t worst_listed = 10;

std::string percent(double fraction) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.1f %%", 100.0 * fraction);
  return buffer;
}

}  // namespace

KitPowerResult compare_power_with_kit(const liberty::Group& ours, const liberty::Group& kit) {
  KitPowerResult result;
  std::vector<Unmatched> kit_only;
  for (const liberty::Group* our_cell : ours.children("cell")) {
    std::string cell_name = our_cell->names.empty() ? "" : our_cell->names[0];
    const liberty::Group* kit_cell = kit.child("cell", cell_name);
    if (!kit_cell) {
      for (const auto& [arc, figure] : collect(*our_cell))
        result.unmatched.push_back(left_out(label(cell_name, arc, figure.when), "cell is not in the kit", figure));
      continue;
    }

    const auto kit_list = collect(*kit_cell);
    std::map<Arc, std::vector<const Figure*>> kit_figures;
    for (const auto& [arc, figure] : kit_list) kit_figures[arc].push_back(&figure);
    std::set<const Figure*> picked;

    for (const auto& [arc, figure] : collect(*our_cell)) {
      std::string name = label(cell_name, arc, figure.when);
      auto candidates = kit_figures.find(arc);
      const Figure* match = candidates == kit_figures.end() ? nullptr : best_match(figure, candidates->second, name);
      if (!match) {
        result.unmatched.push_back(left_out(name, "no kit table for this pin, related pin and condition", figure));
        continue;
      }
      picked.insert(match);
      compare_figure(name, figure, *match, result);
    }

    // kit tables that no table of ours was compared with
    for (const auto& [arc, figure] : kit_list) {
      if (picked.count(&figure)) continue;
      std::string name = label(cell_name, arc, figure.when);
      std::string reason = scalar_reason(name, figure);
      reason = reason.empty() ? "no table of ours picks this kit table" : reason + ", and no table of ours picks it";
      kit_only.push_back(Unmatched{name, reason, {}, {}, {}});
    }
  }
  result.unmatched.insert(result.unmatched.end(), kit_only.begin(), kit_only.end());

  if (result.points.empty()) {
    std::string reasons;
    for (std::size_t i = 0; i < result.unmatched.size() && i < 3; ++i)
      reasons += "; " + result.unmatched[i].table + ": " + result.unmatched[i].reason;
    throw std::runtime_error("no power point compared with the kit" + reasons);
  }

  std::vector<double> errors;
  for (const auto& point : result.points) errors.push_back(point.error);
  result.median_error = median(errors);
  return result;
}

bool passes(const KitPowerResult& result, double limit) {
  if (!(limit >= 0) || !std::isfinite(limit)) throw std::invalid_argument("power error limit must be a finite fraction");
  return !result.points.empty() && std::isfinite(result.median_error) && result.median_error <= limit;
}

std::string report(const KitPowerResult& result, double limit) {
  // worst point of each table, the first in grid order on a tie
  std::map<std::string, const PowerPoint*> worst;
  for (const auto& point : result.points) {
    auto [entry, added] = worst.emplace(point.table, &point);
    if (!added && point.error > entry->second->error) entry->second = &point;
  }

  // by error, ties by name, whatever the order of the file
  std::vector<const PowerPoint*> ranked;
  for (const auto& entry : worst) ranked.push_back(entry.second);
  std::stable_sort(ranked.begin(), ranked.end(), [](const PowerPoint* a, const PowerPoint* b) { return a->error > b->error; });
  if (ranked.size() > worst_listed) ranked.resize(worst_listed);

  std::string text = "kit power: " + std::to_string(worst.size()) + " tables, " + std::to_string(result.points.size()) +
                     " points, " + std::to_string(result.unmatched.size()) + " unmatched\n";
  text += "median error " + percent(result.median_error) + ", limit " + percent(limit) + ": " +
          (passes(result, limit) ? "pass" : "FAIL") + "\n";

  char line[128];
  if (!ranked.empty()) {
    text += "worst tables at their largest point error, slew, load, kit and ours in the library's units\n";
    std::snprintf(line, sizeof line, "  %9s %8s %8s %11s %11s  %s\n", "error", "slew", "load", "kit", "ours", "table");
    text += line;
    for (const PowerPoint* point : ranked) {
      char load[32] = "-";
      if (point->load) std::snprintf(load, sizeof load, "%.4g", *point->load);
      std::snprintf(line, sizeof line, "  %9s %8.4g %8s %11.4g %11.4g  ", percent(point->error).c_str(), point->slew,
                    load, point->kit, point->ours);
      text += line + point->table + "\n";
    }
  }

  if (!result.unmatched.empty()) {
    text += "unmatched tables, ours at the middle point of our grid, slew, load and ours in the library's units\n";
    std::snprintf(line, sizeof line, "  %8s %8s %11s  %s\n", "slew", "load", "ours", "table: reason");
    text += line;
    for (const Unmatched& entry : result.unmatched) {
      std::string slew = entry.slew ? format(*entry.slew) : "-";
      std::string load = entry.load ? format(*entry.load) : "-";
      std::string ours = entry.ours ? format(*entry.ours) : "-";
      std::snprintf(line, sizeof line, "  %8s %8s %11s  ", slew.c_str(), load.c_str(), ours.c_str());
      text += line + entry.table + ": " + entry.reason + "\n";
    }
  }
  return text;
}

std::vector<LeakageRatio> leakage_against_kit(const liberty::Group& ours, const liberty::Group& kit) {
  auto states = [](const liberty::Group& cell) {
    std::vector<std::pair<Condition, const liberty::Group*>> found;
    for (const liberty::Group* leakage : cell.children("leakage_power")) {
      const std::string when = leakage->get_or("when", "");
      if (when.empty()) continue;
      found.emplace_back(condition(when), leakage);
    }
    return found;
  };

  std::vector<LeakageRatio> ratios;
  for (const liberty::Group* our_cell : ours.children("cell")) {
    const std::string cell_name = our_cell->names.empty() ? "" : our_cell->names[0];
    const liberty::Group* kit_cell = kit.child("cell", cell_name);
    if (!kit_cell) continue;
    const auto kit_states = states(*kit_cell);
    for (const auto& [state, leakage] : states(*our_cell)) {
      const std::string pg_pin = leakage->get_or("related_pg_pin", "");
      const liberty::Group* match = nullptr;
      for (const auto& [kit_state, kit_leakage] : kit_states)
        if (kit_state == state && kit_leakage->get_or("related_pg_pin", "") == pg_pin) match = kit_leakage;
      if (!match) continue;
      ratios.push_back({cell_name, leakage->get("when"), pg_pin, leakage->number("value"), match->number("value")});
    }
  }
  return ratios;
}

std::string leakage_report(const std::vector<LeakageRatio>& ratios) {
  std::string text = "leakage against the kit in the library's unit, ours, kit and ours / kit (reported, not a gate)\n";
  char line[256];
  for (const auto& ratio : ratios) {
    const std::string when = "\"" + ratio.when + "\"";
    if (ratio.kit != 0)
      std::snprintf(line, sizeof line, "  %-24s %-22s %-4s %10.4g %10.4g  %.3f\n", ratio.cell.c_str(), when.c_str(),
                    ratio.pg_pin.c_str(), ratio.ours, ratio.kit, ratio.ours / ratio.kit);
    else
      std::snprintf(line, sizeof line, "  %-24s %-22s %-4s %10.4g %10.4g  -\n", ratio.cell.c_str(), when.c_str(),
                    ratio.pg_pin.c_str(), ratio.ours, ratio.kit);
    text += line;
  }
  if (ratios.empty()) text += "  no state in common\n";
  return text;
}

}  // namespace crossrun::compare
