#include <cmath>

#include <gtest/gtest.h>

#include "liberty/ecsm.hpp"
#include "liberty/parser.hpp"
#include "liberty/subset.hpp"
#include "liberty/table.hpp"

using namespace fl::liberty;

namespace {

std::filesystem::path committed(const std::string& name) { return std::filesystem::path(FL_SOURCE_DIR) / "lib" / name; }

}  // namespace

// The committed full library shows the ECSM form: every delay table carries a waveform per point
// whose 50 % time is the delay and whose 20-80 % time is the transition, and without its ECSM
// groups it is the committed NLDM view.
TEST(EcsmSample, EveryWaveformAgreesWithItsTables) {
  auto library = parse_file(committed("ecsm/tt/sg13g2_dfrbpq_1.lib"));
  double vdd = library.number("nom_voltage");
  int tables = 0;
  for (const auto* cell : library.groups("cell"))
    for (const auto* pin : cell->groups("pin"))
      for (const auto* timing : pin->groups("timing"))
        for (const char* edge : {"rise", "fall"}) {
          auto transitions = timing->groups(std::string(edge) + "_transition");
          if (transitions.empty()) continue;
          auto delay = read_table(*timing->groups(std::string("cell_") + edge).front(), &library);
          auto slew = read_table(*transitions.front(), &library);
          auto set = read_ecsm(*transitions.front(), &library);
          ASSERT_EQ(set.waveforms.size(), slew.index_1.size() * slew.index_2.size());
          // six significant digits of times near 1 ns leave 5e-6 ns on each value
          for (size_t i = 0; i < slew.index_1.size(); ++i)
            for (size_t j = 0; j < slew.index_2.size(); ++j) {
              const auto& wave = set.waveforms[i * slew.index_2.size() + j];
              EXPECT_NEAR(wave.times[7], delay.values[i][j], 1e-5) << pin->names[0] << " " << edge;
              EXPECT_NEAR(wave.times[10] - wave.times[4], slew.values[i][j], 1e-5) << pin->names[0] << " " << edge;
              EXPECT_NEAR(std::abs(wave.volts[7] - 0.5 * vdd), 0, 1e-9);
            }
          ++tables;
        }
  EXPECT_EQ(tables, 3);   // CLK to Q rise and fall, RESET_B to Q fall
}

TEST(EcsmSample, WithoutItsEcsmGroupsItIsTheNldmView) {
  auto full = parse_file(committed("ecsm/tt/sg13g2_dfrbpq_1.lib"));
  auto view = parse_file(committed("fresh/tt/sg13g2_dfrbpq_1.lib"));
  EXPECT_TRUE(subset(full, {"sg13g2_dfrbpq_1"}, true) == view);
}
