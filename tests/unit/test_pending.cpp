#include <gtest/gtest.h>

#include "characterise/pending.hpp"

using crossrun::characterise::pending_problems;

namespace {

const char* const excluded =
    "tt/DFFHQNx1_ASAP7_75t_R/CLK->QN/rise\tslew=5 load=0.72\tdid not converge: Timestep too small\n";

}  // namespace

TEST(PendingCheck, ExcludedArcWithItsRowPasses) {
  auto problems = pending_problems("arc:tt/DFFHQNx1_ASAP7_75t_R/CLK->QN/rise  left out, a point did not converge\n", excluded);
  EXPECT_TRUE(problems.empty());
}

TEST(PendingCheck, ExcludedArcWithoutRowFails) {
  auto problems = pending_problems("# nothing listed\nasap7:liberty:ss/present  the ss corner is not built\n", excluded);
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems.front().find("has no row"), std::string::npos);
}

TEST(PendingCheck, RowNamingNoExcludedArcFails) {
  auto problems = pending_problems("arc:tt/DFFLQNx1_ASAP7_75t_R/CLK->QN/fall  left out, a point did not converge\n", "");
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems.front().find("names no excluded arc"), std::string::npos);
}

TEST(PendingCheck, ReasonOfTwoWordsFails) {
  auto problems = pending_problems("arc:tt/DFFHQNx1_ASAP7_75t_R/CLK->QN/rise  did not\n", excluded);
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems.front().find("three words"), std::string::npos);
}

TEST(PendingCheck, RowListedTwiceFails) {
  const std::string row = "arc:tt/DFFHQNx1_ASAP7_75t_R/CLK->QN/rise  left out, a point did not converge\n";
  EXPECT_EQ(pending_problems(row + row, excluded).size(), 1u);
}

TEST(PendingCheck, GarbledExcludedLineFails) {
  auto problems = pending_problems("", "tt/DFFHQNx1_ASAP7_75t_R/CLK->QN/rise slew=5 no tabs here\n");
  ASSERT_FALSE(problems.empty());
  EXPECT_NE(problems.front().find("is not ARC"), std::string::npos);
}

TEST(PendingCheck, AccuracyGateOnTheListFails) {
  auto problems = pending_problems("crossrun:accuracy:playback  not built yet for the tables\n", "");
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems.front().find("accuracy"), std::string::npos);
}

// option-sensitive arcs

namespace {

const char* const sensitive =
    "tt/DFFHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*!QN)\tleakage\tmoves +5.1 % by tt.step\n";

}  // namespace

TEST(PendingCheck, SensitiveArcWithItsRowPasses) {
  auto problems = pending_problems("option:tt/DFFHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*!QN)  moves 5.1 % under half step\n",
                                   "", sensitive);
  EXPECT_TRUE(problems.empty());
}

TEST(PendingCheck, SensitiveArcWithoutRowFails) {
  auto problems = pending_problems("", "", sensitive);
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems.front().find("option-sensitive arc"), std::string::npos);
}

TEST(PendingCheck, OptionRowNamingNoSensitiveArcFails) {
  auto problems = pending_problems("option:tt/DFFLQNx1_ASAP7_75t_R/leakage/(CLK*D*QN)  moves 4 % under trap\n", "", sensitive);
  ASSERT_EQ(problems.size(), 2u);
}

// an excluded arc's row does not stand for its option sensitivity, nor the other way round
TEST(PendingCheck, RowsDoNotCrossLists) {
  const std::string arc = "tt/DFFHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*!QN)";
  auto problems = pending_problems("arc:" + arc + "  left out, the hold did not settle\n", "", sensitive);
  EXPECT_EQ(problems.size(), 2u);
}

TEST(PendingCheck, GarbledSensitiveLineFails) {
  auto problems = pending_problems("", "", "tt/DFFHQNx1_ASAP7_75t_R/leakage moves a lot\n");
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems.front().find("option-sensitive list line 1"), std::string::npos);
}
