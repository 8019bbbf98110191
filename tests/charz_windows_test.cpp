#include "characterize/windows.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "characterize/cell.hpp"
#include "liberty/parser.hpp"

namespace fs = std::filesystem;

namespace fl::charz {
namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// a made-up flip-flop, tiny_dff, with D against CLK; tables in the library's time unit
struct Grid {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;
  std::string template_name = "tiny_constraint";
};

std::string list(const std::vector<double>& numbers) {
  std::string text;
  char number[32];
  for (double value : numbers) {
    std::snprintf(number, sizeof number, "%.10g", value);
    text += (text.empty() ? "" : ", ") + std::string(number);
  }
  return text;
}

std::string table(const std::string& kind, const Grid& grid) {
  std::string text = "        " + kind + " (" + grid.template_name + ") {\n";
  text += "          index_1 (\"" + list(grid.index_1) + "\");\n";
  if (!grid.index_2.empty()) text += "          index_2 (\"" + list(grid.index_2) + "\");\n";
  text += "          values (";
  for (size_t row = 0; row < grid.values.size(); ++row)
    text += (row ? ", " : "") + std::string("\"") + list(grid.values[row]) + "\"";
  return text + ");\n        }\n";
}

std::string timing(const std::string& type, const std::string& tables, const std::string& related = "CLK") {
  return "      timing () {\n        related_pin : \"" + related + "\";\n        timing_type : " + type + ";\n" + tables +
         "      }\n";
}

std::string library(const std::string& d_timings, const std::string& time_unit = "1ns") {
  std::string text = "library (tiny) {\n";
  if (!time_unit.empty()) text += "  time_unit : \"" + time_unit + "\";\n";
  text +=
      "  lu_table_template (tiny_constraint) {\n"
      "    variable_1 : constrained_pin_transition;\n"
      "    variable_2 : related_pin_transition;\n"
      "    index_1 (\"0.02, 1.3\");\n"
      "    index_2 (\"0.02, 1.3\");\n"
      "  }\n"
      "  lu_table_template (tiny_one_axis) {\n"
      "    variable_1 : constrained_pin_transition;\n"
      "    index_1 (\"0.02, 1.3\");\n"
      "  }\n"
      "  cell (tiny_dff) {\n"
      "    pin (D) {\n"
      "      direction : input;\n" +
      d_timings +
      "    }\n"
      "    pin (CLK) {\n"
      "      direction : input;\n"
      "      clock : true;\n"
      "    }\n"
      "  }\n"
      "}\n";
  return text;
}

std::string setup_hold(const Grid& setup, const Grid& hold, const std::string& kind = "rise_constraint") {
  return timing("setup_rising", table(kind, setup)) + timing("hold_rising", table(kind, hold));
}

std::vector<WindowPair> check(const std::string& text) {
  return check_windows(liberty::parse_string(text, "tiny_dff.lib"));
}

std::string failure(const std::string& text) {
  try {
    check(text);
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

// tiny_dff.lib in a folder of the test's own, since ctest runs the tests side by side
fs::path written(const std::string& test, const std::string& text) {
  fs::path folder = fs::path(FL_BINARY_DIR) / "test-run" / "windows" / test;
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::path file = folder / "tiny_dff.lib";
  std::ofstream(file) << text;
  return file;
}

std::string file_failure(const std::vector<fs::path>& libraries, const std::vector<std::string>& cells = {}) {
  try {
    check_windows(libraries, cells);
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

bool names_line(const std::string& message, const std::string& file) {
  return std::regex_search(message, std::regex(file + ":[0-9]+: "));
}

// 2 by 2 in ns: setup 0.1 everywhere, hold -0.1 but at the last point
std::string one_window(double last_hold) {
  Grid setup{{0.02, 1.3}, {0.02, 1.3}, {{0.1, 0.1}, {0.1, 0.1}}};
  Grid hold{{0.02, 1.3}, {0.02, 1.3}, {{-0.09, -0.09}, {-0.09, last_hold}}};
  return library(setup_hold(setup, hold));
}

// limit

TEST(WindowsLimit, JustPastTheToleranceIsAFinding) {
  auto pairs = check(one_window(-0.10026));
  ASSERT_EQ(pairs.size(), 1u);
  ASSERT_EQ(pairs[0].findings.size(), 1u);
  const auto& finding = pairs[0].findings[0];
  EXPECT_NEAR(finding.window(), -0.26 * ps, 1e-6 * ps);
  EXPECT_NEAR(finding.index_1, 1.3 * ns, 1e-6 * ps);
  EXPECT_NEAR(finding.index_2, 1.3 * ns, 1e-6 * ps);
  EXPECT_NEAR(finding.first, 0.1 * ns, 1e-6 * ps);
  EXPECT_NEAR(finding.second, -0.10026 * ns, 1e-6 * ps);
  EXPECT_EQ(pairs[0].shared_points, 4);
}

TEST(WindowsLimit, JustInsideTheToleranceIsNot) {
  auto pairs = check(one_window(-0.10024));
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_TRUE(pairs[0].findings.empty());
  EXPECT_NEAR(pairs[0].least.window(), -0.24 * ps, 1e-6 * ps);
}

TEST(WindowsLimit, PicosecondAndNanosecondLibrariesGiveTheSameFinding) {
  Grid setup{{20, 1300}, {20, 1300}, {{100, 100}, {100, 100}}};
  Grid hold{{20, 1300}, {20, 1300}, {{-90, -90}, {-90, -100.26}}};
  auto in_ps = check(library(setup_hold(setup, hold), "1ps"));
  auto in_ns = check(one_window(-0.10026));
  ASSERT_EQ(in_ps.size(), 1u);
  ASSERT_EQ(in_ps[0].findings.size(), 1u);
  ASSERT_EQ(in_ns[0].findings.size(), 1u);
  const auto& a = in_ps[0].findings[0];
  const auto& b = in_ns[0].findings[0];
  EXPECT_NEAR(a.window(), b.window(), 1e-6 * ps);
  EXPECT_NEAR(a.index_1, b.index_1, 1e-6 * ps);
  EXPECT_NEAR(a.index_2, b.index_2, 1e-6 * ps);

  // a 100 ps unit with the same numbers scaled
  Grid setup_100{{0.2, 13}, {0.2, 13}, {{1, 1}, {1, 1}}};
  Grid hold_100{{0.2, 13}, {0.2, 13}, {{-0.9, -0.9}, {-0.9, -1.0026}}};
  auto in_100ps = check(library(setup_hold(setup_100, hold_100), "100ps"));
  ASSERT_EQ(in_100ps[0].findings.size(), 1u);
  EXPECT_NEAR(in_100ps[0].findings[0].window(), b.window(), 1e-6 * ps);
}

// least window

// windows of -0.5 ps and -0.3 ps at the first and the last point, in either order
std::vector<WindowPair> two_negative(double first, double last) {
  Grid setup{{0.02, 1.3}, {0.02, 1.3}, {{0.1, 0.1}, {0.1, 0.1}}};
  Grid hold{{0.02, 1.3}, {0.02, 1.3}, {{-0.1 - first, -0.09}, {-0.09, -0.1 - last}}};
  return check(library(setup_hold(setup, hold)));
}

TEST(WindowsLeast, SmallerWindowFirstInTheTable) {
  auto pairs = two_negative(0.0005, 0.0003);
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_EQ(pairs[0].findings.size(), 2u);
  EXPECT_NEAR(pairs[0].least.window(), -0.5 * ps, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least.index_1, 0.02 * ns, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least.index_2, 0.02 * ns, 1e-6 * ps);
}

TEST(WindowsLeast, SmallerWindowSecondInTheTable) {
  auto pairs = two_negative(0.0003, 0.0005);
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_EQ(pairs[0].findings.size(), 2u);
  EXPECT_NEAR(pairs[0].least.window(), -0.5 * ps, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least.index_1, 1.3 * ns, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least.index_2, 1.3 * ns, 1e-6 * ps);
}

// Setup is flat at 0.1 ns on the corners alone; hold adds index_1 0.5 and 0.9, where the windows
// are `at_half` and `at_nine_tenths`. Neither point is shared, so neither is a finding.
std::vector<WindowPair> two_negative_between(double at_half, double at_nine_tenths) {
  Grid setup{{0.02, 1.3}, {0.02, 1.3}, {{0.1, 0.1}, {0.1, 0.1}}};
  Grid hold{{0.02, 0.5, 0.9, 1.3},
            {0.02, 1.3},
            {{-0.09, -0.09}, {-0.1 + at_half, -0.09}, {-0.1 + at_nine_tenths, -0.09}, {-0.09, -0.09}}};
  return check(library(setup_hold(setup, hold)));
}

TEST(WindowsLeast, SmallerInterpolatedWindowFirst) {
  auto pairs = two_negative_between(-0.0007, -0.0004);
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_TRUE(pairs[0].findings.empty());
  EXPECT_EQ(pairs[0].union_points, 8);
  EXPECT_NEAR(pairs[0].least_interpolated.window(), -0.7 * ps, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least_interpolated.index_1, 0.5 * ns, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least_interpolated.index_2, 0.02 * ns, 1e-6 * ps);
}

TEST(WindowsLeast, SmallerInterpolatedWindowSecond) {
  auto pairs = two_negative_between(-0.0004, -0.0007);
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_TRUE(pairs[0].findings.empty());
  EXPECT_NEAR(pairs[0].least_interpolated.window(), -0.7 * ps, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least_interpolated.index_1, 0.9 * ns, 1e-6 * ps);
  EXPECT_NEAR(pairs[0].least_interpolated.index_2, 0.02 * ns, 1e-6 * ps);
}

// grids

// Setup on 0.02, 0.5, 1.3 by 0.02, 0.2, 0.5, 1.3 and hold on 0.02, 0.5, 0.9, 1.3 by 0.02, 0.5,
// 1.1, 1.3 share 3 by 3 points, with windows of 10 to 15 ps, and their union has 4 by 5.
//
// Setup lacks index_1 0.9 and index_2 1.1, so at (0.9 ns, 1.1 ns) it is interpolated in its last
// interval of both axes, 0.5 to 1.3:
//   fractions     (0.9 - 0.5) / 0.8 = 0.5 and (1.1 - 0.5) / 0.8 = 0.75
//   corners       (0.5, 0.5) 0.060, (1.3, 0.5) 0.080, (0.5, 1.3) 0.100, (1.3, 1.3) 0.140 ns
//   interpolated  0.5 * 0.25 * 0.060 + 0.5 * 0.25 * 0.080 + 0.5 * 0.75 * 0.100 + 0.5 * 0.75 * 0.140
//               = 0.0075 + 0.0100 + 0.0375 + 0.0525 = 0.1075 ns
// Hold holds -0.110 ns there, so the window is -0.0025 ns, -2.5 ps: the least of the union, far
// below the tolerance, yet no finding.
TEST(WindowsGrids, OnlySharedPointsAreJudgedAndTheUnionIsInterpolated) {
  Grid setup{{0.02, 0.5, 1.3},
             {0.02, 0.2, 0.5, 1.3},
             {{0.030, 0.035, 0.040, 0.070}, {0.050, 0.055, 0.060, 0.100}, {0.070, 0.075, 0.080, 0.140}}};
  Grid hold{{0.02, 0.5, 0.9, 1.3},
            {0.02, 0.5, 1.1, 1.3},
            {{-0.020, -0.028, -0.050, -0.055},
             {-0.040, -0.047, -0.078, -0.086},
             {-0.050, -0.058, -0.110, -0.105},
             {-0.060, -0.069, -0.113, -0.125}}};
  auto pairs = check(library(setup_hold(setup, hold)));
  ASSERT_EQ(pairs.size(), 1u);
  const auto& pair = pairs[0];
  EXPECT_EQ(pair.shared_points, 9);
  EXPECT_EQ(pair.union_points, 20);
  EXPECT_TRUE(pair.findings.empty());
  EXPECT_NEAR(pair.least.window(), 10 * ps, 1e-6 * ps);

  const auto& least = pair.least_interpolated;
  EXPECT_NEAR(least.index_1, 0.9 * ns, 1e-6 * ps);
  EXPECT_NEAR(least.index_2, 1.1 * ns, 1e-6 * ps);
  EXPECT_NEAR(least.first, 0.1075 * ns, 1e-6 * ps);
  EXPECT_NEAR(least.second, -0.110 * ns, 1e-6 * ps);
  EXPECT_NEAR(least.window(), -2.5 * ps, 1e-6 * ps);
}

TEST(WindowsGrids, IndexValuesMatchWithinTheirSixthDigit) {
  Grid setup{{0.02, 1.3}, {0.02, 1.3}, {{0.1, 0.1}, {0.1, 0.1}}};
  Grid hold{{0.02, 1.3000004}, {0.0200000099, 1.3}, {{-0.09, -0.09}, {-0.09, -0.09}}};
  auto pairs = check(library(setup_hold(setup, hold)));
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_EQ(pairs[0].shared_points, 4);
  EXPECT_EQ(pairs[0].union_points, 4);
}

TEST(WindowsGrids, RecoveryAndRemovalPairLikeSetupAndHold) {
  Grid recovery{{0.02, 1.3}, {0.02, 1.3}, {{0.05, 0.05}, {0.05, 0.05}}};
  Grid removal{{0.02, 1.3}, {0.02, 1.3}, {{-0.04, -0.04}, {-0.04, -0.0503}}};
  auto pairs = check(library(timing("recovery_falling", table("fall_constraint", recovery)) +
                             timing("removal_falling", table("fall_constraint", removal))));
  ASSERT_EQ(pairs.size(), 1u);
  EXPECT_EQ(pairs[0].first_type, "recovery_falling");
  EXPECT_EQ(pairs[0].second_type, "removal_falling");
  EXPECT_EQ(pairs[0].table, "fall_constraint");
  ASSERT_EQ(pairs[0].findings.size(), 1u);
  EXPECT_NEAR(pairs[0].findings[0].window(), -0.3 * ps, 1e-6 * ps);
}

// refusals

const Grid kSetup{{0.02, 1.3}, {0.02, 1.3}, {{0.1, 0.1}, {0.1, 0.1}}};
const Grid kHold{{0.02, 1.3}, {0.02, 1.3}, {{-0.09, -0.09}, {-0.09, -0.09}}};

TEST(WindowsErrors, SetupWithoutHoldNamesFileAndLine) {
  auto message = failure(library(timing("setup_rising", table("rise_constraint", kSetup))));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("has no hold_rising"), std::string::npos) << message;
}

TEST(WindowsErrors, HoldAgainstAnotherClockIsNoPartner) {
  auto message = failure(library(timing("setup_rising", table("rise_constraint", kSetup)) +
                                 timing("hold_rising", table("rise_constraint", kHold), "GATE")));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("against CLK has no hold_rising"), std::string::npos) << message;
}

TEST(WindowsErrors, HoldWithoutSetup) {
  auto message = failure(library(timing("hold_rising", table("rise_constraint", kHold))));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("hold_rising of pin D against CLK has no setup_rising"), std::string::npos) << message;
}

TEST(WindowsErrors, TableKindMissingFromThePartner) {
  auto message = failure(library(timing("setup_rising", table("rise_constraint", kSetup) + table("fall_constraint", kSetup)) +
                                 timing("hold_rising", table("rise_constraint", kHold))));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("has no fall_constraint"), std::string::npos) << message;
}

TEST(WindowsErrors, NoSharedIndexPoint) {
  Grid hold{{0.04, 1.2}, {0.02, 1.3}, {{-0.09, -0.09}, {-0.09, -0.09}}};
  auto message = failure(library(setup_hold(kSetup, hold)));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("shares no index point"), std::string::npos) << message;
}

TEST(WindowsErrors, OneAxisAgainstTwo) {
  Grid hold{{0.02, 1.3}, {}, {{-0.09, -0.09}}, "tiny_one_axis"};
  auto message = failure(library(setup_hold(kSetup, hold)));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("has 2 axes, that of hold_rising at line"), std::string::npos) << message;
}

TEST(WindowsErrors, ValuesThatDoNotFitTheIndex) {
  Grid hold{{0.02, 1.3}, {0.02, 1.3}, {{-0.09, -0.09, -0.09}, {-0.09, -0.09, -0.09}}};
  auto message = failure(library(setup_hold(kSetup, hold)));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("index_2 has 2 points"), std::string::npos) << message;
}

TEST(WindowsErrors, LibraryWithoutTimeUnit) {
  auto message = failure(library(setup_hold(kSetup, kHold), ""));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("no time_unit"), std::string::npos) << message;
}

TEST(WindowsErrors, TimeUnitThatIsNoTime) {
  auto message = failure(library(setup_hold(kSetup, kHold), "1pf"));
  EXPECT_TRUE(names_line(message, "tiny_dff.lib")) << message;
  EXPECT_NE(message.find("is not a time"), std::string::npos) << message;
}

TEST(WindowsErrors, GarbledFileNamesFileAndLine) {
  std::string text = library(setup_hold(kSetup, kHold));
  text.erase(text.rfind('}'));
  auto file = written("garbled", text);
  auto message = file_failure({file});
  EXPECT_TRUE(names_line(message, file.string())) << message;
}

TEST(WindowsErrors, MissingFileAndCell) {
  auto missing = fs::path(FL_BINARY_DIR) / "test-run" / "windows" / "absent.lib";
  auto message = file_failure({missing});
  EXPECT_NE(message.find(missing.string() + ": no such file"), std::string::npos) << message;

  auto file = written("missing-cell", library(setup_hold(kSetup, kHold)));
  message = file_failure({file.parent_path()}, {"other_dff"});
  EXPECT_NE(message.find("no library other_dff.lib"), std::string::npos) << message;

  try {
    check_windows(liberty::parse_file(file), {"other_dff"});
    ADD_FAILURE() << "a cell the library lacks was accepted";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), file.string() + ": no cell other_dff");
  }
}

TEST(WindowsErrors, RunWithoutAnyPair) {
  auto file = written("no-pair", library(""));
  auto message = file_failure({file});
  EXPECT_NE(message.find("no setup/hold or recovery/removal pair"), std::string::npos) << message;
}

// report

TEST(WindowsReport, FindingFailsWithItsLine) {
  auto file = written("finding", one_window(-0.10026));
  std::ostringstream out;
  EXPECT_EQ(run_windows({file}, {"tiny_dff"}, out), 1);
  std::string text = out.str();
  EXPECT_NE(text.find("tiny_dff D against CLK setup_rising/hold_rising rise_constraint: 4 shared points, least -0.260 ps"
                      " at (1300 ps, 1300 ps)"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("finding: " + file.string() + ":"), std::string::npos) << text;
  EXPECT_NE(text.find("= -0.260 ps, below -0.250 ps"), std::string::npos) << text;
  EXPECT_EQ(text.substr(text.rfind("windows check")), "windows check: FAIL\n");
}

TEST(WindowsReport, NoFindingPasses) {
  auto file = written("pass", one_window(-0.10024));
  std::ostringstream out;
  EXPECT_EQ(run_windows({file.parent_path()}, {}, out), 0);
  EXPECT_EQ(out.str().find("finding"), std::string::npos) << out.str();
  EXPECT_EQ(out.str().substr(out.str().rfind("windows check")), "windows check: PASS\n");
}

}  // namespace
}  // namespace fl::charz
