#include "spice/stop.hpp"

#include <gtest/gtest.h>

#include <stdexcept>
#include <utility>
#include <vector>

namespace fl::spice {
namespace {

constexpr double ps = 1e-12;

Stop band(double after, double before, double low, double high) {
  Stop stop;
  stop.vector = "q";
  stop.after = after;
  stop.before = before;
  stop.low = low;
  stop.high = high;
  return stop;
}

// feeds (time, value) samples of one vector "q" until a stop fires; the firing time, or -1
double fire(const std::vector<Stop>& stops, const std::vector<std::pair<double, double>>& samples) {
  StopWatch watch(stops);
  watch.bind({"time", "q"});
  for (const auto& [t, v] : samples)
    if (watch.feed(t, {t, v})) return watch.fired_at();
  return -1;
}

TEST(StopWatch, FiresOnTheFirstSampleJustPastEitherLimit) {
  auto stop = band(0, 1e-9, -0.24, 1.176);
  EXPECT_EQ(fire({stop}, {{0, 0}, {10 * ps, 1.176}, {20 * ps, 1.1760001}}), 20 * ps);
  EXPECT_EQ(fire({stop}, {{0, 0}, {10 * ps, -0.24}, {20 * ps, -0.2400001}}), 20 * ps);
  EXPECT_EQ(fire({stop}, {{0, 0}, {10 * ps, 1.176}, {20 * ps, -0.24}}), -1);
}

TEST(StopWatch, CountsOnlySamplesInsideItsWindow) {
  auto stop = band(10 * ps, 30 * ps, -0.24, 0.24);
  // at `after` itself and past `before` nothing counts
  EXPECT_EQ(fire({stop}, {{0, 1}, {10 * ps, 1}, {20 * ps, 0}, {31 * ps, 1}}), -1);
  EXPECT_EQ(fire({stop}, {{0, 0}, {30 * ps, 1}}), 30 * ps);
}

TEST(StopWatch, TheFirstStopToFireIsKeptWhicheverComesFirstInTheList) {
  auto early = band(0, 1e-9, -0.1, 0.1);
  auto late = band(0, 1e-9, -0.5, 0.5);
  for (const auto& stops : {std::vector<Stop>{early, late}, std::vector<Stop>{late, early}}) {
    StopWatch watch(stops);
    watch.bind({"q"});
    EXPECT_FALSE(watch.feed(0, {0}));
    EXPECT_TRUE(watch.feed(10 * ps, {0.2}));
    EXPECT_TRUE(watch.feed(20 * ps, {0.6}));
    EXPECT_EQ(watch.fired_at(), 10 * ps);
    EXPECT_EQ(watch.fired_stop().high, 0.1);
  }
}

TEST(StopWatch, UnknownVectorAndFeedBeforeBindAreRefused) {
  StopWatch watch({band(0, 1, 0, 1)});
  EXPECT_THROW(watch.feed(0, {0.5}), std::logic_error);
  EXPECT_THROW(watch.bind({"time", "qn"}), std::invalid_argument);
}

TEST(StopWatch, StopsSurviveThePipeUnchanged) {
  Point point;
  point.tstop = 1e-9;
  point.stops = {band(1e-12, 2e-9, 0.1, 0.9), band(0, 1e30, -1e30, 1.176)};
  auto back = point_from_json(to_json(point));
  EXPECT_EQ(to_json(back), to_json(point));
  ASSERT_EQ(back.stops.size(), 2u);
  EXPECT_EQ(back.stops[1].high, 1.176);

  // a point without stops keeps its former form, and so its cache key
  Point plain;
  plain.tstop = 1e-9;
  EXPECT_FALSE(to_json(plain).contains("stops"));

  auto garbled = to_json(point);
  garbled["stops"][1].erase("high");
  EXPECT_ANY_THROW(point_from_json(garbled));
  garbled = to_json(point);
  garbled["stops"][0]["low"] = "low";
  EXPECT_ANY_THROW(point_from_json(garbled));
}

}  // namespace
}  // namespace fl::spice
