#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <stdexcept>

#include "measure/measure.hpp"

using namespace crossrun::measure;

namespace {

constexpr double ps = 1e-12, ns = 1e-9;

Samples grid(double from, double to, double step) {
  Samples time;
  const auto count = static_cast<std::size_t>(std::llround((to - from) / step));
  for (std::size_t i = 0; i <= count; ++i) time.push_back(from + i * step);
  return time;
}

Samples sampled(const Samples& time, const std::function<double(double)>& shape) {
  Samples value;
  for (double t : time) value.push_back(shape(t));
  return value;
}

}  // namespace

// crossing

TEST(Crossing, BothDirectionsAndNone) {
  Samples time{0, 1, 2, 3, 4}, value{0, 1, 2, 1, 0};
  EXPECT_DOUBLE_EQ(*crossing(time, value, 1.5, +1), 1.5);
  EXPECT_DOUBLE_EQ(*crossing(time, value, 1.5, -1), 2.5);
  EXPECT_DOUBLE_EQ(*crossing(time, value, 1.0, +1), 1.0);
  EXPECT_DOUBLE_EQ(*crossing(time, value, 1.0, -1), 3.0);
  EXPECT_DOUBLE_EQ(*crossing(time, value, 1.5, +1, 1.4), 1.5);
  EXPECT_FALSE(crossing(time, value, 1.5, +1, 1.5).has_value());
  EXPECT_FALSE(crossing(time, value, 2.5, +1).has_value());
  EXPECT_FALSE(crossing(time, value, 0.5, -1, 3.5).has_value());
}

TEST(Crossing, GarbledInputThrows) {
  EXPECT_THROW(crossing({0, 1, 2}, {0, 1}, 0.5, +1), std::invalid_argument);
  EXPECT_THROW(crossing({0}, {0}, 0.5, +1), std::invalid_argument);
  EXPECT_THROW(crossing({0, 1}, {0, 1}, 0.5, 0), std::invalid_argument);
}

// integrate, average, value_at

TEST(Integrate, TriangleExactly) {
  Samples time{0, 1, 3}, value{0, 2, 0};
  EXPECT_DOUBLE_EQ(integrate(time, value, 0, 3), 3.0);
  EXPECT_DOUBLE_EQ(integrate(time, value, 0.5, 2), 0.75 + 1.5);
  EXPECT_DOUBLE_EQ(integrate(time, value, 1.5, 2.5), 1.0);
  EXPECT_DOUBLE_EQ(integrate(time, value, 2, 2), 0.0);
  EXPECT_DOUBLE_EQ(average(time, value, 0, 3), 1.0);
}

TEST(Integrate, OutsideOrReversedThrows) {
  Samples time{0, 1, 3}, value{0, 2, 0};
  EXPECT_THROW(integrate(time, value, 2, 1), std::invalid_argument);
  EXPECT_THROW(integrate(time, value, -0.1, 1), std::invalid_argument);
  EXPECT_THROW(integrate(time, value, 1, 3.1), std::invalid_argument);
  EXPECT_THROW(average(time, value, 1, 1), std::invalid_argument);
  EXPECT_THROW(integrate(time, {0, 2}, 0, 1), std::invalid_argument);
}

TEST(ValueAt, InterpolatesInsideThrowsOutside) {
  Samples time{0, 1, 3}, value{0, 2, 0};
  EXPECT_DOUBLE_EQ(value_at(time, value, 0), 0.0);
  EXPECT_DOUBLE_EQ(value_at(time, value, 0.25), 0.5);
  EXPECT_DOUBLE_EQ(value_at(time, value, 2.5), 0.5);
  EXPECT_DOUBLE_EQ(value_at(time, value, 3), 0.0);
  EXPECT_THROW(value_at(time, value, 3.001), std::invalid_argument);
  EXPECT_THROW(value_at(time, value, -0.001), std::invalid_argument);
}

// slew

TEST(Slew, RampWithDerate) {
  // a glitch through 10% at 0.5 ns, a rise from 1 to 2 ns and a fall from 3 to 4 ns
  Samples time{0, 0.5 * ns, 0.6 * ns, 1 * ns, 2 * ns, 3 * ns, 4 * ns};
  Samples value{0, 0.14, 0, 0, 0.7, 0.7, 0};
  EXPECT_NEAR(*slew(time, value, 0.7, 10, 90, +1, 0), 0.8 * ns, 1e-6 * ps);
  EXPECT_NEAR(*slew(time, value, 0.7, 10, 90, +1, 0, 0.5), 0.4 * ns, 1e-6 * ps);
  EXPECT_NEAR(*slew(time, value, 0.7, 20, 80, -1, 2.5 * ns, 1 / 0.6), 1 * ns, 1e-6 * ps);
  EXPECT_FALSE(slew(time, value, 0.7, 10, 90, +1, 2.5 * ns).has_value());
  EXPECT_FALSE(slew(time, value, 0.7, 10, 90, -1, 3.95 * ns).has_value());
  EXPECT_THROW(slew(time, value, 0.7, 90, 10, +1, 0), std::invalid_argument);
}

// event window

namespace {

struct Decay {
  double settled, amplitude, tau;
};

constexpr double event_start = 0.5 * ns, vdd = 0.7;

// excess starts one sample after the window opens, so the settled mean is exact
Samples decay_current(const Samples& time, const Decay& decay) {
  return sampled(time, [&](double t) {
    return decay.settled + (t > event_start ? decay.amplitude * std::exp(-(t - event_start) / decay.tau) : 0.0);
  });
}

// energy still to come at `at`, as the window computes it for a pure exponential
double expected_remaining(const std::vector<Decay>& decays, double last, double at) {
  double slice = 0.05 * (last - event_start), charge = 0;
  for (const auto& decay : decays) {
    double a = std::abs(decay.amplitude), tau = decay.tau;
    auto left = [&](double t) { return std::exp(-(t - event_start) / tau); };
    double late_mean = a * tau / slice * (left(last - slice) - left(last));
    charge += a * tau * (left(at) - left(last)) + late_mean * tau;
  }
  return vdd * charge;
}

const Decay slow{1e-6, 1e-4, 100 * ps};
const Decay fast{-2e-6, -3e-4, 40 * ps};

}  // namespace

TEST(EventWindow, EndsJustInsideTheLimit) {
  auto time = grid(0, 2 * ns, 1 * ps);
  auto a = decay_current(time, slow), b = decay_current(time, fast);
  const std::size_t target = 700;
  double remaining = expected_remaining({slow, fast}, 2 * ns, time[target]);

  auto window = event_window(time, {&a, &b}, event_start, 0.55 * ns, vdd, remaining * 1.001);
  EXPECT_TRUE(window.complete);
  EXPECT_DOUBLE_EQ(window.start, event_start);
  EXPECT_DOUBLE_EQ(window.end, time[target]);
  EXPECT_NEAR(window.residual, remaining, 1e-4 * remaining);
}

TEST(EventWindow, EndsOneSampleLaterJustPastTheLimit) {
  auto time = grid(0, 2 * ns, 1 * ps);
  auto a = decay_current(time, slow), b = decay_current(time, fast);
  const std::size_t target = 700;
  double remaining = expected_remaining({slow, fast}, 2 * ns, time[target]);

  auto window = event_window(time, {&a, &b}, event_start, 0.55 * ns, vdd, remaining * 0.999);
  EXPECT_TRUE(window.complete);
  EXPECT_DOUBLE_EQ(window.end, time[target + 1]);
  EXPECT_LT(window.residual, remaining * 0.999);
}

TEST(EventWindow, NeverEndsBeforeEarliestEnd) {
  auto time = grid(0, 2 * ns, 1 * ps);
  auto a = decay_current(time, slow);
  auto window = event_window(time, {&a}, event_start, time[1200], vdd, 1.0);
  EXPECT_TRUE(window.complete);
  EXPECT_DOUBLE_EQ(window.end, time[1200]);
}

TEST(EventWindow, UnequalSuppliesInBothOrders) {
  auto time = grid(0, 2 * ns, 1 * ps);
  auto a = decay_current(time, slow), b = decay_current(time, fast);
  double limit = expected_remaining({slow, fast}, 2 * ns, time[700]) * 1.001;

  auto forward = event_window(time, {&a, &b}, event_start, 0.55 * ns, vdd, limit);
  auto backward = event_window(time, {&b, &a}, event_start, 0.55 * ns, vdd, limit);
  auto fast_only = event_window(time, {&b}, event_start, 0.55 * ns, vdd, limit);
  EXPECT_DOUBLE_EQ(forward.end, time[700]);
  EXPECT_DOUBLE_EQ(backward.end, forward.end);
  EXPECT_NEAR(backward.residual, forward.residual, 1e-9 * forward.residual);
  EXPECT_LT(fast_only.end, forward.end);
}

TEST(EventWindow, RunCutTooShortIsIncomplete) {
  auto time = grid(0, 0.8 * ns, 1 * ps);
  auto a = decay_current(time, slow), b = decay_current(time, fast);
  double limit = expected_remaining({slow, fast}, 2 * ns, 1.0 * ns);

  auto window = event_window(time, {&a, &b}, event_start, 0.55 * ns, vdd, limit);
  EXPECT_FALSE(window.complete);
  EXPECT_DOUBLE_EQ(window.end, time.back());
  double tail = expected_remaining({slow, fast}, 0.8 * ns, 0.8 * ns);
  EXPECT_NEAR(window.residual, tail, 1e-3 * tail);
  EXPECT_GT(window.residual, limit);
}

// A current that keeps growing gets the last slice's mean excess for the whole event again.
TEST(EventWindow, CurrentThatDoesNotSettleIsPessimistic) {
  auto time = grid(0, 2 * ns, 1 * ps);
  const double slope = 1e-6 / ns;
  auto ramp = sampled(time, [&](double t) { return 1e-6 + (t > event_start ? slope * (t - event_start) : 0.0); });
  auto window = event_window(time, {&ramp}, event_start, 0.55 * ns, vdd, 1e-18);
  EXPECT_FALSE(window.complete);
  const double slice = 0.05 * (2 * ns - event_start);
  const double expected = vdd * slope * slice / 4 * (2 * ns - event_start);
  EXPECT_NEAR(window.residual, expected, 1e-3 * expected);
}

// A state whose static current differs from the one before the edge settles at its own level.
TEST(EventWindow, CurrentSettlingAtANewLevelCloses) {
  auto time = grid(0, 2 * ns, 1 * ps);
  auto steady = sampled(time, [](double t) { return 1e-6 + (t > event_start ? 2e-6 : 0.0); });
  auto window = event_window(time, {&steady}, event_start, 0.55 * ns, vdd, 1e-18);
  EXPECT_TRUE(window.complete);
  ASSERT_EQ(window.settled.size(), 1u);
  EXPECT_NEAR(window.settled.front(), 3e-6, 1e-12);
}

TEST(EventWindow, GarbledInputThrows) {
  auto time = grid(0, 2 * ns, 1 * ps);
  auto a = decay_current(time, slow);
  Samples short_current(a.begin(), a.end() - 1);
  EXPECT_THROW(event_window(time, {}, event_start, 0.55 * ns, vdd, 1e-15), std::invalid_argument);
  EXPECT_THROW(event_window(time, {&short_current}, event_start, 0.55 * ns, vdd, 1e-15), std::invalid_argument);
  EXPECT_THROW(event_window(time, {&a}, 0, 0.55 * ns, vdd, 1e-15), std::invalid_argument);
  EXPECT_THROW(event_window(time, {&a}, event_start, 0.4 * ns, vdd, 1e-15), std::invalid_argument);
  EXPECT_THROW(event_window(time, {&a, nullptr}, event_start, 0.55 * ns, vdd, 1e-15), std::invalid_argument);
}

// event energy

TEST(EventEnergy, AgainstHandCalculation) {
  // 5 fC and 4 fC raw, 2 uA and 1 uA leakage over 1 ns, 1 fF load at 0.7 V
  const double fc = 1e-15;
  auto rise = event_energy(5 * fc, 4 * fc, 2e-6, 1e-6, 1 * ns, 1e-15, 0.7, OutputEdge::rise);
  EXPECT_NEAR(rise.charge_vdd, 2.3 * fc, 1e-9 * fc);
  EXPECT_NEAR(rise.charge_vss, 3.0 * fc, 1e-9 * fc);
  EXPECT_NEAR(rise.energy_vdd, 0.805 * fc, 1e-9 * fc);
  EXPECT_NEAR(rise.energy_vss, 1.05 * fc, 1e-9 * fc);

  auto fall = event_energy(5 * fc, 4 * fc, 2e-6, 1e-6, 1 * ns, 1e-15, 0.7, OutputEdge::fall);
  EXPECT_NEAR(fall.charge_vdd, 3.0 * fc, 1e-9 * fc);
  EXPECT_NEAR(fall.charge_vss, 2.3 * fc, 1e-9 * fc);
  EXPECT_NEAR(fall.energy_vdd, 1.05 * fc, 1e-9 * fc);
  EXPECT_NEAR(fall.energy_vss, 0.805 * fc, 1e-9 * fc);

  auto none = event_energy(5 * fc, 4 * fc, 2e-6, 1e-6, 1 * ns, 1e-15, 0.7, OutputEdge::none);
  EXPECT_NEAR(none.charge_vdd, 3.0 * fc, 1e-9 * fc);
  EXPECT_NEAR(none.charge_vss, 3.0 * fc, 1e-9 * fc);
  EXPECT_NEAR(none.energy_vdd, 1.05 * fc, 1e-9 * fc);
  EXPECT_NEAR(none.energy_vss, 1.05 * fc, 1e-9 * fc);
}

TEST(EventEnergy, GarbledInputThrows) {
  EXPECT_THROW(event_energy(1e-15, 1e-15, 0, 0, 0, 1e-15, 0.7, OutputEdge::rise), std::invalid_argument);
  EXPECT_THROW(event_energy(1e-15, 1e-15, 0, 0, 1e-9, -1e-15, 0.7, OutputEdge::rise), std::invalid_argument);
}

// leakage hold

// a current rising linearly from 1 to 2 nA over 100 ns: the second half averages 1.75 nA, its
// quarters 1.625 and 1.875 nA
TEST(HoldReading, LinearRampByHand) {
  auto time = grid(0, 100 * ns, 0.1 * ns);
  auto current = sampled(time, [](double t) { return 1e-9 + 1e-9 * t / (100 * ns); });
  auto reading = hold_reading(time, current);
  EXPECT_NEAR(reading.mean, 1.75e-9, 1e-15);
  EXPECT_NEAR(reading.third, 1.625e-9, 1e-15);
  EXPECT_NEAR(reading.fourth, 1.875e-9, 1e-15);
}

TEST(HoldReading, FallingCurrentKeepsItsOrder) {
  auto time = grid(0, 100 * ns, 0.1 * ns);
  auto current = sampled(time, [](double t) { return 2e-9 - 1e-9 * t / (100 * ns); });
  auto reading = hold_reading(time, current);
  EXPECT_NEAR(reading.third, 1.375e-9, 1e-15);
  EXPECT_NEAR(reading.fourth, 1.125e-9, 1e-15);
}

TEST(HoldReading, GarbledOrEmptyHoldThrows) {
  EXPECT_THROW(hold_reading({0, 1 * ns}, {1e-9}), std::invalid_argument);
  EXPECT_THROW(hold_reading({}, {}), std::invalid_argument);
  EXPECT_THROW(hold_reading({1 * ns, 1 * ns}, {1e-9, 1e-9}), std::invalid_argument);
}

// Slices whose drops shrink by a ratio just under the limit are extrapolated; just over, the last
// slice's mean stands for the settled current.
TEST(EventWindow, DecayRatioJustInsideAndJustPastTheLimit) {
  auto time = grid(0, 2 * ns, 1 * ps);
  const double slice = 0.05 * (2 * ns - event_start);
  for (double ratio : {max_decay_ratio - 0.01, max_decay_ratio + 0.01}) {
    const double tau = slice / std::log(1 / ratio);
    auto current = sampled(time, [&](double t) { return 1e-9 + (t > event_start ? 1e-6 * std::exp(-(t - event_start) / tau) : 0.0); });
    auto window = event_window(time, {&current}, event_start, 0.55 * ns, vdd, 1e-30);
    ASSERT_EQ(window.settled.size(), 1u);
    const double last_mean = average(time, current, 2 * ns - slice, 2 * ns);
    if (ratio < max_decay_ratio) {
      EXPECT_NEAR(window.settled.front(), 1e-9, 1e-3 * 1e-9);
    } else {
      EXPECT_NEAR(window.settled.front(), last_mean, 1e-6 * last_mean);
    }
  }
}

// the last crossing: where the waveform crosses for the last time and stays past the level
TEST(Measure, LastCrossingSkipsAGlitch) {
  // rises through 0.5 at 1.5, falls back through it at 2.5, rises again through it at 4.25
  const Samples time = {0, 1, 2, 3, 4, 5, 6};
  const Samples value = {0, 0, 1, 0, 0, 2, 2};
  auto last = last_crossing(time, value, 0.5, +1);
  ASSERT_TRUE(last);
  EXPECT_DOUBLE_EQ(*last, 4.25);
  EXPECT_DOUBLE_EQ(*crossing(time, value, 0.5, +1), 1.5);
  // a waveform that ends on the near side has none
  EXPECT_FALSE(last_crossing(time, {0, 0, 1, 0, 0, 2, 0.4}, 0.5, +1));
  // falling
  auto fall = last_crossing(time, {2, 2, 0, 2, 2, 0, 0}, 1.0, -1);
  ASSERT_TRUE(fall);
  EXPECT_DOUBLE_EQ(*fall, 4.5);
  EXPECT_THROW(last_crossing(time, value, 0.5, 0), std::invalid_argument);
  EXPECT_THROW(last_crossing({0}, {0}, 0.5, 1), std::invalid_argument);
}
