#include "characterize/arcs.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "charz_support.hpp"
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

// a kit cell's skeleton and the arcs inferred from it
class CellArcs : public ::testing::Test {
 protected:
  explicit CellArcs(const std::string& name) : cell(load(name)), arcs(infer_arcs(cell)) {}
  CellModel cell;
  Arcs arcs;
};

// sg13g2_dfrbpq_1

class FlipFlopArcs : public CellArcs {
 protected:
  FlipFlopArcs() : CellArcs("sg13g2_dfrbpq_1") {}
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
    EXPECT_FALSE(arc.single_related_edge);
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

// each clock pulse stores a 1 over a 0 and a 0 over a 1
TEST_F(FlipFlopArcs, ClockPulsesHighAndLowStoringEitherValue) {
  const auto& high = pulse(arcs, "CLK", 1);
  EXPECT_FALSE(high.event_on_return);
  ASSERT_EQ(high.cases.size(), 2u);
  EXPECT_EQ(key(high.cases[0].initial), "CLK=0 D=1 RESET_B=1 s=0");
  EXPECT_EQ(high.cases[0].output_to, 1);
  EXPECT_EQ(key(high.cases[1].initial), "CLK=0 D=0 RESET_B=1 s=1");
  EXPECT_EQ(high.cases[1].output_to, 0);
  EXPECT_EQ(high.label(), "pulse high CLK");

  const auto& low = pulse(arcs, "CLK", 0);
  EXPECT_TRUE(low.event_on_return);
  ASSERT_EQ(low.cases.size(), 2u);
  EXPECT_EQ(key(low.cases[0].initial), "CLK=1 D=1 RESET_B=1 s=0");
  EXPECT_EQ(low.cases[0].output_to, 1);
  EXPECT_EQ(key(low.cases[1].initial), "CLK=1 D=0 RESET_B=1 s=1");
  EXPECT_EQ(low.cases[1].output_to, 0);
}

TEST_F(FlipFlopArcs, ResetPulseLowInFourStates) {
  const auto& arc = pulse(arcs, "RESET_B", 0);
  std::vector<State> states;
  for (const auto& each : arc.cases) {
    states.push_back(each.initial);
    EXPECT_EQ(each.output_to, 0);
  }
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

class LatchArcs : public CellArcs {
 protected:
  LatchArcs() : CellArcs("sg13g2_dlhrq_1") {}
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
    EXPECT_TRUE(arc.single_related_edge);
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

TEST_F(LatchArcs, EnableHighPulseOnlyStoringEitherValue) {
  const auto& arc = pulse(arcs, "GATE", 1);
  EXPECT_FALSE(arc.event_on_return);
  ASSERT_EQ(arc.cases.size(), 2u);
  EXPECT_EQ(key(arc.cases[0].initial), "D=1 GATE=0 RESET_B=1 s=0");
  EXPECT_EQ(arc.cases[0].output_to, 1);
  EXPECT_EQ(key(arc.cases[1].initial), "D=0 GATE=0 RESET_B=1 s=1");
  EXPECT_EQ(arc.cases[1].output_to, 0);
  EXPECT_THROW(pulse(arcs, "GATE", 0), std::runtime_error);
}

TEST_F(LatchArcs, ResetPulseLowInTwoClosedStates) {
  const auto& arc = pulse(arcs, "RESET_B", 0);
  std::vector<State> states;
  for (const auto& each : arc.cases) {
    states.push_back(each.initial);
    EXPECT_EQ(each.output_to, 0);
  }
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
  // Q is watched, and Q_N falls where Q rises
  for (int level : {1, 0}) {
    const auto& clock = pulse(arcs, "CLK", level);
    EXPECT_EQ(clock.output.pin, "Q");
    ASSERT_EQ(clock.cases.size(), 2u);
    EXPECT_EQ(clock.cases[0].output_to, 1);
    EXPECT_EQ(clock.cases[1].output_to, 0);
  }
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
    EXPECT_TRUE(arc.single_related_edge);
  }
  const auto& open = pulse(arcs, "GATE_N", 0);
  ASSERT_EQ(open.cases.size(), 2u);
  EXPECT_EQ(key(open.cases[0].initial), "D=1 GATE_N=1 RESET_B=1 s=0");
  EXPECT_EQ(open.cases[0].output_to, 1);
  EXPECT_EQ(key(open.cases[1].initial), "D=0 GATE_N=1 RESET_B=1 s=1");
  EXPECT_EQ(open.cases[1].output_to, 0);
  EXPECT_THROW(pulse(arcs, "GATE_N", 1), std::runtime_error);
  EXPECT_EQ(pulse(arcs, "RESET_B", 0).cases.size(), 2u);
  for (const auto& arc : arcs.constraints)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
}

// sg13g2_sdfbbp_1: the scan flop with set and reset

std::string describe_case(const ConstraintCase& c) {
  return key(c.initial) + (c.constrained_to ? " rise" : " fall") + (c.edge ? " edge" : " steady");
}

std::set<std::string> described(const ConstraintArc& arc) {
  std::set<std::string> found;
  for (const auto& each : arc.cases) found.insert(describe_case(each));
  return found;
}

using test_support::constraint_on;

class ScanFlopArcs : public CellArcs {
 protected:
  ScanFlopArcs() : CellArcs("sg13g2_sdfbbp_1") {}
};

TEST_F(ScanFlopArcs, CountsKindsSensesAndRelatedPins) {
  EXPECT_EQ(arcs.delays.size(), 6u);
  EXPECT_EQ(arcs.constraints.size(), 12u);
  EXPECT_EQ(arcs.pulses.size(), 4u);
  std::set<std::string> delays;
  for (const auto& arc : arcs.delays) delays.insert(arc.label() + " " + arc.timing_type + " " + arc.sense + " " + arc.when);
  EXPECT_EQ(delays, (std::set<std::string>{"CLK->Q rising_edge non_unate ", "CLK->Q_N rising_edge non_unate ",
                                           "RESET_B->Q clear positive_unate ", "RESET_B->Q_N preset negative_unate ",
                                           "SET_B->Q preset negative_unate ", "SET_B->Q_N clear positive_unate "}));
  std::set<std::string> constraints;
  for (const auto& arc : arcs.constraints)
    constraints.insert(arc.constrained + " " + arc.timing_type + " " + arc.related + " " + arc.output.pin);
  EXPECT_EQ(constraints, (std::set<std::string>{
                             "D setup_rising CLK Q", "D hold_rising CLK Q", "SCD setup_rising CLK Q",
                             "SCD hold_rising CLK Q", "SCE setup_rising CLK Q", "SCE hold_rising CLK Q",
                             "RESET_B recovery_rising CLK Q", "RESET_B removal_rising CLK Q",
                             "SET_B recovery_rising CLK Q", "SET_B removal_rising CLK Q",
                             "SET_B non_seq_setup_rising RESET_B Q", "SET_B non_seq_hold_rising RESET_B Q"}));
  std::set<std::string> pulses;
  for (const auto& arc : arcs.pulses) pulses.insert(arc.label());
  EXPECT_EQ(pulses, (std::set<std::string>{"pulse high CLK", "pulse low CLK", "pulse low RESET_B", "pulse low SET_B"}));
  for (const auto& arc : arcs.constraints)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
  for (const auto& arc : arcs.pulses)
    for (const auto& each : arc.cases) EXPECT_TRUE(cell.consistent(each.initial)) << arc.label();
}

TEST_F(ScanFlopArcs, ClockToOutputInEveryStateThatLetsTheEdgeHappen) {
  const DelayArc* clock = nullptr;
  for (const auto& arc : arcs.delays)
    if (arc.output.pin == "Q" && arc.related == "CLK") clock = &arc;
  ASSERT_TRUE(clock);
  ASSERT_EQ(clock->cases.size(), 2u);
  EXPECT_EQ(clock->cases[0].output_to, 1);
  EXPECT_EQ(keys(clock->cases[0].states),
            (std::set<std::string>{"CLK=0 D=1 RESET_B=1 SCD=0 SCE=0 SET_B=1 s=0", "CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=0",
                                   "CLK=0 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 s=0", "CLK=0 D=1 RESET_B=1 SCD=1 SCE=1 SET_B=1 s=0"}));
  EXPECT_EQ(clock->cases[1].output_to, 0);
  EXPECT_EQ(clock->cases[1].states.size(), 4u);
  for (const auto& arc : arcs.delays) {
    if (arc.related == "CLK") continue;
    // clear and preset act with the other one released, in all 16 levels of CLK, D, SCD and SCE
    ASSERT_EQ(arc.cases.size(), 1u) << arc.label();
    EXPECT_EQ(arc.cases[0].states.size(), 16u) << arc.label();
    for (const auto& state : arc.cases[0].states)
      EXPECT_EQ(state.inputs.at(arc.related == "RESET_B" ? "SET_B" : "RESET_B"), 1) << arc.label();
  }
}

TEST_F(ScanFlopArcs, DataWithScanLowAndScanDataAtBothLevels) {
  const auto& setup = constraint_on(arcs, "D", "setup_rising");
  EXPECT_EQ(described(setup), (std::set<std::string>{
                                  "CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 s=0 rise edge",
                                  "CLK=0 D=0 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=0 rise edge",
                                  "CLK=0 D=1 RESET_B=1 SCD=0 SCE=0 SET_B=1 s=1 fall edge",
                                  "CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=1 fall edge"}));
  // hold from both stored values
  const auto& hold = constraint_on(arcs, "D", "hold_rising");
  EXPECT_EQ(hold.cases.size(), 8u);
  EXPECT_TRUE(described(hold).count("CLK=0 D=0 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=0 rise steady"));
  EXPECT_TRUE(described(hold).count("CLK=0 D=0 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=1 rise edge"));
  for (const auto& each : hold.cases) EXPECT_EQ(each.initial.inputs.at("SCE"), 0);
}

TEST_F(ScanFlopArcs, ScanDataWithScanHighAndDataAtBothLevels) {
  const auto& setup = constraint_on(arcs, "SCD", "setup_rising");
  EXPECT_EQ(described(setup), (std::set<std::string>{
                                  "CLK=0 D=0 RESET_B=1 SCD=0 SCE=1 SET_B=1 s=0 rise edge",
                                  "CLK=0 D=1 RESET_B=1 SCD=0 SCE=1 SET_B=1 s=0 rise edge",
                                  "CLK=0 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 s=1 fall edge",
                                  "CLK=0 D=1 RESET_B=1 SCD=1 SCE=1 SET_B=1 s=1 fall edge"}));
  EXPECT_EQ(constraint_on(arcs, "SCD", "hold_rising").cases.size(), 8u);
}

TEST_F(ScanFlopArcs, SelectForEitherStoredResultWithDataAndScanDataOpposite) {
  // SCE rising hands the capture from D to SCD: storing 1 needs D=0 SCD=1, storing 0 D=1 SCD=0
  const auto& setup = constraint_on(arcs, "SCE", "setup_rising");
  EXPECT_EQ(described(setup), (std::set<std::string>{
                                  "CLK=0 D=0 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=0 rise edge",
                                  "CLK=0 D=1 RESET_B=1 SCD=0 SCE=0 SET_B=1 s=1 rise edge",
                                  "CLK=0 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 s=1 fall edge",
                                  "CLK=0 D=1 RESET_B=1 SCD=0 SCE=1 SET_B=1 s=0 fall edge"}));
  const auto& hold = constraint_on(arcs, "SCE", "hold_rising");
  EXPECT_EQ(hold.cases.size(), 8u);
  for (const auto& each : hold.cases) EXPECT_NE(each.initial.inputs.at("D"), each.initial.inputs.at("SCD"));
  EXPECT_NO_THROW(check_select_cases(cell, setup));
  EXPECT_NO_THROW(check_select_cases(cell, hold));
}

TEST_F(ScanFlopArcs, SelectJudgedFromOneStoredLevelIsRefused) {
  for (const std::string type : {"setup_rising", "hold_rising"}) {
    ConstraintArc one = constraint_on(arcs, "SCE", type);
    // keep only the cases of a rising SCE that store 1 (setup) or keep 1 (hold)
    std::vector<ConstraintCase> kept;
    for (const auto& each : one.cases) {
      Vector inputs = each.initial.inputs;
      if (type == "setup_rising") inputs.at("SCE") = each.constrained_to;
      if (each.constrained_to == 0 || cell.captured(inputs) == 1) kept.push_back(each);
    }
    ASSERT_LT(kept.size(), one.cases.size());
    one.cases = kept;
    try {
      check_select_cases(cell, one);
      ADD_FAILURE() << type << ": a select pin judged from one level was accepted";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find("SCE->CLK rise: the select pin is judged from storing 1 only"),
                std::string::npos)
          << error.what();
    }
  }
  // a data pin's cases are not held to it
  ConstraintArc data = constraint_on(arcs, "D", "setup_rising");
  data.cases.resize(1);
  EXPECT_NO_THROW(check_select_cases(cell, data));
}

TEST_F(ScanFlopArcs, RecoveryAndRemovalWithTheOtherControlReleased) {
  for (const std::string pin : {"RESET_B", "SET_B"}) {
    for (const std::string type : {"recovery_rising", "removal_rising"}) {
      const auto& arc = constraint_on(arcs, pin, type);
      ASSERT_EQ(arc.cases.size(), 1u);
      const auto& initial = arc.cases[0].initial;
      EXPECT_EQ(initial.inputs.at(pin), 0);
      EXPECT_EQ(initial.inputs.at(pin == "RESET_B" ? "SET_B" : "RESET_B"), 1);
      EXPECT_EQ(initial.inputs.at("SCE"), 0);
      // the data opposes the forced value
      EXPECT_EQ(initial.inputs.at("D"), pin == "RESET_B" ? 1 : 0);
      EXPECT_EQ(initial.stored, pin == "RESET_B" ? 0 : 1);
    }
  }
}

TEST_F(ScanFlopArcs, SetAgainstResetFromBothAsserted) {
  const auto& setup = constraint_on(arcs, "SET_B", "non_seq_setup_rising");
  const auto& hold = constraint_on(arcs, "SET_B", "non_seq_hold_rising");
  for (const auto* arc : {&setup, &hold}) {
    EXPECT_EQ(arc->related, "RESET_B");
    EXPECT_EQ(arc->related_to, 1);
    EXPECT_TRUE(arc->single_related_edge);
    ASSERT_EQ(arc->cases.size(), 1u);
    // clear_preset_var1 H: both low store 1, so Q starts high
    EXPECT_EQ(key(arc->cases[0].initial), "CLK=0 D=1 RESET_B=0 SCD=1 SCE=0 SET_B=0 s=1");
    EXPECT_EQ(arc->cases[0].constrained_to, 1);
    EXPECT_EQ(arc->cases[0].output_from, 1);
  }
  // SET_B released first leaves the reset alone, so Q must fall; released after it, Q stays
  EXPECT_TRUE(setup.cases[0].edge);
  EXPECT_FALSE(hold.cases[0].edge);
  EXPECT_EQ(setup.kind, ConstraintKind::NonSeqSetup);
  EXPECT_EQ(hold.kind, ConstraintKind::NonSeqHold);
}

TEST_F(ScanFlopArcs, PulsesOfClockAndBothControls) {
  // the clock pulses store through D with SCE low, either value
  const auto& high = pulse(arcs, "CLK", 1);
  ASSERT_EQ(high.cases.size(), 2u);
  EXPECT_EQ(key(high.cases[0].initial), "CLK=0 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=0");
  EXPECT_EQ(key(high.cases[1].initial), "CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 s=1");
  const auto& low = pulse(arcs, "CLK", 0);
  ASSERT_EQ(low.cases.size(), 2u);
  EXPECT_EQ(key(low.cases[0].initial), "CLK=1 D=1 RESET_B=1 SCD=1 SCE=0 SET_B=1 s=0");
  EXPECT_EQ(key(low.cases[1].initial), "CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 s=1");
  EXPECT_EQ(low.cases[1].output_to, 0);
  EXPECT_EQ(pulse(arcs, "RESET_B", 0).cases.size(), 16u);
  EXPECT_EQ(pulse(arcs, "SET_B", 0).cases.size(), 16u);
  for (const auto& each : pulse(arcs, "SET_B", 0).cases) EXPECT_EQ(each.initial.inputs.at("RESET_B"), 1);
}

TEST_F(ScanFlopArcs, SelectSenseInvertedGivesAnotherArcSet) {
  // the same pins with SCD captured while SCE is low: D's and SCD's cases trade their SCE level
  auto ports = kit::find_subcircuit(kit::load("ihp-sg13g2", kSource / "kits").netlist, "sg13g2_sdfbbp_1").ports;
  auto inverted = load_cell(kSource / "tests/cases/cells/sdff_select_inverted.lib", ports, "VDD", "VSS");
  auto other = infer_arcs(inverted);
  ASSERT_EQ(other.constraints.size(), arcs.constraints.size());
  for (const auto& each : constraint_on(other, "D", "setup_rising").cases) EXPECT_EQ(each.initial.inputs.at("SCE"), 1);
  for (const auto& each : constraint_on(other, "SCD", "setup_rising").cases) EXPECT_EQ(each.initial.inputs.at("SCE"), 0);
  EXPECT_NE(described(constraint_on(other, "SCE", "setup_rising")),
            described(constraint_on(arcs, "SCE", "setup_rising")));
  std::set<std::string> before, after;
  for (const auto& arc : arcs.delays)
    for (const auto& each : arc.cases)
      for (const auto& state : each.states) before.insert(arc.label() + " " + key(state));
  for (const auto& arc : other.delays)
    for (const auto& each : arc.cases)
      for (const auto& state : each.states) after.insert(arc.label() + " " + key(state));
  EXPECT_NE(before, after);
}

// sg13g2_slgcp_1: a latch open while CLK is low that stores GATE | SCE, and GCLK = CLK & stored

class ClockGateArcs : public CellArcs {
 protected:
  ClockGateArcs() : CellArcs("sg13g2_slgcp_1") {}
};

TEST_F(ClockGateArcs, TheArcsOfTheIssueAndNoOthers) {
  ASSERT_EQ(arcs.delays.size(), 1u);
  EXPECT_EQ(arcs.delays[0].label(), "CLK->GCLK");
  std::set<std::string> constraints;
  for (const auto& arc : arcs.constraints) constraints.insert(arc.constrained + " " + arc.timing_type + " " + arc.related);
  EXPECT_EQ(constraints, (std::set<std::string>{"GATE setup_rising CLK", "GATE hold_rising CLK", "SCE setup_rising CLK",
                                                "SCE hold_rising CLK"}));
  ASSERT_EQ(arcs.pulses.size(), 2u);
  EXPECT_EQ(pulse(arcs, "CLK", 1).label(), "pulse high CLK");
  EXPECT_EQ(pulse(arcs, "CLK", 0).label(), "pulse low CLK");
}

TEST_F(ClockGateArcs, ClockToGatedClockInTheEnabledStates) {
  const auto& arc = delay(arcs, "CLK", "combinational");
  EXPECT_EQ(arc.sense, "positive_unate");
  EXPECT_EQ(arc.when, "");
  EXPECT_EQ(arc.output.pin, "GCLK");
  ASSERT_EQ(arc.cases.size(), 2u);
  // rise: the open latch already holds GATE | SCE = 1
  EXPECT_EQ(arc.cases[0].output_to, 1);
  EXPECT_EQ(arc.cases[0].related_to, 1);
  EXPECT_EQ(keys(arc.cases[0].states), (std::set<std::string>{"CLK=0 GATE=0 SCE=1 s=1", "CLK=0 GATE=1 SCE=0 s=1",
                                                              "CLK=0 GATE=1 SCE=1 s=1"}));
  // fall: the closed latch holds a 1, whatever the enables have done since
  EXPECT_EQ(arc.cases[1].output_to, 0);
  EXPECT_EQ(arc.cases[1].related_to, 0);
  EXPECT_EQ(keys(arc.cases[1].states), (std::set<std::string>{"CLK=1 GATE=0 SCE=0 s=1", "CLK=1 GATE=0 SCE=1 s=1",
                                                              "CLK=1 GATE=1 SCE=0 s=1", "CLK=1 GATE=1 SCE=1 s=1"}));
}

TEST_F(ClockGateArcs, EnablesAgainstTheClosingEdgeWithTheOtherEnableLow) {
  for (const std::string pin : {"GATE", "SCE"}) {
    std::string other = pin == "GATE" ? "SCE" : "GATE";
    for (const std::string type : {"setup_rising", "hold_rising"}) {
      const auto& arc = constraint_on(arcs, pin, type);
      SCOPED_TRACE(pin + " " + type);
      EXPECT_EQ(arc.related, "CLK");
      EXPECT_EQ(arc.related_to, 1);
      EXPECT_TRUE(arc.single_related_edge);
      EXPECT_TRUE(arc.output.gated);
      ASSERT_EQ(arc.cases.size(), 2u);
      bool setup = type == "setup_rising";
      for (const auto& each : arc.cases) {
        EXPECT_EQ(each.initial.inputs.at("CLK"), 0);
        EXPECT_EQ(each.initial.inputs.at(other), 0);
        EXPECT_EQ(each.initial.inputs.at(pin), 1 - each.constrained_to);
        EXPECT_EQ(each.initial.stored, 1 - each.constrained_to);
        EXPECT_EQ(each.output_from, 0);
        EXPECT_TRUE(cell.consistent(each.initial));
        // the edge rule where the closing edge captures an enable: a rising enable's setup and a
        // falling enable's hold; the steady rule where it captures a disable
        int captured = setup ? each.constrained_to : 1 - each.constrained_to;
        EXPECT_EQ(each.edge, captured == 1);
      }
    }
  }
}

TEST_F(ClockGateArcs, ClockPulsesInTheEnablingStates) {
  const auto& high = pulse(arcs, "CLK", 1);
  EXPECT_FALSE(high.event_on_return);
  std::set<std::string> states;
  for (const auto& each : high.cases) {
    states.insert(key(each.initial));
    EXPECT_EQ(each.output_to, 1);
  }
  EXPECT_EQ(states, (std::set<std::string>{"CLK=0 GATE=0 SCE=1 s=1", "CLK=0 GATE=1 SCE=0 s=1", "CLK=0 GATE=1 SCE=1 s=1"}));
  // the low pulse is the open phase: a 0 is stored before it and the enable must be taken during it
  const auto& low = pulse(arcs, "CLK", 0);
  EXPECT_TRUE(low.event_on_return);
  states.clear();
  for (const auto& each : low.cases) {
    states.insert(key(each.initial));
    EXPECT_EQ(each.output_to, 1);
  }
  EXPECT_EQ(states, (std::set<std::string>{"CLK=1 GATE=0 SCE=1 s=0", "CLK=1 GATE=1 SCE=0 s=0", "CLK=1 GATE=1 SCE=1 s=0"}));
}

TEST(ClockGateSkeleton, LatchOpenWhileTheClockIsHighIsRefused) {
  auto ports = kit::find_subcircuit(kit::load("ihp-sg13g2", kSource / "kits").netlist, "sg13g2_slgcp_1").ports;
  auto file = kSource / "tests/cases/cells/icg_opens_high.lib";
  ASSERT_TRUE(fs::exists(file));
  try {
    infer_arcs(load_cell(file, ports, "VDD", "VSS"));
    ADD_FAILURE() << "a latch open while CLK is high was read as latch_posedge_precontrol";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()).rfind(file.string() + ":14: statetable is not a latch open while CLK is low", 0), 0u)
        << error.what();
  }
}

}  // namespace
}  // namespace fl::charz
