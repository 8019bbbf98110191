#include <chrono>
#include <csignal>
#include <filesystem>
#include <fstream>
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

WorkerOptions options_for(const std::string& name) { return worker_options("worker-" + name); }

}  // namespace

TEST(SpiceWorker, KilledWorkerFailsTheJobAndIsReplaced) {
  Pool pool(1, options_for("kill"));
  int killed = 0, replacement = 0;
  bool recovered_in_task = false;
  std::vector<std::function<void(Session&)>> tasks = {
      [&](Session& session) {
        session.load(case_deck("rc.sp"));
        session.run(tran(1e-10, 5e-12));
        killed = session.pid();
        ::kill(killed, SIGKILL);
        try {
          session.run(tran(1e-10, 5e-12));
        } catch (const SimulationError& error) {
          EXPECT_THAT(error.what(), testing::HasSubstr("signal 9"));
          EXPECT_EQ(session.pid(), 0);
          // the same task goes on with a new worker, which gets the deck again
          recovered_in_task = session.run(tran(1e-10, 5e-12)).time.back() > 0;
          throw;
        }
      },
      [&](Session& session) {
        session.load(case_deck("rc.sp"));
        session.run(tran(1e-10, 5e-12));
        replacement = session.pid();
      },
  };
  EXPECT_THROW(pool.run_all(tasks, "kill"), SimulationError);
  EXPECT_TRUE(recovered_in_task);
  EXPECT_GT(killed, 0);
  EXPECT_GT(replacement, 0);
  EXPECT_NE(replacement, killed);
}

TEST(SpiceWorker, KillDuringARunningTransient) {
  Session session(options_for("kill-running"));
  session.load(case_deck("rc.sp"));
  session.run(tran(1e-10, 5e-12));
  int worker = session.pid();

  // about two seconds of simulation at a 10 fs step ceiling; the kill lands long before the end
  std::thread killer([worker] {
    std::this_thread::sleep_for(std::chrono::milliseconds(300));
    ::kill(worker, SIGKILL);
  });
  auto started = std::chrono::steady_clock::now();
  EXPECT_THROW(session.run(tran(3e-9, 1e-14)), SimulationError);
  killer.join();
  EXPECT_LT(std::chrono::steady_clock::now() - started, std::chrono::seconds(2));

  Waveform next = session.run(tran(1e-10, 5e-12));
  EXPECT_NEAR(next.time.back(), 1e-10, 1e-22);
  EXPECT_NE(session.pid(), worker);
}

TEST(SpiceWorker, ControlledExitFailsTheJobAndTheNextJobSucceeds) {
  Pool pool(1, options_for("exit"));
  int first = 0, second = 0;
  std::vector<std::function<void(Session&)>> tasks = {
      [&](Session& session) {
        session.ngspice_version();
        first = session.pid();
        session.load(case_deck("missing_include.sp"));
        session.run(tran(1e-9, 5e-12));
      },
      [&](Session& session) {
        EXPECT_FALSE(session.loaded());
        session.load(case_deck("rc.sp"));
        EXPECT_NEAR(session.run(tran(1e-10, 5e-12)).time.back(), 1e-10, 1e-22);
        second = session.pid();
      },
  };
  try {
    pool.run_all(tasks, "exit");
    FAIL() << "no exception";
  } catch (const SimulationError& error) {
    EXPECT_THAT(error.what(), testing::HasSubstr("ngspice asked to exit"));
  }
  EXPECT_GT(first, 0);
  EXPECT_GT(second, 0);
  EXPECT_NE(first, second);
}

TEST(SpiceWorker, WorkerIsReplacedAfterItsDeckCount) {
  auto options = options_for("recycle");
  options.decks_per_worker = 3;
  Session session(options);
  std::vector<int> pids;
  for (int deck = 0; deck < 7; ++deck) {
    session.load(case_deck("rc.sp"));
    session.run(tran(1e-10, 5e-12));
    pids.push_back(session.pid());
    session.unload();
  }
  EXPECT_EQ(pids[0], pids[2]);
  EXPECT_NE(pids[2], pids[3]);
  EXPECT_EQ(pids[3], pids[5]);
  EXPECT_NE(pids[5], pids[6]);
}

TEST(SpiceWorker, ResidentMemoryStaysBoundedOverAThousandDecks) {
  auto options = options_for("memory");
  options.decks_per_worker = 2000;
  Session session(options);
  std::string deck = case_deck("rc.sp");
  int worker = 0;
  long after_fifty = 0;
  for (int job = 1; job <= 1000; ++job) {
    session.load(deck);
    session.run(tran(5e-11, 5e-12, {{"cval", 1e-12 + job * 1e-15}}));
    session.unload();
    if (job == 1) worker = session.pid();
    if (job == 50) after_fifty = session.resident_kib();
  }
  long after_last = session.resident_kib();
  EXPECT_EQ(session.pid(), worker);
  EXPECT_EQ(session.counts().runs, 1000);
  EXPECT_GT(after_fifty, 0);
  EXPECT_LT(after_last, 200 * 1024);
  EXPECT_LT(after_last, 1.5 * after_fifty);
  std::cout << "worker resident memory: " << after_fifty << " KiB after 50 decks, " << after_last
            << " KiB after 1000\n";
}
