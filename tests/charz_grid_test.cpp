#include "characterize/grid.hpp"

#include <gtest/gtest.h>

#include <algorithm>

#include <cmath>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "characterize/characterizer.hpp"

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
  // 4 grid points and 3 intervals of three checks; each inserted point is a centre already
  // simulated and each half's centre a quarter point already simulated, so a round costs the new
  // intervals' quarter points
  EXPECT_EQ(counting.evaluations, 4 + 9 + 12 + 24 + 48);
}

// the widest of two cases, whose corner at x = 0.2 lies off the interval's centre: the centre
// misses the chord by 0.2 and the quarter point at 1 by 0.3
double widest_of_two(double x) { return std::max(0.4 - x, x); }

TEST(GridRefine, OneDimensionalQuarterPointMissInsertsTheMidpoint) {
  Counting counting{[](double x1, double) { return widest_of_two(x1); }};
  auto refiner = refine({0, 4}, {}, counting.evaluate(), absolute(0.25));
  EXPECT_EQ(refiner.rounds(), 3);
  EXPECT_EQ(refiner.axis_1(), (std::vector<double>{0, 0.5, 1, 2, 4}));
  EXPECT_TRUE(refiner.misses().empty());
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

TEST(GridRefine, OneDimensionalQuarterPointJustInsideTheTriggerInsertsNothing) {
  Counting counting{[](double x1, double) { return widest_of_two(x1); }};
  auto refiner = refine({0, 4}, {}, counting.evaluate(), absolute(0.31));
  EXPECT_EQ(refiner.rounds(), 0);
  EXPECT_EQ(refiner.axis_1(), (std::vector<double>{0, 4}));
  EXPECT_EQ(counting.evaluations, 2 + 3);
}

TEST(GridRefine, OneDimensionalCornerOnTheOtherSide) {
  // the mirror image: the corner at x = 3.8, so the quarter point at 3 misses
  Counting counting{[](double x1, double) { return widest_of_two(4 - x1); }};
  auto refiner = refine({0, 4}, {}, counting.evaluate(), absolute(0.25));
  EXPECT_EQ(refiner.axis_1(), (std::vector<double>{0, 2, 3, 3.5, 4}));
  EXPECT_TRUE(refiner.misses().empty());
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
  // each of the 6 intervals misses at its centre (0.0625) and both quarter points (0.046875)
  EXPECT_EQ(refiner.misses().size(), 18u);
}

TEST(GridRefine, HoldsOnlyWhenDoneWithNoCheckMissed) {
  Counting short_of_rounds{[](double x1, double) { return x1 * x1; }};
  EXPECT_FALSE(refine({0, 1, 2, 3}, {}, short_of_rounds.evaluate(), absolute(0.01), 1).holds());
  Counting enough{[](double x1, double) { return x1 * x1; }};
  EXPECT_TRUE(refine({0, 1, 2, 3}, {}, enough.evaluate(), absolute(0.01)).holds());
  // the 2-D grid of InsertionsStopAtTheRoundLimitAndMissesAreReported
  Counting two_d{[](double x1, double) { return x1 * x1; }};
  EXPECT_FALSE(refine({0, 1, 2, 3}, {0, 1, 2}, two_d.evaluate(), absolute(0.01), 2).holds());
  // a grid still waiting for its first values is not done
  Refiner waiting({0, 1, 2, 3}, {}, absolute(0.01), 3);
  EXPECT_FALSE(waiting.holds());
}

// A pulse width in ps against the constrained pin's slew in ps, piecewise linear through the
// clock gate's committed low CLK pulse values and a made-up point at 40 ps, which puts a corner a
// twentieth of the way into the kit's first constraint interval. The grid starts from the kit's
// four index values and takes the characteriser's constraint trigger.
double bent_pulse(double slew) {
  const std::vector<double> x{18.6, 40, 80.8, 143, 267.5, 516.4, 1263, 2507};
  const std::vector<double> y{108.19, 108.4, 122.49, 152.11, 197.27, 260.32, 382.9, 516.9};
  size_t k = 0;
  while (k + 2 < x.size() && slew > x[k + 1]) ++k;
  return y[k] + (slew - x[k]) / (x[k + 1] - x[k]) * (y[k + 1] - y[k]);
}

Trigger pulse_trigger() {
  return [](size_t, double value) { return 0.5 * (std::max(0.05 * std::abs(value), 2.0) - 2 * 0.25); };
}

TEST(GridRefine, PulseRoundsReachTheBendAtSmallSlews) {
  const std::vector<double> kit{18.6, 516.4, 1263, 2507};
  Counting counting{[](double x1, double) { return bent_pulse(x1); }};
  auto refiner = refine(kit, {}, counting.evaluate(), pulse_trigger(), Options{}.pulse_rounds);
  EXPECT_TRUE(refiner.holds());
  EXPECT_GT(refiner.axis_1().size(), 6u);
  // within the bound, less the two search tolerances, at every picosecond, the last interval too
  for (double slew = 18.6; slew <= 2507; slew += 1) {
    double bound = std::max(0.05 * bent_pulse(slew), 2.0) - 0.5;
    ASSERT_LE(std::abs(refiner.interpolate(0, slew, 0) - bent_pulse(slew)), bound) << slew;
  }
  // the delay and constraint grids' three rounds stop at 18.6, 80.8 ps, whose quarter point at
  // 49.71 ps lies 3.59 ps above the curve
  Counting three{[](double x1, double) { return bent_pulse(x1); }};
  auto short_grid = refine(kit, {}, three.evaluate(), pulse_trigger(), Options{}.refine_rounds);
  EXPECT_FALSE(short_grid.holds());
  EXPECT_NEAR(short_grid.interpolate(0, 49.71, 0) - bent_pulse(49.71), 3.59, 0.01);
}

// 2-D cells checked at their edge midpoints too (CellChecks::CentreAndEdges)

// A saddle: on a unit cell bilinear interpolation misses each edge midpoint by 0.25, along axis 1
// above the surface and along axis 2 below it, and the two cancel at the centre.
double saddle(double x1, double x2) { return x1 * x1 - x2 * x2; }

TEST(GridRefineEdges, CentresAloneMissASaddle) {
  Counting counting{saddle};
  auto refiner = refine({0, 1, 2}, {0, 1, 2}, counting.evaluate(), absolute(0.01));
  EXPECT_EQ(refiner.rounds(), 0);
  EXPECT_TRUE(refiner.holds());
  EXPECT_NEAR(refiner.interpolate(0, 0.5, 0) - saddle(0.5, 0), 0.25, 1e-12);
  EXPECT_NEAR(refiner.interpolate(0, 0, 1.5) - saddle(0, 1.5), -0.25, 1e-12);
}

TEST(GridRefineEdges, EdgeMidpointsRefineASaddleOnBothAxes) {
  Counting counting{saddle};
  auto refiner = refine({0, 1, 2}, {0, 1, 2}, counting.evaluate(), absolute(0.01), 3, CellChecks::CentreAndEdges);
  EXPECT_EQ(refiner.rounds(), 3);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 2, 16));
  EXPECT_EQ(refiner.axis_2(), dyadic(0, 2, 16));
  EXPECT_TRUE(refiner.holds());
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
  // within the trigger off the grid in both axes and in the last interval: h^2 / 4 at h = 1/8
  for (double x1 = 0.013; x1 < 2; x1 += 0.031)
    for (double x2 = 0.017; x2 < 2; x2 += 0.029)
      ASSERT_LE(std::abs(refiner.interpolate(0, x1, x2) - saddle(x1, x2)), 0.01) << x1 << " " << x2;
}

TEST(GridRefineEdges, FirstRoundAsksForEachEdgeMidpointOnce) {
  // 9 grid points, then 4 centres and the 12 edge midpoints of a 2 by 2 grid, shared edges once
  Counting counting{[](double x1, double x2) { return 2 + 3 * x1 - x2 + 0.5 * x1 * x2; }};
  auto refiner = refine({0, 1, 2}, {0, 1, 2}, counting.evaluate(), absolute(1e-9), 3, CellChecks::CentreAndEdges);
  EXPECT_EQ(refiner.rounds(), 0);
  EXPECT_EQ(counting.evaluations, 9 + 4 + 12);
  EXPECT_TRUE(counting.repeats.empty()) << joined(counting.repeats);
}

TEST(GridRefineEdges, ASharedEdgeMidpointIsMissedOnce) {
  // no rounds: the saddle's 2 by 2 grid keeps its 12 edge midpoints, each missed once, 4 of
  // them shared by two cells
  Counting counting{saddle};
  auto refiner = refine({0, 1, 2}, {0, 1, 2}, counting.evaluate(), absolute(0.01), 0, CellChecks::CentreAndEdges);
  EXPECT_EQ(refiner.misses().size(), 12u);
  std::set<GridPoint> points;
  for (const auto& miss : refiner.misses()) points.insert(miss.point);
  EXPECT_EQ(points.size(), 12u);
}

TEST(GridRefineEdges, EdgeMissJustPastTheTrigger) {
  // the saddle's edge midpoints miss by 0.25 and its centres by nothing
  Counting inside{saddle};
  EXPECT_EQ(refine({0, 1, 2}, {0, 1, 2}, inside.evaluate(), absolute(0.2501), 1, CellChecks::CentreAndEdges).rounds(),
            0);
  Counting past{saddle};
  auto refiner = refine({0, 1, 2}, {0, 1, 2}, past.evaluate(), absolute(0.2499), 1, CellChecks::CentreAndEdges);
  EXPECT_EQ(refiner.rounds(), 1);
  EXPECT_EQ(refiner.axis_1(), dyadic(0, 2, 4));
  EXPECT_EQ(refiner.axis_2(), dyadic(0, 2, 4));
}

TEST(GridRefineEdges, TheUpperEdgeAloneDecides) {
  // x1^2 x2 on the unit cell: the lower edge along axis 1 is flat, the upper one misses by 0.25,
  // the centre by 0.125 and the edges along axis 2 by nothing
  Counting counting{[](double x1, double x2) { return x1 * x1 * x2; }};
  auto refiner = refine({0, 1}, {0, 1}, counting.evaluate(), absolute(0.2), 1, CellChecks::CentreAndEdges);
  EXPECT_EQ(refiner.rounds(), 1);
  EXPECT_EQ(refiner.axis_1(), (std::vector<double>{0, 0.5, 1}));
  EXPECT_EQ(refiner.axis_2(), (std::vector<double>{0, 1}));
  // centre checks alone never see it
  Counting centres{[](double x1, double x2) { return x1 * x1 * x2; }};
  EXPECT_EQ(refine({0, 1}, {0, 1}, centres.evaluate(), absolute(0.2), 1).rounds(), 0);
}

TEST(GridRefineEdges, CentreMissAloneGoesToTheAxisThatMissesMoreInEitherOrder) {
  // on the unit cell the edges miss by 0.25 along the axis with x^2 and 0.5 along the one with
  // 2 x^2, and the centre by 0.75; a trigger of 0.6 lets only the centre miss
  Counting more_in_two{[](double x1, double x2) { return x1 * x1 + 2 * x2 * x2; }};
  auto two = refine({0, 1}, {0, 1}, more_in_two.evaluate(), absolute(0.6), 1, CellChecks::CentreAndEdges);
  EXPECT_EQ(two.axis_1(), (std::vector<double>{0, 1}));
  EXPECT_EQ(two.axis_2(), (std::vector<double>{0, 0.5, 1}));
  Counting more_in_one{[](double x1, double x2) { return 2 * x1 * x1 + x2 * x2; }};
  auto one = refine({0, 1}, {0, 1}, more_in_one.evaluate(), absolute(0.6), 1, CellChecks::CentreAndEdges);
  EXPECT_EQ(one.axis_1(), (std::vector<double>{0, 0.5, 1}));
  EXPECT_EQ(one.axis_2(), (std::vector<double>{0, 1}));
}

TEST(GridRefineEdges, AOneDimensionalGridIgnoresTheSetting) {
  Counting plain{[](double x1, double) { return widest_of_two(x1); }};
  Counting edges{[](double x1, double) { return widest_of_two(x1); }};
  auto a = refine({0, 4}, {}, plain.evaluate(), absolute(0.25));
  auto b = refine({0, 4}, {}, edges.evaluate(), absolute(0.25), 3, CellChecks::CentreAndEdges);
  EXPECT_EQ(a.axis_1(), b.axis_1());
  EXPECT_EQ(plain.evaluations, edges.evaluations);
}

// A setup time in ps against the data and clock slews in ps, made up in the shape of the aged
// sg13g2_sdfbbp_1 table for a falling D: it rises concavely with the data's slew and falls
// convexly with the clock's, both bends inside the kit's first constraint interval, and it is
// linear past it. Its values at the kit's first index points are that table's, rounded.
double bent_setup(double data, double clock) {
  double x = (data - 18.6) / 497.8, y = (clock - 18.6) / 497.8;
  double d = std::clamp(x, 0.0, 1.0), c = std::clamp(y, 0.0, 1.0);
  // both bends are nothing at the ends of the first interval
  double data_bend = (1 - c) * d * (1 - d);
  double clock_bend = (1 - std::exp(-c / 0.3)) / (1 - std::exp(-1 / 0.3)) - c;
  return 200 + 178 * x - 133 * y + 27 * data_bend - 60 * clock_bend;
}

TEST(GridRefineEdges, ConstraintGridsCheckEdges) {
  EXPECT_EQ(Options{}.constraint_checks, CellChecks::CentreAndEdges);
  const std::vector<double> kit{18.6, 516.4, 1263, 2507};
  // the off-grid check's point in the first interval of both slews
  const double data = 45.98, clock = 133.1;
  double bound = std::max(0.05 * bent_setup(data, clock), 2.0);
  // centres alone, with the characteriser's constraint trigger, end as the aged table did: one
  // clock slew inserted and the cell's centres within the trigger, 9.02 ps above at the point
  Counting centres{bent_setup};
  auto plain = refine(kit, kit, centres.evaluate(), pulse_trigger(), Options{}.refine_rounds);
  EXPECT_EQ(plain.axis_1(), kit);
  EXPECT_EQ(plain.axis_2(), (std::vector<double>{18.6, 267.5, 516.4, 1263, 2507}));
  EXPECT_TRUE(plain.holds());
  EXPECT_NEAR(plain.interpolate(0, data, clock) - bent_setup(data, clock), 9.02, 0.01);
  EXPECT_GT(plain.interpolate(0, data, clock) - bent_setup(data, clock), bound);
  // the constraint grids' edge checks: the left edge's midpoint misses and 143.05 ps goes in
  Counting edges{bent_setup};
  auto checked = refine(kit, kit, edges.evaluate(), pulse_trigger(), Options{}.refine_rounds, Options{}.constraint_checks);
  EXPECT_EQ(checked.axis_2(), (std::vector<double>{18.6, 143.05, 267.5, 516.4, 1263, 2507}));
  EXPECT_TRUE(checked.holds());
  EXPECT_LT(std::abs(checked.interpolate(0, data, clock) - bent_setup(data, clock)), bound);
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

// first_guess

std::function<std::optional<double>(size_t, size_t)> lookup(const std::vector<double>& axis_1,
                                                            const std::vector<double>& axis_2,
                                                            const std::function<double(double, double)>& f) {
  return [=](size_t i, size_t j) -> std::optional<double> { return f(axis_1.at(i), axis_2.at(j)); };
}

TEST(GridFirstGuess, LinearInTheLogarithmsOffTheGridInBothAxes) {
  // the 3 by 4 table: log-linear between its corners, all of which differ
  auto at = [](size_t i, size_t j) -> std::optional<double> { return kTable[i][j]; };
  // ln 3 is 0.5849625 of the way from ln 2 to ln 4, and ln 60 0.5849625 from ln 40 to ln 80
  double u = std::log(1.5), v = std::log(1.5);
  double expected = (1 - u / std::log(2)) * (1 - v / std::log(2)) * 19 + u / std::log(2) * (1 - v / std::log(2)) * 37 +
                    (1 - u / std::log(2)) * v / std::log(2) * 23 + u / std::log(2) * v / std::log(2) * 43;
  auto guess = first_guess(kAxis1, kAxis2, at, {3, 60});
  ASSERT_TRUE(guess);
  EXPECT_NEAR(guess->linear, expected, 1e-12);
  EXPECT_TRUE(guess->quadratic);
}

TEST(GridFirstGuess, QuadraticInOneLogAxisIsExactInTheLastInterval) {
  // quadratic in ln x1 and linear in ln x2, so the correction along axis 1 is the larger and exact
  std::vector<double> axis_1{20, 40, 80, 160}, axis_2{1, 3, 9};
  auto f = [](double x1, double x2) {
    double a = std::log(x1), b = std::log(x2);
    return 2 + 0.7 * a * a - 1.3 * a + 0.4 * b;
  };
  for (GridPoint point : {GridPoint{120, 5}, GridPoint{27, 2}, GridPoint{150, 8.5}}) {
    auto guess = first_guess(axis_1, axis_2, lookup(axis_1, axis_2, f), point);
    ASSERT_TRUE(guess);
    EXPECT_NEAR(guess->value, f(point.first, point.second), 1e-9) << point.first << " " << point.second;
    EXPECT_GT(std::abs(guess->value - guess->linear), 1e-3);
  }
}

TEST(GridFirstGuess, TheAxisThatBendsMoreIsTakenInEitherOrder) {
  std::vector<double> axis{10, 20, 40, 80};
  auto bends_in_one = [](double x1, double x2) { return 5 * std::pow(std::log(x1), 2) + 0.1 * std::pow(std::log(x2), 2); };
  auto bends_in_two = [](double x1, double x2) { return 0.1 * std::pow(std::log(x1), 2) + 5 * std::pow(std::log(x2), 2); };
  GridPoint point{30, 30};
  auto one = first_guess(axis, axis, lookup(axis, axis, bends_in_one), point);
  auto two = first_guess(axis, axis, lookup(axis, axis, bends_in_two), point);
  ASSERT_TRUE(one && two);
  // the larger curvature is removed exactly, the smaller one's share of the error remains
  EXPECT_LT(std::abs(one->value - bends_in_one(30, 30)), 0.1 * std::abs(one->linear - bends_in_one(30, 30)));
  EXPECT_LT(std::abs(two->value - bends_in_two(30, 30)), 0.1 * std::abs(two->linear - bends_in_two(30, 30)));
}

TEST(GridFirstGuess, OneDimensionalGridUsesItsOnlyAxis) {
  std::vector<double> axis_1{10, 20, 40}, axis_2{0};
  auto f = [](double x1, double) { return 3 * std::pow(std::log(x1), 2) + 1; };
  auto guess = first_guess(axis_1, axis_2, lookup(axis_1, axis_2, f), {30, 0});
  ASSERT_TRUE(guess);
  EXPECT_NEAR(guess->value, f(30, 0), 1e-9);
  EXPECT_TRUE(guess->quadratic);
}

TEST(GridFirstGuess, TwoIndexValuesGiveTheLinearGuessOnly) {
  std::vector<double> axis_1{10, 40}, axis_2{1, 4};
  auto f = [](double x1, double x2) { return std::log(x1) * std::log(x1) + x2; };
  auto guess = first_guess(axis_1, axis_2, lookup(axis_1, axis_2, f), {20, 2});
  ASSERT_TRUE(guess);
  EXPECT_FALSE(guess->quadratic);
  EXPECT_DOUBLE_EQ(guess->value, guess->linear);
}

TEST(GridFirstGuess, MissingValueOrSingleValueGivesNothing) {
  auto at = [](size_t i, size_t j) -> std::optional<double> {
    if (i == 2 && j == 3) return std::nullopt;
    return kTable[i][j];
  };
  EXPECT_FALSE(first_guess(kAxis1, kAxis2, at, {3, 60}));
  EXPECT_FALSE(first_guess({5}, {0}, [](size_t, size_t) -> std::optional<double> { return 1.0; }, {5, 0}));
  EXPECT_THROW(first_guess({0, 1, 2}, kAxis2, [](size_t i, size_t j) -> std::optional<double> { return kTable[i][j]; },
                           {1, 20}),
               std::invalid_argument);
}

}  // namespace
}  // namespace fl::charz
