#include <map>
#include <set>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "liberty/function.hpp"

using crossrun::liberty::Function;

namespace {

bool value(const std::string& text, const std::map<std::string, bool>& levels = {}) {
  return Function::parse(text).evaluate(levels);
}

}  // namespace

// precedence

// Each case picks levels where the wrong grouping gives the other answer.
TEST(LibertyFunction, AndBindsBeforeOr) {
  EXPECT_TRUE(value("A + B * C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(value("A B + C", {{"A", false}, {"B", false}, {"C", true}}));
}

TEST(LibertyFunction, XorBindsBeforeAnd) {
  EXPECT_FALSE(value("A ^ B * C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(value("A ^ B * C", {{"A", true}, {"B", false}, {"C", true}}));
}

TEST(LibertyFunction, XorBindsBeforeOr) {
  EXPECT_TRUE(value("A + B ^ C", {{"A", true}, {"B", true}, {"C", true}}));
}

TEST(LibertyFunction, PrefixNotBindsFirst) {
  EXPECT_FALSE(value("!A * B", {{"A", false}, {"B", false}}));
  EXPECT_TRUE(value("!A * B", {{"A", false}, {"B", true}}));
  EXPECT_FALSE(value("!A + B", {{"A", true}, {"B", false}}));
}

TEST(LibertyFunction, PostfixNotBindsFirst) {
  EXPECT_FALSE(value("A' B", {{"A", false}, {"B", false}}));
  EXPECT_TRUE(value("A' B", {{"A", false}, {"B", true}}));
  EXPECT_FALSE(value("A' B", {{"A", true}, {"B", true}}));
}

TEST(LibertyFunction, ParenthesesOverridePrecedence) {
  EXPECT_FALSE(value("(A + B) * C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(value("!(A * B)", {{"A", false}, {"B", false}}));
  EXPECT_TRUE(value("(A B)'", {{"A", true}, {"B", false}}));
}

TEST(LibertyFunction, DoubleInversion) {
  EXPECT_TRUE(value("!!A", {{"A", true}}));
  EXPECT_TRUE(value("A''", {{"A", true}}));
  EXPECT_FALSE(value("!A'", {{"A", false}}));
}

// operators and constants

TEST(LibertyFunction, BlanksAreAnd) {
  EXPECT_TRUE(value("A B  C", {{"A", true}, {"B", true}, {"C", true}}));
  EXPECT_FALSE(value("A B  C", {{"A", true}, {"B", false}, {"C", true}}));
  EXPECT_FALSE(value("A (B + C)", {{"A", false}, {"B", true}, {"C", true}}));
  EXPECT_TRUE(value("A !B", {{"A", true}, {"B", false}}));
}

TEST(LibertyFunction, AmpersandAndBar) {
  EXPECT_TRUE(value("A & B | C", {{"A", false}, {"B", false}, {"C", true}}));
  EXPECT_FALSE(value("A & B | C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(value("A&B", {{"A", true}, {"B", true}}));
  EXPECT_TRUE(value("A|B", {{"A", false}, {"B", true}}));
}

TEST(LibertyFunction, Constants) {
  EXPECT_TRUE(value("1"));
  EXPECT_FALSE(value("0"));
  EXPECT_TRUE(value("!0"));
  EXPECT_TRUE(value("0'"));
  EXPECT_FALSE(value("A * 0", {{"A", true}}));
  EXPECT_TRUE(value("A + 1", {{"A", false}}));
  EXPECT_TRUE(value("1 ^ 0"));
}

TEST(LibertyFunction, NamesLeaveOutConstants) {
  EXPECT_EQ(Function::parse("(!D * !SE) + (!D * !SI) + (SE * !SI)").names(), (std::set<std::string>{"D", "SE", "SI"}));
  EXPECT_EQ(Function::parse("A * 1 + B' + 0").names(), (std::set<std::string>{"A", "B"}));
  EXPECT_TRUE(Function::parse("1").names().empty());
}

// The next_state of SDFHx1 is the inverted scan mux.
TEST(LibertyFunction, ScanNextStateIsInvertedMux) {
  const auto next = Function::parse("(!D * !SE) + (!D * !SI) + (SE * !SI)");
  for (bool d : {false, true})
    for (bool se : {false, true})
      for (bool si : {false, true})
        EXPECT_EQ(next.evaluate({{"D", d}, {"SE", se}, {"SI", si}}), !(se ? si : d))
            << "D=" << d << " SE=" << se << " SI=" << si;
}

// errors

TEST(LibertyFunction, GarbledTextThrows) {
  for (const std::string text : {"(A", "A +", "A * * B", "2A", "", ")", "A )"})
    EXPECT_THROW(Function::parse(text), std::runtime_error) << '"' << text << '"';
}

// AND evaluates both sides, so B is missed even where A alone decides.
TEST(LibertyFunction, MissingLevelThrows) {
  EXPECT_THROW(value("A * B", {{"A", true}}), std::runtime_error);
  EXPECT_THROW(value("A * B", {{"A", false}}), std::runtime_error);
  EXPECT_THROW(value("A + B", {{"A", true}}), std::runtime_error);
  try {
    value("A ^ SI", {{"A", true}});
    ADD_FAILURE() << "no error for a missing level";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("SI"), std::string::npos) << error.what();
  }
}
