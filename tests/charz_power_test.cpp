#include "characterize/power_check.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "characterize/cell.hpp"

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

TEST(PowerCompare, JustInsideAndJustPastFivePercentAboveAndBelow) {
  double hand = 25.182 * fJ;
  EXPECT_TRUE(compare("rise", hand * 1.049, hand).pass);
  EXPECT_FALSE(compare("rise", hand * 1.051, hand).pass);
  EXPECT_TRUE(compare("rise", hand * 0.951, hand).pass);
  EXPECT_FALSE(compare("rise", hand * 0.949, hand).pass);
  EXPECT_NEAR(compare("rise", hand * 1.049, hand).error_percent, 4.9, 1e-9);
}

TEST(PowerCompare, NegativeHandValue) {
  // a falling edge can return charge to the supply
  double hand = -3.0 * fJ;
  EXPECT_TRUE(compare("fall", hand * 1.049, hand).pass);
  EXPECT_FALSE(compare("fall", hand * 1.051, hand).pass);
  EXPECT_TRUE(compare("fall", hand * 0.951, hand).pass);
  EXPECT_FALSE(compare("fall", hand * 0.949, hand).pass);
  EXPECT_FALSE(compare("fall", -hand, hand).pass);
}

TEST(PowerCompare, ZeroOrNaNNeverPasses) {
  EXPECT_FALSE(compare("zero hand", 0, 0).pass);
  EXPECT_FALSE(compare("nan hand", 1 * fJ, NAN).pass);
  EXPECT_FALSE(compare("nan library", NAN, 1 * fJ).pass);
}

TEST(PowerCompare, PlantedSwapOfRiseAndFallFailsBoth) {
  auto hand = sample_case();
  // the library's rise and fall values swapped
  double library_rise = hand.fall, library_fall = hand.rise;
  auto rise = compare("CLK->Q rise_power", library_rise, hand.rise);
  auto fall = compare("CLK->Q fall_power", library_fall, hand.fall);
  EXPECT_FALSE(rise.pass) << rise.error_percent;
  EXPECT_FALSE(fall.pass) << fall.error_percent;
  EXPECT_TRUE(compare("CLK->Q rise_power", hand.rise, hand.rise).pass);
  EXPECT_TRUE(compare("CLK->Q fall_power", hand.fall, hand.fall).pass);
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

}  // namespace
}  // namespace fl::charz
