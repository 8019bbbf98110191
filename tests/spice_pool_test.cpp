#include <atomic>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include <gmock/gmock.h>
#include <gtest/gtest.h>

#include "spice/pool.hpp"
#include "spice_support.hpp"

using namespace fl::spice;
using namespace fl::spice::test_support;
namespace fs = std::filesystem;

namespace {

WorkerOptions options_for(const std::string& name) { return worker_options("pool-" + name); }

Point tran(std::map<std::string, double> params) {
  Point point;
  point.params = std::move(params);
  point.tstop = 2e-10;
  point.tmax = 5e-12;
  return point;
}

}  // namespace

TEST(SpicePool, EightTasksOnTwoWorkersAndTheFailureIsRethrown) {
  Pool pool(2, options_for("eight"));
  EXPECT_EQ(pool.jobs(), 2);
  std::string deck = case_deck("rc.sp");
  std::mutex mutex;
  std::set<int> pids;
  std::atomic<int> finished{0};
  std::vector<double> final_values(8, -1);

  std::vector<std::function<void(Session&)>> tasks;
  for (int task = 0; task < 8; ++task) {
    tasks.push_back([&, task](Session& session) {
      EXPECT_FALSE(session.loaded());
      session.load(deck);
      Waveform waveform = session.run(tran({{"cval", (1 + task) * 0.1e-12}}));
      final_values[task] = waveform.at("out").back();
      {
        std::lock_guard<std::mutex> lock(mutex);
        pids.insert(session.pid());
      }
      ++finished;
      if (task == 5) throw std::runtime_error("task 5 failed on purpose");
      // left loaded on purpose: the pool unloads it
    });
  }
  try {
    pool.run_all(tasks, "rc");
    FAIL() << "no exception";
  } catch (const std::runtime_error& error) {
    EXPECT_STREQ(error.what(), "task 5 failed on purpose");
  }
  EXPECT_EQ(finished, 8);
  EXPECT_EQ(pids.size(), 2u);
  EXPECT_EQ(pool.totals().runs, 8);
  for (int task = 1; task < 8; ++task) EXPECT_LT(final_values[task], final_values[task - 1]) << task;
}

TEST(SpicePool, LowestNumberedFailureIsRethrownWhateverFinishesFirst) {
  Pool pool(2, options_for("order"));
  for (bool early_first : {true, false}) {
    std::vector<std::function<void(Session&)>> tasks = {
        [&](Session&) {
          if (!early_first) std::this_thread::sleep_for(std::chrono::milliseconds(200));
          throw std::runtime_error("task 0");
        },
        [&](Session&) {
          if (early_first) std::this_thread::sleep_for(std::chrono::milliseconds(200));
          throw std::runtime_error("task 1");
        },
    };
    try {
      pool.run_all(tasks, "order");
      FAIL() << "no exception";
    } catch (const std::runtime_error& error) {
      EXPECT_STREQ(error.what(), "task 0");
    }
  }
}

TEST(SpicePool, SimulationFailureReachesTheCaller) {
  Pool pool(2, options_for("failure"));
  std::vector<std::function<void(Session&)>> tasks;
  for (int task = 0; task < 3; ++task) {
    tasks.push_back([task](Session& session) {
      session.load(case_deck(task == 1 ? "timestep_abort.sp" : "rc.sp"));
      Point point = tran({});
      point.tstop = 2e-9;
      session.run(point);
    });
  }
  EXPECT_THROW(pool.run_all(tasks, "mixed"), SimulationError);
  EXPECT_EQ(pool.totals().runs, 3);
  EXPECT_EQ(pool.totals().retries, 2);
}

TEST(SpicePool, NoTasksAndDefaultJobCount) {
  Pool pool(0, options_for("default"));
  EXPECT_EQ(pool.jobs(), static_cast<int>(std::max(1u, std::thread::hardware_concurrency())));
  EXPECT_NO_THROW(pool.run_all({}, "none"));
  EXPECT_EQ(pool.totals().runs, 0);
}

TEST(SpiceProgress, PipeGetsOneLineEveryTwoHundredRuns) {
  std::ostringstream stream;
  Progress progress(stream, false);
  progress.status("tran: 36.1%");
  for (int run = 0; run < 199; ++run) progress.finished("delay", true);
  EXPECT_EQ(stream.str(), "");
  progress.finished("setup", false);
  EXPECT_EQ(stream.str(), "spice: delay 199 setup 1 (1 failed)\n");
  for (int run = 0; run < 399; ++run) progress.finished("delay", true);
  progress.end();
  EXPECT_EQ(stream.str(), "spice: delay 199 setup 1 (1 failed)\nspice: delay 399 setup 1 (1 failed)\n");
}

TEST(SpiceProgress, TerminalLineIsRedrawnInPlace) {
  std::ostringstream stream;
  Progress progress(stream, true);
  progress.finished("delay", true);
  EXPECT_EQ(stream.str(), "\rspice: delay 1\x1b[K");
  progress.status("tran: 50%");
  progress.end();
  EXPECT_THAT(stream.str(), testing::EndsWith("\rspice: delay 1 | tran: 50%\x1b[K\n"));
  EXPECT_EQ(stream.str().find('\n'), stream.str().size() - 1);
}

TEST(SpiceProgress, SummaryReplacesTheCountsByKind) {
  std::ostringstream stream;
  Progress progress(stream, false);
  progress.set_summary([] { return std::string("cell_a 3 of 10 tables"); });
  for (int run = 0; run < 199; ++run) progress.finished("delay", true);
  progress.finished("setup", false);
  EXPECT_THAT(stream.str(), testing::StartsWith("cell_a 3 of 10 tables; 200 runs (1 failed); 0 min "));
  EXPECT_THAT(stream.str(), testing::EndsWith(" s\n"));
  progress.set_summary(nullptr);
  for (int run = 0; run < 200; ++run) progress.finished("delay", true);
  EXPECT_THAT(stream.str(), testing::EndsWith("spice: delay 399 setup 1 (1 failed)\n"));
}
