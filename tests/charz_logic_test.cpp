#include "characterize/logic.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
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

State flop(int clk, int d, int reset_b, int stored) { return {{{"CLK", clk}, {"D", d}, {"RESET_B", reset_b}}, stored}; }
State latch(int d, int gate, int reset_b, int stored) { return {{{"D", d}, {"GATE", gate}, {"RESET_B", reset_b}}, stored}; }

// Plays a settle sequence from a power-up value: the start levels act first (a clear or an open
// latch takes over at once), then each toggle in time order.
State play(const CellModel& cell, const Sequence& sequence, int power_up) {
  State now{sequence.start, power_up};
  const auto& first = cell.inputs.front();
  now.stored = next_stored(cell, now, first, now.inputs.at(first));
  auto edges = sequence.edges;
  std::stable_sort(edges.begin(), edges.end(), [](const auto& a, const auto& b) { return a.second < b.second; });
  for (const auto& [pin, at] : edges) {
    int value = 1 - now.inputs.at(pin);
    now.stored = next_stored(cell, now, pin, value);
    now.inputs[pin] = value;
  }
  return now;
}

// flip-flop

TEST(LogicFlipFlop, RisingClockCapturesData) {
  auto cell = load("sg13g2_dfrbpq_1");
  EXPECT_EQ(next_stored(cell, flop(0, 1, 1, 0), "CLK", 1), 1);
  EXPECT_EQ(next_stored(cell, flop(0, 0, 1, 1), "CLK", 1), 0);
}

TEST(LogicFlipFlop, OtherChangesHold) {
  auto cell = load("sg13g2_dfrbpq_1");
  EXPECT_EQ(next_stored(cell, flop(1, 1, 1, 0), "CLK", 0), 0);
  EXPECT_EQ(next_stored(cell, flop(1, 1, 1, 0), "CLK", 1), 0);
  EXPECT_EQ(next_stored(cell, flop(0, 0, 1, 1), "D", 1), 1);
  EXPECT_EQ(next_stored(cell, flop(1, 0, 1, 1), "D", 1), 1);
  EXPECT_EQ(next_stored(cell, flop(0, 1, 0, 0), "RESET_B", 1), 0);
}

TEST(LogicFlipFlop, ClearWins) {
  auto cell = load("sg13g2_dfrbpq_1");
  EXPECT_EQ(next_stored(cell, flop(0, 1, 1, 1), "RESET_B", 0), 0);
  EXPECT_EQ(next_stored(cell, flop(0, 1, 0, 0), "CLK", 1), 0);
}

TEST(LogicFlipFlop, SettleSequenceReachesEveryState) {
  auto cell = load("sg13g2_dfrbpq_1");
  for (const auto& target : cell.all_states()) {
    auto sequence = settle_sequence(cell, target);
    for (const auto& [pin, at] : sequence.edges) {
      EXPECT_GT(at, 0);
      EXPECT_LT(at, sequence.stop);
    }
    for (int power_up : {0, 1}) {
      auto reached = play(cell, sequence, power_up);
      EXPECT_EQ(reached.inputs, target.inputs) << describe(target) << " from " << power_up;
      EXPECT_EQ(reached.stored, target.stored) << describe(target) << " from " << power_up;
    }
  }
}

// latch

TEST(LogicLatch, OpeningPassesData) {
  auto cell = load("sg13g2_dlhrq_1");
  EXPECT_EQ(next_stored(cell, latch(1, 0, 1, 0), "GATE", 1), 1);
  EXPECT_EQ(next_stored(cell, latch(0, 0, 1, 1), "GATE", 1), 0);
}

TEST(LogicLatch, OpenLatchFollowsAndClosedLatchHolds) {
  auto cell = load("sg13g2_dlhrq_1");
  EXPECT_EQ(next_stored(cell, latch(0, 1, 1, 0), "D", 1), 1);
  EXPECT_EQ(next_stored(cell, latch(1, 1, 1, 1), "D", 0), 0);
  EXPECT_EQ(next_stored(cell, latch(0, 0, 1, 1), "D", 1), 1);
  EXPECT_EQ(next_stored(cell, latch(1, 0, 1, 0), "D", 0), 0);
  EXPECT_EQ(next_stored(cell, latch(1, 1, 1, 1), "GATE", 0), 1);
}

TEST(LogicLatch, ClearWinsAndReleaseIntoAnOpenLatchPassesData) {
  auto cell = load("sg13g2_dlhrq_1");
  EXPECT_EQ(next_stored(cell, latch(1, 1, 1, 1), "RESET_B", 0), 0);
  EXPECT_EQ(next_stored(cell, latch(1, 0, 0, 0), "GATE", 1), 0);
  EXPECT_EQ(next_stored(cell, latch(1, 1, 0, 0), "RESET_B", 1), 1);
  EXPECT_EQ(next_stored(cell, latch(1, 0, 0, 0), "RESET_B", 1), 0);
}

TEST(LogicLatch, SettleSequenceReachesEveryState) {
  auto cell = load("sg13g2_dlhrq_1");
  for (const auto& target : cell.all_states()) {
    auto sequence = settle_sequence(cell, target);
    for (const auto& [pin, at] : sequence.edges) {
      EXPECT_GT(at, 0);
      EXPECT_LT(at, sequence.stop);
    }
    for (int power_up : {0, 1}) {
      auto reached = play(cell, sequence, power_up);
      EXPECT_EQ(reached.inputs, target.inputs) << describe(target) << " from " << power_up;
      EXPECT_EQ(reached.stored, target.stored) << describe(target) << " from " << power_up;
    }
  }
}

// Every consistent state is reached from both power-up values, with all edges inside the run.
void expect_settles(const CellModel& cell) {
  for (const auto& target : cell.all_states()) {
    auto sequence = settle_sequence(cell, target);
    for (const auto& [pin, at] : sequence.edges) {
      EXPECT_GT(at, 0);
      EXPECT_LT(at, sequence.stop);
    }
    for (int power_up : {0, 1}) {
      auto reached = play(cell, sequence, power_up);
      EXPECT_EQ(reached.inputs, target.inputs) << describe(target) << " from " << power_up;
      EXPECT_EQ(reached.stored, target.stored) << describe(target) << " from " << power_up;
    }
  }
}

// two-output flip-flop

TEST(LogicTwoOutputFlipFlop, SettleSequenceReachesEveryState) {
  auto cell = load("sg13g2_dfrbp_2");
  EXPECT_EQ(next_stored(cell, flop(0, 1, 1, 0), "CLK", 1), 1);
  expect_settles(cell);
}

// latch with an active-low enable

State low_latch(int d, int gate_n, int reset_b, int stored) {
  return {{{"D", d}, {"GATE_N", gate_n}, {"RESET_B", reset_b}}, stored};
}

TEST(LogicActiveLowLatch, GateNLowOpensAndHighHolds) {
  auto cell = load("sg13g2_dllrq_1");
  EXPECT_EQ(next_stored(cell, low_latch(1, 1, 1, 0), "GATE_N", 0), 1);
  EXPECT_EQ(next_stored(cell, low_latch(0, 0, 1, 0), "D", 1), 1);
  EXPECT_EQ(next_stored(cell, low_latch(1, 0, 1, 1), "GATE_N", 1), 1);
  EXPECT_EQ(next_stored(cell, low_latch(0, 1, 1, 1), "D", 1), 1);
  EXPECT_EQ(next_stored(cell, low_latch(1, 1, 1, 0), "GATE_N", 1), 0);
  EXPECT_EQ(next_stored(cell, low_latch(1, 0, 0, 0), "RESET_B", 1), 1);
  EXPECT_EQ(next_stored(cell, low_latch(1, 0, 1, 1), "RESET_B", 0), 0);
}

TEST(LogicActiveLowLatch, SettleSequenceReachesEveryState) { expect_settles(load("sg13g2_dllrq_1")); }

// scan flip-flop with clear and preset

State scan(int clk, int d, int reset_b, int scd, int sce, int set_b, int stored) {
  return {{{"CLK", clk}, {"D", d}, {"RESET_B", reset_b}, {"SCD", scd}, {"SCE", sce}, {"SET_B", set_b}}, stored};
}

TEST(LogicScanFlop, ScanEnableSelectsWhatTheClockCaptures) {
  auto cell = load("sg13g2_sdfbbp_1");
  EXPECT_EQ(next_stored(cell, scan(0, 1, 1, 0, 0, 1, 0), "CLK", 1), 1);
  EXPECT_EQ(next_stored(cell, scan(0, 0, 1, 1, 0, 1, 1), "CLK", 1), 0);
  EXPECT_EQ(next_stored(cell, scan(0, 1, 1, 0, 1, 1, 1), "CLK", 1), 0);
  EXPECT_EQ(next_stored(cell, scan(0, 0, 1, 1, 1, 1, 0), "CLK", 1), 1);
  // no edge, no capture
  EXPECT_EQ(next_stored(cell, scan(1, 0, 1, 1, 0, 1, 0), "SCE", 1), 0);
  EXPECT_EQ(next_stored(cell, scan(0, 0, 1, 1, 1, 1, 0), "CLK", 0), 0);
}

TEST(LogicScanFlop, SetWinsWhileBothControlsAreLow) {
  auto cell = load("sg13g2_sdfbbp_1");
  EXPECT_EQ(next_stored(cell, scan(0, 0, 1, 0, 0, 0, 1), "RESET_B", 0), 1);
  EXPECT_EQ(next_stored(cell, scan(0, 0, 0, 0, 0, 1, 0), "SET_B", 0), 1);
  EXPECT_EQ(next_stored(cell, scan(0, 1, 0, 1, 0, 0, 1), "SET_B", 1), 0);
  EXPECT_EQ(next_stored(cell, scan(0, 0, 0, 0, 0, 0, 1), "RESET_B", 1), 1);
  EXPECT_EQ(next_stored(cell, scan(0, 1, 0, 1, 1, 1, 0), "CLK", 1), 0);
  EXPECT_EQ(next_stored(cell, scan(0, 0, 1, 0, 1, 0, 1), "CLK", 1), 1);
}

TEST(LogicScanFlop, SettleSequenceReachesEveryState) {
  auto cell = load("sg13g2_sdfbbp_1");
  expect_settles(cell);
  for (const auto& target : cell.all_states()) {
    auto sequence = settle_sequence(cell, target);
    // the select and both controls keep their target levels throughout
    for (const auto& [pin, at] : sequence.edges) {
      EXPECT_NE(pin, "SCE") << describe(target);
      EXPECT_NE(pin, "RESET_B") << describe(target);
      EXPECT_NE(pin, "SET_B") << describe(target);
    }
    // with SCE high the value goes in through SCD, and D never moves
    if (target.inputs.at("SCE") && !cell.controls_active(target.inputs)) {
      for (const auto& [pin, at] : sequence.edges) EXPECT_NE(pin, "D") << describe(target);
    }
  }
}

// clock gate

State gate(int clk, int enable, int sce, int stored) { return {{{"CLK", clk}, {"GATE", enable}, {"SCE", sce}}, stored}; }

TEST(LogicClockGate, LowClockPassesGateOrScanEnable) {
  auto cell = load("sg13g2_slgcp_1");
  EXPECT_EQ(next_stored(cell, gate(0, 0, 0, 0), "GATE", 1), 1);
  EXPECT_EQ(next_stored(cell, gate(0, 0, 0, 0), "SCE", 1), 1);
  EXPECT_EQ(next_stored(cell, gate(0, 1, 0, 1), "GATE", 0), 0);
  EXPECT_EQ(next_stored(cell, gate(0, 1, 1, 1), "GATE", 0), 1);
  EXPECT_EQ(next_stored(cell, gate(1, 1, 0, 0), "CLK", 0), 1);
}

TEST(LogicClockGate, HighClockHoldsTheLatchedEnable) {
  auto cell = load("sg13g2_slgcp_1");
  EXPECT_EQ(next_stored(cell, gate(0, 1, 0, 1), "CLK", 1), 1);
  EXPECT_EQ(next_stored(cell, gate(1, 1, 0, 1), "GATE", 0), 1);
  EXPECT_EQ(next_stored(cell, gate(1, 0, 0, 0), "GATE", 1), 0);
  EXPECT_EQ(next_stored(cell, gate(1, 0, 0, 0), "SCE", 1), 0);
}

TEST(LogicClockGate, SettleSequenceReachesEveryLatchedEnable) { expect_settles(load("sg13g2_slgcp_1")); }

TEST(LogicNames, DescribeAndKey) {
  auto state = flop(0, 1, 1, 0);
  EXPECT_EQ(describe(state), "CLK=0 D=1 RESET_B=1 stored=0");
  EXPECT_EQ(state_key(state), "CLK0,D1,RESET_B1,s0");
  EXPECT_NE(state_key(state), state_key(flop(0, 1, 1, 1)));
}

}  // namespace
}  // namespace fl::charz
