#include "characterize/trial.hpp"

#include "characterize/arcs.hpp"
#include "characterize/series.hpp"

#include <gtest/gtest.h>

#include <string>
#include <utility>
#include <vector>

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

// A clock gate's output follows the clock, so a high clock pulse is judged up to the 50 % point
// of the clock's return (PulseTrials::window_end), and the enabling setup and the disabling hold
// up to the end of their window with the clock still high. A GCLK pulse that rises on time and is
// cut off before then is the clipped-pulse case of the second plan review.

PulseArc gated_clock_high_pulse() {
  PulseArc arc;
  arc.pin = "CLK";
  arc.level = 1;
  arc.output = {"GCLK", false, true};
  return arc;
}

TEST(TrialEdge, GatedClockCutOffBeforeTheClockFallsFailsWithANegativeMargin) {
  double slew = 20 * ps, width = 600 * ps;
  double t1 = kStart + half(slew);
  double end = PulseTrials::window_end(gated_clock_high_pulse(), slew, width, 0);
  EXPECT_NEAR(end, t1 + width, 1e-15);
  EdgeRule rule;
  rule.from = 0;
  rule.t_event = t1;
  rule.reference_delay = 80 * ps;
  rule.t_end = end;
  // GCLK crosses 50 % 80 ps after the clock, on time, reaches the rail and falls back 300 ps
  // after the clock rose, while the clock stays high to t1 + 600 ps
  double rise = t1 + 80 * ps;
  auto clipped = pwl({{0, 0}, {rise - 20 * ps, 0}, {rise + 20 * ps, kVdd}, {t1 + 300 * ps, kVdd}, {t1 + 340 * ps, 0},
                      {end + 200 * ps, 0}});
  auto verdict = judge(clipped.time, clipped.value, kVdd, rule);
  EXPECT_FALSE(verdict.pass);
  EXPECT_LT(verdict.margin, 0);
  EXPECT_NEAR(verdict.delay, 80 * ps, 1 * ps);
  EXPECT_NE(verdict.reason.find("returned"), std::string::npos) << verdict.reason;
  // the same pulse falling only after the clock's 50 % point passes
  auto whole = pwl({{0, 0}, {rise - 20 * ps, 0}, {rise + 20 * ps, kVdd}, {end + 20 * ps, kVdd}, {end + 60 * ps, 0},
                    {end + 200 * ps, 0}});
  auto passed = judge(whole.time, whole.value, kVdd, rule);
  EXPECT_TRUE(passed.pass) << passed.reason;
  EXPECT_GE(passed.margin, 0);
}

TEST(TrialEdge, GatedClockPulseShortOfTheRailWhenTheClockFallsFails) {
  double slew = 20 * ps, width = 100 * ps;
  double t1 = kStart + half(slew);
  EdgeRule rule;
  rule.from = 0;
  rule.t_event = t1;
  rule.reference_delay = 80 * ps;
  rule.t_end = PulseTrials::window_end(gated_clock_high_pulse(), slew, width, 0);
  // on time at 50 %, but only at 70 % of VDD when the clock's return crosses 50 %
  double rise = t1 + 80 * ps;
  auto wave = pwl({{0, 0}, {rise - 50 * ps, 0}, {rise + 50 * ps, kVdd}, {rise + 100 * ps, kVdd}, {rise + 200 * ps, 0}});
  auto verdict = judge(wave.time, wave.value, kVdd, rule);
  EXPECT_FALSE(verdict.pass);
  EXPECT_LT(verdict.margin, 0);
}

TEST(TrialEdge, FlipFlopPulseWindowRunsPastTheSecondRamp) {
  auto arc = gated_clock_high_pulse();
  arc.output = {"Q", false, false};
  double slew = 20 * ps, width = 300 * ps;
  EXPECT_NEAR(PulseTrials::window_end(arc, slew, width, 0), kStart + 2 * half(slew) + width + 0.5 * ns, 1e-15);
  // a clock gate's low pulse is judged from the clock's return, which the output rises with
  arc.output = {"GCLK", false, true};
  arc.level = 0;
  arc.event_on_return = true;
  EXPECT_NEAR(PulseTrials::window_end(arc, slew, width, 0), kStart + 2 * half(slew) + width + 0.5 * ns, 1e-15);
}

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

}  // namespace
}  // namespace fl::charz
