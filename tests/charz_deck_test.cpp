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

// Evaluates the deck expressions that source_line writes: numbers, vdd, + - * /, parentheses
// and min(a, b). Anything else is a test failure.
class Expression {
 public:
  Expression(std::string text, double vdd) : text_(std::move(text)), vdd_(vdd) {}

  double value() {
    double result = sum();
    skip();
    if (at_ < text_.size()) throw std::runtime_error("trailing text in " + text_);
    return result;
  }

 private:
  void skip() {
    while (at_ < text_.size() && text_[at_] == ' ') ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }
  double sum() {
    double result = product();
    for (;;) {
      if (take('+')) result += product();
      else if (take('-')) result -= product();
      else return result;
    }
  }
  double product() {
    double result = factor();
    for (;;) {
      if (take('*')) result *= factor();
      else if (take('/')) result /= factor();
      else return result;
    }
  }
  double factor() {
    if (take('-')) return -factor();
    if (take('(')) {
      double result = sum();
      if (!take(')')) throw std::runtime_error("unbalanced ( in " + text_);
      return result;
    }
    skip();
    if (text_.compare(at_, 4, "min(") == 0) {
      at_ += 4;
      double left = sum();
      if (!take(',')) throw std::runtime_error("min without a comma in " + text_);
      double right = sum();
      if (!take(')')) throw std::runtime_error("unclosed min in " + text_);
      return std::min(left, right);
    }
    if (text_.compare(at_, 3, "vdd") == 0) {
      at_ += 3;
      return vdd_;
    }
    const char* begin = text_.c_str() + at_;
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (end == begin) throw std::runtime_error("no number at '" + text_.substr(at_) + "'");
    at_ += static_cast<size_t>(end - begin);
    return number;
  }

  std::string text_;
  double vdd_;
  size_t at_ = 0;
};

// the (time, value) corners of a pwl source line, with every braced expression evaluated
std::pair<spice::Samples, spice::Samples> corners(const std::string& line, double vdd) {
  auto open = line.find("pwl(");
  if (open == std::string::npos) throw std::runtime_error("no pwl in " + line);
  auto close = line.rfind(')');
  std::string body = line.substr(open + 4, close - open - 4);
  std::vector<double> numbers;
  for (size_t at = 0; at < body.size();) {
    if (body[at] == ' ') {
      ++at;
      continue;
    }
    size_t end;
    std::string token;
    if (body[at] == '{') {
      end = body.find('}', at);
      if (end == std::string::npos) throw std::runtime_error("unclosed { in " + line);
      token = body.substr(at + 1, end - at - 1);
      ++end;
    } else {
      end = body.find(' ', at);
      if (end == std::string::npos) end = body.size();
      token = body.substr(at, end - at);
    }
    numbers.push_back(Expression(token, vdd).value());
    at = end;
  }
  if (numbers.size() % 2) throw std::runtime_error("odd pwl list in " + line);
  spice::Samples time, value;
  for (size_t k = 0; k < numbers.size(); k += 2) {
    time.push_back(numbers[k]);
    value.push_back(numbers[k + 1]);
  }
  return {time, value};
}

// render_template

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
  EXPECT_EQ(source_line("RESET_B", high), "v_reset_b reset_b 0 {vdd}");
  Drive low;
  EXPECT_EQ(source_line("CLK", low), "v_clk clk 0 0");
}

TEST(DeckSource, EdgesText) {
  Drive drive;
  drive.edges = {{"t1", "s1"}, {"t2", "s2"}};
  EXPECT_EQ(source_line("CLK", drive),
            "v_clk clk 0 pwl(0 0 {(t1)-((s1)/1.2)} 0 {(t1)+((s1)/1.2)} {vdd} "
            "{(t2)-((s2)/1.2)} {vdd} {(t2)+((s2)/1.2)} 0)");
}

TEST(DeckSource, EdgeRampHasTheIndexSlewAndFiftyPercentAtItsTime) {
  Drive drive;
  drive.initial = 1;
  drive.edges = {{"2e-9", "120e-12"}};
  auto [time, value] = corners(source_line("D", drive), 1.2);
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
  drive.pulse = Ramp{"1e-9", "100e-12"};
  drive.width = "50e-12";
  auto [time, value] = corners(source_line("CLK", drive), 1.2);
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
  drive.pulse = Ramp{"1e-9", "100e-12"};
  drive.width = "160e-12";
  auto [time, value] = corners(source_line("CLK", drive), 1.2);
  EXPECT_NEAR(*std::max_element(value.begin(), value.end()), 0.98 * 1.2, 1e-12);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Rise), 1000e-12, 1e-18);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Fall), 1160e-12, 0.01e-12);
}

TEST(DeckSource, PulseLongerThanTheRampReachesTheRail) {
  Drive drive;
  drive.pulse = Ramp{"1e-9", "100e-12"};
  drive.width = "300e-12";
  auto [time, value] = corners(source_line("CLK", drive), 1.2);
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
  drive.pulse = Ramp{"1e-9", "100e-12"};
  drive.width = "50e-12";
  auto line = source_line("RESET_B", drive);
  EXPECT_EQ(line.rfind("v_reset_b reset_b 0 pwl(0 {vdd} ", 0), 0u) << line;
  auto [time, value] = corners(line, 1.2);
  EXPECT_NEAR(*std::min_element(value.begin(), value.end()), 0.35 * 1.2, 1e-12);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Fall), 1000e-12, 1e-18);
  EXPECT_NEAR(*spice::crossing(time, value, 0.6, spice::Edge::Rise), 1050e-12, 0.01e-12);
  EXPECT_DOUBLE_EQ(value.back(), 1.2);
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
    deck.params = {{"slew", 100e-12}, {"load", 30e-15}};
    Drive clock;
    clock.edges = {{"1e-9", "slew"}};
    Drive high;
    high.initial = 1;
    deck.drives = {{"CLK", clock}, {"D", high}, {"RESET_B", high}};
    deck.loads = {{"Q", "load"}};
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
  EXPECT_TRUE(contains(text, ".param slew=1e-10\n"));
  EXPECT_TRUE(contains(text, ".temp 25\n"));
  EXPECT_EQ(lines_starting(text, "v_clk ").size(), 1u);
  EXPECT_EQ(lines_starting(text, "v_d ").size(), 1u);
  EXPECT_EQ(lines_starting(text, "v_reset_b ").size(), 1u);
  EXPECT_EQ(lines_starting(text, "v_").size(), 3u);
  EXPECT_EQ(lines_starting(text, "v_clk ")[0], source_line("CLK", deck.drives["CLK"]));
  EXPECT_EQ(lines_starting(text, "c_q q 0 {load}").size(), 1u);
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
