#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>

#include "spice/session.hpp"

namespace spice = crossrun::spice;
using spice::Session;
using spice::SpiceError;

// A quit ends ngspice for the whole process, so every scenario runs in a child of its own.

namespace {

const std::vector<std::string> divider = {"divider", "V1 in 0 1", "R1 in out 1k", "R2 out 0 1k",
                                          ".end"};

[[noreturn]] void finish(const std::string& problem) {
  if (!problem.empty()) std::cerr << problem << std::endl;
  std::_Exit(problem.empty() ? 0 : 1);
}

template <typename Call>
bool throws_spice_error(Call call) {
  try {
    call();
  } catch (const SpiceError&) {
    return true;
  }
  return false;
}

void quit_by_command() {
  Session session;
  session.load_circuit(divider);
  if (session.exited()) finish("exited before the quit");
  if (!throws_spice_error([&] { session.command("quit"); })) finish("quit did not throw");
  if (!session.exited()) finish("exited() is false after quit");
  if (!throws_spice_error([&] { session.command("echo hello"); })) finish("command after quit");
  if (!throws_spice_error([&] { session.load_circuit(divider); })) finish("load after quit");
  if (!throws_spice_error([&] { session.run({}, "op", {"v(out)"}); })) finish("run after quit");
  finish("");
}

void quit_during_run() {
  Session session;
  session.load_circuit(divider);
  spice::Run run = session.run({}, "quit", {"v(out)"});
  if (run.ok) finish("a run that quit passed");
  if (run.message.rfind("ngspice exited", 0) != 0) finish("unexpected message: " + run.message);
  if (!session.exited()) finish("exited() is false after the run");
  if (!throws_spice_error([&] { session.run({}, "op", {"v(out)"}); })) finish("run after quit");
  finish("");
}

void new_session_after_quit() {
  {
    Session session;
    throws_spice_error([&] { session.command("quit"); });
  }
  try {
    Session again;
  } catch (const SpiceError& error) {
    if (std::string(error.what()).find("quit") == std::string::npos)
      finish(std::string("unclear message: ") + error.what());
    finish("");
  }
  finish("a new session started after a quit");
}

}  // namespace

class SpiceExit : public ::testing::Test {
 protected:
  void SetUp() override { GTEST_FLAG_SET(death_test_style, "threadsafe"); }
};

TEST_F(SpiceExit, QuitCommandThrowsAndLaterCallsThrow) {
  EXPECT_EXIT(quit_by_command(), ::testing::ExitedWithCode(0), "");
}

TEST_F(SpiceExit, QuitDuringRunFailsTheRun) {
  EXPECT_EXIT(quit_during_run(), ::testing::ExitedWithCode(0), "");
}

TEST_F(SpiceExit, NewSessionAfterQuitThrows) {
  EXPECT_EXIT(new_session_after_quit(), ::testing::ExitedWithCode(0), "");
}
