#include <cmath>

#include <gtest/gtest.h>

#include "aging/age.hpp"
#include "characterize/cell.hpp"
#include "kit/kit.hpp"

using namespace fl;
using aging::Phase;
using aging::plan_cell;

namespace {

charz::CellModel cell(const std::string& name) {
  auto kit = kit::load("ihp-sg13g2", std::filesystem::path(FL_SOURCE_DIR) / "kits");
  auto ports = kit::find_subcircuit(kit.netlist, name).ports;
  return charz::load_cell(kit.cells / (name + ".lib"), ports, kit.power_pin, kit.ground_pin);
}

aging::PatternStep step(int clock, int data, double fraction = 1) {
  aging::PatternStep step;
  step.levels = {{"clock", clock}, {"data", data}, {"reset", 1}, {"set", 1},
                 {"scan_enable", 0}, {"scan_data", 0}, {"enable", 0}};
  step.fraction = fraction;
  return step;
}

// idle with the clock stopped, then a clocked burst that captures 0
aging::Profile idle_then_burst(double idle_s, double burst_s, double period_s) {
  aging::Profile profile;
  profile.kit = "ihp-sg13g2";
  profile.corner = "tt";
  profile.file = "made-up.prof";
  aging::Segment idle;
  idle.name = "idle";
  idle.duration_s = idle_s;
  idle.temp_c = 25;
  idle.vdd = 1.2;
  idle.steps = {step(0, 0)};
  idle.line = 3;
  aging::Segment burst = idle;
  burst.name = "burst";
  burst.duration_s = burst_s;
  burst.temp_c = 85;
  burst.period_s = period_s;
  burst.steps = {step(0, 0, 0.5), step(1, 0, 0.5)};
  burst.line = 5;
  profile.segments = {idle, burst};
  return profile;
}

double total(const aging::SegmentPlan& plan) {
  double sum = 0;
  for (const auto& phase : plan.lead) sum += phase.duration_s;
  double period = 0;
  for (const auto& phase : plan.cycle) period += phase.duration_s;
  sum += period * plan.cycles;
  for (const auto& phase : plan.tail) sum += phase.duration_s;
  return sum;
}

}  // namespace

TEST(AgePlan, DataMovesBeforeTheClock) {
  auto flop = cell("sg13g2_dfrbpq_1");
  charz::State from{{{"CLK", 0}, {"D", 0}, {"RESET_B", 1}}, 0};
  auto to = aging::advance(flop, from, {{"CLK", 1}, {"D", 1}, {"RESET_B", 1}});
  EXPECT_EQ(to.stored, 1);
  auto back = aging::advance(flop, to, {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}});
  EXPECT_EQ(back.stored, 1);
}

TEST(AgePlan, FlopHoldingOneCapturesTheBurstsZeroInItsFirstPeriodOnly) {
  auto flop = cell("sg13g2_dfrbpq_1");
  auto plans = plan_cell(flop, idle_then_burst(1e8, 1e-3, 10e-9), 1);
  ASSERT_EQ(plans.size(), 2u);
  ASSERT_EQ(plans[0].lead.size(), 1u);
  EXPECT_EQ(plans[0].lead[0].state.stored, 1);
  EXPECT_EQ(plans[0].lead[0].duration_s, 1e8);
  EXPECT_TRUE(plans[0].cycle.empty());

  const auto& burst = plans[1];
  ASSERT_FALSE(burst.lead.empty());
  EXPECT_EQ(burst.lead.front().state.stored, 1);
  EXPECT_EQ(burst.lead.back().state.stored, 0);
  ASSERT_EQ(burst.cycle.size(), 2u);
  for (const auto& phase : burst.cycle) EXPECT_EQ(phase.state.stored, 0);
  EXPECT_DOUBLE_EQ(burst.cycles, 1e5 - 1);
  EXPECT_NEAR(total(burst), 1e-3, 1e-15);
  EXPECT_EQ(burst.temp_c, 85);
}

TEST(AgePlan, FlopHoldingZeroRepeatsFromItsFirstPeriod) {
  auto flop = cell("sg13g2_dfrbpq_1");
  auto plans = plan_cell(flop, idle_then_burst(1e8, 1e-3, 10e-9), 0);
  const auto& burst = plans[1];
  for (const auto& phase : burst.lead) EXPECT_EQ(phase.state.stored, 0);
  EXPECT_NEAR(total(burst), 1e-3, 1e-15);
}

TEST(AgePlan, PartPeriodAtTheEndIsStepped) {
  auto flop = cell("sg13g2_dfrbpq_1");
  auto plans = plan_cell(flop, idle_then_burst(1, 1e-6 + 7e-9, 10e-9), 0);
  const auto& burst = plans[1];
  EXPECT_NEAR(total(burst), 1e-6 + 7e-9, 1e-18);
  ASSERT_FALSE(burst.tail.empty());
  double tail = 0;
  for (const auto& phase : burst.tail) tail += phase.duration_s;
  EXPECT_NEAR(tail, 7e-9, 1e-18);
}

TEST(AgePlan, TransparentLatchCannotHoldTheOtherLevel) {
  // GATE_N low opens sg13g2_dllrq_1, so with data 0 it holds 0 only
  auto latch = cell("sg13g2_dllrq_1");
  EXPECT_NO_THROW(plan_cell(latch, idle_then_burst(1, 1e-6, 10e-9), 0));
  EXPECT_THROW(plan_cell(latch, idle_then_burst(1, 1e-6, 10e-9), 1), aging::Error);
}

TEST(AgePlan, MissingRoleIsRefusedWithTheProfileLine) {
  auto flop = cell("sg13g2_dfrbpq_1");
  auto profile = idle_then_burst(1, 1e-6, 10e-9);
  profile.segments[1].steps[1].levels.erase("data");
  try {
    plan_cell(flop, profile, 0);
    ADD_FAILURE() << "no error";
  } catch (const aging::Error& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("made-up.prof:5"), std::string::npos) << text;
    EXPECT_NE(text.find("data"), std::string::npos) << text;
  }
}

TEST(AgePlan, EveryCellOfTheProfilePlansFromEachLevelItCanHold) {
  for (const char* name : {"sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1",
                           "sg13g2_slgcp_1"}) {
    auto model = cell(name);
    int planned = 0;
    for (int level : {0, 1}) {
      try {
        auto plans = plan_cell(model, idle_then_burst(1e8, 1e-3, 10e-9), level);
        EXPECT_NEAR(total(plans[1]), 1e-3, 1e-15) << name;
        ++planned;
      } catch (const aging::Error&) {
      }
    }
    EXPECT_GE(planned, 1) << name;
  }
}
