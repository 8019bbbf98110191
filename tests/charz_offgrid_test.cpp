#include "characterize/offgrid.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "characterize/cell.hpp"

namespace fl::charz {
namespace {

constexpr double ps = 1e-12;

// shaped like the kit's delay and constraint indexes (ns and pF), not taken from its tables
const std::vector<double> kSlews{0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5};
const std::vector<double> kLoads{0.001, 0.02, 0.04, 0.065, 0.11, 0.18, 0.3};
const std::vector<double> kConstraintSlews{0.02, 0.5, 1.26, 2.5};

// every interval split at its midpoint, `rounds` times, as the refiner computes midpoints
std::vector<double> dyadic_refinement(std::vector<double> axis, int rounds) {
  for (int round = 0; round < rounds; ++round) {
    std::vector<double> next;
    for (size_t k = 0; k + 1 < axis.size(); ++k) {
      next.push_back(axis[k]);
      next.push_back(0.5 * (axis[k] + axis[k + 1]));
    }
    next.push_back(axis.back());
    axis = next;
  }
  return axis;
}

bool on_axis(const std::vector<double>& axis, double x) { return std::find(axis.begin(), axis.end(), x) != axis.end(); }

// distance from x to the nearest axis value, as a fraction of the interval that holds x
double clearance(const std::vector<double>& axis, double x) {
  auto upper = std::upper_bound(axis.begin(), axis.end(), x);
  if (upper == axis.begin() || upper == axis.end()) return 0;
  double high = *upper, low = *(upper - 1);
  return std::min(x - low, high - x) / (high - low);
}

bool in_last_interval(const std::vector<double>& axis, double x) {
  return x > axis[axis.size() - 2] && x < axis.back();
}

// offgrid_points

TEST(OffgridPoints, EveryPointIsOffTheIndexInBothAxes) {
  for (const auto& [axis_1, axis_2] : {std::pair{kSlews, kLoads}, std::pair{kConstraintSlews, kConstraintSlews}}) {
    auto points = offgrid_points(axis_1, axis_2);
    EXPECT_FALSE(points.empty());
    for (const auto& [x1, x2] : points) {
      EXPECT_FALSE(on_axis(axis_1, x1)) << x1;
      EXPECT_FALSE(on_axis(axis_2, x2)) << x2;
      EXPECT_GT(x1, axis_1.front());
      EXPECT_LT(x1, axis_1.back());
      EXPECT_GT(x2, axis_2.front());
      EXPECT_LT(x2, axis_2.back());
    }
  }
}

TEST(OffgridPoints, LastIntervalOfEachAxisIsUsed) {
  auto points = offgrid_points(kSlews, kLoads);
  bool last_1 = false, last_2 = false, first_1 = false, first_2 = false;
  for (const auto& [x1, x2] : points) {
    last_1 = last_1 || in_last_interval(kSlews, x1);
    last_2 = last_2 || in_last_interval(kLoads, x2);
    first_1 = first_1 || (x1 > kSlews[0] && x1 < kSlews[1]);
    first_2 = first_2 || (x2 > kLoads[0] && x2 < kLoads[1]);
  }
  EXPECT_TRUE(last_1);
  EXPECT_TRUE(last_2);
  EXPECT_TRUE(first_1);
  EXPECT_TRUE(first_2);
}

TEST(OffgridPoints, FourRoundsOfMidpointsNeverReachThem) {
  for (const auto& [axis_1, axis_2] : {std::pair{kSlews, kLoads}, std::pair{kConstraintSlews, kConstraintSlews}}) {
    auto refined_1 = dyadic_refinement(axis_1, 4);
    auto refined_2 = dyadic_refinement(axis_2, 4);
    ASSERT_EQ(refined_1.size(), (axis_1.size() - 1) * 16 + 1);
    for (const auto& [x1, x2] : offgrid_points(axis_1, axis_2)) {
      EXPECT_FALSE(on_axis(refined_1, x1)) << x1;
      EXPECT_FALSE(on_axis(refined_2, x2)) << x2;
      // 0.37 and 0.61 lie 0.005 and 0.015 of an interval from the nearest sixteenth
      EXPECT_GT(clearance(refined_1, x1), 0.05) << x1;
      EXPECT_GT(clearance(refined_2, x2), 0.05) << x2;
    }
  }
}

TEST(OffgridPoints, ConstraintSetAddsAPointInTheFirstIntervalOfBoth) {
  auto points = constraint_offgrid_points(kConstraintSlews);
  auto plain = offgrid_points(kConstraintSlews, kConstraintSlews);
  ASSERT_EQ(points.size(), plain.size() + 1);
  EXPECT_TRUE(std::equal(plain.begin(), plain.end(), points.begin()));
  const auto& [data, clock] = points.back();
  EXPECT_NEAR(data, 0.02 + 0.055 * 0.48, 1e-12);
  EXPECT_NEAR(clock, 0.02 + 0.23 * 0.48, 1e-12);
  // off four rounds of midpoints by more than a tenth of their interval on both axes
  auto refined = dyadic_refinement(kConstraintSlews, 4);
  EXPECT_GT(clearance(refined, data), 0.1) << data;
  EXPECT_GT(clearance(refined, clock), 0.1) << clock;
  EXPECT_LT(clearance(refined, data), 0.13) << data;
  EXPECT_THROW(constraint_offgrid_points({0.1, 0.2}), Error);
}

TEST(OffgridPoints, OneDimensionalSet) {
  auto points = offgrid_points(kConstraintSlews);
  ASSERT_EQ(points.size(), 5u);
  // the pulse grids' five rounds of midpoints
  auto refined = dyadic_refinement(kConstraintSlews, 5);
  bool last = false;
  int first = 0;
  for (double x : points) {
    EXPECT_FALSE(on_axis(kConstraintSlews, x)) << x;
    EXPECT_FALSE(on_axis(refined, x)) << x;
    EXPECT_GT(clearance(refined, x), 0.15) << x;
    last = last || in_last_interval(kConstraintSlews, x);
    if (x > kConstraintSlews[0] && x < kConstraintSlews[1]) ++first;
  }
  EXPECT_TRUE(last);
  EXPECT_EQ(first, 3);
  // two of them in the first tenth of the first interval, where pulse widths bend
  EXPECT_NEAR(points[0], 0.02 + 0.055 * 0.48, 1e-12);
  EXPECT_NEAR(points[1], 0.02 + 0.1 * 0.48, 1e-12);
  EXPECT_TRUE(std::is_sorted(points.begin(), points.end()));
}

TEST(OffgridPoints, ShortAxesAreRefused) {
  EXPECT_THROW(offgrid_points({0.1, 0.2}, kLoads), Error);
  EXPECT_THROW(offgrid_points(kSlews, {0.1, 0.2}), Error);
  EXPECT_THROW(offgrid_points(std::vector<double>{0.1, 0.2}), Error);
  EXPECT_THROW(offgrid_points(std::vector<double>{}), Error);
}

// allowed_error

TEST(OffgridAllowed, SwitchAtFortyPicoseconds) {
  // 5 % of 40 ps is 2 ps
  EXPECT_DOUBLE_EQ(allowed_error(39.9 * ps), 2 * ps);
  EXPECT_NEAR(allowed_error(40.1 * ps), 2.005 * ps, 1e-9 * ps);
  EXPECT_GT(allowed_error(40.1 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(allowed_error(0), 2 * ps);
}

TEST(OffgridAllowed, NegativeValuesUseTheirMagnitude) {
  EXPECT_NEAR(allowed_error(-60 * ps), 3 * ps, 1e-9 * ps);
  EXPECT_DOUBLE_EQ(allowed_error(-39.9 * ps), 2 * ps);
}

// ClassWorst

TEST(OffgridClassWorst, PicksTheWorseRatioInBothOrders) {
  // 1.5 ps off at 10 ps allows 2 ps (0.75); 4 ps off at 100 ps allows 5 ps (0.8)
  ClassWorst forward;
  forward.add("a", 11.5 * ps, 10 * ps);
  forward.add("b", 104 * ps, 100 * ps);
  EXPECT_EQ(forward.where, "b");
  EXPECT_NEAR(forward.ratio(), 0.8, 1e-9);
  EXPECT_EQ(forward.compared, 2);

  ClassWorst backward;
  backward.add("b", 104 * ps, 100 * ps);
  backward.add("a", 11.5 * ps, 10 * ps);
  EXPECT_EQ(backward.where, "b");
  EXPECT_NEAR(backward.ratio(), 0.8, 1e-9);
}

TEST(OffgridClassWorst, LargerErrorWithSmallerRatioIsNotWorse) {
  // 2.9 ps at 100 ps is 0.58 of its bound; 1.9 ps at 10 ps is 0.95 of its bound
  ClassWorst forward;
  forward.add("large error", 102.9 * ps, 100 * ps);
  forward.add("small value", 8.1 * ps, 10 * ps);
  EXPECT_EQ(forward.where, "small value");

  ClassWorst backward;
  backward.add("small value", 8.1 * ps, 10 * ps);
  backward.add("large error", 102.9 * ps, 100 * ps);
  EXPECT_EQ(backward.where, "small value");
}

TEST(OffgridClassWorst, PassJustInsideAndFailJustPast) {
  ClassWorst inside;
  inside.add("inside", 101.9 * ps, 100 * ps);
  inside.add("inside, constraint sized", 11.9 * ps, 10 * ps);
  EXPECT_TRUE(inside.pass());

  ClassWorst past;
  past.add("inside", 101.9 * ps, 100 * ps);
  past.add("past", 105.1 * ps, 100 * ps);
  EXPECT_FALSE(past.pass());
  EXPECT_EQ(past.where, "past");

  ClassWorst past_floor;
  past_floor.add("past the 2 ps floor", 12.1 * ps, 10 * ps);
  EXPECT_FALSE(past_floor.pass());
}

TEST(OffgridClassWorst, NothingComparedDoesNotPass) {
  ClassWorst empty;
  EXPECT_FALSE(empty.pass());
}

TEST(OffgridClassWorst, NaNIsRefused) {
  ClassWorst worst;
  EXPECT_THROW(worst.add("table", NAN, 10 * ps), Error);
  EXPECT_THROW(worst.add("direct", 10 * ps, NAN), Error);
  EXPECT_EQ(worst.compared, 0);
  EXPECT_FALSE(worst.pass());
}

}  // namespace
}  // namespace fl::charz
