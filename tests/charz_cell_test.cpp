#include "characterize/cell.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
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

CellModel flip_flop() { return load_cell(skeleton("sg13g2_dfrbpq_1"), netlist_ports("sg13g2_dfrbpq_1"), "VDD", "VSS"); }
CellModel latch() { return load_cell(skeleton("sg13g2_dlhrq_1"), netlist_ports("sg13g2_dlhrq_1"), "VDD", "VSS"); }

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

TEST(CellFaults, SkeletonOfAnotherCell) {
  // the latch's skeleton against the flip-flop's ports
  auto file = skeleton("sg13g2_dlhrq_1");
  expect_error(file, kFlipFlopPorts, file.string() + ":2:");
}

}  // namespace
}  // namespace fl::charz
