#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/config.hpp"
#include "liberty/liberty.hpp"
#include "liberty/table.hpp"

using namespace crossrun;

namespace {

// conditions set by tests/cases/register/one_flop.tcl
constexpr double period = 1e-9;
constexpr double rise_slew = 52;
constexpr double fall_slew = 230;
constexpr double load = 3.1;
constexpr double d_transitions = 0.3;  // a clock period
constexpr double d_duty = 0.3;

// OpenSTA works in single precision (about 6e-8 relative a step) over some 30 terms, and both
// sides interpolate the same tables, so 1e-4 clears the rounding by far. At this point it is
// still a hundred times smaller than the 1.5 % that swapped rise and fall tables move the sum.
constexpr double tolerance = 1e-4;

std::string source(const std::string& relative) { return characterise::source_folder() + "/" + relative; }

// reading back from sta

struct Activity {
  double density = 0;
  double duty = 0;
  std::string origin;
};

struct StaReport {
  double internal = 0;
  double switching = 0;
  double leakage = 0;
  double total = 0;
  std::map<std::string, Activity> activities;
  std::map<std::string, std::pair<double, double>> slews;  // rise, fall
};

double number(const std::string& text, const std::string& line) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    throw std::runtime_error("not a number '" + text + "' in: " + line);
  }
  if (used != text.size() || !std::isfinite(value))
    throw std::runtime_error("not a number '" + text + "' in: " + line);
  return value;
}

// every line must carry the prefix and parse, and the power line must be there exactly once
StaReport parse_report(const std::string& text) {
  StaReport report;
  int power_lines = 0;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;) fields.push_back(word);
    if (fields.size() < 2 || fields[0] != "one_flop") throw std::runtime_error("unexpected line from sta: " + line);

    const std::string& kind = fields[1];
    if (kind == "power" && fields.size() == 6) {
      report.internal = number(fields[2], line);
      report.switching = number(fields[3], line);
      report.leakage = number(fields[4], line);
      report.total = number(fields[5], line);
      ++power_lines;
    } else if (kind == "activity" && fields.size() == 6 && !report.activities.count(fields[2])) {
      report.activities[fields[2]] = {number(fields[3], line), number(fields[4], line), fields[5]};
    } else if (kind == "slew" && fields.size() == 5 && !report.slews.count(fields[2])) {
      report.slews[fields[2]] = {number(fields[3], line), number(fields[4], line)};
    } else {
      throw std::runtime_error("unparsed line from sta: " + line);
    }
  }
  if (power_lines != 1) throw std::runtime_error(std::to_string(power_lines) + " power lines from sta");
  return report;
}

StaReport run_sta(const std::string& script, const std::string& liberty) {
  std::string command = "LIBERTY='" + liberty + "' sta -no_init -no_splash -exit '" + script + "' 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw std::runtime_error("cannot start sta");
  std::string output;
  char buffer[4096];
  while (std::size_t count = std::fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
  int status = pclose(pipe);
  if (status != 0) throw std::runtime_error("sta exited with status " + std::to_string(status) + ":\n" + output);
  return parse_report(output);
}

StaReport run_one_flop(const std::string& liberty) {
  return run_sta(source("tests/cases/register/one_flop.tcl"), liberty);
}

// the sum from our tables

enum class Variant { as_read, without_vss, rise_fall_swapped, doubled };

struct Pin {
  double density;
  double duty;
};

// probability of a product of literals such as "(!D * !QN)", inputs taken as independent
double when_probability(const std::string& when, const std::map<std::string, Pin>& pins) {
  std::string text;
  for (char c : when)
    if (c != '(' && c != ')' && c != ' ') text += c;
  if (text.empty()) throw std::runtime_error("empty when");

  double probability = 1;
  std::istringstream literals(text);
  for (std::string literal; std::getline(literals, literal, '*');) {
    bool inverted = !literal.empty() && literal[0] == '!';
    std::string name = inverted ? literal.substr(1) : literal;
    auto pin = pins.find(name);
    if (pin == pins.end()) throw std::runtime_error("when \"" + when + "\": '" + literal + "' is not a pin literal");
    probability *= inverted ? 1 - pin->second.duty : pin->second.duty;
  }
  return probability;
}

// OpenSTA picks a table's axes by variable, so the template has to name them in our order
liberty::Table power_table(const liberty::Group& library, const liberty::Group& group) {
  const liberty::Group* lut = library.child("power_lut_template", group.names.at(0));
  if (!lut) throw std::runtime_error("no power_lut_template " + group.names.at(0));
  if (lut->get("variable_1") != "input_transition_time" ||
      lut->get_or("variable_2", "total_output_net_capacitance") != "total_output_net_capacitance")
    throw std::runtime_error("power_lut_template " + group.names[0] + " has other axes");
  return liberty::read_table(group);
}

// OpenSTA averages the rise and the fall table of a group, a missing one counting as 0
double group_energy(const liberty::Group& library, const liberty::Group& power, double output_load, Variant variant) {
  const liberty::Group* rise = power.child("rise_power");
  const liberty::Group* fall = power.child("fall_power");
  if (!rise && !fall) throw std::runtime_error("internal_power without tables");
  if (variant == Variant::rise_fall_swapped) std::swap(rise, fall);

  double energy = 0;
  if (rise) energy += power_table(library, *rise).lookup(rise_slew, output_load);
  if (fall) energy += power_table(library, *fall).lookup(fall_slew, output_load);
  return energy / 2;
}

// Internal power as OpenSTA's report_power forms it for this cell, in W:
//   P = sum over QN's groups of  E(CLK slew, QN load) * density(QN)
//     + sum over CLK's and D's groups of  E(pin slew) * P(when) * density(pin)
// where E = (E_rise + E_fall) / 2, each at its own edge's slew, with a missing table as 0.
// QN's groups carry weight 1 because each supply has exactly one, related to CLK and without
// a when. P(when) takes the pins as independent, with QN's duty propagated through the register.
double table_internal(const liberty::Group& library, Variant variant) {
  const auto* unit = library.find("capacitive_load_unit");
  if (!unit || unit->values.size() != 2 || unit->values[0].text != "1" || unit->values[1].text != "ff" ||
      library.get("voltage_unit") != "1V")
    throw std::runtime_error("tables are not in fJ");
  const liberty::Group* cell = library.child("cell", "DFFHQNx1_ASAP7_75t_R");
  if (!cell) throw std::runtime_error("no DFFHQNx1_ASAP7_75t_R");

  // D's density is under half the clock's, so QN follows D, inverted by next_state !D
  std::map<std::string, Pin> pins = {
      {"CLK", {2 / period, 0.5}},
      {"D", {d_transitions / period, d_duty}},
      {"QN", {d_transitions / period, 1 - d_duty}},
  };

  double internal = 0;
  int groups = 0;
  for (const std::string name : {"QN", "CLK", "D"}) {
    const liberty::Group* pin = cell->child("pin", name);
    if (!pin) throw std::runtime_error("no pin " + name);
    bool output = name == "QN";
    for (const liberty::Group* power : pin->children("internal_power")) {
      std::string supply = power->get("related_pg_pin");
      if (supply != "VDD" && supply != "VSS") throw std::runtime_error("related_pg_pin " + supply);
      ++groups;
      if (variant == Variant::without_vss && supply == "VSS") continue;

      double probability = 1;
      if (output) {
        if (power->get_or("related_pin", "") != "CLK" || power->find("when"))
          throw std::runtime_error("QN internal_power must relate to CLK and have no when");
      } else if (power->find("when")) {
        probability = when_probability(power->get("when"), pins);
      }
      double energy = group_energy(library, *power, output ? load : 0, variant);
      internal += energy * 1e-15 * probability * pins.at(name).density;
    }
  }
  if (groups != 18) throw std::runtime_error(std::to_string(groups) + " internal_power groups, expected 18");
  return variant == Variant::doubled ? 2 * internal : internal;
}

bool agrees(double sta, double ours, double limit = tolerance) {
  if (!std::isfinite(sta) || !std::isfinite(ours) || !(sta > 0)) throw std::invalid_argument("cannot compare");
  return std::abs(ours - sta) / sta <= limit;
}

liberty::Group our_library() { return liberty::parse_file(source("liberty/asap7/tt/DFFHQNx1.lib")); }

bool throws_with(const std::function<void()>& action, const std::string& part) {
  try {
    action();
  } catch (const std::runtime_error& e) {
    return std::string(e.what()).find(part) != std::string::npos;
  }
  return false;
}

liberty::Group* first_when(liberty::Group& library, const std::string& pin_name) {
  for (auto& cell : library.groups)
    for (auto& pin : cell.groups)
      if (pin.type == "pin" && pin.names.at(0) == pin_name)
        for (auto& power : pin.groups)
          if (power.type == "internal_power" && power.find("when")) return &power;
  return nullptr;
}

}  // namespace

// against sta

TEST(RegisterPower, OneFlopAgreesWithTableSum) {
  liberty::Group library = our_library();
  StaReport sta = run_one_flop(source("liberty/asap7/tt/DFFHQNx1.lib"));

  // what sta used
  ASSERT_EQ(sta.slews.size(), 2u);
  for (const std::string pin : {"CLK", "D"}) {
    EXPECT_DOUBLE_EQ(sta.slews.at(pin).first, rise_slew) << pin;
    EXPECT_DOUBLE_EQ(sta.slews.at(pin).second, fall_slew) << pin;
  }
  ASSERT_EQ(sta.activities.size(), 3u);
  EXPECT_NEAR(sta.activities.at("CLK").density * period, 2, 1e-5);
  EXPECT_NEAR(sta.activities.at("CLK").duty, 0.5, 5e-4);
  EXPECT_EQ(sta.activities.at("CLK").origin, "clock");
  EXPECT_NEAR(sta.activities.at("D").density * period, d_transitions, 1e-5);
  EXPECT_NEAR(sta.activities.at("D").duty, d_duty, 5e-4);
  EXPECT_NEAR(sta.activities.at("QN").density * period, d_transitions, 1e-5);
  EXPECT_NEAR(sta.activities.at("QN").duty, 1 - d_duty, 5e-4);

  // QN's load, read back from the switching power
  double vdd = library.number("nom_voltage");
  EXPECT_NEAR(2 * sta.switching / (vdd * vdd * d_transitions / period) * 1e15, load, load * tolerance);

  double ours = table_internal(library, Variant::as_read);
  double difference = (ours - sta.internal) / sta.internal;
  std::printf("internal power: sta %.9g W, ours %.9g W, relative difference %.3g\n", sta.internal, ours, difference);
  EXPECT_TRUE(agrees(sta.internal, ours)) << "sta " << sta.internal << " ours " << ours;

  // the wrong calculations must miss
  for (auto [variant, name] : {std::pair{Variant::without_vss, "without VSS groups"},
                               std::pair{Variant::rise_fall_swapped, "rise and fall swapped"},
                               std::pair{Variant::doubled, "doubled"}}) {
    double wrong = table_internal(library, variant);
    std::printf("%s: %.9g W, misses by %.3g\n", name, wrong, (wrong - sta.internal) / sta.internal);
    EXPECT_FALSE(agrees(sta.internal, wrong)) << name;
    EXPECT_FALSE(agrees(sta.internal, wrong, 10 * tolerance)) << name;
  }
}

// limit

TEST(RegisterPower, AgreementLimit) {
  EXPECT_TRUE(agrees(1.0, 1.0 + 0.99 * tolerance));
  EXPECT_TRUE(agrees(1.0, 1.0 - 0.99 * tolerance));
  EXPECT_FALSE(agrees(1.0, 1.0 + 1.01 * tolerance));
  EXPECT_FALSE(agrees(1.0, 1.0 - 1.01 * tolerance));
  EXPECT_FALSE(agrees(2.0, 1.0));
  EXPECT_FALSE(agrees(1.0, 2.0));
  EXPECT_THROW(agrees(0.0, 1.0), std::invalid_argument);
  EXPECT_THROW(agrees(1.0, NAN), std::invalid_argument);
}

TEST(RegisterPower, WhenProbability) {
  std::map<std::string, Pin> pins = {{"D", {0, 0.3}}, {"QN", {0, 0.8}}};
  EXPECT_DOUBLE_EQ(when_probability("(!D * !QN)", pins), 0.7 * 0.2);
  EXPECT_DOUBLE_EQ(when_probability("(QN * D)", pins), 0.8 * 0.3);
  EXPECT_DOUBLE_EQ(when_probability("D", pins), 0.3);
  EXPECT_THROW(when_probability("(D + QN)", pins), std::runtime_error);
  EXPECT_THROW(when_probability("(D * SE)", pins), std::runtime_error);
  EXPECT_THROW(when_probability("()", pins), std::runtime_error);
}

// inputs that cannot be used

TEST(RegisterPower, TableSumRefusesWhatItCannotRead) {
  auto sum = [](const liberty::Group& library) { return [&library] { table_internal(library, Variant::as_read); }; };

  liberty::Group library = our_library();
  liberty::Group* power = first_when(library, "CLK");
  ASSERT_NE(power, nullptr);
  power->set("when", "(D + QN)", true);
  EXPECT_TRUE(throws_with(sum(library), "is not a pin literal"));

  library = our_library();
  power = first_when(library, "D");
  ASSERT_NE(power, nullptr);
  power->set("related_pg_pin", "VDDX");
  EXPECT_TRUE(throws_with(sum(library), "related_pg_pin VDDX"));

  library = our_library();
  power = first_when(library, "D");
  power->groups.clear();
  EXPECT_TRUE(throws_with(sum(library), "internal_power without tables"));

  library = our_library();
  library.set("voltage_unit", "1mV", true);
  EXPECT_TRUE(throws_with(sum(library), "not in fJ"));

  liberty::Group empty;
  empty.type = "library";
  empty.names = {"nokit"};
  EXPECT_TRUE(throws_with(sum(empty), "not in fJ"));
}

TEST(RegisterPower, MissingLibertyFails) {
  EXPECT_THROW(run_one_flop(source("tests/cases/register/missing.lib")), std::runtime_error);
}

TEST(RegisterPower, GarbledOutputFails) {
  EXPECT_THROW(run_sta(source("tests/cases/register/one_flop_garbled.tcl"), source("liberty/asap7/tt/DFFHQNx1.lib")),
               std::runtime_error);

  std::string good = "one_flop power 1e-6 2e-7 1e-10 1.2e-6\n";
  EXPECT_NO_THROW(parse_report(good));
  EXPECT_THROW(parse_report(""), std::runtime_error);
  EXPECT_THROW(parse_report(good + good), std::runtime_error);
  EXPECT_THROW(parse_report(good + "Warning: something\n"), std::runtime_error);
  EXPECT_THROW(parse_report("one_flop power 1e-6 2e-7 1e-10\n"), std::runtime_error);
  EXPECT_THROW(parse_report("one_flop power 1e-6x 2e-7 1e-10 1.2e-6\n"), std::runtime_error);
  EXPECT_THROW(parse_report("one_flop power nan 2e-7 1e-10 1.2e-6\n"), std::runtime_error);
  EXPECT_THROW(parse_report(good + "one_flop activity CLK 2e9 0.5\n"), std::runtime_error);
  EXPECT_THROW(parse_report(good + "one_flop slew CLK 52 x\n"), std::runtime_error);
}
