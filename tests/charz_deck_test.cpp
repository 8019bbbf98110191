#include "characterize/deck.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.hpp"
#include "spice/measure.hpp"

namespace fl::charz {
namespace {

namespace fs = std::filesystem;

const fs::path kSource = FL_SOURCE_DIR;

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string error_of(const std::string& text, const std::map<std::string, std::string>& fields) {
  try {
    render_template(text, fields, "decks/sample.sp");
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// the (time, value) corners of a drive, as the deck's pwl source holds them
std::pair<spice::Samples, spice::Samples> corners(const Drive& drive, double vdd) {
  spice::Samples time, value;
  for (const auto& [t, v] : pwl_points(drive, vdd)) {
    time.push_back(t);
    value.push_back(v);
  }
  return {time, value};
}

TEST(DeckTemplate, FillsEveryField) {
  std::string text = "* ${purpose}\nv1 a 0 ${level}\n$notafield ${level}\n";
  auto out = render_template(text, {{"purpose", "delay"}, {"level", "1.2"}}, "decks/sample.sp");
  EXPECT_EQ(out, "* delay\nv1 a 0 1.2\n$notafield 1.2\n");
}

TEST(DeckTemplate, MissingFieldNamesTemplateAndLine) {
  auto text = error_of("* ${purpose}\n\nv1 a 0 ${level}\n", {{"purpose", "delay"}});
  EXPECT_TRUE(contains(text, "decks/sample.sp:3:")) << text;
  EXPECT_TRUE(contains(text, "level")) << text;
}

TEST(DeckTemplate, UnusedFieldNamesTemplateAndField) {
  auto text = error_of("* ${purpose}\n", {{"purpose", "delay"}, {"stray", "1"}});
  EXPECT_TRUE(contains(text, "decks/sample.sp")) << text;
  EXPECT_TRUE(contains(text, "stray")) << text;
}

TEST(DeckTemplate, UnclosedFieldNamesTemplateAndLine) {
  auto text = error_of("* ${purpose}\n.temp ${temp\n.end\n", {{"purpose", "delay"}, {"temp", "25"}});
  EXPECT_TRUE(contains(text, "decks/sample.sp:2:")) << text;
  EXPECT_TRUE(contains(text, "unclosed")) << text;
}

TEST(DeckTemplate, UnclosedFieldBeforeALaterBrace) {
  // deck text has braces of its own further down; the field is still unclosed on line 2
  auto text = error_of("* ${purpose}\n.temp ${temp\nvpower a 0 {vdd}\n", {{"purpose", "delay"}, {"temp", "25"}});
  EXPECT_TRUE(contains(text, "decks/sample.sp:2:")) << text;
  EXPECT_TRUE(contains(text, "unclosed")) << text;
}

TEST(DeckTemplate, MissingTemplateFileIsAnError) {
  EXPECT_THROW(load_template(kSource / "decks", "no_such_deck"), Error);
}

// source_line

TEST(DeckSource, StaticPins) {
  Drive high;
  high.initial = 1;
  EXPECT_EQ(source_line("RESET_B", high, 1.2), "v_reset_b reset_b 0 1.2");
  Drive low;
  EXPECT_EQ(source_line("CLK", low, 1.2), "v_clk clk 0 0");
}

TEST(DeckSource, EdgesText) {
  Drive drive;
  // each ramp lasts slew / 0.6 and is centred on its time: 60 ps over 100 ps, 120 ps over 200 ps
  drive.edges = {{1e-9, 60e-12}, {3e-9, 120e-12}};
  EXPECT_EQ(source_line("CLK", drive, 1.2), "v_clk clk 0 pwl(0 0 9.5e-10 0 1.05e-09 1.2 2.9e-09 1.2 3.1e-09 0)");
}

TEST(DeckSource, EdgeRampHasTheIndexSlewAndFiftyPercentAtItsTime) {
  Drive drive;
  drive.initial = 1;
  drive.edges = {{2e-9, 120e-12}};
  auto [time, value] = corners(drive, 1.2);
  auto middle = spice::crossing(time, value, 0.6, spice::Edge::Fall);
  ASSERT_TRUE(middle);
  EXPECT_NEAR(*middle, 2e-9, 1e-18);
  auto slew = spice::transition(time, value, 0, 1.2, 0.2, 0.8, spice::Edge::Fall);
  ASSERT_TRUE(slew);
  EXPECT_NEAR(*slew, 120e-12, 1e-18);
  EXPECT_DOUBLE_EQ(value.back(), 0);
}

TEST(DeckSource, PulseBelowRampLengthPeaksBelowTheRail) {
  // slew 100 ps, width 50 ps: fraction 0.5 + 0.3 * 50 / 100 = 0.65, peak 0.78 V;
  // the ramp climbs 1.2 V in 100/0.6 ps, so 0.78 V takes 108.33 ps from 916.67 ps: 1025 ps,
  // and the 50 % points are at 1000 ps and 1050 ps (the second 10 fs late at most, from the
  // step that keeps the pwl times increasing)
  Drive drive;
  drive.pulse = Ramp{1e-9, 100e-12};
  drive.width = 50e-12;
  auto [time, value] = corners(drive, 1.2);
  ASSERT_EQ(time.size(), 5u);
  for (size_t k = 1; k < time.size(); ++k) EXPECT_GT(time[k], time[k - 1]) << k;
  EXPECT_NEAR(time[1], 1e-9 - 100e-12 / 1.2, 1e-18);
  EXPECT_NEAR(time[2], 1025e-12, 1e-18);
  EXPECT_NEAR(value[2], 0.78, 1e-12);
  EXPECT_NEAR(value[3], 0.78, 1e-12);
  EXPECT_LT(*std::max_element(value.begin(), value.end()), 1.2);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Rise), 1000e-12, 1e-18);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Fall), 1050e-12, 0.01e-12);
  EXPECT_DOUBLE_EQ(value.back(), 0);
}

TEST(DeckSource, PulseJustBelowRampLengthStillClipped) {
  // slew/0.6 = 166.67 ps; a 160 ps pulse reaches 0.5 + 0.3 * 1.6 = 0.98 of the rail
  Drive drive;
  drive.pulse = Ramp{1e-9, 100e-12};
  drive.width = 160e-12;
  auto [time, value] = corners(drive, 1.2);
  EXPECT_NEAR(*std::max_element(value.begin(), value.end()), 0.98 * 1.2, 1e-12);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Rise), 1000e-12, 1e-18);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Fall), 1160e-12, 0.01e-12);
}

TEST(DeckSource, PulseLongerThanTheRampReachesTheRail) {
  Drive drive;
  drive.pulse = Ramp{1e-9, 100e-12};
  drive.width = 300e-12;
  auto [time, value] = corners(drive, 1.2);
  EXPECT_DOUBLE_EQ(*std::max_element(value.begin(), value.end()), 1.2);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Rise), 1000e-12, 1e-18);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Fall), 1300e-12, 0.01e-12);
  auto slew = spice::transition(time, value, 0, 1.2, 0.2, 0.8, spice::Edge::Rise);
  EXPECT_NEAR(*slew, 100e-12, 1e-18);
}

TEST(DeckSource, LowPulseFromTheHighRail) {
  // same fraction 0.65: the low pulse bottoms at 0.35 of the rail
  Drive drive;
  drive.initial = 1;
  drive.pulse = Ramp{1e-9, 100e-12};
  drive.width = 50e-12;
  auto line = source_line("RESET_B", drive, 1.2);
  EXPECT_EQ(line.rfind("v_reset_b reset_b 0 pwl(0 1.2 ", 0), 0u) << line;
  auto [time, value] = corners(drive, 1.2);
  EXPECT_NEAR(*std::min_element(value.begin(), value.end()), 0.35 * 1.2, 1e-12);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Fall), 1000e-12, 1e-18);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Rise), 1050e-12, 0.01e-12);
  EXPECT_DOUBLE_EQ(value.back(), 1.2);
}

TEST(DeckSource, OverlappingRampsAreRefused) {
  Drive drive;
  drive.edges = {{1e-9, 100e-12}, {1.05e-9, 100e-12}};
  EXPECT_THROW(pwl_points(drive, 1.2), Error);
  Drive early;
  early.edges = {{10e-12, 100e-12}};
  EXPECT_THROW(pwl_points(early, 1.2), Error);
}

TEST(DeckAlter, SwitchingSourcesAndLoadsOnly) {
  Drive clock;
  clock.edges = {{1e-9, 60e-12}};
  Drive high;
  high.initial = 1;
  auto commands = alter_commands({{"CLK", clock}, {"RESET_B", high}}, {{"Q", 30e-15}}, 1.2);
  ASSERT_EQ(commands.size(), 2u);
  EXPECT_EQ(commands[0], "@v_clk[pwl] = [ 0 0 9.5e-10 0 1.05e-09 1.2 ]");
  EXPECT_EQ(commands[1], "c_q = 3e-14");
}

// render_transient on the real flip-flop

class DeckTransient : public ::testing::Test {
 protected:
  void SetUp() override {
    kit = kit::load("ihp-sg13g2", kSource / "kits");
    subckt = kit::find_subcircuit(kit.netlist, "sg13g2_dfrbpq_1");
    cell = load_cell(kSource / "cells/ihp-sg13g2/sg13g2_dfrbpq_1.lib", subckt.ports, kit.power_pin, kit.ground_pin);
    context.kit = &kit;
    context.corner = &kit.corner("tt");
    context.cell = &cell;
    context.subckt = subckt.text;
    context.decks_dir = kSource / "decks";

    deck.purpose = "delay CLK->Q";
    Drive clock;
    clock.edges = {{1e-9, 100e-12}};
    Drive high;
    high.initial = 1;
    deck.drives = {{"CLK", clock}, {"D", high}, {"RESET_B", high}};
    deck.loads = {{"Q", 30e-15}};
    deck.saves = {"v(q)", "v(clk)", "vpower#branch"};
    deck.initial = {{"q", 0}};
  }

  kit::Kit kit;
  kit::Subcircuit subckt;
  CellModel cell;
  Context context;
  Deck deck;
};

std::vector<std::string> lines_starting(const std::string& text, const std::string& prefix) {
  std::vector<std::string> found;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(prefix, 0) == 0) found.push_back(line);
  return found;
}

TEST_F(DeckTransient, HoldsModelsSubcircuitSourcesAndControls) {
  auto text = render_transient(context, deck);
  EXPECT_TRUE(contains(text, ".lib \"" + kit.model_lib.string() + "\" mos_tt\n")) << text;
  EXPECT_TRUE(contains(text, subckt.text));
  EXPECT_TRUE(contains(text, ".param vdd=1.2\n"));
  EXPECT_TRUE(contains(text, ".temp 25\n"));
  EXPECT_EQ(lines_starting(text, "v_clk ").size(), 1u);
  EXPECT_EQ(lines_starting(text, "v_d ").size(), 1u);
  EXPECT_EQ(lines_starting(text, "v_reset_b ").size(), 1u);
  EXPECT_EQ(lines_starting(text, "v_").size(), 3u);
  EXPECT_EQ(lines_starting(text, "v_clk ")[0], source_line("CLK", deck.drives["CLK"], 1.2));
  EXPECT_EQ(lines_starting(text, "c_q q 0 3e-14").size(), 1u);
  EXPECT_EQ(lines_starting(text, "xdut q clk d reset_b vdd vss sg13g2_dfrbpq_1").size(), 1u);
  EXPECT_EQ(lines_starting(text, "vpower vdd 0 {vdd}").size(), 1u);
  EXPECT_EQ(lines_starting(text, "vground vss 0 0").size(), 1u);
  EXPECT_EQ(lines_starting(text, ".ic v(q)=0").size(), 1u);
  EXPECT_EQ(lines_starting(text, ".save v(q) v(clk) vpower#branch").size(), 1u);
  EXPECT_FALSE(contains(text, "${"));
}

TEST_F(DeckTransient, OtherCornerSection) {
  context.corner = &kit.corner("ss");
  auto text = render_transient(context, deck);
  EXPECT_TRUE(contains(text, "\" mos_ss\n"));
  EXPECT_TRUE(contains(text, ".param vdd=1.08\n"));
  EXPECT_TRUE(contains(text, ".temp 125\n"));
}

TEST_F(DeckTransient, InputWithoutDriveIsRefused) {
  deck.drives.erase("D");
  try {
    render_transient(context, deck);
    ADD_FAILURE() << "rendered without a drive for D";
  } catch (const Error& error) {
    EXPECT_TRUE(contains(error.what(), "D")) << error.what();
  }
}

TEST_F(DeckTransient, NoInitialOrSaveLeavesNoControlLines) {
  deck.initial.clear();
  deck.saves.clear();
  auto text = render_transient(context, deck);
  EXPECT_TRUE(lines_starting(text, ".ic").empty());
  EXPECT_TRUE(lines_starting(text, ".save").empty());
}

}  // namespace
}  // namespace fl::charz
