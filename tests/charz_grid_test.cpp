#include "characterize/grid.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace fl::charz {
namespace {

// a 3 by 4 table whose corner values all differ
const std::vector<double> kAxis1{1, 2, 4};
const std::vector<double> kAxis2{10, 20, 40, 80};
const double kTable[3][4] = {{3, 5, 11, 17}, {7, 13, 19, 23}, {29, 31, 37, 43}};

double table_at(size_t i, size_t j) { return kTable[i][j]; }

std::vector<double> dyadic(double from, double to, int parts) {
  std::vector<double> axis;
  for (int k = 0; k <= parts; ++k) axis.push_back(from + (to - from) * k / parts);
  return axis;
}

// evaluates f at each requested point, and records repeats across and within batches
struct Counting {
  explicit Counting(std::function<double(double, double)> function) : f(std::move(function)) {}

  std::function<double(double, double)> f;
  std::set<GridPoint> seen;
  int evaluations = 0;
  int batches = 0;
  std::vector<std::string> repeats;

  Evaluate evaluate() {
    return [this](const std::vector<GridPoint>& points) {
      ++batches;
      std::map<GridPoint, PointValues> values;
      for (const auto& point : points) {
        if (!seen.insert(point).second) {
          std::ostringstream text;
          text << "batch " << batches << " asks again for (" << point.first << ", " << point.second << ")";
          repeats.push_back(text.str());
        }
        ++evaluations;
        values[point] = {f(point.first, point.second)};
      }
      return values;
    };
  }
};

Trigger absolute(double bound) {
  return [bound](size_t, double) { return bound; };
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

// bilinear

TEST(GridBilinear, InteriorPointIsTheWeightedSum) {
  // x1 = 1.25: u = 0.25 in [1, 2]; x2 = 30: v = 0.5 in [20, 40]
  double expected = 0.75 * 0.5 * 5 + 0.25 * 0.5 * 13 + 0.75 * 0.5 * 11 + 0.25 * 0.5 * 19;
  EXPECT_DOUBLE_EQ(bilinear(kAxis1, kAxis2, table_at, 1.25, 30), expected);
}

TEST(GridBilinear, LastIntervalOfBothAxes) {
  // x1 = 3.5: u = 0.75 in [2, 4]; x2 = 50: v = 0.25 in [40, 80]
  double expected = 0.25 * 0.75 * 19 + 0.75 * 0.75 * 37 + 0.25 * 0.25 * 23 + 0.75 * 0.25 * 43;
  EXPECT_DOUBLE_EQ(bilinear(kAxis1, kAxis2, table_at, 3.5, 50), expected);
  EXPECT_DOUBLE_EQ(expected, 33.875);
}

TEST(GridBilinear, LastIntervalOfOneAxisOnly) {
  // x1 = 3: u = 0.5 in [2, 4]; x2 = 15: v = 0.5 in [10, 20]
  double last_1 = 0.5 * 0.5 * 7 + 0.5 * 0.5 * 29 + 0.5 * 0.5 * 13 + 0.5 * 0.5 * 31;
  EXPECT_DOUBLE_EQ(bilinear(kAxis1, kAxis2, table_at, 3, 15), last_1);

  // x1 = 1.5: u = 0.5 in [1, 2]; x2 = 70: v = 0.75 in [40, 80]
  double last_2 = 0.5 * 0.25 * 11 + 0.5 * 0.25 * 19 + 0.5 * 0.75 * 17 + 0.5 * 0.75 * 23;
  EXPECT_DOUBLE_EQ(bilinear(kAxis1, kAxis2, table_at, 1.5, 70), last_2);
}

TEST(GridBilinear, GridPointsReturnTheirValues) {
  for (size_t i = 0; i < kAxis1.size(); ++i)
    for (size_t j = 0; j < kAxis2.size(); ++j)
      EXPECT_DOUBLE_EQ(bilinear(kAxis1, kAxis2, table_at, kAxis1[i], kAxis2[j]), kTable[i][j]) << i << " " << j;
}

TEST(GridBilinear, OneDimensionalAxis) {
  // 0.25 of the way from 7 to 29 along x1 = 2..4
  std::vector<double> single{0};
  auto column = [](size_t i, size_t) { return kTable[i][1]; };
  EXPECT_DOUBLE_EQ(bilinear(kAxis1, single, column, 2.5, 0), 0.75 * 13 + 0.25 * 31);
}

// Refiner::interpolate, with a trigger that never fires

Refiner filled_refiner() {
  Refiner refiner(kAxis1, kAxis2, absolute(1e9));
  std::map<GridPoint, PointValues> values;
  for (size_t i = 0; i < kAxis1.size(); ++i)
    for (size_t j = 0; j < kAxis2.size(); ++j) values[{kAxis1[i], kAxis2[j]}] = {kTable[i][j], -2 * kTable[i][j]};
  EXPECT_EQ(refiner.requests().size(), 12u);
  refiner.provide(values);
  EXPECT_TRUE(refiner.filled());
  return refiner;
}

TEST(GridRefinerInterpolate, LastIntervalOfBothAxes) {
  auto refiner = filled_refiner();
  double expected = 0.25 * 0.75 * 19 + 0.75 * 0.75 * 37 + 0.25 * 0.25 * 23 + 0.75 * 0.25 * 43;
  EXPECT_DOUBLE_EQ(refiner.interpolate(0, 3.5, 50), expected);
  EXPECT_DOUBLE_EQ(refiner.interpolate(1, 3.5, 50), -2 * expected);
}

TEST(GridRefinerInterpolate, OffGridInBothAxes) {
  auto refiner = filled_refiner();
  double interior = 0.75 * 0.5 * 5 + 0.25 * 0.5 * 13 + 0.75 * 0.5 * 11 + 0.25 * 0.5 * 19;
  EXPECT_DOUBLE_EQ(refiner.interpolate(0, 1.25, 30), interior);
  double last_2 = 0.5 * 0.25 * 11 + 0.5 * 0.25 * 19 + 0.5 * 0.75 * 17 + 0.5 * 0.75 * 23;
  EXPECT_DOUBLE_EQ(refiner.interpolate(0, 1.5, 70), last_2);
}

TEST(GridRefinerInterpolate, CentresFinishWithoutInsertion) {
  auto refiner = filled_refiner();
  auto centres = refiner.requests();
  EXPECT_EQ(centres.size(), 6u);
  std::map<GridPoint, PointValues> values;
  for (const auto& point : centres)
    values[point] = {refiner.interpolate(0, point.first, point.second), refiner.interpolate(1, point.first, point.second)};
  refiner.provide(values);
  EXPECT_TRUE(refiner.done());
  EXPECT_EQ(refiner.rounds(), 0);
  EXPECT_EQ(refiner.axis_1(), kAxis1);
  EXPECT_EQ(refiner.axis_2(), kAxis2);
}

TEST(GridRefinerInterpolate, MissingValueIsRefused) {
  Refiner refiner(kAxis1, kAxis2, absolute(1));
  std::map<GridPoint, PointValues> values;
  for (const auto& point : refiner.requests()) values[point] = {1.0};
  values.erase(values.begin());
  EXPECT_THROW(refiner.provide(values), std::invalid_argument);
}

// worst_index

TEST(GridWorstIndex, UnequalValuesInBothOrders) {
  EXPECT_EQ(worst_index({1.0, 2.0}), 1u);
  EXPECT_EQ(worst_index({2.0, 1.0}), 0u);
  EXPECT_EQ(worst_index({-3.0, -1.0, -2.0}), 1u);
  EXPECT_EQ(worst_index({-2.0, -1.0, -3.0}), 1u);
  EXPECT_EQ(worst_index({5.0, 7.0, 7.5}), 2u);
  EXPECT_EQ(worst_index({7.5, 7.0, 5.0}), 0u);
}

TEST(GridWorstIndex, TieTakesTheFirst) {
  EXPECT_EQ(worst_index({2.0, 5.0, 5.0}), 1u);
  EXPECT_EQ(worst_index({5.0, 2.0, 5.0}), 0u);
  EXPECT_EQ(worst_index({4.0}), 0u);
}

TEST(GridWorstIndex, EmptyAndNaNAreRefused) {
  EXPECT_THROW(worst_index({}), std::invalid_argument);
  EXPECT_THROW(worst_index({NAN}), std::invalid_argument);
  EXPECT_THROW(worst_index({NAN, 1.0, 2.0}), std::invalid_argument);
  EXPECT_THROW(worst_index({1.0, NAN, 2.0}), std::invalid_argument);
  EXPECT_THROW(worst_index({1.0, 2.0, NAN}), std::invalid_argument);
}

// refine on analytic functions

TEST(GridRefine, BilinearFunctionNeedsNoInsertion) {
  Counting counting{[](double x1, double x2) { return 2 + 3 * x1 - x2 + 0.5 * x1 * x2; }};
  std::vector<double> axis_1{0, 1, 2, 4}, axis_2{0, 1, 3};
  auto refiner = refine(axis_1, axis_2, counting.evaluate(), absolute(1e-9));
  EXPECT_EQ(refiner.rounds(), 0);
  EXPECT_EQ(refiner.axis_1(), axis_1);
  EXPECT_EQ(refiner.axis_2(), axis_2);
  EXPECT_TRUE(refiner.misses().empty());
  EXPECT_EQ(counting.evaluations, 12 + 6);
  EXPECT_EQ(refiner.evaluations(), counting.evaluations);
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

TEST(GridRefine, SquareInAxisOneInsertsAlongAxisOneOnly) {
  // the midpoint miss of x^2 is h^2 / 4: 0.25, 0.0625, 0.0156, then 0.0039 below the 0.01 trigger
  Counting counting{[](double x1, double) { return x1 * x1; }};
  auto refiner = refine({0, 1, 2, 3}, {0, 1, 2}, counting.evaluate(), absolute(0.01));
  EXPECT_EQ(refiner.rounds(), 3);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 3, 24));
  EXPECT_EQ(refiner.axis_2(), (std::vector<double>{0, 1, 2}));
  EXPECT_TRUE(refiner.misses().empty());
}

TEST(GridRefine, SquareInAxisTwoInsertsAlongAxisTwoOnly) {
  Counting counting{[](double, double x2) { return x2 * x2; }};
  auto refiner = refine({0, 1, 2}, {0, 1, 2, 3}, counting.evaluate(), absolute(0.01));
  EXPECT_EQ(refiner.rounds(), 3);
  EXPECT_EQ(refiner.axis_1(), (std::vector<double>{0, 1, 2}));
  EXPECT_EQ(refiner.axis_2(), dyadic(0, 3, 24));
  EXPECT_TRUE(refiner.misses().empty());
}

TEST(GridRefine, SquaresInBothAxesInsertAlongBoth) {
  Counting counting{[](double x1, double x2) { return x1 * x1 + 4 * x2 * x2; }};
  auto refiner = refine({0, 1, 2}, {0, 1, 2}, counting.evaluate(), absolute(0.1), 1);
  EXPECT_EQ(refiner.rounds(), 1);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 2, 4));
  EXPECT_EQ(refiner.axis_2(), dyadic(0, 2, 4));
}

TEST(GridRefine, OneDimensionalGrid) {
  Counting counting{[](double x1, double) { return x1 * x1; }};
  auto refiner = refine({0, 1, 2, 3}, {}, counting.evaluate(), absolute(0.01));
  EXPECT_EQ(refiner.rounds(), 3);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 3, 24));
  EXPECT_EQ(refiner.axis_2(), (std::vector<double>{0}));
  EXPECT_TRUE(refiner.misses().empty());
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
  // 4 grid points and 3 centres; each inserted point is a centre already simulated, so a round costs its new centres
  EXPECT_EQ(counting.evaluations, 4 + 3 + 6 + 12 + 24);
}

TEST(GridRefine, InsertionsStopAtTheRoundLimitAndMissesAreReported) {
  Counting counting{[](double x1, double) { return x1 * x1; }};
  auto refiner = refine({0, 1, 2, 3}, {0, 1, 2}, counting.evaluate(), absolute(0.01), 2);
  EXPECT_EQ(refiner.rounds(), 2);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 3, 12));
  // every one of the 12 by 2 cells still misses its centre by 0.25^2 / 4
  ASSERT_EQ(refiner.misses().size(), 24u);
  for (const auto& miss : refiner.misses()) {
    EXPECT_NEAR(std::abs(miss.value - miss.interpolated), 0.015625, 1e-12);
    EXPECT_GT(std::abs(miss.value - miss.interpolated), 0.01);
  }
}

TEST(GridRefine, NoRoundsAllowedReportsTheFirstMisses) {
  Counting counting{[](double x1, double) { return x1 * x1; }};
  auto refiner = refine({0, 1, 2, 3}, {0, 1, 2}, counting.evaluate(), absolute(0.01), 0);
  EXPECT_EQ(refiner.rounds(), 0);
  EXPECT_EQ(refiner.axis_1(), (std::vector<double>{0, 1, 2, 3}));
  EXPECT_EQ(refiner.misses().size(), 6u);
}

TEST(GridRefine, OneDimensionalRoundLimit) {
  Counting counting{[](double x1, double) { return x1 * x1; }};
  auto refiner = refine({0, 1, 2, 3}, {}, counting.evaluate(), absolute(0.01), 1);
  EXPECT_EQ(refiner.rounds(), 1);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 3, 6));
  EXPECT_EQ(refiner.misses().size(), 6u);
}

// a batch must never ask again for a point that was already simulated

TEST(GridRefine, NoRepeatsWhenRefiningAxisOne) {
  Counting counting{[](double x1, double) { return x1 * x1; }};
  refine({0, 1, 2, 3}, {0, 1, 2}, counting.evaluate(), absolute(0.01));
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

TEST(GridRefine, NoRepeatsWhenRefiningAxisTwo) {
  Counting counting{[](double, double x2) { return x2 * x2; }};
  refine({0, 1, 2}, {0, 1, 2, 3}, counting.evaluate(), absolute(0.01));
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

TEST(GridRefine, NoRepeatsWhenRefiningBothAxes) {
  Counting counting{[](double x1, double x2) { return x1 * x1 + 4 * x2 * x2; }};
  refine({0, 1, 2}, {0, 1, 2}, counting.evaluate(), absolute(0.01));
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

TEST(GridRefine, NoRepeatsOnAnExponentialSurface) {
  Counting counting{[](double x1, double x2) { return std::exp(0.8 * x1) * (1 + 0.3 * x2 * x2); }};
  refine({0, 1, 2, 4}, {0, 1, 2, 4}, counting.evaluate(),
         [](size_t, double value) { return 0.025 * std::abs(value); });
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

}  // namespace
}  // namespace fl::charz
