#include "spice/stop.hpp"

#include <gtest/gtest.h>

#include <stdexcept>
#include <utility>
#include <vector>

namespace fl::spice {
namespace {

constexpr double ps = 1e-12;

// feeds (time, value) samples of one vector "q" until a stop fires; the firing time, or -1
double fire(const std::vector<Stop>& stops, const std::vector<std::pair<double, double>>& samples) {
  StopWatch watch(stops);
  watch.bind({"time", "q"});
  for (const auto& [t, v] : samples)
    if (watch.feed(t, {t, v})) return watch.fired_at();
  return -1;
}

Stop leaves(double after, double before, double low, double high) {
  Stop stop;
  stop.kind = Stop::Kind::Leaves;
  stop.vector = "q";
  stop.after = after;
  stop.before = before;
  stop.low = low;
  stop.high = high;
  return stop;
}

TEST(StopWatch, LeavesFiresOnTheFirstSampleJustPastEitherLimit) {
  auto band = leaves(0, 1e-9, -0.24, 0.24);
  EXPECT_EQ(fire({band}, {{0, 0}, {10 * ps, 0.24}, {20 * ps, 0.2400001}}), 20 * ps);
  EXPECT_EQ(fire({band}, {{0, 0}, {10 * ps, -0.24}, {20 * ps, -0.2400001}}), 20 * ps);
  EXPECT_EQ(fire({band}, {{0, 0}, {10 * ps, 0.24}, {20 * ps, -0.24}}), -1);
}

TEST(StopWatch, LeavesCountsOnlySamplesInsideItsWindow) {
  auto band = leaves(10 * ps, 30 * ps, -0.24, 0.24);
  // at `after` itself and past `before` nothing counts
  EXPECT_EQ(fire({band}, {{0, 1}, {10 * ps, 1}, {20 * ps, 0}, {31 * ps, 1}}), -1);
  EXPECT_EQ(fire({band}, {{0, 0}, {30 * ps, 1}}), 30 * ps);
}

TEST(StopWatch, LeavesAfterCrossingWaitsForItsCrossingInItsSense) {
  Stop stop = leaves(0, 1e-9, 0.96, 1.44);
  stop.kind = Stop::Kind::LeavesAfterCrossing;
  stop.level = 1.08;
  stop.rising = true;
  // below the band before the rising crossing does not count, the drop after it does
  EXPECT_EQ(fire({stop}, {{0, 0}, {10 * ps, 0.5}, {20 * ps, 1.1}, {30 * ps, 1.2}, {40 * ps, 0.95}}), 40 * ps);
  EXPECT_EQ(fire({stop}, {{0, 0}, {10 * ps, 0.5}, {20 * ps, 1.1}, {30 * ps, 1.2}, {40 * ps, 0.97}}), -1);
  // a falling crossing does not arm a rising watch
  EXPECT_EQ(fire({stop}, {{0, 1.2}, {10 * ps, 1.0}, {20 * ps, 0.5}}), -1);

  Stop falling = leaves(0, 1e-9, -0.24, 0.24);
  falling.kind = Stop::Kind::LeavesAfterCrossing;
  falling.level = 0.12;
  falling.rising = false;
  EXPECT_EQ(fire({falling}, {{0, 1.2}, {10 * ps, 0.1}, {20 * ps, 0.2}, {30 * ps, 0.25}}), 30 * ps);
}

TEST(StopWatch, NoCrossingByFiresAtTheFirstSampleOnOrPastItsTime) {
  Stop stop;
  stop.kind = Stop::Kind::NoCrossingBy;
  stop.vector = "q";
  stop.after = 100 * ps;
  stop.level = 0.6;
  stop.rising = true;
  stop.by = 200 * ps;
  EXPECT_EQ(fire({stop}, {{0, 0}, {150 * ps, 0.1}, {199 * ps, 0.5}, {210 * ps, 0.55}}), 210 * ps);
  // a crossing in the pair that reaches the time still counts
  EXPECT_EQ(fire({stop}, {{0, 0}, {150 * ps, 0.1}, {210 * ps, 0.7}}), -1);
  // a crossing before `after` does not, and a falling one does not either
  EXPECT_EQ(fire({stop}, {{0, 0}, {50 * ps, 0.7}, {120 * ps, 0.5}, {200 * ps, 0.1}}), 200 * ps);
}

TEST(StopWatch, TheFirstStopToFireIsKeptWhicheverComesFirstInTheList) {
  auto early = leaves(0, 1e-9, -0.1, 0.1);
  auto late = leaves(0, 1e-9, -0.5, 0.5);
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
  StopWatch watch({leaves(0, 1, 0, 1)});
  EXPECT_THROW(watch.feed(0, {0.5}), std::logic_error);
  EXPECT_THROW(watch.bind({"time", "qn"}), std::invalid_argument);
}

TEST(StopWatch, StopsSurviveThePipeUnchanged) {
  Point point;
  point.tstop = 1e-9;
  auto band = leaves(1e-12, 2e-9, 0.1, 0.9);
  Stop late;
  late.kind = Stop::Kind::NoCrossingBy;
  late.vector = "q";
  late.level = 0.6;
  late.rising = false;
  late.by = 3e-10;
  Stop arming = band;
  arming.kind = Stop::Kind::LeavesAfterCrossing;
  arming.level = 1.08;
  point.stops = {band, late, arming};
  auto back = point_from_json(to_json(point));
  EXPECT_EQ(to_json(back), to_json(point));
  ASSERT_EQ(back.stops.size(), 3u);
  EXPECT_EQ(back.stops[1].by, 3e-10);
  EXPECT_FALSE(back.stops[1].rising);

  // a point without stops keeps its former form
  Point plain;
  plain.tstop = 1e-9;
  EXPECT_FALSE(to_json(plain).contains("stops"));

  auto garbled = to_json(point);
  garbled["stops"][0]["kind"] = "sometimes";
  EXPECT_THROW(point_from_json(garbled), std::invalid_argument);
  garbled = to_json(point);
  garbled["stops"][1].erase("by");
  EXPECT_ANY_THROW(point_from_json(garbled));
}

}  // namespace
}  // namespace fl::spice
