#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <sstream>
#include <unistd.h>

#include "spice/session.hpp"

namespace spice = crossrun::spice;
using crossrun::spice::Session;
using crossrun::spice::SpiceError;

namespace {

std::vector<std::string> rc_deck() {
  return {"rc step",
          ".param cval=1p vinit=0",
          "V1 in 0 pulse(0 1 0 1f 1f 10n 20n)",
          "R1 in out 1k",
          "C1 out 0 {cval}",
          ".ic v(out)={vinit}",
          ".nodeset v(out)={vinit}",
          ".end"};
}

double value_at(const spice::Run& run, const std::string& name, double time) {
  const auto& times = run.vectors.at("time");
  const auto& values = run.vectors.at(name);
  for (std::size_t index = 1; index < times.size(); ++index) {
    if (times[index] < time) continue;
    double fraction = (time - times[index - 1]) / (times[index] - times[index - 1]);
    return values[index - 1] + fraction * (values[index] - values[index - 1]);
  }
  throw std::out_of_range("time past the end of the run");
}

long resident_bytes() {
  std::ifstream statm("/proc/self/statm");
  long size = 0, resident = -1;
  statm >> size >> resident;
  if (resident < 0) throw std::runtime_error("cannot read /proc/self/statm");
  return resident * sysconf(_SC_PAGESIZE);
}

std::string joined(const std::vector<std::string>& lines) {
  std::ostringstream text;
  for (const auto& line : lines) text << line << '\n';
  return text.str();
}

const std::string rc_tran = "tran 1p 3n 0 5p";

}  // namespace

// analytic checks
TEST(SpiceSession, RcStepMatchesAnalytic) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({}, rc_tran, {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(value_at(run, "v(out)", 1e-9), 1 - std::exp(-1.0), 0.01 * (1 - std::exp(-1.0)));
  EXPECT_NEAR(run.vectors.at("v(out)").front(), 0.0, 1e-9);
}

TEST(SpiceSession, AlterCapacitorSlowsTheStep) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({"alter c1 2p"}, rc_tran, {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(value_at(run, "v(out)", 1e-9), 1 - std::exp(-0.5), 0.01 * (1 - std::exp(-0.5)));
  EXPECT_NEAR(value_at(run, "v(out)", 2e-9), 1 - std::exp(-1.0), 0.01 * (1 - std::exp(-1.0)));
}

TEST(SpiceSession, AlterparamAndResetChangeParamsAndInitialCondition) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({"alterparam cval=2p", "alterparam vinit=0.5", "reset"}, rc_tran,
                        {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(run.vectors.at("v(out)").front(), 0.5, 1e-6);
  double expected = 1 - 0.5 * std::exp(-1.0);
  EXPECT_NEAR(value_at(run, "v(out)", 2e-9), expected, 0.01 * expected);

  // back to the deck values
  run = session.run({"alterparam cval=1p", "alterparam vinit=0", "reset"}, rc_tran,
                    {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(run.vectors.at("v(out)").front(), 0.0, 1e-6);
  EXPECT_NEAR(value_at(run, "v(out)", 1e-9), 1 - std::exp(-1.0), 0.01 * (1 - std::exp(-1.0)));
}

// vector names
TEST(SpiceSession, NamesAreCaseInsensitiveAndKeptAsAsked) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({}, "op", {"V(OUT)", "i(V1)", "in"});
  ASSERT_TRUE(run.ok) << run.message;
  ASSERT_EQ(run.vectors.size(), 3u);
  EXPECT_NEAR(run.vectors.at("V(OUT)").at(0), 1e-3 * 0, 1e-9);
  EXPECT_EQ(run.vectors.at("i(V1)").size(), 1u);
  EXPECT_EQ(run.vectors.at("in").size(), 1u);
}

TEST(SpiceSession, StarReturnsEveryVector) {
  Session session;
  session.load_circuit({"divider", "V1 in 0 1", "R1 in mid 1k", "X1 mid 0 half", ".subckt half a b",
                        "R1 a inner 500", "R2 inner b 500", ".ends", ".end"});
  spice::Run run = session.run({}, "op", {"*"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(run.vectors.at("in").at(0), 1.0, 1e-9);
  EXPECT_NEAR(run.vectors.at("mid").at(0), 0.5, 1e-9);
  EXPECT_NEAR(run.vectors.at("x1.inner").at(0), 0.25, 1e-9);
  EXPECT_NEAR(run.vectors.at("v1#branch").at(0), -0.5e-3, 1e-12);
}

TEST(SpiceSession, MissingVectorFailsTheRun) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({}, rc_tran, {"time", "v(nosuch)"});
  EXPECT_FALSE(run.ok);
  EXPECT_NE(run.message.find("v(nosuch)"), std::string::npos) << run.message;
  EXPECT_TRUE(run.vectors.empty());
}

TEST(SpiceSession, ConstantsAreNotVectorsOfTheRun) {
  Session session;
  session.load_circuit(rc_deck());
  for (const char* name : {"v(c)", "pi", "boltz"}) {
    spice::Run run = session.run({}, "op", {"v(out)", name});
    EXPECT_FALSE(run.ok) << name;
    EXPECT_NE(run.message.find(name), std::string::npos) << run.message;
  }
}

TEST(SpiceSession, OutOfRangeExpressionFailsTheRun) {
  Session session;
  session.load_circuit({"sqrt of negative", "V1 in 0 -1", "B1 out 0 V=sqrt(v(in))", "R1 out 0 1k",
                        ".end"});
  spice::Run run = session.run({}, "op", {"v(out)"});
  EXPECT_FALSE(run.ok);
  EXPECT_NE(run.message.find("out of range for sqrt"), std::string::npos) << run.message;
}

// ngspice guards its own arithmetic, so the NaN and inf checks are driven directly
TEST(SpiceVectorCheck, FiniteValuesPass) {
  EXPECT_FALSE(spice::check_vector("v(out)", {0.0, -1e-30, 0.7, 1e99}));
}

TEST(SpiceVectorCheck, NanFailsAnywhere) {
  double nan = std::numeric_limits<double>::quiet_NaN();
  for (const std::vector<double>& values : {std::vector<double>{nan, 0.7}, {0.0, 0.7, nan}}) {
    auto problem = spice::check_vector("v(out)", values);
    ASSERT_TRUE(problem.has_value());
    EXPECT_NE(problem->find("v(out)"), std::string::npos) << *problem;
  }
}

TEST(SpiceVectorCheck, InfinityFailsInBothSigns) {
  double inf = std::numeric_limits<double>::infinity();
  EXPECT_TRUE(spice::check_vector("i(vdd)", {0.0, inf}));
  EXPECT_TRUE(spice::check_vector("i(vdd)", {-inf, 0.0}));
}

TEST(SpiceVectorCheck, EmptyVectorFails) {
  EXPECT_TRUE(spice::check_vector("time", {}));
}

// failures
TEST(SpiceSession, AbortedAnalysisFailsTheRun) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({}, "tran 1p 3n 0 bogus", {"time"});
  EXPECT_FALSE(run.ok);
  EXPECT_NE(run.message.find("unknown parameter on .tran"), std::string::npos) << run.message;

  // the session stays usable
  run = session.run({}, rc_tran, {"time", "v(out)"});
  EXPECT_TRUE(run.ok) << run.message;
}

TEST(SpiceSession, UnknownAnalysisFailsTheRun) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run run = session.run({}, "nosuchanalysis", {"time"});
  EXPECT_FALSE(run.ok);
  EXPECT_NE(run.message.find("unknown command"), std::string::npos) << run.message;
}

TEST(SpiceSession, BadSetupCommandThrowsNamingIt) {
  Session session;
  session.load_circuit(rc_deck());
  try {
    session.run({"alter c2 2p"}, rc_tran, {"time"});
    FAIL() << "alter of a missing device passed";
  } catch (const SpiceError& error) {
    EXPECT_NE(std::string(error.what()).find("alter c2 2p"), std::string::npos) << error.what();
  }
  EXPECT_THROW(session.command("alterparam nosuch=1"), SpiceError);
  EXPECT_THROW(session.command("nosuchcommand"), SpiceError);
  EXPECT_NO_THROW(session.command("alterparam cval=1p"));
}

TEST(SpiceSession, MissingIncludeFailsTheLoad) {
  Session session;
  try {
    session.load_circuit({"missing include", ".include nowhere/nokit_TT.pm", "R1 a 0 1k", ".end"});
    FAIL() << "a missing include loaded";
  } catch (const SpiceError& error) {
    EXPECT_NE(std::string(error.what()).find("Could not find include file"), std::string::npos)
        << error.what();
  }
}

TEST(SpiceSession, NodesetOnMissingNodeFailsTheLoad) {
  Session session;
  auto deck = rc_deck();
  deck.insert(deck.end() - 1, ".nodeset v(nosuch)=0.3");
  EXPECT_THROW(session.load_circuit(deck), SpiceError);
}

// one live session per process
TEST(SpiceSession, SecondLiveSessionThrows) {
  Session session;
  EXPECT_THROW(Session second, SpiceError);
  session.load_circuit(rc_deck());
  EXPECT_TRUE(session.run({}, "op", {"v(out)"}).ok);
}

TEST(SpiceSession, NewSessionAfterDestroyWorks) {
  {
    Session first;
    first.load_circuit(rc_deck());
    ASSERT_TRUE(first.run({}, "op", {"v(out)"}).ok);
  }
  {
    // ngspice reports an exit for a missing include
    Session second;
    EXPECT_THROW(second.load_circuit({"bad", ".include nowhere/nokit.pm", ".end"}), SpiceError);
  }
  Session third;
  third.load_circuit(rc_deck());
  spice::Run run = third.run({}, rc_tran, {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  EXPECT_NEAR(value_at(run, "v(out)", 1e-9), 1 - std::exp(-1.0), 0.01);
}

// bookkeeping
TEST(SpiceSession, VersionIsReported) {
  Session session;
  std::string version = session.version();
  EXPECT_EQ(version.rfind("ngspice-", 0), 0u) << version;
  EXPECT_GT(version.size(), std::string("ngspice-").size());
}

TEST(SpiceSession, StatsCountRunsAndPoints) {
  Session session;
  session.load_circuit(rc_deck());
  spice::Run tran = session.run({}, rc_tran, {"time", "v(out)"});
  ASSERT_TRUE(tran.ok) << tran.message;
  spice::Run op = session.run({}, "op", {"v(out)"});
  ASSERT_TRUE(op.ok) << op.message;
  EXPECT_EQ(session.stats().runs, 2);
  EXPECT_EQ(session.stats().points, static_cast<long>(tran.vectors.at("time").size()) + 1);
  EXPECT_GT(session.stats().spice_seconds, 0.0);
}

TEST(SpiceSession, LogFileAndTailHoldTheOutput) {
  std::string path = ::testing::TempDir() + "spice_session_log.txt";
  {
    Session session(path);
    session.load_circuit(rc_deck());
    ASSERT_TRUE(session.run({}, "op", {"v(out)"}).ok);
    std::string tail = joined(session.log_tail(50));
    EXPECT_NE(tail.find("Circuit: rc step"), std::string::npos) << tail;
    EXPECT_EQ(session.log_tail(3).size(), 3u);
  }
  std::ifstream log(path);
  std::stringstream text;
  text << log.rdbuf();
  EXPECT_NE(text.str().find("Circuit: rc step"), std::string::npos);
  std::remove(path.c_str());
}

TEST(SpiceSession, UnwritableLogThrows) {
  EXPECT_THROW(Session session("/nonexistent_folder/spice.log"), SpiceError);
  Session session;
  EXPECT_FALSE(session.version().empty());
}

TEST(SpiceSession, MemoryStaysFlatOverManyRuns) {
  Session session;
  session.load_circuit(rc_deck());
  auto one_run = [&](int index) {
    std::string capacitance = index % 2 ? "1p" : "1.5p";
    spice::Run run = session.run({"alter c1 " + capacitance}, "tran 2p 1n", {"time", "v(out)"});
    ASSERT_TRUE(run.ok) << run.message;
  };
  for (int index = 0; index < 20; ++index) one_run(index);
  long before = resident_bytes();
  for (int index = 0; index < 200; ++index) one_run(index);
  long growth = resident_bytes() - before;
  EXPECT_LT(growth, 4L << 20) << "resident memory grew by " << growth << " bytes";
}

TEST(SpiceSession, MemoryStaysFlatOverReloads) {
  Session session;
  auto one_load = [&] {
    session.load_circuit(rc_deck());
    ASSERT_TRUE(session.run({}, "tran 2p 1n", {"time", "v(out)"}).ok);
  };
  for (int index = 0; index < 20; ++index) one_load();
  long before = resident_bytes();
  for (int index = 0; index < 200; ++index) one_load();
  long growth = resident_bytes() - before;
  EXPECT_LT(growth, 4L << 20) << "resident memory grew by " << growth << " bytes";
}
