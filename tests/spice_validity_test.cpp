#include <filesystem>
#include <fstream>
#include <sstream>

#include <gmock/gmock.h>
#include <gtest/gtest.h>

#include "spice/session.hpp"
#include "spice_support.hpp"
#include "spice/validity.hpp"

using namespace fl::spice;
using namespace fl::spice::test_support;
namespace fs = std::filesystem;

namespace {

WorkerOptions options_for(const std::string& name, bool reload_per_point = false) {
  auto options = worker_options("validity-" + name);
  options.reload_per_point = reload_per_point;
  return options;
}

// the SimulationError of a run, with its message and failed deck checked
SimulationError run_failure(Session& session, const Point& point) {
  try {
    session.run(point);
  } catch (const SimulationError& error) {
    EXPECT_FALSE(error.deck_path.empty());
    EXPECT_TRUE(fs::exists(error.deck_path)) << error.deck_path;
    return error;
  }
  ADD_FAILURE() << "the run gave a waveform";
  return SimulationError("none");
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace

TEST(SpiceValidity, EveryPatternMatchesInAnyCase) {
  for (const auto& pattern : error_patterns()) {
    std::string upper = pattern;
    for (auto& c : upper) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    auto found = find_error_line({"Circuit: * rc", "something " + upper + " here"});
    ASSERT_TRUE(found.has_value()) << pattern;
    EXPECT_EQ(*found, "something " + upper + " here");
  }
}

TEST(SpiceValidity, OrdinaryLinesPass) {
  EXPECT_FALSE(find_error_line({"Note: No compatibility mode selected!", "Circuit: * rc low-pass",
                                "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                                "Using SPARSE 1.3 as Direct Linear Solver", "No. of Data Rows : 413",
                                "Reset re-loads circuit * rc", "tran: 36.1%"})
                   .has_value());
  EXPECT_FALSE(find_error_line({}).has_value());
}

TEST(SpiceValidity, TitleEchoIsPassedOver) {
  EXPECT_FALSE(find_error_line({"Circuit: * error path, abort branch", "Reset re-loads circuit * error path"}).has_value());
  EXPECT_EQ(find_error_line({"Circuit: * error path", " Circuit: * error path"}), " Circuit: * error path");
  EXPECT_EQ(find_error_line({"Error: circuit not parsed."}), "Error: circuit not parsed.");
}

TEST(SpiceValidity, FirstErrorLineIsKept) {
  EXPECT_EQ(find_error_line({"ok", "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted"}),
            "doAnalyses: TRAN:  Timestep too small");
  EXPECT_EQ(find_error_line({"tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small"}),
            "tran simulation(s) aborted");
}

TEST(SpiceValidity, StopTimeWithinOnePartPerMillion) {
  double stop = 2e-9;
  EXPECT_TRUE(reached_stop_time(stop, stop));
  EXPECT_TRUE(reached_stop_time(stop * (1 - kStopTimeTolerance), stop));
  EXPECT_FALSE(reached_stop_time(stop * (1 - 2 * kStopTimeTolerance), stop));
  EXPECT_FALSE(reached_stop_time(1e-9, stop));
  EXPECT_FALSE(reached_stop_time(stop, 0));
  EXPECT_FALSE(reached_stop_time(NAN, stop));
}

TEST(SpiceValidity, AbortedTransientFailsAfterTwoRetries) {
  for (bool reload : {false, true}) {
    Session session(options_for(reload ? "abort-reload" : "abort", reload));
    session.load(case_deck("timestep_abort.sp"));
    SimulationError error = run_failure(session, tran(2e-9, 5e-12));
    EXPECT_THAT(lower(error.what()), testing::HasSubstr("timestep too small"));
    EXPECT_THAT(error.what(), testing::HasSubstr("3 attempts"));
    EXPECT_EQ(session.counts().runs, 1);
    EXPECT_EQ(session.counts().retries, kMaxRetries);

    // the written deck repeats the last attempt, at a quarter of a quarter of the step
    std::ifstream deck(error.deck_path);
    std::stringstream text;
    text << deck.rdbuf();
    EXPECT_THAT(text.str(), testing::HasSubstr("tran 1e-12 2e-09 0 3.125e-13"));
    EXPECT_THAT(text.str(), testing::HasSubstr("* failed: "));
    EXPECT_THAT(text.str(), testing::StartsWith("* after tflip"));
  }
}

TEST(SpiceValidity, RunBeforeTheFlipPasses) {
  Session session(options_for("before-flip"));
  session.load(case_deck("timestep_abort.sp"));
  Waveform waveform = session.run(tran(0.9e-9, 5e-12));
  EXPECT_NEAR(waveform.time.back(), 0.9e-9, 1e-21);
  EXPECT_EQ(session.counts().retries, 0);
}

TEST(SpiceValidity, ErrorLineInTheLogFailsACompleteRun) {
  Session session(options_for("error-line"));
  session.load(case_deck("rc.sp"));
  SimulationError error = run_failure(session, tran(1e-9, 5e-12, {{"nosuch", 1}}));
  EXPECT_THAT(error.what(), testing::HasSubstr("parameter 'nosuch' not found"));
  EXPECT_EQ(session.counts().retries, 0);

  Session reload(options_for("error-line-reload", true));
  reload.load(case_deck("rc.sp"));
  EXPECT_THAT(run_failure(reload, tran(1e-9, 5e-12, {{"nosuch", 1}})).what(),
              testing::HasSubstr("'nosuch' has no .param line"));
}

TEST(SpiceValidity, IgnoredInitialConditionFailsTheDeck) {
  Session session(options_for("ic"));
  session.load(case_deck("ic_on_missing_node.sp"));
  EXPECT_THAT(run_failure(session, tran(1e-9, 5e-12)).what(), testing::HasSubstr("IC on non-existent node"));
}

TEST(SpiceValidity, MissingIncludeFailsTheJob) {
  for (bool reload : {false, true}) {
    Session session(options_for(reload ? "include-reload" : "include", reload));
    session.load(case_deck("missing_include.sp"));
    SimulationError error = run_failure(session, tran(1e-9, 5e-12));
    EXPECT_THAT(error.what(), testing::HasSubstr("spice_test_file_that_does_not_exist.inc"));
    EXPECT_EQ(session.counts().retries, 0);
  }
}

TEST(SpiceValidity, EmptyPlotFails) {
  Session session(options_for("empty"));
  session.load(case_deck("empty_plot.sp"));
  EXPECT_THAT(run_failure(session, tran(1e-9, 5e-12)).what(), testing::HasSubstr("empty plot"));
}

TEST(SpiceValidity, TitleWithErrorWordsRuns) {
  Session session(options_for("title"));
  session.load("* error and abort: not found\nV1 a 0 1\nR1 a 0 1k\n.end\n");
  EXPECT_NEAR(session.run(tran(1e-10, 5e-12)).time.back(), 1e-10, 1e-22);
}

TEST(SpiceValidity, OperatingPointOfAnUnsolvableCircuitFails) {
  Session session(options_for("op"));
  session.load("* two sources fight\nV1 a 0 1\nV2 a 0 2\n.end\n");
  Point point;
  point.analysis = Point::Analysis::Op;
  run_failure(session, point);
  EXPECT_EQ(session.counts().retries, 0);
}
