#include <cstdio>

#include <gtest/gtest.h>

#include "spice/session.hpp"

using namespace crossrun;

namespace {

// an RC whose transient at a fixed step takes a chosen number of points
const std::vector<std::string> ladder = {"ladder", "V1 in 0 pulse(0 1 1n 1n 1n 10n 20n)", "R1 in out 1k",
                                         "C1 out 0 1p", ".end"};

std::string transient(long points) {
  char text[96];
  std::snprintf(text, sizeof text, "tran 1p %gp 0 1p", double(points));
  return text;
}

}  // namespace

// Just under the limit the run completes; just past it the run is halted and fails, and the session
// runs again afterwards.
TEST(RunPointLimit, HaltsJustPastTheLimit) {
  spice::Session session;
  session.load_circuit(ladder);

  auto under = session.run({}, transient(spice::Session::max_run_points - 1000), {"time", "v(out)"});
  EXPECT_TRUE(under.ok) << under.message;

  auto over = session.run({}, transient(spice::Session::max_run_points + 1000), {"time", "v(out)"});
  EXPECT_FALSE(over.ok);
  EXPECT_NE(over.message.find("time points"), std::string::npos) << over.message;

  auto again = session.run({}, transient(1000), {"time", "v(out)"});
  EXPECT_TRUE(again.ok) << again.message;
}

// Steps shorter than tiny_step are allowed up to max_tiny_steps in a row.
TEST(RunPointLimit, HaltsAfterTooManyTinyStepsInARow) {
  spice::Session session;
  session.load_circuit(ladder);
  auto tiny = [](long points) {
    char text[96];
    std::snprintf(text, sizeof text, "tran 0.5f %gf 0 0.5f", 0.5 * double(points));
    return std::string(text);
  };

  auto under = session.run({}, tiny(spice::Session::max_tiny_steps - 1000), {"time"});
  EXPECT_TRUE(under.ok) << under.message;

  auto over = session.run({}, tiny(spice::Session::max_tiny_steps + 1000), {"time"});
  EXPECT_FALSE(over.ok);
  EXPECT_NE(over.message.find("in a row"), std::string::npos) << over.message;
}
