#include "characterize/power_check.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <set>
#include <string>

#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "liberty/parser.hpp"

namespace fl::charz {
namespace {

constexpr double fJ = 1e-15;
constexpr double fC = 1e-15;
constexpr double kVdd = 1.2;
constexpr double kLoad = 300e-15;
constexpr double kWindow = 15e-9;

// A 300 fF case: the rise draws 381 fC and the fall 12.6 fC from the supply, with 1 nA of
// leakage before each edge (charges and currents negative, as ngspice reports them).
//   rise: 1.2 * 381 fC - 1.2 * 1 nA * 15 ns - 300 fF * 1.44 = 457.2 - 0.018 - 432 = 25.182 fJ
//   fall: 1.2 * 12.6 fC - 1.2 * 1 nA * 15 ns                = 15.12 - 0.018       = 15.102 fJ
HandEnergy sample_case() { return hand_energy(kVdd, kLoad, -381 * fC, -1e-9, kWindow, -12.6 * fC, -1e-9, kWindow); }

// hand_energy

TEST(PowerHand, RiseAndFallFromCharges) {
  auto energy = sample_case();
  EXPECT_NEAR(energy.rise, 25.182 * fJ, 1e-6 * fJ);
  EXPECT_NEAR(energy.fall, 15.102 * fJ, 1e-6 * fJ);
}

TEST(PowerHand, OnlyTheRiseCarriesTheLoad) {
  auto loaded = sample_case();
  auto unloaded = hand_energy(kVdd, 0, -381 * fC, -1e-9, kWindow, -12.6 * fC, -1e-9, kWindow);
  EXPECT_NEAR(unloaded.rise - loaded.rise, 432 * fJ, 1e-6 * fJ);
  EXPECT_DOUBLE_EQ(unloaded.fall, loaded.fall);
}

// compare

TEST(PowerCompare, JustInsideAndJustPastTheBoundAboveAndBelow) {
  double hand = 25.182 * fJ;
  EXPECT_TRUE(compare("rise", hand * 1.0149, hand, kEnergyPercent).pass);
  EXPECT_FALSE(compare("rise", hand * 1.0151, hand, kEnergyPercent).pass);
  EXPECT_TRUE(compare("rise", hand * 0.9851, hand, kEnergyPercent).pass);
  EXPECT_FALSE(compare("rise", hand * 0.9849, hand, kEnergyPercent).pass);
  EXPECT_NEAR(compare("rise", hand * 1.0149, hand, kEnergyPercent).error_percent, 1.49, 1e-9);
  EXPECT_DOUBLE_EQ(compare("rise", hand, hand, kEnergyPercent).bound_percent, kEnergyPercent);
}

TEST(PowerCompare, NegativeHandValue) {
  // a falling edge can return charge to the supply
  double hand = -3.0 * fJ;
  EXPECT_TRUE(compare("fall", hand * 1.049, hand, 5).pass);
  EXPECT_FALSE(compare("fall", hand * 1.051, hand, 5).pass);
  EXPECT_TRUE(compare("fall", hand * 0.951, hand, 5).pass);
  EXPECT_FALSE(compare("fall", hand * 0.949, hand, 5).pass);
  EXPECT_FALSE(compare("fall", -hand, hand, 5).pass);
}

TEST(PowerCompare, ZeroOrNaNNeverPasses) {
  EXPECT_FALSE(compare("zero hand", 0, 0, 5).pass);
  EXPECT_FALSE(compare("nan hand", 1 * fJ, NAN, 5).pass);
  EXPECT_FALSE(compare("nan library", NAN, 1 * fJ, 5).pass);
}

TEST(PowerCompare, PlantedSwapOfRiseAndFallFailsBoth) {
  auto hand = sample_case();
  // the library's rise and fall values swapped
  double library_rise = hand.fall, library_fall = hand.rise;
  auto rise = compare("CLK->Q rise_power", library_rise, hand.rise, kEnergyPercent);
  auto fall = compare("CLK->Q fall_power", library_fall, hand.fall, kEnergyPercent);
  EXPECT_FALSE(rise.pass) << rise.error_percent;
  EXPECT_FALSE(fall.pass) << fall.error_percent;
  EXPECT_TRUE(compare("CLK->Q rise_power", hand.rise, hand.rise, kEnergyPercent).pass);
  EXPECT_TRUE(compare("CLK->Q fall_power", hand.fall, hand.fall, kEnergyPercent).pass);
}

// The figures of the first cells at 18.6 ps and 300 fF (library, then hand, fJ; power check of
// 2026-12-20): the clean tables pass, and the two labels swapped fail on both edges of both cells.
TEST(PowerCompare, LabelSwapOfTheFirstCellsIsRefused) {
  struct Arc {
    double library_rise, library_fall, hand_rise, hand_fall;
  };
  for (const Arc& arc : {Arc{21.616, 22.379, 21.654, 22.307}, Arc{18.110, 18.898, 18.260, 18.931}}) {
    EXPECT_TRUE(compare("rise", arc.library_rise * fJ, arc.hand_rise * fJ, kEnergyPercent).pass);
    EXPECT_TRUE(compare("fall", arc.library_fall * fJ, arc.hand_fall * fJ, kEnergyPercent).pass);
    EXPECT_FALSE(compare("rise", arc.library_fall * fJ, arc.hand_rise * fJ, kEnergyPercent).pass);
    EXPECT_FALSE(compare("fall", arc.library_rise * fJ, arc.hand_fall * fJ, kEnergyPercent).pass);
  }
}

TEST(PowerCompare, ReportPowerOffByAFactorOfOnePointFiveFails) {
  double spice = 1.97e-6;
  EXPECT_TRUE(compare("report_power", spice * 1.099, spice, kStaPowerPercent).pass);
  EXPECT_FALSE(compare("report_power", spice * 1.101, spice, kStaPowerPercent).pass);
  EXPECT_FALSE(compare("report_power", spice * 1.5, spice, kStaPowerPercent).pass);
  EXPECT_FALSE(compare("report_power", spice / 1.5, spice, kStaPowerPercent).pass);
  EXPECT_FALSE(compare("report_power", spice * 2, spice, kStaPowerPercent).pass);
}

// read_sta_internal on report_power's table

const char* kReport =
    "Group                    Internal    Switching      Leakage        Total\n"
    "                            Power        Power        Power        Power (Watts)\n"
    "------------------------------------------------------------------------\n"
    "Sequential           1.992312e-06 0.000000e+00 4.433985e-10 1.992756e-06 100.0%\n"
    "Combinational        0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n"
    "------------------------------------------------------------------------\n"
    "Total                1.992312e-06 0.000000e+00 4.433985e-10 1.992756e-06 100.0%\n"
    "                           100.0%         0.0%         0.0%\n";

TEST(PowerFigures, UnknownOrNoFigureIsRefusedBeforeAnyRun) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  namespace fs = std::filesystem;
  fs::path report = fs::path(FL_BINARY_DIR) / "test-run" / "power-figures.json";
  std::vector<fs::path> libraries{fs::path(FL_SOURCE_DIR) / "lib" / "fresh" / "tt"};
  for (const std::set<std::string>& figures : {std::set<std::string>{"energy", "speed"}, std::set<std::string>{}}) {
    try {
      run_power_check(FL_SOURCE_DIR, kit, kit.corner("tt"), {"sg13g2_dlhrq_1"}, libraries, report, figures, 2);
      ADD_FAILURE() << "the power check ran";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find("figure"), std::string::npos) << error.what();
    }
  }
  EXPECT_EQ(power_figures(), (std::set<std::string>{"energy", "leakage", "report_power"}));
}

TEST(PowerStaReport, ReadsTheTotalInternalPower) { EXPECT_DOUBLE_EQ(read_sta_internal(kReport), 1.992312e-06); }

TEST(PowerStaReport, MissingTotalRowThrows) {
  std::string text = kReport;
  text = text.substr(0, text.find("Total       "));
  EXPECT_THROW(read_sta_internal(text), Error);
}

TEST(PowerStaReport, MissingHeadingThrows) {
  std::string text = kReport;
  text.replace(text.find("Power (Watts)"), 13, "Power");
  EXPECT_THROW(read_sta_internal(text), Error);
}

TEST(PowerStaReport, GarbledOrShortTotalRowThrows) {
  std::string text = kReport;
  EXPECT_THROW(read_sta_internal(text + "Total 1.0e-6 x 0 0 100.0%\n"), Error);
  text.replace(text.find("Total                1.992312e-06"), 33, "Total                ");
  EXPECT_THROW(read_sta_internal(text), Error);
  EXPECT_THROW(read_sta_internal(""), Error);
}

// when_levels

TEST(PowerWhen, LevelsOfAConjunction) {
  auto levels = when_levels("!CLK&D&RESET_B");
  EXPECT_EQ(levels.size(), 3u);
  EXPECT_EQ(levels.at("CLK"), 0);
  EXPECT_EQ(levels.at("D"), 1);
  EXPECT_EQ(levels.at("RESET_B"), 1);
}

TEST(PowerWhen, AnythingElseThrows) {
  EXPECT_THROW(when_levels(""), Error);
  EXPECT_THROW(when_levels("CLK|D"), Error);
  EXPECT_THROW(when_levels("CLK&&D"), Error);
  EXPECT_THROW(when_levels("CLK&!CLK"), Error);
  EXPECT_THROW(when_levels("!(CLK&D)"), Error);
}

// read_values on ngspice batch output

const char* kOutput =
    "Circuit: * forecastlib power check: sg13g2_dfrbpq_1\n"
    "\n"
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "\n"
    "Initial Transient Solution\n"
    "--------------------------\n"
    "\n"
    "Node                                   Voltage\n"
    "----                                   -------\n"
    "q                                            0\n"
    "\n"
    "  Measurements for Transient Analysis\n"
    "\n"
    "rise_charge         =  -3.810000e-13 from=  4.974500e-09 to=  1.997450e-08\n"
    "rise_current        =  -1.000000e-09\n"
    "fall_charge         =  -1.260000e-14 from=  2.497450e-08 to=  3.997450e-08\n"
    "\n";

TEST(PowerReadValues, ReadsTheNamedValues) {
  auto values = read_values(kOutput, {"rise_charge", "rise_current", "fall_charge"});
  EXPECT_EQ(values.size(), 3u);
  EXPECT_DOUBLE_EQ(values["rise_charge"], -3.81e-13);
  EXPECT_DOUBLE_EQ(values["rise_current"], -1e-9);
  EXPECT_DOUBLE_EQ(values["fall_charge"], -1.26e-14);
}

TEST(PowerReadValues, PrintedBranchCurrents) {
  std::string text = "vpower#branch = -2.345678e-11\nv_clk#branch = 1.5e-13\n";
  auto values = read_values(text, {"vpower#branch", "v_clk#branch"});
  EXPECT_DOUBLE_EQ(values["vpower#branch"], -2.345678e-11);
  EXPECT_DOUBLE_EQ(values["v_clk#branch"], 1.5e-13);
}

TEST(PowerReadValues, MissingNameThrows) {
  try {
    read_values(kOutput, {"rise_charge", "fall_current"});
    ADD_FAILURE() << "no error for a missing name";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("fall_current"), std::string::npos) << error.what();
  }
}

TEST(PowerReadValues, DuplicatedNameThrows) {
  std::string text = std::string(kOutput) + "rise_current        =  -2.000000e-09\n";
  try {
    read_values(text, {"rise_charge", "rise_current"});
    ADD_FAILURE() << "no error for a duplicated name";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("rise_current"), std::string::npos) << error.what();
  }
}

TEST(PowerReadValues, GarbledWordThrows) {
  std::string text = "rise_charge = failed\n";
  EXPECT_THROW(read_values(text, {"rise_charge"}), Error);
}

TEST(PowerReadValues, EmptyValueThrows) {
  EXPECT_THROW(read_values("rise_charge =\n", {"rise_charge"}), Error);
}

TEST(PowerReadValues, NotANumberThrows) {
  EXPECT_THROW(read_values("rise_charge = nan\n", {"rise_charge"}), Error);
}

TEST(PowerReadValues, NumberWithTrailingJunkThrows) {
  // "-3.81e-13x" and "1.2.3" start like numbers but are not numbers
  EXPECT_THROW(read_values("rise_charge = -3.81e-13x\n", {"rise_charge"}), Error);
  EXPECT_THROW(read_values("rise_charge = 1.2.3\n", {"rise_charge"}), Error);
}

TEST(PowerReadValues, EmptyOutputThrows) {
  EXPECT_THROW(read_values("", {"rise_charge"}), Error);
}

// sta_internal_power on a made-up flip-flop, clock at 100 MHz with D held low: the group of the
// state D and Q low gives (8 + 12) / 2 fJ per transition at 2e8 transitions a second, 2.0 uW,
// and a group without when beside it adds its own 10 fJ on top, 4.0 uW.
TEST(PowerSta, WhenGroupsAloneGiveTheHeldStatesEnergy) {
  namespace fs = std::filesystem;
  fs::path cases = fs::path(FL_SOURCE_DIR) / "tests" / "cases" / "power";
  fs::path folder = fs::path(FL_BINARY_DIR) / "test-sta-power";
  double when_only = sta_internal_power(folder / "when", cases / "clock_when.lib", "tinyff", {"CLK", "D"}, {"Q"}, "CLK",
                                        {{"D", 0}}, 100e6, 18.6e-12, 1e-15, 1e-9, 1e-12);
  EXPECT_NEAR(when_only, 2.0e-6, 1e-9);
  double with_default = sta_internal_power(folder / "default", cases / "clock_default.lib", "tinyff", {"CLK", "D"}, {"Q"},
                                           "CLK", {{"D", 0}}, 100e6, 18.6e-12, 1e-15, 1e-9, 1e-12);
  EXPECT_NEAR(with_default, 4.0e-6, 1e-9);
  EXPECT_FALSE(compare("report_power", with_default, when_only, kStaPowerPercent).pass);
}

TEST(PowerSta, UnheldInputThrows) {
  namespace fs = std::filesystem;
  fs::path cases = fs::path(FL_SOURCE_DIR) / "tests" / "cases" / "power";
  EXPECT_THROW(sta_internal_power(fs::path(FL_BINARY_DIR) / "test-sta-power" / "unheld", cases / "clock_when.lib",
                                  "tinyff", {"CLK", "D"}, {"Q"}, "CLK", {}, 100e6, 18.6e-12, 1e-15, 1e-9, 1e-12),
               Error);
}

TEST(PowerSta, MissingLibraryFails) {
  namespace fs = std::filesystem;
  EXPECT_THROW(sta_internal_power(fs::path(FL_BINARY_DIR) / "test-sta-power" / "missing",
                                  fs::path(FL_SOURCE_DIR) / "tests" / "cases" / "power" / "no_such.lib", "tinyff",
                                  {"CLK", "D"}, {"Q"}, "CLK", {{"D", 0}}, 100e6, 18.6e-12, 1e-15, 1e-9, 1e-12),
               Error);
}


// an event's energy on a cell with two outputs

CellModel kit_cell(const std::string& name) {
  auto kit = kit::load("ihp-sg13g2", std::filesystem::path(FL_SOURCE_DIR) / "kits");
  auto ports = kit::find_subcircuit(kit.netlist, name).ports;
  return load_cell(kit.cells / (name + ".lib"), ports, kit.power_pin, kit.ground_pin);
}

TEST(PowerShared, TwoOutputsShareAndTheRisingOneDropsItsLoad) {
  auto flop = kit_cell("sg13g2_dfrbp_2");
  const auto& q = flop.outputs.at(0);
  ASSERT_EQ(q.pin, "Q");
  double volts = 1.2, load = 10e-15, energy = 60e-15;
  // Q rises, Q_N falls: half each
  EXPECT_NEAR(shared_energy(flop, q, 0, 1, energy, load, volts), 30e-15, 1e-21);
  // Q falls, Q_N rises into 10 fF: 14.4 fJ off, then half
  EXPECT_NEAR(shared_energy(flop, q, 1, 0, energy, load, volts), 22.8e-15, 1e-21);
  const auto& q_n = flop.outputs.at(1);
  EXPECT_NEAR(shared_energy(flop, q_n, 0, 1, energy, load, volts), 22.8e-15, 1e-21);
}

TEST(PowerShared, OneOutputKeepsTheWholeEvent) {
  auto flop = kit_cell("sg13g2_dfrbpq_1");
  EXPECT_DOUBLE_EQ(shared_energy(flop, flop.outputs.at(0), 1, 0, 60e-15, 10e-15, 1.2), 60e-15);
}

// the clock arc's groups: one without when, or the groups of the stimulus' two states

double first_value(const liberty::Group& power, const char* type) {
  return std::stod(power.groups(type).front()->attribute("values")->values.front().text);
}

liberty::Group pin_of(const std::string& body) {
  return liberty::parse_string("pin (Q) {\n" + body + "}\n", "clock_power.lib");
}

std::string group(const std::string& when, const char* type, int value) {
  return "internal_power () {\n related_pin : \"CLK\";\n" + (when.empty() ? "" : " when : \"" + when + "\";\n") + " " + type +
         " (scalar) { values (\"" + std::to_string(value) + "\"); }\n}\n";
}

TEST(PowerClockGroups, OneGroupWithoutWhenServesBothEdges) {
  auto flop = kit_cell("sg13g2_dfrbpq_1");
  auto pin = pin_of(group("", "rise_power", 1) + group("D&RESET_B", "rise_power", 2));
  auto found = clock_power_groups(pin, flop, flop.outputs.at(0), {}, "clock_power.lib");
  ASSERT_TRUE(found.rise && found.fall);
  EXPECT_EQ(found.rise, found.fall);
  EXPECT_EQ(first_value(*found.rise, "rise_power"), 1);
}

TEST(PowerClockGroups, ScanFlopTakesTheStatesItsStimulusPassesThrough) {
  auto flop = kit_cell("sg13g2_sdfbbp_1");
  // SCE and SCD held low: Q rises from D=1 and falls from D=0; the other states are decoys,
  // listed before and after the wanted ones
  auto pin = pin_of(group("D&RESET_B&SCD&!SCE&SET_B", "rise_power", 5) + group("D&RESET_B&!SCD&!SCE&SET_B", "rise_power", 1) +
                    group("!D&RESET_B&!SCD&!SCE&SET_B", "fall_power", 2) + group("!D&RESET_B&SCD&!SCE&SET_B", "fall_power", 6) +
                    group("!D&RESET_B&SCD&SCE&SET_B", "rise_power", 7));
  std::map<std::string, int> held{{"SCE", 0}, {"SCD", 0}};
  auto found = clock_power_groups(pin, flop, flop.outputs.at(0), held, "clock_power.lib");
  ASSERT_TRUE(found.rise && found.fall);
  EXPECT_EQ(first_value(*found.rise, "rise_power"), 1);
  EXPECT_EQ(first_value(*found.fall, "fall_power"), 2);
  // Q_N rises where Q falls
  auto inverted = pin_of(group("!D&RESET_B&!SCD&!SCE&SET_B", "rise_power", 3) + group("D&RESET_B&!SCD&!SCE&SET_B", "fall_power", 4));
  found = clock_power_groups(inverted, flop, flop.outputs.at(1), held, "clock_power.lib");
  EXPECT_EQ(first_value(*found.rise, "rise_power"), 3);
  EXPECT_EQ(first_value(*found.fall, "fall_power"), 4);
}

TEST(PowerClockGroups, MissingStateThrowsNamingIt) {
  auto flop = kit_cell("sg13g2_sdfbbp_1");
  auto pin = pin_of(group("D&RESET_B&!SCD&!SCE&SET_B", "rise_power", 1) + group("!D&RESET_B&!SCD&!SCE&SET_B", "rise_power", 2));
  try {
    clock_power_groups(pin, flop, flop.outputs.at(0), {{"SCE", 0}, {"SCD", 0}}, "clock_power.lib");
    ADD_FAILURE() << "a missing fall_power group was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("fall_power when \"!D&RESET_B&!SCD&!SCE&SET_B\""), std::string::npos)
        << error.what();
  }
}

// a clock gate: both edges of the enabled gate from the held enables' group, the disabled
// gate's energy from the clock pin's own group

liberty::Group clock_pin_of(const std::string& body) {
  return liberty::parse_string("pin (CLK) {\n" + body + "}\n", "clock_power.lib");
}

std::string input_group(const std::string& when, int rise, int fall) {
  return "internal_power () {\n when : \"" + when + "\";\n rise_power (scalar) { values (\"" + std::to_string(rise) +
         "\"); }\n fall_power (scalar) { values (\"" + std::to_string(fall) + "\"); }\n}\n";
}

TEST(PowerClockGroups, ClockGateTakesTheGroupOfTheHeldEnables) {
  auto gate = kit_cell("sg13g2_slgcp_1");
  // decoys before and after: the test pin's group and a group with only the fall
  auto pin = pin_of(group("!GATE&SCE", "rise_power", 5) + group("!GATE&SCE", "fall_power", 6) +
                    group("GATE&!SCE", "rise_power", 1) + group("GATE&!SCE", "fall_power", 2) +
                    group("!GATE&!SCE", "fall_power", 7));
  auto found = clock_power_groups(pin, gate, gate.outputs.at(0), {{"GATE", 1}, {"SCE", 0}}, "clock_power.lib");
  ASSERT_TRUE(found.rise && found.fall);
  EXPECT_EQ(first_value(*found.rise, "rise_power"), 1);
  EXPECT_EQ(first_value(*found.fall, "fall_power"), 2);
  found = clock_power_groups(pin, gate, gate.outputs.at(0), {{"GATE", 0}, {"SCE", 1}}, "clock_power.lib");
  EXPECT_EQ(first_value(*found.rise, "rise_power"), 5);
  EXPECT_EQ(first_value(*found.fall, "fall_power"), 6);
}

TEST(PowerClockGroups, ClockGateDisabledOrWithoutTheGroupThrows) {
  auto gate = kit_cell("sg13g2_slgcp_1");
  auto pin = pin_of(group("GATE&!SCE", "rise_power", 1) + group("!GATE&!SCE", "fall_power", 7));
  // disabled: GCLK has no edge, so its groups cannot be compared
  EXPECT_THROW(clock_power_groups(pin, gate, gate.outputs.at(0), {{"GATE", 0}, {"SCE", 0}}, "clock_power.lib"), Error);
  try {
    clock_power_groups(pin, gate, gate.outputs.at(0), {{"GATE", 1}, {"SCE", 0}}, "clock_power.lib");
    ADD_FAILURE() << "a group without fall_power was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("when \"GATE&!SCE\""), std::string::npos) << error.what();
  }
}

TEST(PowerClockGroups, DisabledGateTakesTheClockPinsGroupOfThatState) {
  auto gate = kit_cell("sg13g2_slgcp_1");
  auto pin = clock_pin_of(input_group("!GATE&SCE&!GCLK", 5, 6) + input_group("!GATE&!SCE&!GCLK", 1, 2) +
                          input_group("GATE&!SCE&!GCLK", 7, 8));
  const auto& found = disabled_clock_power_group(pin, gate, {{"GATE", 0}, {"SCE", 0}}, "clock_power.lib");
  EXPECT_EQ(first_value(found, "rise_power"), 1);
  EXPECT_EQ(first_value(found, "fall_power"), 2);
}

TEST(PowerClockGroups, DisabledGateRefusesEnablingLevelsAndAMissingGroup) {
  auto gate = kit_cell("sg13g2_slgcp_1");
  auto pin = clock_pin_of(input_group("!GATE&SCE&!GCLK", 5, 6));
  EXPECT_THROW(disabled_clock_power_group(pin, gate, {{"GATE", 1}, {"SCE", 0}}, "clock_power.lib"), Error);
  try {
    disabled_clock_power_group(pin, gate, {{"GATE", 0}, {"SCE", 0}}, "clock_power.lib");
    ADD_FAILURE() << "a missing group was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("when \"!GATE&!SCE&!GCLK\""), std::string::npos) << error.what();
  }
  EXPECT_THROW(disabled_clock_power_group(pin, kit_cell("sg13g2_dfrbpq_1"), {}, "clock_power.lib"), Error);
}

}  // namespace
}  // namespace fl::charz
