#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <gtest/gtest.h>

#include "spice/session.hpp"
#include "spice_support.hpp"

using namespace fl::spice;
using namespace fl::spice::test_support;
namespace fs = std::filesystem;

namespace {

// seconds per point over `points` input slews, after one point that loads the deck; the last waveform is kept
double seconds_per_point(bool reload_per_point, int points, Waveform& last) {
  auto options = worker_options(reload_per_point ? "benchmark-reload" : "benchmark-alter");
  options.reload_per_point = reload_per_point;
  Session session(options);
  session.load(case_deck("inverter.sp"));

  Point point;
  point.tstop = 2e-9;
  point.tmax = 5e-12;
  point.params = {{"cload", 10e-15}, {"slew", 20e-12}};
  session.run(point);

  auto started = std::chrono::steady_clock::now();
  for (int index = 0; index < points; ++index) {
    point.params["slew"] = 20e-12 + index * 20e-12;
    last = session.run(point);
  }
  std::chrono::duration<double> spent = std::chrono::steady_clock::now() - started;
  return spent.count() / points;
}

}  // namespace

TEST(SpiceBenchmark, SecondsPerPointInBothModes) {
  Waveform altered, reloaded;
  double alter = seconds_per_point(false, 10, altered);
  double reload = seconds_per_point(true, 10, reloaded);
  std::cout << "kit inverter, 10 fF, 2 ns, 5 ps step ceiling: " << alter << " s per point with alterparam and reset, "
            << reload << " s per point with a fresh ngSpice_Circ\n";
  RecordProperty("seconds_per_point_alterparam", std::to_string(alter));
  RecordProperty("seconds_per_point_reload", std::to_string(reload));

  EXPECT_GT(alter, 0);
  EXPECT_GT(reload, 0);
  ASSERT_EQ(altered.time.size(), reloaded.time.size());
  const auto& y = altered.at("y");
  const auto& other = reloaded.at("y");
  for (std::size_t i = 0; i < y.size(); ++i) ASSERT_NEAR(y[i], other[i], 1.2e-9) << i;
}
