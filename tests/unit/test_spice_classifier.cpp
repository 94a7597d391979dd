#include <gtest/gtest.h>

#include "spice/session.hpp"

using crossrun::spice::classify;

namespace {

void expect_fails(const std::string& line, const std::string& reason) {
  auto result = classify(line);
  ASSERT_TRUE(result.has_value()) << line;
  EXPECT_EQ(result->rfind(reason + ": ", 0), 0u) << *result;
}

}  // namespace

// convergence
TEST(SpiceClassifier, TimestepTooSmall) {
  expect_fails("stderr doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
               "did not converge");
}

TEST(SpiceClassifier, SingularMatrix) {
  expect_fails("stderr Warning: singular matrix:  check node out", "did not converge");
}

TEST(SpiceClassifier, GminSteppingFailed) {
  expect_fails("stderr Warning: gmin stepping failed", "did not converge");
}

TEST(SpiceClassifier, SourceSteppingFailed) {
  expect_fails("stderr Warning: source stepping failed", "did not converge");
}

TEST(SpiceClassifier, TransientOpFailed) {
  expect_fails("stderr Transient op failed, timestep too small", "did not converge");
}

TEST(SpiceClassifier, SimulationsAborted) {
  expect_fails("stderr tran simulation(s) aborted", "did not converge");
}

TEST(SpiceClassifier, IterationLimitReached) {
  expect_fails("stderr Warning: iteration limit reached", "did not converge");
}

TEST(SpiceClassifier, MixedCaseStillMatches) {
  expect_fails("stderr TIMESTEP TOO SMALL", "did not converge");
}

// garbled model cards
TEST(SpiceClassifier, UnknownModelParameterFails) {
  expect_fails("stderr unrecognized parameter (uo) - ignored", "model card runs on default values");
}

TEST(SpiceClassifier, KitOnlyParametersPass) {
  for (const char* name : {"version", "coremod", "capmod", "nseg"})
    EXPECT_FALSE(classify(std::string("stderr unrecognized parameter (") + name + ") - ignored"))
        << name;
}

TEST(SpiceClassifier, KitParameterNameAsPrefixFails) {
  expect_fails("stderr unrecognized parameter (versions) - ignored",
               "model card runs on default values");
  expect_fails("stderr unrecognized parameter (nse) - ignored", "model card runs on default values");
}

TEST(SpiceClassifier, UnclosedParameterNameFails) {
  expect_fails("stderr unrecognized parameter (version", "model card runs on default values");
}

// missing inputs
TEST(SpiceClassifier, MissingIncludeFile) {
  expect_fails("stderr Error: Could not find include file /nowhere/7nm_TT.pm", "input missing");
}

TEST(SpiceClassifier, ErrorLine) {
  expect_fails("stderr Error: no such vector x", "error");
  expect_fails("stderr   Error: no such device or model name c2", "error");
}

TEST(SpiceClassifier, ErrorInsideLinePasses) {
  EXPECT_FALSE(classify("stdout Node    Error count    0"));
}

TEST(SpiceClassifier, NonExistentNode) {
  expect_fails("stderr Warning : Nodeset on non-existent node - zz, ignored",
               "deck and netlist disagree");
}

TEST(SpiceClassifier, UnknownCommand) {
  expect_fails("stderr foo: no such command available in ngspice", "unknown command");
}

TEST(SpiceClassifier, ExitNotes) {
  expect_fails("stdout Note: 'quit' asks for resetting or detaching ngspice.dll.", "ngspice exited");
  expect_fails("stderr Error: ngspice.dll cannot recover and awaits to be reset or detached",
               "ngspice exited");
}

TEST(SpiceClassifier, PrefixIsStripped) {
  auto result = classify("stderr Error: no such vector x");
  ASSERT_TRUE(result.has_value());
  EXPECT_EQ(*result, "error: Error: no such vector x");
  EXPECT_EQ(*classify("Error: no such vector x"), "error: Error: no such vector x");
}

// harmless lines
TEST(SpiceClassifier, HarmlessLinesPass) {
  for (const char* line : {"stdout Note: No compatibility mode selected!",
                           "stderr Warning: Model issue on line 99 :",
                           "stdout Circuit: inverter",
                           "stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                           "stdout Using KLU as Direct Linear Solver",
                           "stdout Reference value :  1.00000e-10",
                           "stdout Background thread stopped with timeout = 0",
                           "stdout No. of Data Rows : 2012"})
    EXPECT_FALSE(classify(line)) << line;
}

TEST(SpiceClassifier, EmptyLinePasses) {
  EXPECT_FALSE(classify(""));
  EXPECT_FALSE(classify("stdout "));
  EXPECT_FALSE(classify("stderr"));
}
