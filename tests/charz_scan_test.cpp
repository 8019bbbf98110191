#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "characterize/characterizer.hpp"
#include "charz_support.hpp"
#include "kit/kit.hpp"

using namespace fl;

namespace {

using charz::test_support::constraint_on;
using charz::test_support::worker;

}  // namespace

// the skeleton says 0 is stored with SET_B and RESET_B both low, the transistors store 1
TEST(ScanFlopClearAndPreset, SkeletonThatContradictsTheSettledRunIsRefusedWithFileAndLine) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  kit.cells = std::string(FL_SOURCE_DIR) + "/tests/cases/cells/clear_preset_contradicts";
  spice::Pool pool(2, worker(kit, "clear-preset"));
  charz::Options options;
  options.root = FL_SOURCE_DIR;
  charz::Characterizer characterizer(kit, kit.corner("tt"), pool, options);
  characterizer.add_cell("sg13g2_sdfbbp_1");
  charz::Characterizer::DirectPlan nothing;
  try {
    characterizer.evaluate(nothing);
    ADD_FAILURE() << "the skeleton was accepted";
  } catch (const std::exception& error) {
    std::string message = error.what();
    std::string file = kit.cells.string() + "/sg13g2_sdfbbp_1.lib:18: ";
    EXPECT_NE(message.find(file + "clear_preset_var1 and clear_preset_var2 of sg13g2_sdfbbp_1 disagree with a settled run"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("RESET_B=0"), std::string::npos) << message;
    EXPECT_NE(message.find("SET_B=0"), std::string::npos) << message;
  }
}

// SCE is searched for storing 1 and for storing 0, and the larger is written
TEST(ScanFlopSelect, SetupIsSearchedForEitherStoredLevel) {
  auto kit = kit::load("ihp-sg13g2", std::string(FL_SOURCE_DIR) + "/kits");
  spice::Pool pool(2, worker(kit, "select"));
  charz::Options options;
  options.root = FL_SOURCE_DIR;
  charz::Characterizer characterizer(kit, kit.corner("tt"), pool, options);
  characterizer.add_cell("sg13g2_sdfbbp_1");
  const auto& arc = constraint_on(characterizer.arcs("sg13g2_sdfbbp_1"), "SCE", "setup_rising");
  charz::Characterizer::DirectPlan plan;
  plan.constraints.push_back({"sg13g2_sdfbbp_1", &arc, {{80e-12, 80e-12}}, {{std::nullopt, std::nullopt}}, {}, {}});
  characterizer.evaluate(plan);
  const auto& entry = plan.constraints.front();
  ASSERT_EQ(entry.case_values.size(), 1u);
  ASSERT_EQ(entry.case_values[0].size(), arc.cases.size());
  for (int to : {1, 0}) {
    double stored_0 = NAN, stored_1 = NAN;
    for (size_t c = 0; c < arc.cases.size(); ++c) {
      if (arc.cases[c].constrained_to != to) continue;
      auto inputs = arc.cases[c].initial.inputs;
      inputs.at("SCE") = to;
      auto& slot = inputs.at(to ? "SCD" : "D") ? stored_1 : stored_0;
      slot = entry.case_values[0][c];
    }
    ASSERT_FALSE(std::isnan(stored_0)) << "SCE " << to;
    ASSERT_FALSE(std::isnan(stored_1)) << "SCE " << to;
    double written = to ? entry.values[0].first : entry.values[0].second;
    EXPECT_EQ(written, std::max(stored_0, stored_1)) << "SCE " << to;
    std::cout << "SCE " << (to ? "rise" : "fall") << " setup at 80 ps: storing 0 " << stored_0 * 1e12 << " ps, storing 1 "
              << stored_1 * 1e12 << " ps\n";
  }
}
