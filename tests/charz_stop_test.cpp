#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include "characterize/characterizer.hpp"
#include "characterize/trial.hpp"
#include "kit/kit.hpp"
#include "spice/stop.hpp"

namespace fl::charz {
namespace {

constexpr double kVdd = 1.2;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

struct Wave {
  spice::Samples time, value;
};

// piecewise-linear through the corners, sampled every 5 ps like a transient
Wave pwl(const std::vector<std::pair<double, double>>& corners) {
  Wave wave;
  for (size_t k = 0; k + 1 < corners.size(); ++k) {
    auto [t0, v0] = corners[k];
    auto [t1, v1] = corners[k + 1];
    for (double t = t0; t < t1 - 1e-15; t += 5 * ps) {
      wave.time.push_back(t);
      wave.value.push_back(v0 + (v1 - v0) * (t - t0) / (t1 - t0));
    }
  }
  wave.time.push_back(corners.back().first);
  wave.value.push_back(corners.back().second);
  return wave;
}

// the samples a worker would send: up to the firing one and three more, which arrive while
// ngspice's thread halts; the whole wave when nothing fires
struct Run {
  bool stopped = false;
  Wave seen;
};

Run watched(const Wave& wave, const std::vector<spice::Stop>& stops) {
  spice::StopWatch watch(stops);
  watch.bind({"q"});
  Run run;
  size_t extra = 0;
  for (size_t i = 0; i < wave.time.size(); ++i) {
    run.seen.time.push_back(wave.time[i]);
    run.seen.value.push_back(wave.value[i]);
    if (watch.feed(wave.time[i], {wave.value[i]}) && ++extra > 3) break;
  }
  run.stopped = watch.fired();
  return run;
}

EdgeRule edge_rule(int from) {
  EdgeRule rule;
  rule.from = from;
  rule.t_event = 1 * ns;
  rule.reference_delay = 300 * ps;   // allowed 330 ps, floor of the pushout slack at 660 ps
  rule.t_end = 3 * ns;
  return rule;
}

double rail(int level) { return level ? kVdd : 0.0; }

// an edge from `from` whose 50 % point lies `delay` after the 1 ns event, then `after` corners
Wave edge(int from, double delay, std::vector<std::pair<double, double>> after = {}) {
  double middle = 1 * ns + delay;
  std::vector<std::pair<double, double>> corners{
      {0, rail(from)}, {middle - 50 * ps, rail(from)}, {middle + 50 * ps, rail(1 - from)}};
  for (auto corner : after) corners.push_back({corner.first, from ? kVdd - corner.second : corner.second});
  if (corners.back().first < 3 * ns) corners.push_back({3 * ns, corners.back().second});
  return pwl(corners);
}

// The run a stop ends gives the same verdict and margin as the whole run, for fails found early
// in the window and late in it, in both senses.
TEST(TrialStops, EdgeFailsAtTheMarginFloorStopWithTheWholeRunsVerdict) {
  struct Case {
    const char* name;
    std::vector<std::pair<double, double>> corners;   // in the rising sense, mirrored for falling
  };
  std::vector<Case> cases{
      {"no edge at all", {{0, 0}, {3 * ns, 0}}},
      {"edge at 700 ps, past twice the allowed 330 ps", {{0, 0}, {1.65 * ns, 0}, {1.75 * ns, kVdd}, {3 * ns, kVdd}}},
      {"bump of 0.3 V before the event", {{0, 0}, {0.5 * ns, 0}, {0.6 * ns, 0.3}, {0.7 * ns, 0}, {1.25 * ns, 0},
                                          {1.35 * ns, kVdd}, {3 * ns, kVdd}}},
      {"clipped pulse falling back early", {{0, 0}, {1.25 * ns, 0}, {1.35 * ns, kVdd}, {1.5 * ns, kVdd}, {1.6 * ns, 0},
                                            {3 * ns, 0}}},
      {"dropping out of the new rail at the window's end", {{0, 0}, {1.25 * ns, 0}, {1.35 * ns, kVdd}, {2.9 * ns, kVdd},
                                                             {2.95 * ns, 0.8}, {3 * ns, 0.8}}},
  };
  for (int from : {0, 1}) {
    for (const auto& c : cases) {
      SCOPED_TRACE(std::string(c.name) + (from ? ", falling" : ", rising"));
      std::vector<std::pair<double, double>> corners;
      for (auto [t, v] : c.corners) corners.push_back({t, from ? kVdd - v : v});
      auto wave = pwl(corners);
      auto rule = edge_rule(from);
      auto whole = judge(wave.time, wave.value, kVdd, rule);
      auto run = watched(wave, stops_for(rule, "q", kVdd));
      ASSERT_TRUE(run.stopped);
      EXPECT_LT(run.seen.time.back(), 3 * ns);
      auto stopped = judge_stopped(run.seen.time, run.seen.value, kVdd, rule);
      ASSERT_TRUE(stopped.has_value());
      EXPECT_FALSE(whole.pass);
      EXPECT_FALSE(stopped->pass);
      EXPECT_EQ(stopped->margin, whole.margin);
      EXPECT_EQ(whole.margin, -1);
    }
  }
}

TEST(TrialStops, FailsAboveTheFloorAndPassesRunToTheEnd) {
  struct Case {
    const char* name;
    Wave wave;
    bool pass;
  };
  for (int from : {0, 1}) {
    std::vector<Case> cases{
        {"edge on time", edge(from, 300 * ps), true},
        {"edge at 400 ps, late but above the floor", edge(from, 400 * ps), false},
        {"edge at 650 ps, just inside twice the allowed delay", edge(from, 650 * ps), false},
        {"dip of 0.2 V from the new rail", edge(from, 300 * ps, {{2 * ns, kVdd}, {2.1 * ns, 1.0}, {2.2 * ns, kVdd}}),
         false},
        {"dip of 0.1 V from the new rail", edge(from, 300 * ps, {{2 * ns, kVdd}, {2.1 * ns, 1.1}, {2.2 * ns, kVdd}}),
         true},
    };
    for (const auto& c : cases) {
      SCOPED_TRACE(std::string(c.name) + (from ? ", falling" : ", rising"));
      auto rule = edge_rule(from);
      auto whole = judge(c.wave.time, c.wave.value, kVdd, rule);
      EXPECT_EQ(whole.pass, c.pass) << whole.reason;
      EXPECT_GT(whole.margin, -1);
      auto run = watched(c.wave, stops_for(rule, "q", kVdd));
      EXPECT_FALSE(run.stopped);
      EXPECT_FALSE(judge_stopped(c.wave.time, c.wave.value, kVdd, rule).has_value());
    }
  }
}

TEST(TrialStops, SteadyExcursionStopsOnlyPastTwiceTheBand) {
  for (int level : {0, 1}) {
    SteadyRule rule;
    rule.level = level;
    rule.t_start = 0;
    rule.t_end = 3 * ns;
    double toward = level ? -1 : 1;
    for (double size : {0.15, 0.19, 0.21, 0.30, 1.0}) {
      SCOPED_TRACE(std::to_string(size) + (level ? " from 1" : " from 0"));
      // an excursion of `size` of VDD at 0.9 ns, early, and at 2.9 ns, late in the window
      for (double at : {0.9 * ns, 2.9 * ns}) {
        double peak = rail(level) + toward * size * kVdd;
        auto wave = pwl({{0, rail(level)}, {at - 50 * ps, rail(level)}, {at, peak}, {at + 50 * ps, rail(level)},
                         {3 * ns, rail(level)}});
        auto whole = judge(wave.time, wave.value, kVdd, rule);
        auto run = watched(wave, stops_for(rule, "q", kVdd));
        EXPECT_FALSE(whole.pass);
        // twice the 0.12 V band is 0.24 V, 0.2 of VDD
        EXPECT_EQ(run.stopped, size > 0.2);
        if (run.stopped) {
          auto stopped = judge_stopped(run.seen.time, run.seen.value, kVdd, rule);
          ASSERT_TRUE(stopped.has_value());
          EXPECT_EQ(stopped->margin, whole.margin);
          EXPECT_EQ(whole.margin, -1);
        } else {
          EXPECT_GT(whole.margin, -1);
        }
      }
    }
  }
}

TEST(TrialStops, CombinedStoppedTakesTheOutputWhoseDataProveTheFail) {
  std::vector<Watched> watched{{"Q", 0}, {"Q_N", 1}};
  Verdict fail;
  fail.reason = "output moved 0.500 V from its rail";
  fail.margin = -1;
  for (auto order : {std::vector<std::optional<Verdict>>{fail, std::nullopt},
                     std::vector<std::optional<Verdict>>{std::nullopt, fail}}) {
    auto result = combined_stopped(watched, order);
    EXPECT_FALSE(result.at("pass").get<bool>());
    EXPECT_EQ(result.at("margin").get<double>(), -1);
    EXPECT_EQ(result.at("reason").get<std::string>().rfind(order[0] ? "Q: " : "Q_N: ", 0), 0u);
    EXPECT_EQ(result.at("delays").size(), 2u);
  }
  EXPECT_THROW(combined_stopped(watched, {std::nullopt, std::nullopt}), Error);
  EXPECT_THROW(combined_stopped(watched, {fail}), Error);
}

// real trials of the latch, each case searched and then tried 2 ps either side of its value,
// with every run whole and with the stops: the same values, verdicts and margins
spice::WorkerOptions worker(const kit::Kit& kit, const std::string& folder) {
  spice::WorkerOptions options;
  options.run_root = std::string(FL_BINARY_DIR) + "/test-run/" + folder;
  options.spiceinit = kit.spiceinit;
  options.sourcepath = kit.sourcepath;
  options.pdk = kit.pdk;
  options.cache_dir = "";
  options.worker_executable = std::string(FL_BINARY_DIR) + "/forecastlib-worker";
  return options;
}

struct Studies {
  std::vector<Characterizer::MarginStudy> studies;
  long stopped = 0;
};

Studies latch_studies(bool stop_early) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  spice::Pool pool(2, worker(kit, stop_early ? "stops-on" : "stops-off"));
  Options options;
  options.root = FL_SOURCE_DIR;
  options.stop_early = stop_early;
  Characterizer characterizer(kit, kit.corner("tt"), pool, options);
  const std::string cell = "sg13g2_dlhrq_1";
  characterizer.add_cell(cell);
  const auto& arcs = characterizer.arcs(cell);
  std::vector<double> offsets;
  for (double offset = -2; offset <= 2; offset += 1) offsets.push_back(offset * ps);
  Studies result;
  GridPoint point{96.6 * ps, 174 * ps};
  // a constraint under the edge rule (setup) and one under the steady rule (hold)
  std::vector<const ConstraintArc*> constraints;
  for (const auto& arc : arcs.constraints)
    if (arc.kind == ConstraintKind::Setup || arc.kind == ConstraintKind::Hold) constraints.push_back(&arc);
  EXPECT_EQ(constraints.size(), 2u);
  for (const auto* arc : constraints)
    result.studies.push_back(characterizer.margin_study(cell, arc, nullptr, 0, point, offsets));
  result.stopped = pool.totals().stopped;
  return result;
}

TEST(TrialStops, RealLatchTrialsGiveTheSameValuesVerdictsAndMarginsEitherWay) {
  auto whole = latch_studies(false);
  auto stopped = latch_studies(true);
  ASSERT_EQ(whole.studies.size(), stopped.studies.size());
  ASSERT_EQ(whole.studies.size(), 2u);
  for (size_t k = 0; k < whole.studies.size(); ++k) {
    SCOPED_TRACE(k);
    EXPECT_EQ(whole.studies[k].value, stopped.studies[k].value);
    ASSERT_EQ(whole.studies[k].samples.size(), stopped.studies[k].samples.size());
    for (size_t s = 0; s < whole.studies[k].samples.size(); ++s) {
      const auto& a = whole.studies[k].samples[s].second;
      const auto& b = stopped.studies[k].samples[s].second;
      EXPECT_EQ(a.pass, b.pass) << s;
      EXPECT_EQ(a.margin, b.margin) << s << ": " << a.reason << " / " << b.reason;
    }
  }
  EXPECT_EQ(whole.stopped, 0);
  EXPECT_GT(stopped.stopped, 0);
}

// delay runs end at the output's 98 % crossing and measure the same to the last bit
TEST(DelayStops, LatchDelaysAndSlewsAreTheSameEitherWay) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  std::vector<GridPoint> points{{329.4 * ps, 23.4e-15}};
  std::vector<std::vector<Characterizer::DelayValues>> values[2];
  long stopped[2] = {0, 0};
  for (int early : {0, 1}) {
    spice::Pool pool(2, worker(kit, early ? "delay-stops-on" : "delay-stops-off"));
    Options options;
    options.root = FL_SOURCE_DIR;
    options.stop_early = early;
    Characterizer characterizer(kit, kit.corner("tt"), pool, options);
    characterizer.add_cell("sg13g2_dlhrq_1");
    for (const auto& arc : characterizer.arcs("sg13g2_dlhrq_1").delays)
      values[early].push_back(characterizer.delay_points("sg13g2_dlhrq_1", arc, points));
    stopped[early] = pool.totals().stopped;
  }
  ASSERT_EQ(values[0].size(), values[1].size());
  for (size_t a = 0; a < values[0].size(); ++a)
    for (size_t p = 0; p < points.size(); ++p) {
      SCOPED_TRACE(std::to_string(a) + " " + std::to_string(p));
      const auto &x = values[0][a][p], &y = values[1][a][p];
      for (auto [u, v] : {std::pair{x.rise_delay, y.rise_delay}, {x.rise_transition, y.rise_transition},
                          {x.fall_delay, y.fall_delay}, {x.fall_transition, y.fall_transition}})
        if (!std::isnan(u) || !std::isnan(v)) {
          EXPECT_EQ(u, v);
        }
    }
  EXPECT_EQ(stopped[0], 0);
  EXPECT_GT(stopped[1], 0);
}

}  // namespace
}  // namespace fl::charz
