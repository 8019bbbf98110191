#include "kit/kit.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "characterize/cell.hpp"
#include "characterize/header.hpp"

namespace fl::kit {
namespace {

namespace fs = std::filesystem;

const fs::path kSource = FL_SOURCE_DIR;
const fs::path kKits = kSource / "kits";
const fs::path kCases = kSource / "tests/cases/kit";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string error_of(const fs::path& file) {
  try {
    load_file(file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// the kit description

TEST(Kit, LoadsTheSg13g2Description) {
  auto kit = load("ihp-sg13g2", kKits);
  EXPECT_EQ(kit.name, "ihp-sg13g2");
  EXPECT_EQ(kit.pdk, "ihp-sg13g2");
  EXPECT_EQ(kit.description, kKits / "ihp-sg13g2.toml");
  EXPECT_EQ(kit.power_pin, "VDD");
  EXPECT_EQ(kit.ground_pin, "VSS");
  EXPECT_EQ(kit.cells, kSource / "cells/ihp-sg13g2");
  EXPECT_EQ(kit.delay_template, "TIMING_DELAY_7x7ds1");
  EXPECT_EQ(kit.constraint_template, "CONSTRAINT_4x4");
  for (const auto& path : {kit.spiceinit, kit.model_lib, kit.netlist, kit.verilog, kit.lef})
    EXPECT_TRUE(fs::exists(path)) << path;
  EXPECT_EQ(kit.sourcepath.size(), 2u);
}

TEST(Kit, DevicesOfBothKinds) {
  auto kit = load("ihp-sg13g2", kKits);
  EXPECT_EQ(kit.nmos.name, "sg13_lv_nmos");
  EXPECT_EQ(kit.pmos.name, "sg13_lv_pmos");
  EXPECT_GT(kit.nmos.tox_nm, 0);
  EXPECT_GT(kit.pmos.tox_nm, 0);
}

TEST(Kit, ThreeCorners) {
  auto kit = load("ihp-sg13g2", kKits);
  ASSERT_EQ(kit.corners.size(), 3u);
  struct Expected {
    const char* name;
    const char* section;
    double vdd, temp;
  };
  for (const auto& expected : {Expected{"tt", "mos_tt", 1.20, 25}, Expected{"ss", "mos_ss", 1.08, 125},
                               Expected{"ff", "mos_ff", 1.32, -40}}) {
    SCOPED_TRACE(expected.name);
    const auto& corner = kit.corner(expected.name);
    EXPECT_EQ(corner.section, expected.section);
    EXPECT_DOUBLE_EQ(corner.vdd, expected.vdd);
    EXPECT_DOUBLE_EQ(corner.temp, expected.temp);
    EXPECT_TRUE(fs::exists(corner.liberty)) << corner.liberty;
  }
  EXPECT_EQ(kit.corners[0].name, "tt");
  EXPECT_EQ(kit.corners[1].name, "ss");
  EXPECT_EQ(kit.corners[2].name, "ff");
}

TEST(Kit, UnknownCornerListsTheKnownOnes) {
  auto kit = load("ihp-sg13g2", kKits);
  try {
    kit.corner("xx");
    ADD_FAILURE() << "no error for corner xx";
  } catch (const Error& error) {
    std::string text = error.what();
    EXPECT_TRUE(contains(text, "tt, ss, ff")) << text;
  }
}

TEST(Kit, UnknownKitListsTheKnownKits) {
  try {
    load("nokit", kKits);
    ADD_FAILURE() << "loaded nokit";
  } catch (const Error& error) {
    std::string text = error.what();
    EXPECT_TRUE(contains(text, "nokit")) << text;
    EXPECT_TRUE(contains(text, "ihp-sg13g2")) << text;
  }
}

TEST(Kit, KnownKitsAreTheDescriptions) {
  auto names = known_kits(kKits);
  EXPECT_NE(std::find(names.begin(), names.end(), "ihp-sg13g2"), names.end());
  EXPECT_EQ(std::find(names.begin(), names.end(), "nokit"), names.end());
}

TEST(Kit, MissingDescriptionFileIsAnError) {
  auto file = kCases / "nokit.toml";
  ASSERT_FALSE(fs::exists(file));
  EXPECT_TRUE(contains(error_of(file), file.string()));
}

TEST(Kit, GarbledTomlGivesFileAndLine) {
  auto file = kCases / "garbled.toml";
  ASSERT_TRUE(fs::exists(file));
  auto text = error_of(file);
  EXPECT_TRUE(contains(text, file.string() + ":4:")) << text;
}

TEST(Kit, MissingKeyIsNamed) {
  auto file = kCases / "missing_netlist.toml";
  ASSERT_TRUE(fs::exists(file));
  auto text = error_of(file);
  EXPECT_TRUE(contains(text, file.string())) << text;
  EXPECT_TRUE(contains(text, "'netlist'")) << text;
}

TEST(Kit, UnsetVariableIsAnError) {
  ASSERT_EQ(std::getenv("FL_TEST_UNSET_VARIABLE"), nullptr);
  EXPECT_THROW(expand_env("$FL_TEST_UNSET_VARIABLE/kit"), Error);
  EXPECT_THROW(expand_env("${FL_TEST_UNSET_VARIABLE"), Error);
}

// LEF and netlist

TEST(KitLef, SizeOfTheFlipFlopAndTheSkeletonArea) {
  auto kit = load("ihp-sg13g2", kKits);
  auto [width, height] = lef_size(kit.lef, "sg13g2_dfrbpq_1");
  EXPECT_DOUBLE_EQ(width, 12.96);
  EXPECT_DOUBLE_EQ(height, 3.78);
  auto ports = find_subcircuit(kit.netlist, "sg13g2_dfrbpq_1").ports;
  auto cell = charz::load_cell(kit.cells / "sg13g2_dfrbpq_1.lib", ports, kit.power_pin, kit.ground_pin);
  EXPECT_NEAR(cell.area, width * height, 1e-9);
}

TEST(KitLef, LatchSkeletonAreaIsItsLefProduct) {
  auto kit = load("ihp-sg13g2", kKits);
  auto [width, height] = lef_size(kit.lef, "sg13g2_dlhrq_1");
  auto ports = find_subcircuit(kit.netlist, "sg13g2_dlhrq_1").ports;
  auto cell = charz::load_cell(kit.cells / "sg13g2_dlhrq_1.lib", ports, kit.power_pin, kit.ground_pin);
  EXPECT_NEAR(cell.area, width * height, 1e-9);
}

TEST(KitLef, UnknownMacroIsAnError) {
  auto kit = load("ihp-sg13g2", kKits);
  EXPECT_THROW(lef_size(kit.lef, "sg13g2_no_such_cell"), Error);
  EXPECT_THROW(lef_size(kCases / "no_such.lef", "sg13g2_dfrbpq_1"), Error);
}

TEST(KitNetlist, PortsInNetlistOrder) {
  auto kit = load("ihp-sg13g2", kKits);
  auto flop = find_subcircuit(kit.netlist, "sg13g2_dfrbpq_1");
  EXPECT_EQ(flop.ports, (std::vector<std::string>{"Q", "CLK", "D", "RESET_B", "VDD", "VSS"}));
  EXPECT_EQ(flop.text.rfind(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS", 0), 0u) << flop.text.substr(0, 80);
  EXPECT_GT(flop.line, 0);
  ASSERT_GE(flop.text.size(), 6u);
  EXPECT_TRUE(contains(flop.text.substr(flop.text.rfind('\n', flop.text.size() - 2)), ".ends"));

  auto latch = find_subcircuit(kit.netlist, "sg13g2_dlhrq_1");
  EXPECT_EQ(latch.ports, (std::vector<std::string>{"Q", "D", "GATE", "RESET_B", "VDD", "VSS"}));
}

TEST(KitNetlist, UnknownCellIsAnError) {
  auto kit = load("ihp-sg13g2", kKits);
  EXPECT_THROW(find_subcircuit(kit.netlist, "sg13g2_no_such_cell"), Error);
}

// the header of the kit's Liberty

TEST(KitHeader, TypicalCornerThresholdsAndIndexes) {
  auto kit = load("ihp-sg13g2", kKits);
  auto header = charz::read_kit_header(kit, kit.corner("tt"));
  const auto& th = header.thresholds;
  EXPECT_DOUBLE_EQ(th.input_rise, 0.5);
  EXPECT_DOUBLE_EQ(th.input_fall, 0.5);
  EXPECT_DOUBLE_EQ(th.output_rise, 0.5);
  EXPECT_DOUBLE_EQ(th.output_fall, 0.5);
  EXPECT_DOUBLE_EQ(th.lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(th.lower_fall, 0.2);
  EXPECT_DOUBLE_EQ(th.upper_rise, 0.8);
  EXPECT_DOUBLE_EQ(th.upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(th.derate, 1);
  ASSERT_EQ(header.slews.size(), 7u);
  ASSERT_EQ(header.loads.size(), 7u);
  ASSERT_EQ(header.constraint_slews.size(), 4u);
  // 18.6 ps to 2.507 ns and 1 fF to 300 fF, in ns and pF
  EXPECT_NEAR(header.slews.front(), 0.0186, 1e-9);
  EXPECT_NEAR(header.slews.back(), 2.5074, 1e-9);
  EXPECT_NEAR(header.loads.front(), 0.001, 1e-12);
  EXPECT_NEAR(header.loads.back(), 0.3, 1e-12);
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.energy_unit, 1e-12);
}

TEST(KitHeader, SlowAndFastCornersMatchTheirFiles) {
  auto kit = load("ihp-sg13g2", kKits);
  for (const char* name : {"ss", "ff"}) {
    SCOPED_TRACE(name);
    auto header = charz::read_kit_header(kit, kit.corner(name));
    EXPECT_EQ(header.slews.size(), 7u);
    EXPECT_EQ(header.constraint_slews.size(), 4u);
  }
}

class ConditionsKit : public ::testing::Test {
 protected:
  void SetUp() override {
    ASSERT_EQ(setenv("FL_TEST_KIT_ROOT", kCases.c_str(), 1), 0);
    kit = load_file(kCases / "conditions.toml");
  }
  void TearDown() override { unsetenv("FL_TEST_KIT_ROOT"); }
  Kit kit;
};

TEST_F(ConditionsKit, MatchingCornerReadsTheFile) {
  ASSERT_TRUE(fs::exists(kit.corner("nominal").liberty));
  auto header = charz::read_kit_header(kit, kit.corner("nominal"));
  const auto& th = header.thresholds;
  EXPECT_DOUBLE_EQ(th.input_rise, 0.55);
  EXPECT_DOUBLE_EQ(th.input_fall, 0.45);
  EXPECT_DOUBLE_EQ(th.output_rise, 0.60);
  EXPECT_DOUBLE_EQ(th.output_fall, 0.40);
  EXPECT_DOUBLE_EQ(th.lower_rise, 0.10);
  EXPECT_DOUBLE_EQ(th.upper_rise, 0.90);
  EXPECT_DOUBLE_EQ(th.lower_fall, 0.30);
  EXPECT_DOUBLE_EQ(th.upper_fall, 0.70);
  EXPECT_DOUBLE_EQ(th.derate, 0.5);
  EXPECT_EQ(header.slews, (std::vector<double>{10, 100, 1000}));
  EXPECT_EQ(header.loads, (std::vector<double>{1, 10, 100}));
  EXPECT_EQ(header.constraint_slews, (std::vector<double>{10, 300, 1000}));
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-15);
  EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.energy_unit, 1e-15);
}

TEST_F(ConditionsKit, OtherVoltageIsRefused) {
  try {
    charz::read_kit_header(kit, kit.corner("other_voltage"));
    ADD_FAILURE() << "read a 1.2 V header for a 1.32 V corner";
  } catch (const charz::Error& error) {
    std::string text = error.what();
    EXPECT_TRUE(contains(text, (kCases / "conditions.lib").string() + ":23:")) << text;
    EXPECT_TRUE(contains(text, "other_voltage")) << text;
  }
}

TEST_F(ConditionsKit, OtherTemperatureIsRefused) {
  EXPECT_THROW(charz::read_kit_header(kit, kit.corner("other_temperature")), charz::Error);
}

}  // namespace
}  // namespace fl::kit
