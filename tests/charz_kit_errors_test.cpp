#include "characterize/kit_errors.hpp"

#include <gtest/gtest.h>

#include "command_support.hpp"

#include <array>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "characterize/cell.hpp"

namespace fs = std::filesystem;

namespace fl::charz {
namespace {

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases/kit_errors";

const KitErrorClass& find_class(const std::vector<KitErrorClass>& classes, const std::string& cell,
                                const std::string& name) {
  for (const auto& summary : classes)
    if (summary.cell == cell && summary.name == name) return summary;
  throw Error("no class " + cell + " " + name);
}

std::array<int, kErrorBins> bins(std::initializer_list<std::pair<int, int>> filled) {
  std::array<int, kErrorBins> counts{};
  for (const auto& [bin, count] : filled) counts[bin] = count;
  return counts;
}

std::string failure(const fs::path& csv) {
  try {
    read_kit_errors(csv);
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

std::string printed() {
  std::ostringstream out;
  print_kit_errors(out, "good.csv", summarize_kit_errors(read_kit_errors(kCases / "good.csv")));
  return out.str();
}

// parsing

TEST(KitErrorsParse, ReadsEveryRowWithItsLine) {
  auto entries = read_kit_errors(kCases / "good.csv");
  ASSERT_EQ(entries.size(), 21u);
  EXPECT_EQ(entries[0].cell, "sg13g2_dfrbpq_1");
  EXPECT_EQ(entries[0].arc, "CLK-Q");
  EXPECT_EQ(entries[0].timing_type, "rising_edge");
  EXPECT_EQ(entries[0].table, "cell_rise");
  EXPECT_EQ(entries[0].index, "0 0");
  EXPECT_DOUBLE_EQ(entries[0].own_ps, 101);
  EXPECT_DOUBLE_EQ(entries[0].kit_ps, 100);
  EXPECT_EQ(entries[0].line, 2);
  EXPECT_DOUBLE_EQ(entries[17].own_ps, -2);
  EXPECT_EQ(entries[20].line, 22);
}

TEST(KitErrorsParse, AcceptsTheSignoffToolsCrLf) {
  std::istringstream in(
      "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n"
      "sg13g2_dfrbpq_1,CLK-Q,rising_edge,cell_fall,0 0,141.405,154.285\r\n");
  auto entries = parse_kit_errors(in, "crlf.csv");
  ASSERT_EQ(entries.size(), 1u);
  EXPECT_DOUBLE_EQ(entries[0].kit_ps, 154.285);
}

TEST(KitErrorsParse, SignedPercentOfTheKitMagnitude) {
  KitEntry entry;
  entry.own_ps = -2;
  entry.kit_ps = -1;
  EXPECT_DOUBLE_EQ(error_percent(entry), -100);
  entry.own_ps = 0;
  EXPECT_DOUBLE_EQ(error_percent(entry), 100);
}

// summaries, computed by hand from good.csv

TEST(KitErrorsSummary, DelayClassOfTenEntries) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  const auto& delay = find_class(classes, "sg13g2_dfrbpq_1", "delay CLK-Q rising_edge");
  // |error| sorted: 1 2 2.5 4.99 5 5.01 10 12 25 30; |own - kit| sorted: 0.5 1 1 4.99 6 10 10.02 25 30 60
  EXPECT_EQ(delay.count, 10);
  EXPECT_NEAR(delay.median_percent, 5, 1e-9);
  EXPECT_NEAR(delay.p90_percent, 25, 1e-9);
  EXPECT_NEAR(delay.worst_percent, -30, 1e-9);
  EXPECT_NEAR(delay.median_ps, 6, 1e-9);
}

TEST(KitErrorsSummary, BinsEitherSideOfFivePercent) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  // 4.99 % in [0,5), 5.01 % and exactly 5 % in [5,10), exactly 10 % in [10,15)
  EXPECT_EQ(find_class(classes, "sg13g2_dfrbpq_1", "delay CLK-Q rising_edge").bins,
            bins({{0, 4}, {1, 2}, {2, 2}, {5, 1}, {6, 1}}));
}

TEST(KitErrorsSummary, WorstKeepsItsSignWhicheverComesFirst) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  // +25 then -30
  EXPECT_NEAR(find_class(classes, "sg13g2_dfrbpq_1", "delay CLK-Q rising_edge").worst_percent, -30, 1e-9);
  // -25 then +30
  EXPECT_NEAR(find_class(classes, "sg13g2_dfrbpq_1", "slew CLK-Q rising_edge").worst_percent, 30, 1e-9);
  // -25 then +10
  EXPECT_NEAR(find_class(classes, "sg13g2_dlhrq_1", "setup").worst_percent, -25, 1e-9);
}

TEST(KitErrorsSummary, SlewClassOfThreeEntries) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  const auto& slew = find_class(classes, "sg13g2_dfrbpq_1", "slew CLK-Q rising_edge");
  EXPECT_EQ(slew.count, 3);
  EXPECT_NEAR(slew.median_percent, 25, 1e-9);
  EXPECT_NEAR(slew.p90_percent, 30, 1e-9);
  EXPECT_NEAR(slew.median_ps, 10, 1e-9);
  EXPECT_EQ(slew.bins, bins({{4, 1}, {5, 1}, {6, 1}}));
}

TEST(KitErrorsSummary, ConstraintsNearZeroFillTheLastBin) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  const auto& setup = find_class(classes, "sg13g2_dfrbpq_1", "setup");
  // |error| sorted: 0 14.39 100 200; |own - kit| sorted: 0 1 2 5.9
  EXPECT_EQ(setup.count, 4);
  EXPECT_NEAR(setup.median_percent, 100 * 5.9 / 41, 1e-9);
  EXPECT_NEAR(setup.p90_percent, 200, 1e-9);
  EXPECT_NEAR(setup.worst_percent, 200, 1e-9);
  EXPECT_NEAR(setup.median_ps, 1, 1e-9);
  EXPECT_EQ(setup.bins, bins({{0, 1}, {2, 1}, {20, 2}}));
}

TEST(KitErrorsSummary, EvenCountTakesTheLowerMiddle) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  const auto& setup = find_class(classes, "sg13g2_dlhrq_1", "setup");
  EXPECT_EQ(setup.count, 2);
  EXPECT_NEAR(setup.median_percent, 10, 1e-9);
  EXPECT_NEAR(setup.p90_percent, 25, 1e-9);
  EXPECT_NEAR(setup.median_ps, 4, 1e-9);
}

TEST(KitErrorsSummary, SingleEntryClasses) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  const auto& hold = find_class(classes, "sg13g2_dfrbpq_1", "hold");
  EXPECT_EQ(hold.count, 1);
  EXPECT_NEAR(hold.median_percent, 25, 1e-9);
  EXPECT_NEAR(hold.p90_percent, 25, 1e-9);
  EXPECT_NEAR(hold.worst_percent, 25, 1e-9);
  EXPECT_NEAR(hold.median_ps, 2, 1e-9);
  const auto& pulse = find_class(classes, "sg13g2_dlhrq_1", "min_pulse_width");
  EXPECT_NEAR(pulse.worst_percent, -100 * 11.7 / 131.9, 1e-9);
  EXPECT_NEAR(pulse.median_ps, 11.7, 1e-9);
  EXPECT_EQ(pulse.bins, bins({{1, 1}}));
}

TEST(KitErrorsSummary, ClassesInCellThenKindOrder) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "good.csv"));
  std::vector<std::string> names;
  for (const auto& summary : classes) names.push_back(summary.cell + " " + summary.name);
  EXPECT_EQ(names, (std::vector<std::string>{"sg13g2_dfrbpq_1 delay CLK-Q rising_edge",
                                             "sg13g2_dfrbpq_1 slew CLK-Q rising_edge", "sg13g2_dfrbpq_1 setup",
                                             "sg13g2_dfrbpq_1 hold", "sg13g2_dlhrq_1 setup",
                                             "sg13g2_dlhrq_1 min_pulse_width"}));
}

TEST(KitErrorsSummary, SetAgainstResetInClassesOfTheirOwn) {
  auto classes = summarize_kit_errors(read_kit_errors(kCases / "non_seq.csv"));
  std::vector<std::string> names;
  for (const auto& summary : classes) names.push_back(summary.name);
  EXPECT_EQ(names, (std::vector<std::string>{"setup", "non_seq_setup", "non_seq_hold"}));
  // 10 % under and 30 % over the kit: the median takes the lower middle, the worst keeps its sign
  const auto& setup = find_class(classes, "sg13g2_sdfbbp_1", "non_seq_setup");
  EXPECT_EQ(setup.count, 2);
  EXPECT_NEAR(setup.median_percent, 10, 1e-9);
  EXPECT_NEAR(setup.worst_percent, 30, 1e-9);
  const auto& hold = find_class(classes, "sg13g2_sdfbbp_1", "non_seq_hold");
  EXPECT_NEAR(hold.worst_percent, 12.5, 1e-9);
  EXPECT_NEAR(hold.median_ps, 10, 1e-9);
}

// printing

TEST(KitErrorsPrint, RowsCarryTheHandFigures) {
  auto text = printed();
  EXPECT_TRUE(std::regex_search(
      text, std::regex("\nsg13g2_dfrbpq_1 +delay CLK-Q rising_edge +10 +5\\.00 +25\\.00 +-30\\.00 +6\\.00\n")))
      << text;
  EXPECT_TRUE(std::regex_search(
      text, std::regex("\nsg13g2_dfrbpq_1 +slew CLK-Q rising_edge +3 +25\\.00 +30\\.00 +\\+30\\.00 +10\\.00\n")))
      << text;
  EXPECT_TRUE(
      std::regex_search(text, std::regex("\nsg13g2_dfrbpq_1 +setup +4 +14\\.39 +200\\.00 +\\+200\\.00 +1\\.00\n")))
      << text;
}

TEST(KitErrorsPrint, HistogramsListNonEmptyBins) {
  auto text = printed();
  EXPECT_TRUE(std::regex_search(text, std::regex("\nsg13g2_dfrbpq_1 +delay CLK-Q rising_edge +\\[0,5\\) 4  \\[5,10\\) 2  "
                                                 "\\[10,15\\) 2  \\[25,30\\) 1  \\[30,35\\) 1\n")))
      << text;
  EXPECT_TRUE(std::regex_search(text, std::regex("\nsg13g2_dfrbpq_1 +setup +\\[0,5\\) 1  \\[10,15\\) 1  >=100 2\n")))
      << text;
}

TEST(KitErrorsPrint, TableRowsShareOneWidth) {
  std::istringstream in(printed());
  std::string line;
  std::vector<size_t> widths;
  while (std::getline(in, line) && line.rfind("cell ", 0) != 0) continue;
  widths.push_back(line.size());
  while (std::getline(in, line) && !line.empty()) widths.push_back(line.size());
  ASSERT_EQ(widths.size(), 7u);
  for (size_t width : widths) EXPECT_EQ(width, widths.front());
}

// failures name the file, and the line where there is one

TEST(KitErrorsFailure, MissingFile) {
  auto message = failure(kCases / "absent.csv");
  EXPECT_NE(message.find("absent.csv: no such file"), std::string::npos) << message;
}

TEST(KitErrorsFailure, FolderIsNotAFile) {
  auto message = failure(kCases);
  EXPECT_NE(message.find("kit_errors: not a regular file"), std::string::npos) << message;
}

TEST(KitErrorsFailure, EmptyFile) {
  auto message = failure(kCases / "empty.csv");
  EXPECT_NE(message.find("empty.csv: empty file, no header"), std::string::npos) << message;
}

TEST(KitErrorsFailure, HeaderOtherThanTheSignoffTools) {
  auto message = failure(kCases / "header_wrong.csv");
  EXPECT_NE(message.find("header_wrong.csv:1: header is not"), std::string::npos) << message;
}

TEST(KitErrorsFailure, HeaderWithTrailingSpace) {
  std::istringstream in("cell,arc,timing_type,table,index,own_ps,kit_ps \n");
  EXPECT_THROW(parse_kit_errors(in, "spaced.csv"), Error);
}

TEST(KitErrorsFailure, RowWithTooFewFields) {
  auto message = failure(kCases / "fields_short.csv");
  EXPECT_NE(message.find("fields_short.csv:3: 6 fields, not 7"), std::string::npos) << message;
}

TEST(KitErrorsFailure, RowWithTooManyFields) {
  auto message = failure(kCases / "fields_long.csv");
  EXPECT_NE(message.find("fields_long.csv:2: 8 fields, not 7"), std::string::npos) << message;
}

TEST(KitErrorsFailure, BlankLineIsNotSkipped) {
  auto message = failure(kCases / "blank_line.csv");
  EXPECT_NE(message.find("blank_line.csv:3: 0 fields, not 7"), std::string::npos) << message;
}

TEST(KitErrorsFailure, OwnNotANumber) {
  auto message = failure(kCases / "own_not_number.csv");
  EXPECT_NE(message.find("own_not_number.csv:3: own_ps '102ps' is not a number"), std::string::npos) << message;
}

TEST(KitErrorsFailure, KitEmpty) {
  auto message = failure(kCases / "kit_empty.csv");
  EXPECT_NE(message.find("kit_empty.csv:2: kit_ps '' is not a number"), std::string::npos) << message;
}

TEST(KitErrorsFailure, OwnNaN) {
  auto message = failure(kCases / "own_nan.csv");
  EXPECT_NE(message.find("own_nan.csv:3: own_ps 'nan' is not a finite number"), std::string::npos) << message;
}

TEST(KitErrorsFailure, KitInfinite) {
  auto message = failure(kCases / "kit_inf.csv");
  EXPECT_NE(message.find("kit_inf.csv:2: kit_ps 'inf' is not a finite number"), std::string::npos) << message;
}

TEST(KitErrorsFailure, OwnOutOfRange) {
  auto message = failure(kCases / "own_overflow.csv");
  EXPECT_NE(message.find("own_overflow.csv:2: own_ps '1e999' is not a finite number"), std::string::npos) << message;
}

TEST(KitErrorsFailure, UnknownTable) {
  auto message = failure(kCases / "table_unknown.csv");
  EXPECT_NE(message.find("table_unknown.csv:3: unknown table 'cell_rise_power'"), std::string::npos) << message;
}

TEST(KitErrorsFailure, UnknownTimingType) {
  auto message = failure(kCases / "timing_type_unknown.csv");
  EXPECT_NE(message.find("timing_type_unknown.csv:2: unknown timing_type 'skew_rising'"), std::string::npos)
      << message;
}

TEST(KitErrorsFailure, DelayTableUnderAConstraint) {
  auto message = failure(kCases / "table_of_other_type.csv");
  EXPECT_NE(message.find("table_of_other_type.csv:2: table cell_rise does not belong to timing_type setup_rising"),
            std::string::npos)
      << message;
}

TEST(KitErrorsFailure, DelayTableUnderANonSequentialCheck) {
  auto message = failure(kCases / "non_seq_delay_table.csv");
  EXPECT_NE(message.find("non_seq_delay_table.csv:2: table cell_rise does not belong to timing_type non_seq_hold_rising"),
            std::string::npos)
      << message;
}

TEST(KitErrorsFailure, KitZeroLeavesThePercentUndefined) {
  auto message = failure(kCases / "kit_zero.csv");
  EXPECT_NE(message.find("kit_zero.csv:3: kit_ps is 0, so the percent error is undefined"), std::string::npos)
      << message;
}

TEST(KitErrorsFailure, HeaderOnly) {
  auto message = failure(kCases / "header_only.csv");
  EXPECT_NE(message.find("header_only.csv: no data rows"), std::string::npos) << message;
}

// the built command

using test::Outcome;

Outcome run(const std::string& arguments) {
  return test::run_command(std::string(FL_BINARY_DIR) + "/forecastlib kiterrors " + arguments);
}

TEST(KitErrorsCommand, PrintsTheReportAndExitsZero) {
  auto outcome = run((kCases / "good.csv").string() + " 2>/dev/null");
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(std::regex_search(outcome.output, std::regex("\nsg13g2_dlhrq_1 +min_pulse_width +1 +8\\.87 ")))
      << outcome.output;
  EXPECT_NE(outcome.output.find(">=100 2"), std::string::npos) << outcome.output;
}

TEST(KitErrorsCommand, MissingFileFailsWithOneLineOnStderr) {
  auto csv = (kCases / "absent.csv").string();
  // stderr into the pipe, stdout thrown away
  auto outcome = run(csv + " 2>&1 >/dev/null");
  EXPECT_NE(outcome.status, 0);
  EXPECT_EQ(outcome.output, "forecastlib: " + csv + ": no such file\n");
}

}  // namespace
}  // namespace fl::charz
