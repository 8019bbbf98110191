#include "characterize/cell.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace fl::charz {
namespace {

namespace fs = std::filesystem;

const fs::path kSource = FL_SOURCE_DIR;
const std::vector<std::string> kFlipFlopPorts{"Q", "CLK", "D", "RESET_B", "VDD", "VSS"};
const std::vector<std::string> kLatchPorts{"Q", "D", "GATE", "RESET_B", "VDD", "VSS"};

fs::path skeleton(const std::string& cell) { return kSource / "cells/ihp-sg13g2" / (cell + ".lib"); }
fs::path case_file(const std::string& name) { return kSource / "tests/cases/cells" / name; }

std::vector<std::string> netlist_ports(const std::string& cell) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  return kit::find_subcircuit(kit.netlist, cell).ports;
}

CellModel load(const std::string& cell) { return load_cell(skeleton(cell), netlist_ports(cell), "VDD", "VSS"); }
CellModel flip_flop() { return load("sg13g2_dfrbpq_1"); }
CellModel latch() { return load("sg13g2_dlhrq_1"); }

const std::vector<std::string> kCells{"sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1",
                                      "sg13g2_dlhrq_1", "sg13g2_dllrq_1",  "sg13g2_slgcp_1"};

State state(Vector inputs, int stored) { return State{std::move(inputs), stored}; }

std::set<std::string> keys(const std::vector<State>& states) {
  std::set<std::string> found;
  for (const auto& each : states) {
    std::string key;
    for (const auto& [pin, value] : each.inputs) key += pin + "=" + std::to_string(value) + " ";
    found.insert(key + "s=" + std::to_string(each.stored));
  }
  return found;
}

// the kit netlist

TEST(CellNetlist, PortsAreAsTheKitNetlistHasThem) {
  EXPECT_EQ(netlist_ports("sg13g2_dfrbpq_1"), kFlipFlopPorts);
  EXPECT_EQ(netlist_ports("sg13g2_dlhrq_1"), kLatchPorts);
}

TEST(CellNetlist, PortsOfTheFourLaterCells) {
  EXPECT_EQ(netlist_ports("sg13g2_dfrbp_2"), (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
  EXPECT_EQ(netlist_ports("sg13g2_sdfbbp_1"),
            (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"}));
  EXPECT_EQ(netlist_ports("sg13g2_dllrq_1"), (std::vector<std::string>{"Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"}));
  EXPECT_EQ(netlist_ports("sg13g2_slgcp_1"), (std::vector<std::string>{"GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"}));
}

// all six skeletons

TEST(CellSkeletons, AllSixLoadAgainstTheKitNetlistPorts) {
  for (const auto& name : kCells) {
    SCOPED_TRACE(name);
    auto cell = load(name);
    EXPECT_EQ(cell.name, name);
    EXPECT_EQ(cell.ports, netlist_ports(name));
    std::vector<std::string> signals;
    for (const auto& port : cell.ports)
      if (port != "VDD" && port != "VSS") signals.push_back(port);
    std::vector<std::string> pins = cell.inputs;
    for (const auto& output : cell.outputs) pins.push_back(output.pin);
    std::sort(signals.begin(), signals.end());
    std::sort(pins.begin(), pins.end());
    EXPECT_EQ(pins, signals);
    EXPECT_FALSE(cell.all_states().empty());
  }
}

TEST(CellSkeletons, AreaIsTheLefWidthTimesHeight) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  for (const auto& name : kCells) {
    SCOPED_TRACE(name);
    auto [width, height] = kit::lef_size(kit.lef, name);
    EXPECT_NEAR(load(name).area, width * height, 1e-9);
  }
  EXPECT_NEAR(load("sg13g2_dfrbp_2").area, 14.4 * 3.78, 1e-9);
  EXPECT_NEAR(load("sg13g2_sdfbbp_1").area, 16.8 * 3.78, 1e-9);
  EXPECT_NEAR(load("sg13g2_dllrq_1").area, 7.68 * 3.78, 1e-9);
  EXPECT_NEAR(load("sg13g2_slgcp_1").area, 8.16 * 3.78, 1e-9);
}

// roles

using Roles = std::map<std::string, std::string>;

TEST(CellRoles, PinOfEachRolePerCell) {
  EXPECT_EQ(roles(load("sg13g2_dfrbpq_1")), (Roles{{"clock", "CLK"}, {"data", "D"}, {"reset", "RESET_B"}}));
  EXPECT_EQ(roles(load("sg13g2_dfrbp_2")), (Roles{{"clock", "CLK"}, {"data", "D"}, {"reset", "RESET_B"}}));
  EXPECT_EQ(roles(load("sg13g2_sdfbbp_1")), (Roles{{"clock", "CLK"},
                                                    {"data", "D"},
                                                    {"reset", "RESET_B"},
                                                    {"set", "SET_B"},
                                                    {"scan_enable", "SCE"},
                                                    {"scan_data", "SCD"}}));
  EXPECT_EQ(roles(load("sg13g2_dlhrq_1")), (Roles{{"clock", "GATE"}, {"data", "D"}, {"reset", "RESET_B"}}));
  EXPECT_EQ(roles(load("sg13g2_dllrq_1")), (Roles{{"clock", "GATE_N"}, {"data", "D"}, {"reset", "RESET_B"}}));
  EXPECT_EQ(roles(load("sg13g2_slgcp_1")), (Roles{{"clock", "CLK"}, {"enable", "GATE"}, {"scan_enable", "SCE"}}));
}

TEST(CellRoles, EveryInputHasExactlyOneRole) {
  for (const auto& name : kCells) {
    SCOPED_TRACE(name);
    auto cell = load(name);
    std::map<std::string, int> count;
    for (const auto& [role, pin] : roles(cell)) ++count[pin];
    for (const auto& pin : cell.inputs) EXPECT_EQ(count[pin], 1) << pin;
    EXPECT_EQ(count.size(), cell.inputs.size());
  }
}

// the flip-flop skeleton

TEST(CellFlipFlop, ModelFromTheSkeleton) {
  auto cell = flip_flop();
  EXPECT_EQ(cell.name, "sg13g2_dfrbpq_1");
  EXPECT_EQ(cell.storage, Storage::FlipFlop);
  EXPECT_EQ(cell.clock.pin, "CLK");
  EXPECT_EQ(cell.clock.active, 1);
  EXPECT_EQ(cell.data, "D");
  ASSERT_TRUE(cell.clear);
  EXPECT_EQ(cell.clear->pin, "RESET_B");
  EXPECT_EQ(cell.clear->active, 0);
  EXPECT_FALSE(cell.preset);
  ASSERT_EQ(cell.outputs.size(), 1u);
  EXPECT_EQ(cell.outputs[0].pin, "Q");
  EXPECT_FALSE(cell.outputs[0].inverted);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D", "RESET_B"}));
  EXPECT_EQ(cell.ports, kFlipFlopPorts);
  EXPECT_EQ(cell.power_pin, "VDD");
  EXPECT_EQ(cell.ground_pin, "VSS");
  EXPECT_NEAR(cell.area, 48.9888, 1e-9);
}

TEST(CellFlipFlop, TwelveConsistentStates) {
  auto cell = flip_flop();
  auto states = cell.all_states();
  EXPECT_EQ(states.size(), 12u);
  // reset low forces stored 0; every other vector holds either value
  for (const auto& each : states) {
    if (each.inputs.at("RESET_B") == 0) {
      EXPECT_EQ(each.stored, 0);
    }
  }
  EXPECT_EQ(keys(states).size(), 12u);
}

TEST(CellFlipFlop, Consistency) {
  auto cell = flip_flop();
  EXPECT_FALSE(cell.consistent(state({{"CLK", 0}, {"D", 1}, {"RESET_B", 0}}, 1)));
  EXPECT_TRUE(cell.consistent(state({{"CLK", 0}, {"D", 1}, {"RESET_B", 0}}, 0)));
  EXPECT_TRUE(cell.consistent(state({{"CLK", 1}, {"D", 0}, {"RESET_B", 1}}, 1)));
  EXPECT_FALSE(cell.transparent({{"CLK", 1}, {"D", 0}, {"RESET_B", 1}}));
  EXPECT_TRUE(cell.controls_active({{"CLK", 1}, {"D", 0}, {"RESET_B", 0}}));
  EXPECT_FALSE(cell.controls_active({{"CLK", 1}, {"D", 0}, {"RESET_B", 1}}));
}

TEST(CellFlipFlop, WhenStrings) {
  auto cell = flip_flop();
  auto each = state({{"CLK", 1}, {"D", 0}, {"RESET_B", 1}}, 1);
  EXPECT_EQ(cell.when(each), "CLK&!D&RESET_B&Q");
  EXPECT_EQ(cell.when(each, {"CLK"}), "!D&RESET_B&Q");
  EXPECT_EQ(cell.when(each, {"CLK", "Q"}), "!D&RESET_B");
  EXPECT_EQ(cell.when(state({{"CLK", 0}, {"D", 1}, {"RESET_B", 0}}, 0)), "!CLK&D&!RESET_B&!Q");
}

// the latch skeleton

TEST(CellLatch, ModelFromTheSkeleton) {
  auto cell = latch();
  EXPECT_EQ(cell.name, "sg13g2_dlhrq_1");
  EXPECT_EQ(cell.storage, Storage::Latch);
  EXPECT_EQ(cell.clock.pin, "GATE");
  EXPECT_EQ(cell.clock.active, 1);
  EXPECT_EQ(cell.data, "D");
  ASSERT_TRUE(cell.clear);
  EXPECT_EQ(cell.clear->pin, "RESET_B");
  EXPECT_EQ(cell.clear->active, 0);
  EXPECT_FALSE(cell.preset);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"D", "GATE", "RESET_B"}));
  EXPECT_NEAR(cell.area, 27.216, 1e-9);
}

TEST(CellLatch, TenConsistentStates) {
  auto cell = latch();
  auto states = cell.all_states();
  EXPECT_EQ(states.size(), 10u);
  for (const auto& each : states) {
    if (each.inputs.at("RESET_B") == 0) {
      EXPECT_EQ(each.stored, 0);
    } else if (each.inputs.at("GATE") == 1) {
      EXPECT_EQ(each.stored, each.inputs.at("D"));
    }
  }
}

TEST(CellLatch, Consistency) {
  auto cell = latch();
  EXPECT_TRUE(cell.transparent({{"D", 0}, {"GATE", 1}, {"RESET_B", 1}}));
  EXPECT_FALSE(cell.transparent({{"D", 0}, {"GATE", 1}, {"RESET_B", 0}}));
  EXPECT_FALSE(cell.transparent({{"D", 0}, {"GATE", 0}, {"RESET_B", 1}}));
  EXPECT_FALSE(cell.consistent(state({{"D", 0}, {"GATE", 1}, {"RESET_B", 1}}, 1)));
  EXPECT_TRUE(cell.consistent(state({{"D", 0}, {"GATE", 0}, {"RESET_B", 1}}, 1)));
}

TEST(CellLatch, WhenStrings) {
  auto cell = latch();
  EXPECT_EQ(cell.when(state({{"D", 1}, {"GATE", 0}, {"RESET_B", 1}}, 0)), "D&!GATE&RESET_B&!Q");
  EXPECT_EQ(cell.when(state({{"D", 1}, {"GATE", 1}, {"RESET_B", 1}}, 1), {"D"}), "GATE&RESET_B&Q");
}

// the two-output flip-flop

TEST(CellTwoOutputFlipFlop, QAndInvertedQN) {
  auto cell = load("sg13g2_dfrbp_2");
  EXPECT_EQ(cell.storage, Storage::FlipFlop);
  EXPECT_EQ(cell.clock.pin, "CLK");
  EXPECT_EQ(cell.data, "D");
  ASSERT_EQ(cell.outputs.size(), 2u);
  EXPECT_EQ(cell.outputs[0].pin, "Q");
  EXPECT_FALSE(cell.outputs[0].inverted);
  EXPECT_EQ(cell.outputs[1].pin, "Q_N");
  EXPECT_TRUE(cell.outputs[1].inverted);
  EXPECT_FALSE(cell.scan_enable);
  EXPECT_EQ(cell.all_states().size(), 12u);
  EXPECT_EQ(cell.when(state({{"CLK", 0}, {"D", 1}, {"RESET_B", 1}}, 1)), "!CLK&D&RESET_B&Q&!Q_N");
}

// the latch with an active-low enable

TEST(CellActiveLowLatch, OpenWhileGateNIsLow) {
  auto cell = load("sg13g2_dllrq_1");
  EXPECT_EQ(cell.storage, Storage::Latch);
  EXPECT_EQ(cell.clock.pin, "GATE_N");
  EXPECT_EQ(cell.clock.active, 0);
  EXPECT_EQ(cell.data, "D");
  ASSERT_TRUE(cell.clear);
  EXPECT_EQ(cell.clear->pin, "RESET_B");
  EXPECT_TRUE(cell.transparent({{"D", 1}, {"GATE_N", 0}, {"RESET_B", 1}}));
  EXPECT_FALSE(cell.transparent({{"D", 1}, {"GATE_N", 1}, {"RESET_B", 1}}));
  EXPECT_FALSE(cell.transparent({{"D", 1}, {"GATE_N", 0}, {"RESET_B", 0}}));
  EXPECT_FALSE(cell.consistent(state({{"D", 1}, {"GATE_N", 0}, {"RESET_B", 1}}, 0)));
  EXPECT_TRUE(cell.consistent(state({{"D", 1}, {"GATE_N", 1}, {"RESET_B", 1}}, 0)));
  EXPECT_EQ(cell.all_states().size(), 10u);
}

// the scan flip-flop with clear and preset

State scan_state(int clk, int d, int reset_b, int scd, int sce, int set_b, int stored) {
  return state({{"CLK", clk}, {"D", d}, {"RESET_B", reset_b}, {"SCD", scd}, {"SCE", sce}, {"SET_B", set_b}}, stored);
}

TEST(CellScanFlop, ScanMuxClearAndPresetFromTheSkeleton) {
  auto cell = load("sg13g2_sdfbbp_1");
  EXPECT_EQ(cell.storage, Storage::FlipFlop);
  EXPECT_EQ(cell.clock.pin, "CLK");
  EXPECT_EQ(cell.clock.active, 1);
  EXPECT_EQ(cell.data, "D");
  EXPECT_EQ(cell.scan_enable, std::optional<std::string>("SCE"));
  EXPECT_EQ(cell.scan_data, std::optional<std::string>("SCD"));
  EXPECT_FALSE(cell.enable);
  ASSERT_TRUE(cell.clear && cell.preset);
  EXPECT_EQ(cell.clear->pin, "RESET_B");
  EXPECT_EQ(cell.clear->active, 0);
  EXPECT_EQ(cell.preset->pin, "SET_B");
  EXPECT_EQ(cell.preset->active, 0);
  EXPECT_EQ(cell.clear_and_preset, std::optional<int>(1));
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"}));
  ASSERT_EQ(cell.outputs.size(), 2u);
  EXPECT_TRUE(cell.outputs[1].inverted);
}

TEST(CellScanFlop, ScanEnableSelectsTheCapturedPin) {
  auto cell = load("sg13g2_sdfbbp_1");
  EXPECT_EQ(cell.captured(scan_state(0, 1, 1, 0, 0, 1, 0).inputs), 1);
  EXPECT_EQ(cell.captured(scan_state(0, 0, 1, 1, 0, 1, 0).inputs), 0);
  EXPECT_EQ(cell.captured(scan_state(0, 1, 1, 0, 1, 1, 0).inputs), 0);
  EXPECT_EQ(cell.captured(scan_state(0, 0, 1, 1, 1, 1, 0).inputs), 1);
}

TEST(CellScanFlop, BothControlsLowStoreOneAsTheVerilogDoes) {
  // ihp_dff_sr_1 gives set the upper hand
  auto cell = load("sg13g2_sdfbbp_1");
  EXPECT_TRUE(cell.consistent(scan_state(0, 0, 0, 0, 0, 0, 1)));
  EXPECT_FALSE(cell.consistent(scan_state(0, 0, 0, 0, 0, 0, 0)));
  EXPECT_FALSE(cell.consistent(scan_state(1, 1, 0, 1, 1, 1, 1)));
  EXPECT_FALSE(cell.consistent(scan_state(1, 0, 1, 0, 1, 0, 0)));
  EXPECT_TRUE(cell.consistent(scan_state(1, 0, 1, 0, 1, 1, 1)));
  // 16 free vectors hold either value, 48 with a control low force one
  EXPECT_EQ(cell.all_states().size(), 80u);
  EXPECT_EQ(cell.when(scan_state(0, 0, 0, 0, 0, 0, 1)), "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N");
}

// the clock gate

State gate_state(int clk, int gate, int sce, int stored) { return state({{"CLK", clk}, {"GATE", gate}, {"SCE", sce}}, stored); }

TEST(CellClockGate, LatchAndGatedOutputFromTheSkeleton) {
  auto cell = load("sg13g2_slgcp_1");
  EXPECT_EQ(cell.storage, Storage::ClockGate);
  EXPECT_EQ(cell.clock.pin, "CLK");
  EXPECT_EQ(cell.clock.active, 0);
  EXPECT_EQ(cell.enable, std::optional<std::string>("GATE"));
  EXPECT_EQ(cell.scan_enable, std::optional<std::string>("SCE"));
  EXPECT_FALSE(cell.scan_data);
  EXPECT_TRUE(cell.data.empty());
  EXPECT_FALSE(cell.clear || cell.preset);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "GATE", "SCE"}));
  ASSERT_EQ(cell.outputs.size(), 1u);
  EXPECT_EQ(cell.outputs[0].pin, "GCLK");
  EXPECT_TRUE(cell.outputs[0].gated);
  EXPECT_EQ(cell.skeleton.simple("clock_gating_integrated_cell"), std::optional<std::string>("latch_posedge_precontrol"));
}

TEST(CellClockGate, LowClockStoresGateOrScanEnable) {
  auto cell = load("sg13g2_slgcp_1");
  for (int gate : {0, 1})
    for (int sce : {0, 1}) {
      EXPECT_TRUE(cell.transparent(gate_state(0, gate, sce, 0).inputs));
      EXPECT_TRUE(cell.consistent(gate_state(0, gate, sce, gate | sce)));
      EXPECT_FALSE(cell.consistent(gate_state(0, gate, sce, 1 - (gate | sce))));
      EXPECT_FALSE(cell.transparent(gate_state(1, gate, sce, 0).inputs));
      EXPECT_TRUE(cell.consistent(gate_state(1, gate, sce, 0)));
      EXPECT_TRUE(cell.consistent(gate_state(1, gate, sce, 1)));
    }
  EXPECT_EQ(cell.all_states().size(), 12u);
}

TEST(CellClockGate, GatedClockIsClockAndStored) {
  auto cell = load("sg13g2_slgcp_1");
  const auto& gclk = cell.outputs[0];
  EXPECT_EQ(cell.output_value(gclk, gate_state(1, 0, 0, 1)), 1);
  EXPECT_EQ(cell.output_value(gclk, gate_state(1, 1, 0, 0)), 0);
  EXPECT_EQ(cell.output_value(gclk, gate_state(0, 1, 0, 1)), 0);
  EXPECT_THROW(cell.output_value(gclk, 1), Error);
  EXPECT_EQ(cell.when(gate_state(1, 0, 1, 1)), "CLK&!GATE&SCE&GCLK");
  EXPECT_EQ(cell.when(gate_state(0, 0, 1, 1)), "!CLK&!GATE&SCE&!GCLK");
}

// faulty skeletons and port lists

void expect_error(const fs::path& file, const std::vector<std::string>& ports, const std::string& where) {
  SCOPED_TRACE(file.string());
  try {
    load_cell(file, ports, "VDD", "VSS");
    ADD_FAILURE() << "loaded without an error";
  } catch (const Error& error) {
    std::string text = error.what();
    EXPECT_NE(text.find(where), std::string::npos) << text;
  }
}

TEST(CellFaults, PlainCaseLoads) {
  // the garbled cases differ from this one in one place each
  auto cell = load_cell(case_file("dff_plain.lib"), kFlipFlopPorts, "VDD", "VSS");
  EXPECT_EQ(cell.clock.pin, "CLK");
}

TEST(CellFaults, MissingSkeletonNamesTheFile) {
  auto file = case_file("no_such_cell.lib");
  ASSERT_FALSE(fs::exists(file));
  expect_error(file, kFlipFlopPorts, file.string());
}

TEST(CellFaults, PinsThatDifferFromTheNetlist) {
  auto file = case_file("dff_pins_differ.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kFlipFlopPorts, file.string() + ":2:");
}

TEST(CellFaults, NetlistWithAnExtraPort) {
  auto file = case_file("dff_plain.lib");
  auto ports = kFlipFlopPorts;
  ports.insert(ports.begin() + 1, "SET_B");
  expect_error(file, ports, file.string() + ":2:");
}

TEST(CellFaults, NetlistWithoutTheSupplyPort) {
  auto file = case_file("dff_plain.lib");
  expect_error(file, {"Q", "CLK", "D", "RESET_B", "VDD", "GND"}, file.string() + ":2:");
}

TEST(CellFaults, FunctionThatIsNotIQ) {
  auto file = case_file("dff_function.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kFlipFlopPorts, file.string() + ":17:");
}

TEST(CellFaults, NoStorageGroup) {
  auto file = case_file("dff_no_storage.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kFlipFlopPorts, file.string() + ":2:");
}

TEST(CellFaults, ClockedOnExpression) {
  auto file = case_file("dff_clocked_on.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kFlipFlopPorts, file.string() + ":12:");
}

TEST(CellFaults, ClockedOnNamesTheOutput) {
  auto file = case_file("dff_clocked_on_output.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kFlipFlopPorts, file.string() + ":12:");
}

const std::vector<std::string> kScanFlopPorts{"Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"};
const std::vector<std::string> kClockGatePorts{"GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"};

TEST(CellFaults, PlainScanFlopAndClockGateLoad) {
  // the garbled scan and clock gate cases differ from these in one place each
  auto flop = load_cell(case_file("sdff_plain.lib"), kScanFlopPorts, "VDD", "VSS");
  EXPECT_EQ(flop.scan_data, std::optional<std::string>("SCD"));
  auto gate = load_cell(case_file("icg_plain.lib"), kClockGatePorts, "VDD", "VSS");
  EXPECT_EQ(gate.storage, Storage::ClockGate);
}

TEST(CellFaults, NextStateNamesAnUnknownPin) {
  auto file = case_file("sdff_next_state_unknown.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kScanFlopPorts, file.string() + ":12: next_state names SCX, which is not an input pin");
}

TEST(CellFaults, NextStateThatIsNoMux) {
  auto file = case_file("sdff_next_state_no_mux.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kScanFlopPorts, file.string() + ":12: next_state");
}

TEST(CellFaults, NextStateWithAnOpenParenthesis) {
  auto file = case_file("sdff_next_state_open.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kScanFlopPorts, file.string() + ":12: next_state");
}

TEST(CellFaults, TestCellMarksAnotherScanInput) {
  auto file = case_file("sdff_test_cell_differs.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kScanFlopPorts, file.string() + ":20:");
}

TEST(CellFaults, ClearPresetVarsThatAreNoComplements) {
  auto file = case_file("sdff_clear_preset_var.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kScanFlopPorts, file.string() + ":12:");
}

TEST(CellFaults, StatetableThatIgnoresTheTestPin) {
  auto file = case_file("icg_statetable.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kClockGatePorts, file.string() + ":13:");
}

TEST(CellFaults, StateFunctionThatIsNotClockAndStored) {
  auto file = case_file("icg_state_function.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kClockGatePorts, file.string() + ":20:");
}

TEST(CellFaults, PrecontrolClockGateWithoutATestPin) {
  auto file = case_file("icg_no_test_pin.lib");
  ASSERT_TRUE(fs::exists(file));
  expect_error(file, kClockGatePorts, file.string() + ":2:");
}

TEST(CellFaults, SkeletonOfAnotherCell) {
  // the latch's skeleton against the flip-flop's ports
  auto file = skeleton("sg13g2_dlhrq_1");
  expect_error(file, kFlipFlopPorts, file.string() + ":2:");
}

}  // namespace
}  // namespace fl::charz
