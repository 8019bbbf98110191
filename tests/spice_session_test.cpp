#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gmock/gmock.h>
#include <gtest/gtest.h>

#include "spice/progress.hpp"
#include "spice/session.hpp"
#include "spice_support.hpp"

using namespace fl::spice;
using namespace fl::spice::test_support;
namespace fs = std::filesystem;

namespace {

WorkerOptions options_for(const std::string& name) { return worker_options("session-" + name); }

double value_at(const Waveform& waveform, const std::string& name, double time) {
  const auto& values = waveform.at(name);
  auto after = std::lower_bound(waveform.time.begin(), waveform.time.end(), time);
  if (after == waveform.time.begin()) return values.front();
  if (after == waveform.time.end()) return values.back();
  std::size_t i = after - waveform.time.begin();
  double fraction = (time - waveform.time[i - 1]) / (waveform.time[i] - waveform.time[i - 1]);
  return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

void expect_same_waveform(const Waveform& first, const Waveform& second) {
  ASSERT_EQ(first.time.size(), second.time.size());
  for (std::size_t i = 0; i < first.time.size(); ++i)
    ASSERT_NEAR(first.time[i], second.time[i], 1e-9 * std::abs(first.time[i])) << "time point " << i;
  ASSERT_EQ(first.vectors.size(), second.vectors.size());
  for (const auto& [name, values] : first.vectors) {
    const auto& other = second.at(name);
    ASSERT_EQ(values.size(), other.size()) << name;
    double scale = 0;
    for (double value : values) scale = std::max(scale, std::abs(value));
    for (std::size_t i = 0; i < values.size(); ++i)
      ASSERT_NEAR(values[i], other[i], 1e-9 * scale) << name << " at point " << i;
  }
}

}  // namespace

TEST(SpiceSession, RcRunReachesStopTimeWithNamedVectors) {
  Session session(options_for("rc"));
  session.load(case_deck("rc.sp"));
  Waveform waveform = session.run(tran(2e-9, 5e-12));

  ASSERT_GT(waveform.time.size(), 100u);
  EXPECT_DOUBLE_EQ(waveform.time.front(), 0);
  EXPECT_NEAR(waveform.time.back(), 2e-9, 1e-21);
  EXPECT_THAT(waveform.vectors, testing::SizeIs(3));
  EXPECT_EQ(waveform.at("out").size(), waveform.time.size());
  EXPECT_EQ(waveform.at("x1.mid").size(), waveform.time.size());
  EXPECT_EQ(waveform.at("v1#branch").size(), waveform.time.size());

  // tau = 1 ns: 1 - exp(-2) at the end, within the 10 ps ramp's delay
  EXPECT_NEAR(waveform.at("out").back(), 1 - std::exp(-(2e-9 - 5e-12) / 1e-9), 2e-3);
  EXPECT_EQ(session.counts().runs, 1);
  EXPECT_EQ(session.counts().retries, 0);
}

TEST(SpiceSession, MissingVectorNamesThePresentOnes) {
  Session session(options_for("names"));
  session.load(case_deck("rc.sp"));
  Waveform waveform = session.run(tran(1e-10, 5e-12));
  try {
    waveform.at("y");
    FAIL() << "no exception";
  } catch (const std::out_of_range& error) {
    EXPECT_THAT(error.what(), testing::HasSubstr("'y'"));
    EXPECT_THAT(error.what(), testing::HasSubstr("out, v1#branch, x1.mid"));
  }
}

TEST(SpiceSession, AlterparamChangesTheResult) {
  Session session(options_for("alter"));
  session.load(case_deck("rc.sp"));
  Waveform small = session.run(tran(2e-9, 5e-12, {{"cval", 0.5e-12}}));
  Waveform large = session.run(tran(2e-9, 5e-12, {{"cval", 2e-12}}));
  Waveform slow_ramp = session.run(tran(2e-9, 5e-12, {{"cval", 0.5e-12}, {"v1", 0.5}}));

  EXPECT_NEAR(value_at(small, "out", 0.5e-9), 1 - std::exp(-0.5 / 0.5), 0.01);
  EXPECT_NEAR(value_at(large, "out", 0.5e-9), 1 - std::exp(-0.5 / 2.0), 0.01);
  EXPECT_NEAR(value_at(slow_ramp, "out", 0.5e-9), 0.5 * (1 - std::exp(-0.5 / 0.5)), 0.01);
}

TEST(SpiceSession, ParameterLeftOutReturnsToTheDeckValue) {
  Session session(options_for("stale"));
  session.load(case_deck("rc.sp"));
  session.run(tran(1e-9, 5e-12, {{"cval", 3e-12}}));
  Waveform after = session.run(tran(1e-9, 5e-12, {{"rval", 2e3}}));

  Session fresh(options_for("stale-fresh"));
  fresh.load(case_deck("rc.sp"));
  expect_same_waveform(after, fresh.run(tran(1e-9, 5e-12, {{"rval", 2e3}})));
}

TEST(SpiceSession, ReloadPerPointGivesTheSameWaveforms) {
  auto options = options_for("modes-alter");
  Session alter(options);
  options.run_root = fs::path(FL_BINARY_DIR) / "test-run" / "session-modes-reload";
  options.reload_per_point = true;
  Session reload(options);
  alter.load(case_deck("rc.sp"));
  reload.load(case_deck("rc.sp"));

  for (double cval : {1e-12, 2e-12, 0.7e-12}) {
    Point point = tran(2e-9, 5e-12, {{"cval", cval}, {"rval", 1.5e3}});
    expect_same_waveform(alter.run(point), reload.run(point));
  }
  Point plain = tran(2e-9, 5e-12);
  expect_same_waveform(alter.run(plain), reload.run(plain));
}

// alter moves a loaded circuit's source and capacitor without a reset, as the characteriser
// does between points; the same waveform comes from a fresh load with those values
TEST(SpiceSession, AlterMovesSourcesAndCapacitorsWithoutReset) {
  auto options = options_for("alter-commands");
  Session loaded(options);
  loaded.load(case_deck("rc.sp"));
  options.run_root = fs::path(FL_BINARY_DIR) / "test-run" / "session-alter-commands-reload";
  options.reload_per_point = true;
  Session reload(options);
  reload.load(case_deck("rc.sp"));

  for (double delay : {0.1e-9, 0.3e-9, 0.2e-9}) {
    Point point = tran(2e-9, 5e-12);
    point.alters = {"@v1[pwl] = [ 0 0 " + format_number(delay) + " 0 " + format_number(delay + 10e-12) + " 1 ]",
                    "c1 = 2e-12"};
    Waveform moved = loaded.run(point);
    EXPECT_NEAR(value_at(moved, "out", delay + 1e-9), 1 - std::exp(-0.5), 0.01) << delay;
    expect_same_waveform(moved, reload.run(point));
  }
  Point bad = tran(1e-9, 5e-12);
  bad.alters = {"@nosuch[pwl] = [ 0 0 1e-9 1 ]"};
  EXPECT_THROW(loaded.run(bad), SimulationError);
}

TEST(SpiceSession, KitInverterRunsInBothModes) {
  auto options = options_for("inverter");
  Session alter(options);
  options.run_root = fs::path(FL_BINARY_DIR) / "test-run" / "session-inverter-reload";
  options.reload_per_point = true;
  Session reload(options);
  alter.load(case_deck("inverter.sp"));
  reload.load(case_deck("inverter.sp"));

  Waveform light = alter.run(tran(2e-9, 5e-12, {{"cload", 5e-15}}));
  Waveform heavy = alter.run(tran(2e-9, 5e-12, {{"cload", 20e-15}}));
  EXPECT_NEAR(light.time.back(), 2e-9, 1e-21);
  EXPECT_NEAR(heavy.time.back(), 2e-9, 1e-21);
  EXPECT_NEAR(light.at("y").front(), 1.2, 1e-3);
  EXPECT_NEAR(light.at("y").back(), 0, 1e-3);

  // the heavier load falls later through half supply
  auto half_time = [](const Waveform& waveform) {
    const auto& y = waveform.at("y");
    for (std::size_t i = 1; i < y.size(); ++i)
      if (y[i - 1] > 0.6 && y[i] <= 0.6) return waveform.time[i];
    return -1.0;
  };
  EXPECT_GT(half_time(light), 200e-12);
  EXPECT_GT(half_time(heavy), half_time(light) + 5e-12);

  expect_same_waveform(heavy, reload.run(tran(2e-9, 5e-12, {{"cload", 20e-15}})));
}

TEST(SpiceSession, WorkerGetsTheKitNameFromTheOptions) {
  // the .spiceinit's osdi lines use $PDK, so a wrong PDK in the parent's environment must not reach ngspice
  const char* saved = std::getenv("PDK");
  std::string previous = saved ? saved : "";
  ::setenv("PDK", "nokit", 1);
  Session session(options_for("pdk"));
  session.load(case_deck("inverter.sp"));
  EXPECT_NO_THROW(session.run(tran(5e-10, 5e-12)));
  if (saved) {
    ::setenv("PDK", previous.c_str(), 1);
  } else {
    ::unsetenv("PDK");
  }
}

TEST(SpiceSession, StatusTextReachesTheProgressLine) {
  Session session(options_for("status"));
  std::ostringstream stream;
  Progress progress(stream, true);
  session.set_progress(&progress, "rc");
  session.load(case_deck("rc.sp"));
  // ngspice reports progress at most every 100 ms, so the run is made to last several times that
  session.run(tran(3e-9, 4e-14));
  progress.end();
  EXPECT_THAT(stream.str(), testing::HasSubstr("spice: rc 1 | tran: "));
}

TEST(SpiceSession, OperatingPointGivesOneValuePerVector) {
  Session session(options_for("op"));
  session.load(case_deck("rc.sp"));
  Point point;
  point.analysis = Point::Analysis::Op;
  point.params = {{"v0", 0.3}};
  Waveform waveform = session.run(point);

  EXPECT_TRUE(waveform.time.empty());
  ASSERT_THAT(waveform.at("out"), testing::SizeIs(1));
  EXPECT_NEAR(waveform.at("out")[0], 0.3, 1e-9);
  EXPECT_NEAR(waveform.at("x1.mid")[0], 0.3, 1e-9);
  EXPECT_NEAR(waveform.at("v1#branch")[0], 0, 1e-12);
}

TEST(SpiceSession, WithoutTheKitSpiceinitTheInverterFails) {
  auto options = options_for("no-osdi");
  options.spiceinit.clear();
  Session session(options);
  session.load(case_deck("inverter.sp"));
  try {
    session.run(tran(1e-9, 5e-12));
    FAIL() << "no exception";
  } catch (const SimulationError& error) {
    EXPECT_THAT(error.what(), testing::HasSubstr("Unknown model type psp103va"));
    EXPECT_TRUE(fs::exists(error.deck_path));
  }
}

TEST(SpiceSession, SpiceinitWithAMissingOsdiFileFailsAtStart) {
  fs::path folder = fs::path(FL_BINARY_DIR) / "test-run" / "session-bad-spiceinit-input";
  fs::create_directories(folder);
  {
    std::ofstream spiceinit(folder / ".spiceinit");
    spiceinit << "osdi '" << (folder / "missing.osdi").string() << "'\n";
  }
  auto options = options_for("bad-spiceinit");
  options.spiceinit = folder / ".spiceinit";
  Session session(options);
  EXPECT_THROW(session.ngspice_version(), SimulationError);
}

TEST(SpiceSession, VersionComesFromTheWorker) {
  Session session(options_for("version"));
  EXPECT_THAT(session.ngspice_version(), testing::StartsWith("ngspice-"));
  EXPECT_GT(session.pid(), 0);
  EXPECT_TRUE(fs::exists(session.run_folder() / ".spiceinit"));
}

TEST(SpiceSession, MissingWorkerExecutableIsNamed) {
  auto options = options_for("no-worker");
  options.worker_executable = fs::path(FL_BINARY_DIR) / "no-such-worker";
  Session session(options);
  session.load(case_deck("rc.sp"));
  try {
    session.run(tran(1e-10, 5e-12));
    FAIL() << "no exception";
  } catch (const std::runtime_error& error) {
    EXPECT_THAT(error.what(), testing::HasSubstr("no-such-worker"));
  }
}

TEST(SpiceSession, RunWithoutDeckOrWithBadPointIsRefused) {
  Session session(options_for("refused"));
  EXPECT_THROW(session.run(tran(1e-9, 5e-12)), std::logic_error);
  session.load(case_deck("rc.sp"));
  EXPECT_THROW(session.run(tran(0, 5e-12)), std::invalid_argument);
  EXPECT_THROW(session.run(tran(1e-9, 5e-12, {{"c val", 1}})), std::invalid_argument);
  EXPECT_THROW(session.run(tran(1e-9, 5e-12, {{"cval", NAN}})), std::invalid_argument);
  EXPECT_THROW(session.load("  \n"), std::invalid_argument);
}
