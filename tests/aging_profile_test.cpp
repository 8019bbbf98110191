#include "aging/profile.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases";
constexpr double kYear = 365 * 86400.0;

// line numbers below count from 1
const std::string kValid =
    "kit ihp-sg13g2\n"                                                  // 1
    "corner tt\n"                                                       // 2
    "cells sg13g2_dfrbpq_1 sg13g2_dlhrq_1   # two cells\n"              // 3
    "stored sg13g2_dfrbpq_1 1\n"                                        // 4
    "stored sg13g2_dlhrq_1 either\n"                                    // 5
    "segment idle duration 2y temp 25 vdd 1.2\n"                        // 6
    "step clock=0 data=1 reset=1\n"                                     // 7
    "segment burst duration 3d temp 85 vdd 1.32 period 10ns\n"          // 8
    "step 0.25 clock=0 data=1\n"                                        // 9
    "step 0.75 clock=1 data=1\n";                                       // 10

fs::path written(const std::string& text) {
  const fs::path folder = fs::path(FL_BINARY_DIR) / "aging_cases";
  fs::create_directories(folder);
  const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
  const fs::path file = folder / (std::string(test->name()) + ".prof");
  std::ofstream(file) << text;
  return file;
}

// kValid with line `line` replaced, or removed when the replacement is empty
fs::path edited(int line, const std::string& replacement) {
  std::string text;
  std::size_t start = 0;
  for (int number = 1; start < kValid.size(); ++number) {
    auto end = kValid.find('\n', start);
    if (number != line)
      text += kValid.substr(start, end - start + 1);
    else if (!replacement.empty())
      text += replacement + "\n";
    start = end + 1;
  }
  return written(text);
}

std::string error_of(const fs::path& file) {
  try {
    read_profile(file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

void expect_refused(const fs::path& file, int line, const std::string& part) {
  const auto message = error_of(file);
  EXPECT_EQ(message.rfind(file.string() + ":" + std::to_string(line) + ": ", 0), 0u) << message;
  EXPECT_NE(message.find(part), std::string::npos) << message;
}

// reading

TEST(AgingProfile, ReadsIdleThenBurst) {
  const auto profile = read_profile(kCases / "idle_then_burst.prof");
  EXPECT_EQ(profile.kit, "ihp-sg13g2");
  EXPECT_EQ(profile.corner, "tt");
  EXPECT_EQ(profile.cells, (std::vector<std::string>{"sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1",
                                                     "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"}));
  ASSERT_EQ(profile.initial.size(), 1u);
  EXPECT_EQ(profile.initial.at("*"), Stored::Either);
  ASSERT_EQ(profile.segments.size(), 2u);

  const auto& idle = profile.segments[0];
  const auto& burst = profile.segments[1];
  EXPECT_NEAR(idle.duration_s + burst.duration_s, 10 * kYear, 1e-6);
  EXPECT_EQ(idle.temp_c, 25);
  EXPECT_EQ(burst.temp_c, 85);
  EXPECT_EQ(idle.vdd, 1.2);
  EXPECT_EQ(burst.vdd, 1.2);
  EXPECT_EQ(idle.period_s, 0);
  EXPECT_DOUBLE_EQ(burst.period_s, 10e-9);

  ASSERT_EQ(idle.steps.size(), 1u);
  EXPECT_EQ(idle.steps[0].fraction, 1);
  EXPECT_EQ(idle.steps[0].levels.size(), roles().size());
  EXPECT_EQ(idle.steps[0].levels.at("reset"), 1);
  EXPECT_EQ(idle.steps[0].levels.at("enable"), 0);
  ASSERT_EQ(burst.steps.size(), 2u);
  EXPECT_EQ(burst.steps[0].levels.at("clock"), 0);
  EXPECT_EQ(burst.steps[1].levels.at("clock"), 1);
  EXPECT_EQ(burst.steps[1].levels.at("enable"), 1);
  EXPECT_EQ(burst.steps[0].fraction, 0.5);
}

TEST(AgingProfile, ReadsStoredStatesAndLines) {
  const auto profile = read_profile(written(kValid));
  EXPECT_EQ(profile.initial.at("sg13g2_dfrbpq_1"), Stored::One);
  EXPECT_EQ(profile.initial.at("sg13g2_dlhrq_1"), Stored::Either);
  EXPECT_EQ(profile.segments[0].line, 6);
  EXPECT_EQ(profile.segments[1].line, 8);
  EXPECT_EQ(profile.segments[1].steps[0].fraction, 0.25);
}

TEST(AgingProfile, DurationUnits) {
  const std::pair<const char*, double> cases[] = {{"7s", 7},          {"7ms", 7e-3},    {"7us", 7e-6},
                                                  {"7ns", 7e-9},      {"7h", 7 * 3600.0}, {"7d", 7 * 86400.0},
                                                  {"7y", 7 * kYear}, {"2.5e1s", 25}};
  for (const auto& [text, seconds] : cases) {
    const auto file = edited(6, std::string("segment idle duration ") + text + " temp 25 vdd 1.2");
    EXPECT_DOUBLE_EQ(read_profile(file).segments[0].duration_s, seconds) << text;
  }
}

TEST(AgingProfile, RolesOfTheCells) {
  EXPECT_EQ(roles(), (std::vector<std::string>{"clock", "data", "reset", "set", "scan_enable", "scan_data", "enable"}));
}

// refusals

TEST(AgingProfile, RefusesMissingFile) {
  const auto file = kCases / "no_such_profile.prof";
  EXPECT_EQ(error_of(file).rfind(file.string() + ": cannot open", 0), 0u) << error_of(file);
}

TEST(AgingProfile, RefusesUnknownKeyword) { expect_refused(edited(7, "stop clock=0"), 7, "unknown keyword 'stop'"); }

TEST(AgingProfile, RefusesUnknownRole) { expect_refused(edited(7, "step clock=0 gate=1"), 7, "unknown role 'gate'"); }

TEST(AgingProfile, RefusesMalformedLevel) {
  expect_refused(edited(7, "step clock=0 data=2"), 7, "level '2'");
  expect_refused(edited(7, "step clock=0 data"), 7, "'data' is not ROLE=LEVEL");
}

TEST(AgingProfile, RefusesZeroOrNegativeDuration) {
  expect_refused(edited(6, "segment idle duration 0y temp 25 vdd 1.2"), 6, "not positive");
  expect_refused(edited(6, "segment idle duration -1d temp 25 vdd 1.2"), 6, "not positive");
  EXPECT_NO_THROW(read_profile(edited(6, "segment idle duration 1ns temp 25 vdd 1.2")));
}

TEST(AgingProfile, RefusesDurationWithoutUnit) {
  expect_refused(edited(6, "segment idle duration 2 temp 25 vdd 1.2"), 6, "no unit");
  expect_refused(edited(6, "segment idle duration 2w temp 25 vdd 1.2"), 6, "unknown unit");
  expect_refused(edited(6, "segment idle duration 1..5y temp 25 vdd 1.2"), 6, "not a number");
}

TEST(AgingProfile, RefusesFractionsThatMissOne) {
  expect_refused(edited(10, "step 0.7500000011 clock=1 data=1"), 8, "sum to 1.0000000011");
  EXPECT_NO_THROW(read_profile(edited(10, "step 0.7500000009 clock=1 data=1")));
  expect_refused(edited(10, "step 0.7499999989 clock=1 data=1"), 8, "sum to");
}

TEST(AgingProfile, RefusesFractionOfZero) { expect_refused(edited(9, "step 0 clock=0 data=1"), 9, "not positive"); }

TEST(AgingProfile, RefusesPatternStepWithoutFraction) {
  expect_refused(edited(9, "step clock=0 data=1"), 9, "fraction");
}

TEST(AgingProfile, RefusesStepsNamingOtherRoles) {
  expect_refused(edited(10, "step 0.75 clock=1 enable=1"), 10, "same roles");
  expect_refused(edited(10, "step 0.75 clock=1"), 10, "same roles");
}

TEST(AgingProfile, RefusesRepeatedRole) {
  expect_refused(edited(7, "step clock=0 clock=1"), 7, "clock given twice");
}

TEST(AgingProfile, RefusesSecondStepWithoutPeriod) {
  expect_refused(edited(8, "step clock=1 data=1 reset=1"), 8, "one step");
}

TEST(AgingProfile, RefusesSegmentWithoutStep) { expect_refused(edited(7, ""), 6, "no step"); }

TEST(AgingProfile, RefusesStepBeforeAnySegment) {
  expect_refused(edited(1, "step clock=0"), 1, "before any segment");
}

TEST(AgingProfile, RefusesPeriodLongerThanSegment) {
  expect_refused(edited(8, "segment burst duration 3ns temp 85 vdd 1.32 period 10ns"), 8, "longer");
}

TEST(AgingProfile, RefusesMissingSetting) {
  expect_refused(edited(6, "segment idle duration 2y vdd 1.2"), 6, "no temp");
  expect_refused(edited(6, "segment idle duration 2y temp 25 vdd 0"), 6, "vdd");
  expect_refused(edited(6, "segment idle duration 2y temp 25 vdd 1.2 slope 3"), 6, "unknown segment setting");
}

TEST(AgingProfile, RefusesMissingKitCornerOrCells) {
  expect_refused(edited(1, ""), 9, "no kit");
  expect_refused(edited(2, ""), 9, "no corner");
  expect_refused(edited(3, "# no cells"), 10, "no cells");
}

TEST(AgingProfile, RefusesStoredStateOtherThanZeroOneEither) {
  expect_refused(edited(4, "stored sg13g2_dfrbpq_1 high"), 4, "'high'");
  expect_refused(edited(4, "stored sg13g2_dfrbpq_1 2"), 4, "'2'");
}

TEST(AgingProfile, RefusesStoredStateOfUnlistedCell) {
  expect_refused(edited(4, "stored sg13g2_dfrbp_2 1"), 4, "not in cells");
}

TEST(AgingProfile, RefusesCellWithoutStoredState) {
  expect_refused(edited(4, ""), 9, "no stored state for cell sg13g2_dfrbpq_1");
  EXPECT_NO_THROW(read_profile(edited(4, "stored * 0")));
}

}  // namespace
}  // namespace fl::aging
