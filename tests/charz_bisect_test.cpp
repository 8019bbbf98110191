#include "characterize/bisect.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

namespace fl::charz {
namespace {

constexpr double ps = 1e-12;

// How a trial's margin depends on the separation's distance past the boundary (positive on
// the passing side): the outcome itself follows the sign, so the margin never decides it.
using Margin = std::function<double(double)>;

// step-like with a flat passing side, as a hold trial's feedthrough: 0.75 until the flip, then -1
Margin step_margin() {
  return [](double past) { return past >= 0 ? 0.75 : -1.0; };
}

// smooth, as a setup trial's pushout slack: about 0.06 a picosecond near the boundary
Margin smooth_margin() {
  return [](double past) { return std::tanh(past / (15 * ps)); };
}

// an edge rule whose failing trials push out by only 2 % but clip the output: their pushout
// slack stays positive, the rail-hold slack is negative, and the margin is the smaller
Margin clipped_margin() {
  return [](double past) {
    double pushout_slack = past >= 0 ? 0.08 + 0.002 * past / ps : 0.08;
    double rail_slack = past >= 0 ? 0.9 : -0.4;
    return std::min(pushout_slack, rail_slack);
  };
}

// a trial with a sharp boundary that records every probe
struct Recorder {
  Recorder(double boundary_at, bool larger, Margin shape = step_margin())
      : boundary(boundary_at), larger_passes(larger), margin(std::move(shape)) {}

  double boundary;
  bool larger_passes;
  Margin margin;
  std::vector<double> probes;

  TrialFunction trial() {
    return [this](double x) {
      probes.push_back(x);
      double past = larger_passes ? x - boundary : boundary - x;
      return Outcome{past >= 0, margin(past)};
    };
  }
};

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// bisect

TEST(Bisect, ConvergesToThePassingSideLargerPasses) {
  Recorder recorder{123.4 * ps, true};
  auto result = bisect(recorder.trial(), 300 * ps, 0, 0.25 * ps);
  EXPECT_GE(result.value, 123.4 * ps);
  EXPECT_LE(result.value - 123.4 * ps, 0.25 * ps);
  EXPECT_LT(result.failing, 123.4 * ps);
  EXPECT_LE(result.value - result.failing, 0.25 * ps);
  EXPECT_EQ(result.trials, static_cast<int>(recorder.probes.size()));
}

TEST(Bisect, ConvergesToThePassingSideSmallerPasses) {
  Recorder recorder{-41.7 * ps, false};
  auto result = bisect(recorder.trial(), -200 * ps, 100 * ps, 0.25 * ps);
  EXPECT_LE(result.value, -41.7 * ps);
  EXPECT_LE(-41.7 * ps - result.value, 0.25 * ps);
  EXPECT_GT(result.failing, -41.7 * ps);
}

TEST(Bisect, BothEndsAreSimulatedBeforeAnyMidpoint) {
  Recorder recorder{123.4 * ps, true};
  bisect(recorder.trial(), 300 * ps, 0, 0.25 * ps);
  ASSERT_GE(recorder.probes.size(), 3u);
  EXPECT_DOUBLE_EQ(recorder.probes[0], 300 * ps);
  EXPECT_DOUBLE_EQ(recorder.probes[1], 0);
  for (size_t k = 2; k < recorder.probes.size(); ++k) {
    EXPECT_GT(recorder.probes[k], 0);
    EXPECT_LT(recorder.probes[k], 300 * ps);
  }
}

TEST(Bisect, BothEndsPassingIsRefusedNamingBothOutcomes) {
  Recorder recorder{-10 * ps, true};
  try {
    bisect(recorder.trial(), 300 * ps, 0, 0.25 * ps);
    ADD_FAILURE() << "no BracketError";
  } catch (const BracketError& error) {
    std::string text = error.what();
    EXPECT_TRUE(contains(text, "300 ps passes")) << text;
    EXPECT_TRUE(contains(text, "0 ps passes")) << text;
  }
  EXPECT_EQ(recorder.probes.size(), 2u);
}

TEST(Bisect, BothEndsFailingIsRefusedNamingBothOutcomes) {
  Recorder recorder{400 * ps, true};
  try {
    bisect(recorder.trial(), 300 * ps, 0, 0.25 * ps);
    ADD_FAILURE() << "no BracketError";
  } catch (const BracketError& error) {
    std::string text = error.what();
    EXPECT_TRUE(contains(text, "300 ps fails")) << text;
    EXPECT_TRUE(contains(text, "0 ps fails")) << text;
  }
  EXPECT_EQ(recorder.probes.size(), 2u);
}

TEST(Bisect, SwappedEndsAreRefused) {
  Recorder recorder{123.4 * ps, true};
  EXPECT_THROW(bisect(recorder.trial(), 0, 300 * ps, 0.25 * ps), BracketError);
}

TEST(Bisect, StepLimitExactlyEnoughAndOnePast) {
  // 256 ps to 1.01 ps takes 8 halvings, and no more with the margins
  Recorder enough{100.3 * ps, true};
  auto result = bisect(enough.trial(), 256 * ps, 0, 1.01 * ps, 8);
  EXPECT_LE(result.trials, 10);

  Recorder short_of{100.3 * ps, true};
  EXPECT_THROW(bisect(short_of.trial(), 256 * ps, 0, 1.01 * ps, 7), BracketError);
}

// bisect_near

TEST(BisectNear, GuessOnTheFailingSideWidensUpward) {
  // boundary 100 ps, guess 20 +- 10 ps: 30 and 10 both fail, then 50, 90, 170
  Recorder recorder{100 * ps, true};
  auto result = bisect_near(recorder.trial(), 20 * ps, 10 * ps, true, -1e-9, 1e-9, 0.25 * ps);
  ASSERT_GE(recorder.probes.size(), 5u);
  std::vector<double> widening(recorder.probes.begin(), recorder.probes.begin() + 5);
  std::vector<double> expected{30 * ps, 10 * ps, 50 * ps, 90 * ps, 170 * ps};
  for (size_t k = 0; k < expected.size(); ++k) EXPECT_NEAR(widening[k], expected[k], 1e-6 * ps) << k;
  EXPECT_GE(result.value, 100 * ps);
  EXPECT_LE(result.value - 100 * ps, 0.25 * ps);
  EXPECT_LT(result.failing, 100 * ps);
  EXPECT_EQ(result.trials, static_cast<int>(recorder.probes.size()));
  // 80 ps bracket to 0.25 ps: 9 halvings at most
  EXPECT_EQ(halving_steps(80 * ps, 0.25 * ps), 9);
  EXPECT_LE(result.trials, 5 + 9);
}

TEST(BisectNear, GuessOnThePassingSideWidensDownward) {
  // boundary 100 ps, guess 300 +- 20 ps: 320 and 280 pass, then 240, 160, 0
  Recorder recorder{100 * ps, true};
  auto result = bisect_near(recorder.trial(), 300 * ps, 20 * ps, true, -1e-9, 1e-9, 0.25 * ps);
  ASSERT_GE(recorder.probes.size(), 5u);
  std::vector<double> expected{320 * ps, 280 * ps, 240 * ps, 160 * ps, 0};
  for (size_t k = 0; k < expected.size(); ++k) EXPECT_NEAR(recorder.probes[k], expected[k], 1e-6 * ps) << k;
  EXPECT_GE(result.value, 100 * ps);
  EXPECT_LE(result.value - 100 * ps, 0.25 * ps);
  EXPECT_EQ(result.trials, static_cast<int>(recorder.probes.size()));
  // 160 ps bracket to 0.25 ps: 10 halvings at most
  EXPECT_EQ(halving_steps(160 * ps, 0.25 * ps), 10);
  EXPECT_LE(result.trials, 5 + 10);
}

TEST(BisectNear, SmallerPassesWidensFromBothSides) {
  Recorder low{-47 * ps, false};
  auto from_below = bisect_near(low.trial(), -200 * ps, 10 * ps, false, -1e-9, 1e-9, 0.25 * ps);
  EXPECT_LE(from_below.value, -47 * ps);
  EXPECT_LE(-47 * ps - from_below.value, 0.25 * ps);
  EXPECT_GT(from_below.failing, -47 * ps);

  Recorder high{-47 * ps, false};
  auto from_above = bisect_near(high.trial(), 100 * ps, 10 * ps, false, -1e-9, 1e-9, 0.25 * ps);
  EXPECT_LE(from_above.value, -47 * ps);
  EXPECT_LE(-47 * ps - from_above.value, 0.25 * ps);
  EXPECT_GT(from_above.failing, -47 * ps);
}

TEST(BisectNear, GoodGuessNeedsNoWidening) {
  Recorder recorder{100 * ps, true};
  auto result = bisect_near(recorder.trial(), 102 * ps, 8 * ps, true, 0, 1e-9, 0.25 * ps);
  EXPECT_NEAR(recorder.probes[0], 110 * ps, 1e-6 * ps);
  EXPECT_NEAR(recorder.probes[1], 94 * ps, 1e-6 * ps);
  for (size_t k = 2; k < recorder.probes.size(); ++k) {
    EXPECT_GT(recorder.probes[k], 94 * ps);
    EXPECT_LT(recorder.probes[k], 110 * ps);
  }
  EXPECT_GE(result.value, 100 * ps);
}

TEST(BisectNear, BracketOfTheToleranceNeedsTwoTrials) {
  Recorder recorder{100 * ps, true};
  auto result = bisect_near(recorder.trial(), 100.05 * ps, 0.125 * ps, true, 0, 1e-9, 0.25 * ps);
  EXPECT_EQ(result.trials, 2);
  EXPECT_NEAR(result.value, 100.175 * ps, 1e-6 * ps);
}

TEST(BisectNear, ProbesStayWithinTheLimits) {
  // boundary 95 ps, highest 100 ps: the 170 ps probe is clamped and passes there
  Recorder recorder{95 * ps, true};
  auto result = bisect_near(recorder.trial(), 20 * ps, 10 * ps, true, 0, 100 * ps, 0.25 * ps);
  for (double probe : recorder.probes) {
    EXPECT_GE(probe, 0);
    EXPECT_LE(probe, 100 * ps);
  }
  EXPECT_GE(result.value, 95 * ps);
  EXPECT_LE(result.value - 95 * ps, 0.25 * ps);

  Recorder low{5 * ps, true};
  bisect_near(low.trial(), 300 * ps, 20 * ps, true, 2 * ps, 1e-9, 0.25 * ps);
  for (double probe : low.probes) EXPECT_GE(probe, 2 * ps);
}

TEST(BisectNear, BoundaryBeyondTheLimitThrows) {
  Recorder recorder{150 * ps, true};
  EXPECT_THROW(bisect_near(recorder.trial(), 20 * ps, 10 * ps, true, 0, 100 * ps, 0.25 * ps), BracketError);
  for (double probe : recorder.probes) EXPECT_LE(probe, 100 * ps);
}

TEST(BisectNear, WideningLimitExactlyEnoughAndOnePast) {
  // boundary 300 ps from 20 +- 10 ps: 30, 10, then 50, 90, 170, 330 needs 4 widenings
  Recorder enough{300 * ps, true};
  auto result = bisect_near(enough.trial(), 20 * ps, 10 * ps, true, -1e-9, 1e-9, 0.25 * ps, 4);
  EXPECT_GE(result.value, 300 * ps);

  Recorder short_of{300 * ps, true};
  try {
    bisect_near(short_of.trial(), 20 * ps, 10 * ps, true, -1e-9, 1e-9, 0.25 * ps, 3);
    ADD_FAILURE() << "no BracketError";
  } catch (const BracketError& error) {
    std::string text = error.what();
    EXPECT_TRUE(contains(text, "fails")) << text;
  }
  EXPECT_EQ(short_of.probes.size(), 2u + 3u);
}

TEST(BisectNear, StepLimitThrows) {
  Recorder recorder{100.3 * ps, true};
  // 256 ps to 1.01 ps takes 8 halvings
  EXPECT_THROW(bisect_near(recorder.trial(), 100 * ps, 128 * ps, true, -1e-9, 1e-9, 1.01 * ps, 6, 7), BracketError);
}

TEST(BisectNear, EmptyRangeIsRefused) {
  Recorder recorder{100 * ps, true};
  EXPECT_THROW(bisect_near(recorder.trial(), 100 * ps, 10 * ps, true, 200 * ps, 200 * ps, 0.25 * ps), BracketError);
  EXPECT_THROW(bisect_near(recorder.trial(), 100 * ps, 0, true, 0, 1e-9, 0.25 * ps), BracketError);
  EXPECT_TRUE(recorder.probes.empty());
}

// The search on synthetic margins, from the same brackets as halving: a pass and a fail within
// 0.25 ps, the passing one written, and never more trials than halving.

struct Shape {
  const char* name;
  Margin margin;
};

std::vector<Shape> shapes() {
  return {{"smooth", smooth_margin()}, {"step", step_margin()}, {"clipped", clipped_margin()}};
}

TEST(SearchMargins, EveryShapeEndsWithAPassAndAFailWithinTheTolerance) {
  for (const auto& shape : shapes())
    for (double boundary : {-2.9, -1.7, -0.4, 0.0, 0.33, 1.1, 2.2, 2.95}) {
      for (bool larger : {true, false}) {
        Recorder recorder{boundary * ps, larger, shape.margin};
        auto result = bisect_near(recorder.trial(), 0, 3 * ps, larger, -1e-9, 1e-9, 0.25 * ps);
        std::string where = std::string(shape.name) + " at " + std::to_string(boundary) + (larger ? " up" : " down");
        EXPECT_LE(std::abs(result.value - result.failing), 0.25 * ps * (1 + 1e-9)) << where;
        EXPECT_TRUE(larger ? result.value >= boundary * ps : result.value <= boundary * ps) << where;
        EXPECT_TRUE(larger ? result.failing < boundary * ps : result.failing > boundary * ps) << where;
        EXPECT_LE(result.trials, 2 + halving_steps(6 * ps, 0.25 * ps)) << where;
        // every probe's outcome is in the record, and the written value is a probe that passed
        bool written_passed = false;
        for (const auto& probe : result.probes) written_passed |= probe.at == result.value && probe.outcome.pass;
        EXPECT_TRUE(written_passed) << where;
      }
    }
}

TEST(SearchMargins, SmoothMarginNeedsAtMostFiveTrialsFromThreePicoseconds) {
  for (double boundary : {-2.9, -1.7, -0.4, 0.0, 0.33, 1.1, 2.2, 2.95}) {
    Recorder recorder{boundary * ps, true, smooth_margin()};
    auto result = bisect_near(recorder.trial(), 0, 3 * ps, true, -1e-9, 1e-9, 0.25 * ps);
    EXPECT_LE(result.trials, 5) << boundary;
  }
}

TEST(SearchMargins, NeverMoreThanHalvingOverManyBrackets) {
  // boundaries spread over brackets of 0.3 to 200 ps, for each shape
  for (const auto& shape : shapes())
    for (int k = 0; k < 400; ++k) {
      double width = 0.3 * ps * std::pow(1.0173, k);
      double boundary = width * (0.013 + 0.97 * std::fmod(k * 0.618034, 1.0));
      Recorder recorder{boundary, true, shape.margin};
      auto result = bisect(recorder.trial(), width, 0, 0.25 * ps);
      EXPECT_LE(result.trials, 2 + halving_steps(width, 0.25 * ps)) << shape.name << " " << width / ps;
      EXPECT_GE(result.value, boundary);
      EXPECT_LT(result.failing, boundary);
    }
}

TEST(SearchMargins, MarginOfTheWrongSignDoesNotMoveTheBracket) {
  // a fail reported with a positive margin and a pass with a negative one: outcomes decide
  auto lying = [](double past) { return past >= 0 ? -0.5 : 0.5; };
  Recorder recorder{1.3 * ps, true, lying};
  auto result = bisect_near(recorder.trial(), 0, 3 * ps, true, -1e-9, 1e-9, 0.25 * ps);
  EXPECT_GE(result.value, 1.3 * ps);
  EXPECT_LT(result.failing, 1.3 * ps);
  EXPECT_LE(result.trials, 2 + halving_steps(6 * ps, 0.25 * ps));
}

TEST(SearchMargins, HalvingStepsJustEitherSideOfAPowerOfTwo) {
  EXPECT_EQ(halving_steps(0.25 * ps, 0.25 * ps), 0);
  EXPECT_EQ(halving_steps(0.2501 * ps, 0.25 * ps), 1);
  EXPECT_EQ(halving_steps(1.0 * ps, 0.25 * ps), 2);
  EXPECT_EQ(halving_steps(1.001 * ps, 0.25 * ps), 3);
  EXPECT_EQ(halving_steps(6 * ps, 0.25 * ps), 5);
}

TEST(BisectNear, GuessThirtyThreePicosecondsOffFromTheNarrowestBracket) {
  // an aged setup value 32.6 ps above its guess, from a first bracket of +-0.25 ps
  Recorder recorder{159.4 * ps, true};
  auto result = bisect_near(recorder.trial(), 126.8 * ps, 0.25 * ps, true, -1e-9, 1e-9, 0.25 * ps);
  EXPECT_GE(result.value, 159.4 * ps);
  EXPECT_LE(result.value - 159.4 * ps, 0.25 * ps);
}

TEST(BisectNear, AnEndHeldAtItsLimitIsNotProbedAgain) {
  Recorder recorder{150 * ps, true};
  EXPECT_THROW(bisect_near(recorder.trial(), 90 * ps, 10 * ps, true, 0, 100 * ps, 0.25 * ps), BracketError);
  EXPECT_EQ(std::count(recorder.probes.begin(), recorder.probes.end(), 100 * ps), 1);
}

}  // namespace
}  // namespace fl::charz
