#include <gtest/gtest.h>

#include <algorithm>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "characterise/progress.hpp"
#include "spice/session.hpp"

using crossrun::characterise::Progress;
using crossrun::spice::Session;

namespace {

std::string point(std::size_t index) { return "CLK->QN rise slew=20 load=" + std::to_string(index); }

std::string tenth_line(std::size_t done, std::size_t failed) {
  return "DFFHQNx1 tt: " + std::to_string(done) + "/20 points (" + std::to_string(done * 5) + "%), " +
         std::to_string(failed) + " failed, at " + point(done) + "\n";
}

// the text after the last carriage return, as a terminal shows it
std::string shown(const std::string& output) {
  std::size_t at = output.rfind('\r');
  return at == std::string::npos ? output : output.substr(at + 1);
}

}  // namespace

// not a terminal
TEST(Progress, TwentyPointsWriteOneLineAtEachTenth) {
  std::ostringstream out;
  std::string expected;
  {
    Progress progress("DFFHQNx1 tt", 20, out, false);
    for (std::size_t index = 1; index <= 20; ++index) {
      progress.begin(point(index));
      progress.status("tran: 50.0%");
      EXPECT_EQ(out.str(), expected) << "before the end of point " << index;
      progress.end(true);
      if (index % 2 == 0) expected += tenth_line(index, 0);
      EXPECT_EQ(out.str(), expected) << "after point " << index;
    }
    progress.finish();
    EXPECT_EQ(progress.done(), 20u);
    EXPECT_EQ(progress.failed(), 0u);
  }
  EXPECT_EQ(out.str(), expected);
  EXPECT_EQ(std::count(expected.begin(), expected.end(), '\n'), 10);
}

TEST(Progress, FailedPointIsCounted) {
  std::ostringstream out;
  Progress progress("DFFHQNx1 tt", 20, out, false);
  std::string expected;
  for (std::size_t index = 1; index <= 20; ++index) {
    progress.begin(point(index));
    progress.end(index != 3);
    if (index % 2 == 0) expected += tenth_line(index, index < 3 ? 0 : 1);
  }
  EXPECT_EQ(out.str(), expected);
  EXPECT_NE(out.str().find("4/20 points (20%), 1 failed"), std::string::npos) << out.str();
  EXPECT_EQ(progress.failed(), 1u);
}

TEST(Progress, FewerPointsThanTenthsWriteALineEach) {
  std::ostringstream out;
  Progress progress("job", 3, out, false);
  for (std::size_t index = 1; index <= 3; ++index) {
    progress.begin("p" + std::to_string(index));
    progress.end(true);
  }
  EXPECT_EQ(out.str(),
            "job: 1/3 points (33%), 0 failed, at p1\n"
            "job: 2/3 points (66%), 0 failed, at p2\n"
            "job: 3/3 points (100%), 0 failed, at p3\n");
}

TEST(Progress, JobStoppedShortWritesAFinalLine) {
  std::ostringstream out;
  {
    Progress progress("job", 20, out, false);
    for (std::size_t index = 1; index <= 3; ++index) {
      progress.begin("p" + std::to_string(index));
      progress.end(index != 2);
    }
  }  // the destructor finishes
  EXPECT_EQ(out.str(),
            "job: 2/20 points (10%), 1 failed, at p2\n"
            "job: 3/20 points (15%), 1 failed, at p3, stopped\n");
}

TEST(Progress, JobWithoutPointsWritesOneLine) {
  std::ostringstream out;
  Progress progress("job", 0, out, false);
  progress.begin("p1");
  progress.status("tran: 10.0%");
  EXPECT_THROW(progress.end(true), std::logic_error);
  progress.finish();
  progress.finish();
  EXPECT_EQ(out.str(), "job: 0/0 points, 0 failed, at p1\n");
}

TEST(Progress, CountPastTheTotalThrows) {
  for (bool terminal : {false, true}) {
    std::ostringstream out;
    Progress progress("job", 2, out, terminal);
    progress.end(true);
    progress.end(false);
    EXPECT_THROW(progress.end(true), std::logic_error) << "terminal " << terminal;
    EXPECT_EQ(progress.done(), 2u);
  }
}

// a terminal
TEST(Progress, TerminalRewritesOneLineUntilTheEnd) {
  std::ostringstream out;
  Progress progress("DFFHQNx1 tt", 5, out, true);
  for (std::size_t index = 1; index <= 5; ++index) {
    progress.begin(point(index));
    progress.status("tran: 34.2%");
    if (index == 5) break;
    progress.end(index != 2);
  }
  const std::string before = out.str();
  EXPECT_EQ(before.find('\n'), std::string::npos) << before;
  EXPECT_EQ(before.front(), '\r');
  EXPECT_GE(std::count(before.begin(), before.end(), '\r'), 14);
  EXPECT_NE(before.find("\x1b[K"), std::string::npos);
  EXPECT_EQ(shown(before), "DFFHQNx1 tt: 4/5 points (80%), 1 failed, at " + point(5) + ", tran: 34.2%\x1b[K");

  progress.end(true);
  const std::string after = out.str();
  EXPECT_EQ(after.back(), '\n');
  EXPECT_EQ(std::count(after.begin(), after.end(), '\n'), 1);
  EXPECT_EQ(shown(after), "DFFHQNx1 tt: 5/5 points (100%), 1 failed, at " + point(5) + "\x1b[K\n");
  progress.finish();
  EXPECT_EQ(out.str(), after);
}

TEST(Progress, StatusTextShowsOnTheTerminalLine) {
  std::ostringstream out;
  Progress progress("job", 4, out, true);
  progress.begin("CLK->QN fall slew=5 load=0.72");
  progress.status("tran: 12.5%");
  EXPECT_EQ(shown(out.str()), "job: 0/4 points (0%), 0 failed, at CLK->QN fall slew=5 load=0.72, tran: 12.5%\x1b[K");
  progress.status("tran: 87.5%");
  EXPECT_NE(shown(out.str()).find("tran: 87.5%"), std::string::npos);
  EXPECT_EQ(shown(out.str()).find("12.5%"), std::string::npos);
  // a new point drops the status of the last one
  progress.end(true);
  progress.begin("CLK->QN rise slew=5 load=0.72");
  EXPECT_EQ(shown(out.str()).find("tran:"), std::string::npos) << shown(out.str());
}

TEST(Progress, TerminalLineIsCutToTheColumns) {
  std::ostringstream out;
  Progress progress("job", 4, out, true, 20);
  progress.begin("CLK->QN fall slew=5 load=0.72");
  progress.status("line\nbreak");
  EXPECT_EQ(shown(out.str()), "job: 0/4 points (0%\x1b[K");
  EXPECT_EQ(out.str().find('\n'), std::string::npos);
}

TEST(Progress, TerminalJobStoppedShortEndsItsLine) {
  std::ostringstream out;
  {
    Progress progress("job", 3, out, true);
    progress.begin("p1");
    progress.end(false);
  }
  EXPECT_EQ(shown(out.str()), "job: 1/3 points (33%), 1 failed, at p1, stopped\x1b[K\n");
}

TEST(Progress, StatusFromAnotherThread) {
  std::ostringstream out;
  Progress progress("job", 200, out, true);
  std::thread other([&] {
    for (int index = 0; index < 2000; ++index) progress.status("tran: " + std::to_string(index % 100) + "%");
  });
  for (std::size_t index = 0; index < 200; ++index) {
    progress.begin("p" + std::to_string(index));
    progress.end(true);
  }
  other.join();
  EXPECT_EQ(progress.done(), 200u);
  const std::string text = out.str();
  EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 1);
}

// ngspice's status text through the session
TEST(Progress, SessionHandsStatusTextToTheHandler) {
  Session session;
  session.load_circuit({"rc step", "V1 in 0 pulse(0 1 0 1f 1f 10n 20n)", "R1 in out 1k", "C1 out 0 1p",
                        ".end"});
  std::mutex mutex;
  std::vector<std::string> texts;
  std::vector<std::thread::id> threads;
  session.on_status([&](const std::string& text) {
    std::lock_guard<std::mutex> lock(mutex);
    texts.push_back(text);
    threads.push_back(std::this_thread::get_id());
  });

  auto run = session.run({}, "tran 1p 3n 0 5p", {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  std::size_t received = 0;
  {
    std::lock_guard<std::mutex> lock(mutex);
    received = texts.size();
    ASSERT_GE(received, 1u);
    for (const std::string& text : texts) EXPECT_FALSE(text.empty());
    for (const auto& thread : threads) EXPECT_NE(thread, std::this_thread::get_id());
  }

  // an empty handler stops it
  session.on_status({});
  run = session.run({}, "tran 1p 3n 0 5p", {"time", "v(out)"});
  ASSERT_TRUE(run.ok) << run.message;
  std::lock_guard<std::mutex> lock(mutex);
  EXPECT_EQ(texts.size(), received);
}
