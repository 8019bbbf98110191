#include <cmath>
#include <cstdlib>

#include <gtest/gtest.h>

#include "characterize/characterizer.hpp"
#include "characterize/provenance.hpp"
#include "charz_support.hpp"
#include "kit/kit.hpp"

using namespace fl;

namespace {

using charz::test_support::worker;

std::vector<charz::Characterizer::DelayValues> clock_to_q(double step_scale, const std::vector<charz::GridPoint>& points) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  spice::Pool pool(2, worker(kit, step_scale == 1.0 ? "step-full" : "step-half"));
  charz::Options options;
  options.root = FL_SOURCE_DIR;
  options.delay_step_scale = step_scale;
  charz::Characterizer characterizer(kit, kit.corner("tt"), pool, options);
  characterizer.add_cell("sg13g2_dfrbpq_1");
  const auto& arc = characterizer.arcs("sg13g2_dfrbpq_1").delays.front();
  EXPECT_EQ(arc.related, "CLK");
  return characterizer.delay_points("sg13g2_dfrbpq_1", arc, points);
}

}  // namespace

// the delay runs' step ceiling keeps the crossing error of linear interpolation under 0.1 ps:
// halving it moves no delay or slew by more than that, at the fastest output edge and a middle one
TEST(DelayStep, HalfTheStepMovesNoCrossingByMoreThanATenthOfAPicosecond) {
  std::vector<charz::GridPoint> points{{18.6e-12, 1e-15}, {329.4e-12, 23.4e-15}};
  auto full = clock_to_q(1.0, points);
  auto half = clock_to_q(0.5, points);
  ASSERT_EQ(full.size(), points.size());
  for (size_t p = 0; p < points.size(); ++p) {
    EXPECT_NEAR(full[p].rise_delay, half[p].rise_delay, 0.1e-12) << "point " << p;
    EXPECT_NEAR(full[p].fall_delay, half[p].fall_delay, 0.1e-12) << "point " << p;
    EXPECT_NEAR(full[p].rise_transition, half[p].rise_transition, 0.1e-12) << "point " << p;
    EXPECT_NEAR(full[p].fall_transition, half[p].fall_transition, 0.1e-12) << "point " << p;
  }
}

TEST(Provenance, NamesTheNetlistDigestFreshAndBothVersions) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  auto text = charz::provenance(kit, kit.corner("tt"), "ngspice-45");
  // a second digest of the netlist, from the system's sha256sum
  std::string command = "sha256sum '" + kit.netlist.string() + "'";
  FILE* pipe = popen(command.c_str(), "r");
  ASSERT_NE(pipe, nullptr);
  char digest[65] = {};
  ASSERT_EQ(fread(digest, 1, 64, pipe), 64u);
  pclose(pipe);
  EXPECT_NE(text.find(std::string("kit netlist sha256 ") + digest), std::string::npos) << text;
  EXPECT_NE(text.find("ageing: fresh"), std::string::npos);
  EXPECT_NE(text.find("ngspice: ngspice-45"), std::string::npos);
  EXPECT_NE(text.find("forecastlib: "), std::string::npos);
  EXPECT_NE(text.find("corner tt (1.2 V, 25 C)"), std::string::npos);
  EXPECT_EQ(text.find("without when"), std::string::npos);
}

TEST(Provenance, StatesTheBoundingRuleWithTheOtherLoads) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  auto text = charz::provenance(kit, kit.corner("tt"), "ngspice-45", nullptr, {1e-15, 10e-15, 300e-15}, 10e-15);
  EXPECT_NE(text.find("other outputs' loads of 1 fF, 10 fF and 300 fF"), std::string::npos) << text;
  EXPECT_NE(text.find("largest transition"), std::string::npos);
  EXPECT_NE(text.find("internal power with the other outputs at 10 fF"), std::string::npos) << text;
  EXPECT_NE(text.find("constraint trials with the other outputs at 1 fF"), std::string::npos) << text;
  EXPECT_NE(text.find("less VDD times the charge its load took in the window"), std::string::npos) << text;
}

// Q of dfrbp_2 is slowest with Q_N lightly loaded: a batch ngspice run of the kit netlist at an
// 18.6 ps clock slew and 1 fF on Q gave 220.40 ps (rise) and 187.23 ps (fall) with 1 fF on Q_N,
// and 210.37 ps and 181.11 ps with 10 fF (doc/design.md, The other outputs' load). The direct
// evaluation that the off-grid check uses must take the first pair.
TEST(OtherOutputLoad, DirectDelayOfQTakesQNAtItsSlowestLoad) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  spice::Pool pool(2, worker(kit, "other-load"));
  charz::Options options;
  options.root = FL_SOURCE_DIR;
  charz::Characterizer characterizer(kit, kit.corner("tt"), pool, options);
  characterizer.add_cell("sg13g2_dfrbp_2");
  const charz::DelayArc* clock_to_q = nullptr;
  for (const auto& arc : characterizer.arcs("sg13g2_dfrbp_2").delays)
    if (arc.related == "CLK" && arc.output.pin == "Q") clock_to_q = &arc;
  ASSERT_NE(clock_to_q, nullptr);
  auto values = characterizer.delay_points("sg13g2_dfrbp_2", *clock_to_q, {{18.6e-12, 1e-15}});
  ASSERT_EQ(values.size(), 1u);
  EXPECT_NEAR(values[0].rise_delay, 220.40e-12, 0.5e-12);
  EXPECT_NEAR(values[0].fall_delay, 187.23e-12, 0.5e-12);
  EXPECT_GT(values[0].rise_delay - 210.37e-12, 5e-12);
}

// delay runs end at the output's 98 % crossing and measure the same to the last bit
TEST(DelayStops, LatchDelaysAndSlewsAreTheSameEitherWay) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  std::vector<charz::GridPoint> points{{329.4e-12, 23.4e-15}};
  std::vector<std::vector<charz::Characterizer::DelayValues>> values[2];
  long stopped[2] = {0, 0};
  for (int early : {0, 1}) {
    spice::Pool pool(2, worker(kit, early ? "delay-stops-on" : "delay-stops-off"));
    charz::Options options;
    options.root = FL_SOURCE_DIR;
    options.stop_early = early;
    charz::Characterizer characterizer(kit, kit.corner("tt"), pool, options);
    characterizer.add_cell("sg13g2_dlhrq_1");
    for (const auto& arc : characterizer.arcs("sg13g2_dlhrq_1").delays)
      values[early].push_back(characterizer.delay_points("sg13g2_dlhrq_1", arc, points));
    stopped[early] = pool.totals().stopped;
  }
  ASSERT_EQ(values[0].size(), values[1].size());
  for (size_t a = 0; a < values[0].size(); ++a)
    for (size_t p = 0; p < points.size(); ++p) {
      SCOPED_TRACE(std::to_string(a) + " " + std::to_string(p));
      const auto &x = values[0][a][p], &y = values[1][a][p];
      for (auto [u, v] : {std::pair{x.rise_delay, y.rise_delay}, {x.rise_transition, y.rise_transition},
                          {x.fall_delay, y.fall_delay}, {x.fall_transition, y.fall_transition}})
        if (!std::isnan(u) || !std::isnan(v)) {
          EXPECT_EQ(u, v);
        }
    }
  EXPECT_EQ(stopped[0], 0);
  EXPECT_GT(stopped[1], 0);
}
