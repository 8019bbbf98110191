#include <cmath>

#include <gtest/gtest.h>

#include "spice/measure.hpp"

using namespace fl::spice;

namespace {

// straight ramp from 0 to 1.2 V between 100 ps and 200 ps, sampled every 7 ps
void ramp(Samples& time, Samples& v, bool rising) {
  for (double t = 0; t <= 400e-12; t += 7e-12) {
    double x = std::clamp((t - 100e-12) / 100e-12, 0.0, 1.0);
    time.push_back(t);
    v.push_back(1.2 * (rising ? x : 1 - x));
  }
}

// RC charge and discharge with tau = 50 ps, sampled every 1 ps from 0 to 1 ns
void exponential(Samples& time, Samples& v, bool rising) {
  for (int i = 0; i <= 1000; ++i) {
    double t = i * 1e-12;
    double x = 1 - std::exp(-t / 50e-12);
    time.push_back(t);
    v.push_back(1.2 * (rising ? x : 1 - x));
  }
}

}  // namespace

TEST(Measure, RampCrossingsRisingAndFalling) {
  Samples time, rise, fall_time, fall;
  ramp(time, rise, true);
  ramp(fall_time, fall, false);
  EXPECT_NEAR(*crossing(time, rise, 0.6, Edge::Rise), 150e-12, 1e-16);
  EXPECT_NEAR(*crossing(fall_time, fall, 0.6, Edge::Fall), 150e-12, 1e-16);
  EXPECT_FALSE(crossing(time, rise, 0.6, Edge::Fall));
  EXPECT_FALSE(crossing(fall_time, fall, 0.6, Edge::Rise));
  EXPECT_NEAR(*transition(time, rise, 0, 1.2, 0.2, 0.8, Edge::Rise), 60e-12, 1e-16);
  EXPECT_NEAR(*transition(fall_time, fall, 0, 1.2, 0.2, 0.8, Edge::Fall), 60e-12, 1e-16);
}

TEST(Measure, ExponentialSlewsMatchTheClosedForm) {
  Samples time, rise, fall_time, fall;
  exponential(time, rise, true);
  exponential(fall_time, fall, false);
  double expected = 50e-12 * std::log(4.0);
  EXPECT_NEAR(*transition(time, rise, 0, 1.2, 0.2, 0.8, Edge::Rise), expected, 0.01e-12);
  EXPECT_NEAR(*transition(fall_time, fall, 0, 1.2, 0.2, 0.8, Edge::Fall), expected, 0.01e-12);
  EXPECT_NEAR(*crossing(time, rise, 0.6, Edge::Rise), 50e-12 * std::log(2.0), 0.01e-12);
  EXPECT_NEAR(*crossing(fall_time, fall, 0.6, Edge::Fall), 50e-12 * std::log(2.0), 0.01e-12);
}

TEST(Measure, NthCrossingAndStartTime) {
  Samples time{0, 1, 2, 3, 4, 5}, v{0, 1, 0, 1, 0, 1};
  EXPECT_DOUBLE_EQ(*crossing(time, v, 0.5, Edge::Rise, -1e30, 2), 2.5);
  EXPECT_DOUBLE_EQ(*crossing(time, v, 0.5, Edge::Either, 1.2), 1.5);
  EXPECT_DOUBLE_EQ(*last_crossing(time, v, 0.5, Edge::Fall, 4.0), 3.5);
  EXPECT_FALSE(crossing(time, v, 0.5, Edge::Rise, -1e30, 4));
}

TEST(Measure, IntegralOfRampAndPartialWindow) {
  Samples time{0, 1, 2, 3}, y{0, 1, 2, 3};
  EXPECT_DOUBLE_EQ(integrate(time, y, 0, 3), 4.5);
  EXPECT_DOUBLE_EQ(integrate(time, y, 0.5, 2.5), 3.0);
  EXPECT_THROW(integrate(time, y, 0, 4), std::invalid_argument);
  EXPECT_THROW(integrate(time, y, 2, 1), std::invalid_argument);
}

TEST(Measure, DeviationCatchesARuntBetweenSamples) {
  Samples time{0, 1, 2, 3, 4}, v{0, 0, 0.36, 0, 0};
  EXPECT_DOUBLE_EQ(max_deviation(time, v, 0, 0, 4), 0.36);
  EXPECT_DOUBLE_EQ(max_deviation(time, v, 0, 2.5, 4), 0.18);
}

TEST(Measure, SettleTime) {
  Samples time{0, 1, 2, 3, 4}, v{0, 1.0, 1.19, 1.2, 1.2};
  EXPECT_NEAR(*settle_time(time, v, 1.2, 0.012), 1.0 + 0.188 / 0.19, 1e-12);
  Samples unsettled{0, 1.0, 1.19, 1.2, 1.1};
  EXPECT_FALSE(settle_time(time, unsettled, 1.2, 0.012));
}

TEST(Measure, GarbledWaveformsAreRefused) {
  Samples time{0, 1, 2}, v{0, 1};
  EXPECT_THROW(crossing(time, v, 0.5, Edge::Rise), std::invalid_argument);
  Samples one{0};
  EXPECT_THROW(value_at(one, one, 0), std::invalid_argument);
}
