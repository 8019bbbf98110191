#include "characterize/arcs.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace fl::charz {
namespace {

namespace fs = std::filesystem;

const fs::path kSource = FL_SOURCE_DIR;

CellModel load(const std::string& name) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  auto ports = kit::find_subcircuit(kit.netlist, name).ports;
  return load_cell(kSource / "cells/ihp-sg13g2" / (name + ".lib"), ports, "VDD", "VSS");
}

std::string key(const State& state) {
  std::string text;
  for (const auto& [pin, value] : state.inputs) text += pin + "=" + std::to_string(value) + " ";
  return text + "s=" + std::to_string(state.stored);
}

std::set<std::string> keys(const std::vector<State>& states) {
  std::set<std::string> found;
  for (const auto& state : states) found.insert(key(state));
  return found;
}

const DelayArc& delay(const Arcs& arcs, const std::string& related, const std::string& type) {
  for (const auto& arc : arcs.delays)
    if (arc.related == related && arc.timing_type == type) return arc;
  throw std::runtime_error("no delay arc " + type + " from " + related);
}

const ConstraintArc& constraint(const Arcs& arcs, const std::string& type) {
  for (const auto& arc : arcs.constraints)
    if (arc.timing_type == type) return arc;
  throw std::runtime_error("no constraint arc " + type);
}

const PulseArc& pulse(const Arcs& arcs, const std::string& pin, int level) {
  for (const auto& arc : arcs.pulses)
    if (arc.pin == pin && arc.level == level) return arc;
  throw std::runtime_error("no pulse arc on " + pin);
}

// sg13g2_dfrbpq_1

class FlipFlopArcs : public ::testing::Test {
 protected:
  void SetUp() override {
    cell = load("sg13g2_dfrbpq_1");
    arcs = infer_arcs(cell);
  }
  CellModel cell;
  Arcs arcs;
};

TEST_F(FlipFlopArcs, Counts) {
  EXPECT_EQ(arcs.delays.size(), 2u);
  EXPECT_EQ(arcs.constraints.size(), 4u);
  EXPECT_EQ(arcs.pulses.size(), 3u);
}

TEST_F(FlipFlopArcs, ClockToOutputBothSenses) {
  const auto& arc = delay(arcs, "CLK", "rising_edge");
  EXPECT_EQ(arc.output.pin, "Q");
  EXPECT_EQ(arc.sense, "non_unate");
  EXPECT_EQ(arc.when, "");
  EXPECT_EQ(arc.label(), "CLK->Q");
  ASSERT_EQ(arc.cases.size(), 2u);
  EXPECT_EQ(arc.cases[0].output_to, 1);
  EXPECT_EQ(arc.cases[0].related_to, 1);
  EXPECT_EQ(keys(arc.cases[0].states), (std::set<std::string>{"CLK=0 D=1 RESET_B=1 s=0"}));
  EXPECT_EQ(arc.cases[1].output_to, 0);
  EXPECT_EQ(arc.cases[1].related_to, 1);
  EXPECT_EQ(keys(arc.cases[1].states), (std::set<std::string>{"CLK=0 D=0 RESET_B=1 s=1"}));
}

TEST_F(FlipFlopArcs, ClearInFourSideStates) {
  const auto& arc = delay(arcs, "RESET_B", "clear");
  EXPECT_EQ(arc.sense, "positive_unate");
  ASSERT_EQ(arc.cases.size(), 1u);
  EXPECT_EQ(arc.cases[0].output_to, 0);
  EXPECT_EQ(arc.cases[0].related_to, 0);
  EXPECT_EQ(keys(arc.cases[0].states),
            (std::set<std::string>{"CLK=0 D=0 RESET_B=1 s=1", "CLK=0 D=1 RESET_B=1 s=1", "CLK=1 D=0 RESET_B=1 s=1",
                                   "CLK=1 D=1 RESET_B=1 s=1"}));
}

TEST_F(FlipFlopArcs, SetupAndHoldOfDataRising) {
  for (const char* type : {"setup_rising", "hold_rising"}) {
    SCOPED_TRACE(type);
    const auto& arc = constraint(arcs, type);
    EXPECT_EQ(arc.constrained, "D");
    EXPECT_EQ(arc.related, "CLK");
    EXPECT_EQ(arc.related_to, 1);
    EXPECT_FALSE(arc.latch);
    ASSERT_GE(arc.cases.size(), 2u);
    EXPECT_EQ(arc.cases[0].constrained_to, 1);
    EXPECT_EQ(key(arc.cases[0].initial), "CLK=0 D=0 RESET_B=1 s=0");
    EXPECT_EQ(arc.cases[0].output_from, 0);
    EXPECT_EQ(arc.cases[1].constrained_to, 0);
    EXPECT_EQ(key(arc.cases[1].initial), "CLK=0 D=1 RESET_B=1 s=1");
    EXPECT_EQ(arc.cases[1].output_from, 1);
  }
  // setup is judged by the output edge; hold by a steady output, and from the opposite stored
  // value by the edge that replaces it
  const auto& setup = constraint(arcs, "setup_rising");
  ASSERT_EQ(setup.cases.size(), 2u);
  EXPECT_TRUE(setup.cases[0].edge && setup.cases[1].edge);
  const auto& hold = constraint(arcs, "hold_rising");
  ASSERT_EQ(hold.cases.size(), 4u);
  EXPECT_FALSE(hold.cases[0].edge || hold.cases[1].edge);
  EXPECT_TRUE(hold.cases[2].edge && hold.cases[3].edge);
  EXPECT_EQ(hold.cases[2].constrained_to, 1);
  EXPECT_EQ(key(hold.cases[2].initial), "CLK=0 D=0 RESET_B=1 s=1");
  EXPECT_EQ(hold.cases[2].output_from, 1);
  EXPECT_EQ(hold.cases[3].constrained_to, 0);
  EXPECT_EQ(key(hold.cases[3].initial), "CLK=0 D=1 RESET_B=1 s=0");
  EXPECT_EQ(hold.cases[3].output_from, 0);
  EXPECT_EQ(constraint(arcs, "setup_rising").kind, ConstraintKind::Setup);
  EXPECT_EQ(constraint(arcs, "hold_rising").kind, ConstraintKind::Hold);
  EXPECT_EQ(constraint(arcs, "setup_rising").label(), "setup D->CLK");
}

TEST_F(FlipFlopArcs, RecoveryAndRemovalOfResetRising) {
  for (const char* type : {"recovery_rising", "removal_rising"}) {
    SCOPED_TRACE(type);
    const auto& arc = constraint(arcs, type);
    EXPECT_EQ(arc.constrained, "RESET_B");
    EXPECT_EQ(arc.related, "CLK");
    EXPECT_EQ(arc.related_to, 1);
    ASSERT_EQ(arc.cases.size(), 1u);
    EXPECT_EQ(arc.cases[0].constrained_to, 1);
    EXPECT_EQ(key(arc.cases[0].initial), "CLK=0 D=1 RESET_B=0 s=0");
    EXPECT_EQ(arc.cases[0].output_from, 0);
    EXPECT_TRUE(cell.consistent(arc.cases[0].initial));
  }
}

TEST_F(FlipFlopArcs, ClockPulsesHighAndLow) {
  const auto& high = pulse(arcs, "CLK", 1);
  EXPECT_EQ(high.output_to, 1);
  EXPECT_FALSE(high.event_on_return);
  ASSERT_EQ(high.cases.size(), 1u);
  EXPECT_EQ(key(high.cases[0].initial), "CLK=0 D=1 RESET_B=1 s=0");
  EXPECT_EQ(high.label(), "pulse high CLK");

  const auto& low = pulse(arcs, "CLK", 0);
  EXPECT_EQ(low.output_to, 1);
  EXPECT_TRUE(low.event_on_return);
  ASSERT_EQ(low.cases.size(), 1u);
  EXPECT_EQ(key(low.cases[0].initial), "CLK=1 D=1 RESET_B=1 s=0");
}

TEST_F(FlipFlopArcs, ResetPulseLowInFourStates) {
  const auto& arc = pulse(arcs, "RESET_B", 0);
  EXPECT_EQ(arc.output_to, 0);
  std::vector<State> states;
  for (const auto& each : arc.cases) states.push_back(each.initial);
  EXPECT_EQ(states.size(), 4u);
  EXPECT_EQ(keys(states),
            (std::set<std::string>{"CLK=0 D=0 RESET_B=1 s=1", "CLK=0 D=1 RESET_B=1 s=1", "CLK=1 D=0 RESET_B=1 s=1",
                                   "CLK=1 D=1 RESET_B=1 s=1"}));
}

TEST_F(FlipFlopArcs, EveryInitialStateIsConsistent) {
  for (const auto& arc : arcs.delays)
    for (const auto& each : arc.cases)
      for (const auto& state : each.states) EXPECT_TRUE(cell.consistent(state)) << arc.label() << " " << key(state);
  for (const auto& arc : arcs.constraints)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
  for (const auto& arc : arcs.pulses)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
}

// sg13g2_dlhrq_1

class LatchArcs : public ::testing::Test {
 protected:
  void SetUp() override {
    cell = load("sg13g2_dlhrq_1");
    arcs = infer_arcs(cell);
  }
  CellModel cell;
  Arcs arcs;
};

TEST_F(LatchArcs, Counts) {
  EXPECT_EQ(arcs.delays.size(), 4u);
  EXPECT_EQ(arcs.constraints.size(), 4u);
  EXPECT_EQ(arcs.pulses.size(), 2u);
}

TEST_F(LatchArcs, EnableToOutput) {
  const auto& arc = delay(arcs, "GATE", "rising_edge");
  EXPECT_EQ(arc.sense, "non_unate");
  ASSERT_EQ(arc.cases.size(), 2u);
  EXPECT_EQ(arc.cases[0].output_to, 1);
  EXPECT_EQ(keys(arc.cases[0].states), (std::set<std::string>{"D=1 GATE=0 RESET_B=1 s=0"}));
  EXPECT_EQ(arc.cases[1].output_to, 0);
  EXPECT_EQ(keys(arc.cases[1].states), (std::set<std::string>{"D=0 GATE=0 RESET_B=1 s=1"}));
}

TEST_F(LatchArcs, DataThroughTheOpenLatch) {
  const auto& arc = delay(arcs, "D", "combinational");
  EXPECT_EQ(arc.sense, "positive_unate");
  EXPECT_EQ(arc.when, "");
  ASSERT_EQ(arc.cases.size(), 2u);
  EXPECT_EQ(arc.cases[0].output_to, 1);
  EXPECT_EQ(arc.cases[0].related_to, 1);
  EXPECT_EQ(keys(arc.cases[0].states), (std::set<std::string>{"D=0 GATE=1 RESET_B=1 s=0"}));
  EXPECT_EQ(arc.cases[1].output_to, 0);
  EXPECT_EQ(arc.cases[1].related_to, 0);
  EXPECT_EQ(keys(arc.cases[1].states), (std::set<std::string>{"D=1 GATE=1 RESET_B=1 s=1"}));
}

TEST_F(LatchArcs, ClearInThreeSideStates) {
  const auto& arc = delay(arcs, "RESET_B", "clear");
  EXPECT_EQ(arc.sense, "positive_unate");
  ASSERT_EQ(arc.cases.size(), 1u);
  EXPECT_EQ(arc.cases[0].output_to, 0);
  EXPECT_EQ(keys(arc.cases[0].states),
            (std::set<std::string>{"D=1 GATE=1 RESET_B=1 s=1", "D=0 GATE=0 RESET_B=1 s=1", "D=1 GATE=0 RESET_B=1 s=1"}));
}

TEST_F(LatchArcs, ReleaseIntoAnOpenLatch) {
  const auto& arc = delay(arcs, "RESET_B", "combinational_rise");
  EXPECT_EQ(arc.sense, "positive_unate");
  EXPECT_EQ(arc.when, "GATE&D");
  ASSERT_EQ(arc.cases.size(), 1u);
  EXPECT_EQ(arc.cases[0].output_to, 1);
  EXPECT_EQ(arc.cases[0].related_to, 1);
  EXPECT_EQ(keys(arc.cases[0].states), (std::set<std::string>{"D=1 GATE=1 RESET_B=0 s=0"}));
}

TEST_F(LatchArcs, ConstraintsAgainstTheClosingEdge) {
  for (const char* type : {"setup_falling", "hold_falling"}) {
    SCOPED_TRACE(type);
    const auto& arc = constraint(arcs, type);
    EXPECT_EQ(arc.constrained, "D");
    EXPECT_EQ(arc.related, "GATE");
    EXPECT_EQ(arc.related_to, 0);
    EXPECT_TRUE(arc.latch);
    ASSERT_EQ(arc.cases.size(), 2u);
    EXPECT_EQ(arc.cases[0].constrained_to, 1);
    EXPECT_EQ(key(arc.cases[0].initial), "D=0 GATE=1 RESET_B=1 s=0");
    EXPECT_EQ(arc.cases[1].constrained_to, 0);
    EXPECT_EQ(key(arc.cases[1].initial), "D=1 GATE=1 RESET_B=1 s=1");
  }
  for (const char* type : {"recovery_falling", "removal_falling"}) {
    SCOPED_TRACE(type);
    const auto& arc = constraint(arcs, type);
    EXPECT_EQ(arc.constrained, "RESET_B");
    EXPECT_EQ(arc.related, "GATE");
    EXPECT_EQ(arc.related_to, 0);
    ASSERT_EQ(arc.cases.size(), 1u);
    EXPECT_EQ(arc.cases[0].constrained_to, 1);
    EXPECT_EQ(key(arc.cases[0].initial), "D=1 GATE=1 RESET_B=0 s=0");
  }
}

TEST_F(LatchArcs, EnableHighPulseOnly) {
  const auto& arc = pulse(arcs, "GATE", 1);
  EXPECT_EQ(arc.output_to, 1);
  EXPECT_FALSE(arc.event_on_return);
  ASSERT_EQ(arc.cases.size(), 1u);
  EXPECT_EQ(key(arc.cases[0].initial), "D=1 GATE=0 RESET_B=1 s=0");
  EXPECT_THROW(pulse(arcs, "GATE", 0), std::runtime_error);
}

TEST_F(LatchArcs, ResetPulseLowInTwoClosedStates) {
  const auto& arc = pulse(arcs, "RESET_B", 0);
  EXPECT_EQ(arc.output_to, 0);
  std::vector<State> states;
  for (const auto& each : arc.cases) states.push_back(each.initial);
  EXPECT_EQ(states.size(), 2u);
  EXPECT_EQ(keys(states), (std::set<std::string>{"D=0 GATE=0 RESET_B=1 s=1", "D=1 GATE=0 RESET_B=1 s=1"}));
}

TEST_F(LatchArcs, EveryInitialStateIsConsistent) {
  for (const auto& arc : arcs.delays)
    for (const auto& each : arc.cases)
      for (const auto& state : each.states) EXPECT_TRUE(cell.consistent(state)) << arc.label() << " " << key(state);
  for (const auto& arc : arcs.constraints)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
  for (const auto& arc : arcs.pulses)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
}

// sg13g2_dfrbp_2: the flip-flop's arcs for Q and again for the inverted Q_N

TEST(ArcsTwoOutputFlipFlop, CountsAndKinds) {
  auto cell = load("sg13g2_dfrbp_2");
  auto arcs = infer_arcs(cell);
  EXPECT_EQ(arcs.delays.size(), 4u);
  EXPECT_EQ(arcs.constraints.size(), 4u);
  EXPECT_EQ(arcs.pulses.size(), 3u);
  std::set<std::string> delays;
  for (const auto& arc : arcs.delays) delays.insert(arc.label() + " " + arc.timing_type + " " + arc.sense);
  EXPECT_EQ(delays, (std::set<std::string>{"CLK->Q rising_edge non_unate", "CLK->Q_N rising_edge non_unate",
                                           "RESET_B->Q clear positive_unate", "RESET_B->Q_N preset negative_unate"}));
  std::set<std::string> constraints;
  for (const auto& arc : arcs.constraints) constraints.insert(arc.constrained + " " + arc.timing_type);
  EXPECT_EQ(constraints, (std::set<std::string>{"D setup_rising", "D hold_rising", "RESET_B recovery_rising",
                                                "RESET_B removal_rising"}));
  for (const auto& arc : arcs.constraints) EXPECT_EQ(arc.output.pin, "Q");
  EXPECT_EQ(pulse(arcs, "CLK", 1).output.pin, "Q");
  EXPECT_EQ(pulse(arcs, "CLK", 0).output.pin, "Q");
  EXPECT_EQ(pulse(arcs, "RESET_B", 0).cases.size(), 4u);
}

TEST(ArcsTwoOutputFlipFlop, InvertedOutputEdges) {
  auto cell = load("sg13g2_dfrbp_2");
  auto arcs = infer_arcs(cell);
  const DelayArc* clock = nullptr;
  const DelayArc* clear = nullptr;
  for (const auto& arc : arcs.delays) {
    if (arc.output.pin != "Q_N") continue;
    if (arc.timing_type == "rising_edge") clock = &arc;
    if (arc.timing_type == "preset") clear = &arc;
  }
  // the reset raises Q_N, which Liberty calls a preset arc
  ASSERT_TRUE(clock && clear);
  EXPECT_TRUE(clock->output.inverted);
  ASSERT_EQ(clock->cases.size(), 2u);
  EXPECT_EQ(clock->cases[0].output_to, 1);
  EXPECT_EQ(keys(clock->cases[0].states), (std::set<std::string>{"CLK=0 D=0 RESET_B=1 s=1"}));
  EXPECT_EQ(clock->cases[1].output_to, 0);
  EXPECT_EQ(keys(clock->cases[1].states), (std::set<std::string>{"CLK=0 D=1 RESET_B=1 s=0"}));
  ASSERT_EQ(clear->cases.size(), 1u);
  EXPECT_EQ(clear->cases[0].output_to, 1);
  EXPECT_EQ(clear->cases[0].states.size(), 4u);
  for (const auto& arc : arcs.delays)
    for (const auto& each : arc.cases)
      for (const auto& state : each.states) EXPECT_TRUE(cell.consistent(state)) << arc.label() << " " << key(state);
}

// sg13g2_dllrq_1: the latch's arcs with the enable active low

TEST(ArcsActiveLowLatch, CountsAndKinds) {
  auto cell = load("sg13g2_dllrq_1");
  auto arcs = infer_arcs(cell);
  EXPECT_EQ(arcs.delays.size(), 4u);
  EXPECT_EQ(arcs.constraints.size(), 4u);
  EXPECT_EQ(arcs.pulses.size(), 2u);
  std::set<std::string> delays;
  for (const auto& arc : arcs.delays) delays.insert(arc.label() + " " + arc.timing_type + " " + arc.sense);
  EXPECT_EQ(delays, (std::set<std::string>{"GATE_N->Q falling_edge non_unate", "D->Q combinational positive_unate",
                                           "RESET_B->Q clear positive_unate",
                                           "RESET_B->Q combinational_rise positive_unate"}));
  EXPECT_EQ(delay(arcs, "RESET_B", "combinational_rise").when, "!GATE_N&D");
  std::set<std::string> constraints;
  for (const auto& arc : arcs.constraints) constraints.insert(arc.constrained + " " + arc.timing_type);
  EXPECT_EQ(constraints, (std::set<std::string>{"D setup_rising", "D hold_rising", "RESET_B recovery_rising",
                                                "RESET_B removal_rising"}));
  for (const auto& arc : arcs.constraints) {
    EXPECT_EQ(arc.related, "GATE_N");
    EXPECT_EQ(arc.related_to, 1);
    EXPECT_TRUE(arc.latch);
  }
  const auto& open = pulse(arcs, "GATE_N", 0);
  ASSERT_EQ(open.cases.size(), 1u);
  EXPECT_EQ(key(open.cases[0].initial), "D=1 GATE_N=1 RESET_B=1 s=0");
  EXPECT_THROW(pulse(arcs, "GATE_N", 1), std::runtime_error);
  EXPECT_EQ(pulse(arcs, "RESET_B", 0).cases.size(), 2u);
  for (const auto& arc : arcs.constraints)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
}

// cells whose arcs are not built yet are refused, not half inferred

TEST(ArcsNotBuiltYet, ScanFlipFlopAndClockGateAreRefused) {
  for (const auto& [name, kind] : {std::pair{std::string("sg13g2_sdfbbp_1"), std::string("a scan flip-flop")},
                                   std::pair{std::string("sg13g2_slgcp_1"), std::string("a clock gate")}}) {
    auto cell = load(name);
    try {
      infer_arcs(cell);
      ADD_FAILURE() << name << ": arcs were inferred";
    } catch (const Error& error) {
      EXPECT_EQ(std::string(error.what()), name + ": arcs of " + kind + " are not built yet");
    }
  }
}

}  // namespace
}  // namespace fl::charz
