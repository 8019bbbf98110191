#include "characterize/trial.hpp"

#include <gtest/gtest.h>

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "spice/stop.hpp"

namespace fl::charz {
namespace {

constexpr double kVdd = 1.2;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

struct Wave {
  spice::Samples time, value;
};

// piecewise-linear waveform through the corners, sampled every 5 ps like a transient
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

// an output edge with its 50 % point `delay` after an event at 1 ns, 200 ps long, run to 3 ns
Wave edge(int from, double delay) {
  double old_rail = from ? kVdd : 0, new_rail = from ? 0 : kVdd;
  double middle = 1 * ns + delay;
  return pwl({{0, old_rail}, {middle - 100 * ps, old_rail}, {middle + 100 * ps, new_rail}, {3 * ns, new_rail}});
}

EdgeRule edge_rule(int from, double reference) {
  EdgeRule rule;
  rule.from = from;
  rule.t_event = 1 * ns;
  rule.reference_delay = reference;
  rule.t_end = 3 * ns;
  return rule;
}

SteadyRule steady_rule(int level) {
  SteadyRule rule;
  rule.level = level;
  rule.t_start = 0.5 * ns;
  rule.t_end = 3 * ns;
  return rule;
}

// a steady rail with a triangular excursion of `fraction` of the rail toward the other one at 1.5 ns
Wave runt(int level, double fraction) {
  double rail = level ? kVdd : 0;
  double peak = level ? kVdd * (1 - fraction) : kVdd * fraction;
  return pwl({{0, rail}, {1.4 * ns, rail}, {1.5 * ns, peak}, {1.6 * ns, rail}, {3 * ns, rail}});
}

// clean edges

TEST(TrialEdge, CleanRisingEdgePasses) {
  auto wave = edge(0, 300 * ps);
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_TRUE(verdict.pass) << verdict.reason;
  EXPECT_NEAR(verdict.delay, 300 * ps, 1e-3 * ps);
}

TEST(TrialEdge, CleanFallingEdgePasses) {
  auto wave = edge(1, 250 * ps);
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(1, 300 * ps));
  EXPECT_TRUE(verdict.pass) << verdict.reason;
  EXPECT_NEAR(verdict.delay, 250 * ps, 1e-3 * ps);
}

TEST(TrialEdge, WrongSenseIsNoEdge) {
  auto wave = edge(1, 300 * ps);
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_FALSE(verdict.pass);
}

// pushout against a 300 ps reference, limit 330 ps

TEST(TrialEdge, PushoutJustInsidePassesBothSenses) {
  for (int from : {0, 1}) {
    SCOPED_TRACE(from ? "falling" : "rising");
    auto wave = edge(from, 329.9 * ps);
    auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(from, 300 * ps));
    EXPECT_TRUE(verdict.pass) << verdict.reason;
    EXPECT_NEAR(verdict.delay, 329.9 * ps, 1e-3 * ps);
  }
}

TEST(TrialEdge, PushoutJustPastFailsBothSenses) {
  for (int from : {0, 1}) {
    SCOPED_TRACE(from ? "falling" : "rising");
    auto wave = edge(from, 330.1 * ps);
    auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(from, 300 * ps));
    EXPECT_FALSE(verdict.pass);
    EXPECT_NE(verdict.reason.find("pushed out"), std::string::npos) << verdict.reason;
  }
}

// edges that do not settle

TEST(TrialEdge, ClippedPulseThatFallsBackFails) {
  // reaches the new rail, then is pulled back to the old one
  auto wave = pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd}, {1.5 * ns, kVdd}, {1.7 * ns, 0}, {3 * ns, 0}});
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_FALSE(verdict.pass);
  EXPECT_FALSE(verdict.reason.empty());
}

TEST(TrialEdge, ClippedFallingPulseFails) {
  auto wave = pwl({{0, kVdd}, {1.2 * ns, kVdd}, {1.4 * ns, 0}, {1.5 * ns, 0}, {1.7 * ns, kVdd}, {3 * ns, kVdd}});
  EXPECT_FALSE(judge(wave.time, wave.value, kVdd, edge_rule(1, 300 * ps)).pass);
}

TEST(TrialEdge, DipBackBelowHalfFails) {
  auto wave = pwl({{0, 0}, {1.2 * ns, 0}, {1.35 * ns, 1.0}, {1.45 * ns, 0.5}, {1.6 * ns, kVdd}, {3 * ns, kVdd}});
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("returned"), std::string::npos) << verdict.reason;
}

TEST(TrialEdge, DropOutOfTheNewRailBandFails) {
  // stays above 50 % but leaves the 10 % band after reaching the rail
  auto wave = pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd}, {1.8 * ns, kVdd}, {1.9 * ns, 0.9}, {2.0 * ns, kVdd},
                   {3 * ns, kVdd}});
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_FALSE(verdict.pass);
}

TEST(TrialEdge, EdgeShortOfTheRailBandFails) {
  // 1.0 V is 0.2 V short of the rail, outside the 0.12 V band
  auto wave = pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, 1.0}, {3 * ns, 1.0}});
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("never reached"), std::string::npos) << verdict.reason;

  auto falling = pwl({{0, kVdd}, {1.2 * ns, kVdd}, {1.4 * ns, 0.2}, {3 * ns, 0.2}});
  EXPECT_FALSE(judge(falling.time, falling.value, kVdd, edge_rule(1, 300 * ps)).pass);
}

TEST(TrialEdge, OutputMovingBeforeTheEventFails) {
  // a 0.3 V bump at 0.6 ns, before the 1 ns event, then a clean edge
  auto wave = pwl({{0, 0}, {0.5 * ns, 0}, {0.6 * ns, 0.3}, {0.7 * ns, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd},
                   {3 * ns, kVdd}});
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("before the event"), std::string::npos) << verdict.reason;
}

TEST(TrialEdge, EdgeAfterTheWindowFails) {
  auto wave = edge(0, 300 * ps);
  auto rule = edge_rule(0, 300 * ps);
  rule.t_end = 1.25 * ns;
  EXPECT_FALSE(judge(wave.time, wave.value, kVdd, rule).pass);
}

TEST(TrialEdge, WindowOutsideTheRunFails) {
  auto wave = edge(0, 300 * ps);
  auto rule = edge_rule(0, 300 * ps);
  rule.t_end = 3.1 * ns;
  auto verdict = judge(wave.time, wave.value, kVdd, rule);
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("outside the run"), std::string::npos) << verdict.reason;

  rule.t_end = 0.9 * ns;
  EXPECT_FALSE(judge(wave.time, wave.value, kVdd, rule).pass);
}

// steady outcomes

TEST(TrialSteady, FlatRailsPass) {
  for (int level : {0, 1}) {
    SCOPED_TRACE(level);
    auto wave = runt(level, 0);
    auto verdict = judge(wave.time, wave.value, kVdd, steady_rule(level));
    EXPECT_TRUE(verdict.pass) << verdict.reason;
  }
}

TEST(TrialSteady, ReturningRuntOfThirtyPercentFails) {
  for (int level : {0, 1}) {
    SCOPED_TRACE(level);
    auto wave = runt(level, 0.30);
    auto verdict = judge(wave.time, wave.value, kVdd, steady_rule(level));
    EXPECT_FALSE(verdict.pass);
    EXPECT_NE(verdict.reason.find("moved"), std::string::npos) << verdict.reason;
  }
}

TEST(TrialSteady, WiggleOfNinePercentPasses) {
  for (int level : {0, 1}) {
    SCOPED_TRACE(level);
    auto wave = runt(level, 0.09);
    auto verdict = judge(wave.time, wave.value, kVdd, steady_rule(level));
    EXPECT_TRUE(verdict.pass) << verdict.reason;
  }
}

TEST(TrialSteady, WiggleOfElevenPercentFails) {
  for (int level : {0, 1}) {
    SCOPED_TRACE(level);
    auto wave = runt(level, 0.11);
    EXPECT_FALSE(judge(wave.time, wave.value, kVdd, steady_rule(level)).pass);
  }
}

TEST(TrialSteady, WrongRailFails) {
  auto wave = runt(1, 0);
  EXPECT_FALSE(judge(wave.time, wave.value, kVdd, steady_rule(0)).pass);
}

TEST(TrialSteady, RuntOutsideTheWindowIsIgnored) {
  auto wave = runt(0, 0.30);
  auto rule = steady_rule(0);
  rule.t_start = 1.7 * ns;
  EXPECT_TRUE(judge(wave.time, wave.value, kVdd, rule).pass);
}

TEST(TrialSteady, WindowOutsideTheRunFails) {
  auto wave = runt(0, 0);
  auto rule = steady_rule(0);
  rule.t_end = 3.1 * ns;
  auto verdict = judge(wave.time, wave.value, kVdd, rule);
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("outside the run"), std::string::npos) << verdict.reason;

  rule.t_end = rule.t_start;
  EXPECT_FALSE(judge(wave.time, wave.value, kVdd, rule).pass);
}

// margins: at least 0 on every pass, below 0 on every fail, whatever the delay looks like

TEST(TrialMargin, EveryFailingEdgeTrialHasANegativeMargin) {
  std::vector<std::pair<const char*, Wave>> failing{
      {"pushed out", edge(0, 330.1 * ps)},
      {"wrong sense", edge(1, 300 * ps)},
      {"clipped, normal delay",
       pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd}, {1.5 * ns, kVdd}, {1.7 * ns, 0}, {3 * ns, 0}})},
      {"dip back below half",
       pwl({{0, 0}, {1.2 * ns, 0}, {1.35 * ns, 1.0}, {1.45 * ns, 0.5}, {1.6 * ns, kVdd}, {3 * ns, kVdd}})},
      {"drop out of the band",
       pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd}, {1.8 * ns, kVdd}, {1.9 * ns, 0.9}, {2.0 * ns, kVdd}, {3 * ns, kVdd}})},
      {"short of the band", pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, 0.85 * kVdd}, {3 * ns, 0.85 * kVdd}})},
      {"moved before the event", pwl({{0, 0}, {0.5 * ns, 0.2 * kVdd}, {0.6 * ns, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd},
                                      {3 * ns, kVdd}})},
  };
  for (const auto& [name, wave] : failing) {
    auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
    EXPECT_FALSE(verdict.pass) << name;
    EXPECT_LT(verdict.margin, 0) << name;
    EXPECT_GE(verdict.margin, -1) << name;
  }
}

TEST(TrialMargin, ClippedOutputWithANormalDelayIsNegativeThoughItsPushoutSlackIsNot) {
  // the 50 % crossing at 1.3 ns is 300 ps after the event: no pushout at all
  auto wave = pwl({{0, 0}, {1.2 * ns, 0}, {1.4 * ns, kVdd}, {1.5 * ns, kVdd}, {1.7 * ns, 0}, {3 * ns, 0}});
  auto verdict = judge(wave.time, wave.value, kVdd, edge_rule(0, 300 * ps));
  EXPECT_NEAR(verdict.delay, 300 * ps, 1 * ps);
  EXPECT_LT(verdict.margin, 0);
}

TEST(TrialMargin, PushoutSlackEitherSideOfTheLimit) {
  for (int from : {0, 1}) {
    auto inside = edge(from, 329.9 * ps), past = edge(from, 330.1 * ps), early = edge(from, 297 * ps);
    auto pass = judge(inside.time, inside.value, kVdd, edge_rule(from, 300 * ps));
    auto fail = judge(past.time, past.value, kVdd, edge_rule(from, 300 * ps));
    auto clear = judge(early.time, early.value, kVdd, edge_rule(from, 300 * ps));
    EXPECT_GE(pass.margin, 0);
    EXPECT_LT(pass.margin, 1e-3);
    EXPECT_LT(fail.margin, 0);
    EXPECT_GT(fail.margin, -1e-3);
    // 297 ps against a 330 ps limit: 10 % slack
    EXPECT_NEAR(clear.margin, 0.1, 1e-3);
  }
}

TEST(TrialMargin, SteadyMarginIsTheBandLessTheExcursion) {
  auto small = runt(0, 0.03), nine = runt(1, 0.09), eleven = runt(0, 0.11), big = runt(1, 0.3);
  EXPECT_NEAR(judge(small.time, small.value, kVdd, steady_rule(0)).margin, 0.7, 1e-3);
  EXPECT_NEAR(judge(nine.time, nine.value, kVdd, steady_rule(1)).margin, 0.1, 1e-3);
  auto just_past = judge(eleven.time, eleven.value, kVdd, steady_rule(0));
  EXPECT_FALSE(just_past.pass);
  EXPECT_NEAR(just_past.margin, -0.1, 1e-3);
  EXPECT_NEAR(judge(big.time, big.value, kVdd, steady_rule(1)).margin, -1, 1e-9);
}


// every output of a trial

Verdict verdict(bool pass, double margin, double delay, const std::string& reason = "") {
  Verdict v;
  v.pass = pass;
  v.margin = margin;
  v.delay = delay;
  v.reason = reason;
  return v;
}

TEST(TrialOutputs, OneFailingOutputFailsTheTrialInEitherOrder) {
  std::vector<Watched> watched{{"Q", 0}, {"Q_N", 1}};
  auto own_fails = combined(watched, {verdict(false, -0.2, 100e-12, "runt"), verdict(true, 0.3, 80e-12)});
  EXPECT_FALSE(own_fails["pass"].get<bool>());
  EXPECT_EQ(own_fails["reason"], "Q: runt");
  EXPECT_DOUBLE_EQ(own_fails["margin"].get<double>(), -0.2);
  auto other_fails = combined(watched, {verdict(true, 0.3, 100e-12), verdict(false, -0.2, 80e-12, "runt")});
  EXPECT_FALSE(other_fails["pass"].get<bool>());
  EXPECT_EQ(other_fails["reason"], "Q_N: runt");
  EXPECT_DOUBLE_EQ(other_fails["margin"].get<double>(), -0.2);
  EXPECT_DOUBLE_EQ(other_fails["delay"].get<double>(), 100e-12);
  EXPECT_EQ(other_fails["delays"].size(), 2u);
}

TEST(TrialOutputs, SmallestMarginOfPassingOutputsInEitherOrder) {
  std::vector<Watched> watched{{"Q", 0}, {"Q_N", 1}};
  auto first = combined(watched, {verdict(true, 0.1, 1e-12), verdict(true, 0.4, 2e-12)});
  auto second = combined(watched, {verdict(true, 0.4, 1e-12), verdict(true, 0.1, 2e-12)});
  EXPECT_TRUE(first["pass"].get<bool>());
  EXPECT_DOUBLE_EQ(first["margin"].get<double>(), 0.1);
  EXPECT_DOUBLE_EQ(second["margin"].get<double>(), 0.1);
}

TEST(TrialOutputs, OneOutputGivesWhatItsOwnVerdictSaid) {
  auto alone = combined({{"Q", 1}}, {verdict(false, -0.5, 3e-12, "no output edge")});
  EXPECT_EQ(alone["reason"], "no output edge");
  EXPECT_FALSE(alone.contains("delays"));
}

TEST(TrialOutputs, VerdictsThatDoNotMatchTheOutputsAreRefused) {
  EXPECT_THROW(combined({{"Q", 1}, {"Q_N", 0}}, {verdict(true, 0.1, 0)}), Error);
  EXPECT_THROW(combined({}, {}), Error);
}

// early ends of trials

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

double rail_of(int level) { return level ? kVdd : 0.0; }

// an edge from `from` whose 50 % point lies `delay` after the 1 ns event, 100 ps long, then `after`
// corners given for a rising output
Wave shaped_edge(int from, double delay, std::vector<std::pair<double, double>> after) {
  double middle = 1 * ns + delay;
  std::vector<std::pair<double, double>> corners{
      {0, rail_of(from)}, {middle - 50 * ps, rail_of(from)}, {middle + 50 * ps, rail_of(1 - from)}};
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
      auto rule = edge_rule(from, 300 * ps);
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
        {"edge on time", shaped_edge(from, 300 * ps, {}), true},
        {"edge at 400 ps, late but above the floor", shaped_edge(from, 400 * ps, {}), false},
        {"edge at 650 ps, just inside twice the allowed delay", shaped_edge(from, 650 * ps, {}), false},
        {"dip of 0.2 V from the new rail", shaped_edge(from, 300 * ps, {{2 * ns, kVdd}, {2.1 * ns, 1.0}, {2.2 * ns, kVdd}}),
         false},
        {"dip of 0.1 V from the new rail", shaped_edge(from, 300 * ps, {{2 * ns, kVdd}, {2.1 * ns, 1.1}, {2.2 * ns, kVdd}}),
         true},
    };
    for (const auto& c : cases) {
      SCOPED_TRACE(std::string(c.name) + (from ? ", falling" : ", rising"));
      auto rule = edge_rule(from, 300 * ps);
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
        double peak = rail_of(level) + toward * size * kVdd;
        auto wave = pwl({{0, rail_of(level)}, {at - 50 * ps, rail_of(level)}, {at, peak}, {at + 50 * ps, rail_of(level)},
                         {3 * ns, rail_of(level)}});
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

}  // namespace
}  // namespace fl::charz
