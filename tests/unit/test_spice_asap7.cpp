#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "spice/session.hpp"
#include "characterise/config.hpp"

namespace spice = crossrun::spice;
using spice::Session;
using spice::SpiceError;

namespace {

std::string kit_path(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/asap7/" + relative;
}

std::string case_path(const std::string& name) {
  return crossrun::characterise::source_folder() + "/tests/cases/" + name;
}

void replace_all(std::string& text, const std::string& from, const std::string& to) {
  for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
}

std::vector<std::string> inverter_deck(const std::string& models, const std::string& load) {
  std::ifstream file(case_path("inverter_asap7.sp"));
  if (!file) throw std::runtime_error("inverter_asap7.sp is missing");
  std::vector<std::string> deck;
  for (std::string line; std::getline(file, line);) {
    replace_all(line, "$MODELS", models);
    replace_all(line, "$LOAD", load);
    deck.push_back(line);
  }
  return deck;
}

std::string joined(const std::vector<std::string>& lines) {
  std::ostringstream text;
  for (const auto& line : lines) text << line << '\n';
  return text.str();
}

// first time the vector passes level in the given direction, or -1
double crossing(const spice::Run& run, const std::string& name, double level, bool falling) {
  const auto& times = run.vectors.at("time");
  const auto& values = run.vectors.at(name);
  for (std::size_t index = 1; index < values.size(); ++index) {
    bool passed = falling ? values[index - 1] > level && values[index] <= level
                          : values[index - 1] < level && values[index] >= level;
    if (!passed) continue;
    double fraction = (level - values[index - 1]) / (values[index] - values[index - 1]);
    return times[index - 1] + fraction * (times[index] - times[index - 1]);
  }
  return -1;
}

}  // namespace

TEST(SpiceAsap7, InverterOutputFallsOnRisingInput) {
  Session session;
  session.load_osdi(kit_path("models/osdi/bsimcmg.osdi"));
  session.load_circuit(inverter_deck(kit_path("models/ngspice/7nm_TT.pm"), "1f"));

  // the kit cards name four HSPICE-only parameters, which must not fail the load
  std::string log = joined(session.log_tail(200));
  for (const char* name : {"version", "coremod", "capmod", "nseg"})
    EXPECT_NE(log.find(std::string("unrecognized parameter (") + name + ")"), std::string::npos)
        << name;

  spice::Run run = session.run({}, "tran 0.1p 300p", {"time", "v(in)", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(run.vectors.at("v(out)").front(), 0.7, 0.01);
  EXPECT_NEAR(run.vectors.at("v(out)").back(), 0.0, 0.01);
  double input_rise = crossing(run, "v(in)", 0.35, false);
  double output_fall = crossing(run, "v(out)", 0.35, true);
  ASSERT_GT(input_rise, 0);
  EXPECT_GT(output_fall, input_rise);
  EXPECT_LT(output_fall, 150e-12);
}

TEST(SpiceAsap7, HeavierLoadFallsLater) {
  Session session;
  session.load_osdi(kit_path("models/osdi/bsimcmg.osdi"));
  session.load_circuit(inverter_deck(kit_path("models/ngspice/7nm_TT.pm"), "1f"));
  spice::Run light = session.run({}, "tran 0.1p 300p", {"time", "v(out)"});
  spice::Run heavy = session.run({"alter cl 4f"}, "tran 0.1p 300p", {"time", "v(out)"});
  ASSERT_TRUE(light.ok) << light.message;
  ASSERT_TRUE(heavy.ok) << heavy.message;
  EXPECT_GT(crossing(heavy, "v(out)", 0.35, true), crossing(light, "v(out)", 0.35, true) + 1e-12);
}

TEST(SpiceAsap7, GarbledModelCardFailsTheLoad) {
  Session session;
  session.load_osdi(kit_path("models/osdi/bsimcmg.osdi"));
  try {
    session.load_circuit(inverter_deck(case_path("garbled_7nm_TT_u0.pm"), "1f"));
    FAIL() << "a card with uo in place of u0 loaded";
  } catch (const SpiceError& error) {
    EXPECT_NE(std::string(error.what()).find("unrecognized parameter (uo)"), std::string::npos)
        << error.what();
  }
}

TEST(SpiceAsap7, MissingOsdiLibraryThrows) {
  Session session;
  EXPECT_THROW(session.load_osdi(case_path("nokit_bsimcmg.osdi")), SpiceError);
  EXPECT_THROW(session.load_osdi(""), SpiceError);
  EXPECT_THROW(session.load_osdi(case_path("")), SpiceError);
}

TEST(SpiceAsap7, GarbledOsdiLibraryThrows) {
  Session session;
  EXPECT_THROW(session.load_osdi(case_path("inverter_asap7.sp")), SpiceError);
}
