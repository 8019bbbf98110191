#include "liberty/ecsm.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "liberty/parser.hpp"

namespace fl::liberty {
namespace {

namespace fs = std::filesystem;

// the time offsets of each voltage in the case files, added to the grid point's own value
constexpr double kOffsets[15] = {0.0,   0.004, 0.009, 0.013, 0.018, 0.027, 0.036, 0.045,
                                 0.055, 0.066, 0.079, 0.087, 0.097, 0.112, 0.131};

fs::path case_file(const std::string& name) { return fs::path(FL_SOURCE_DIR) / "tests/cases/liberty" / name; }

const Group& transition(const Group& library, const std::string& type)
{
  const Group* pin = library.group("cell", "buffer")->group("pin", "Z");
  return *pin->groups("timing").front()->groups(type).front();
}

EcsmSet read_case(const std::string& name, const std::string& type = "rise_transition")
{
  Group library = parse_file(case_file(name));
  return read_ecsm(transition(library, type), &library);
}

// each of the 15 times at a point is the hand-computed bilinear value plus the file's offsets
void expect_times(const EcsmWaveform& wave, double value)
{
  ASSERT_EQ(wave.times.size(), 15u);
  for (std::size_t m = 0; m < 15; ++m)
    EXPECT_NEAR(wave.times[m], value + kOffsets[m], 1e-12) << "entry " << m;
}

// ecsm_grid.lib: index_1 0.1, 0.2, 0.4 and index_2 0.01, 0.03, 0.07, with the rise table's
// point values (before the offsets)
//   1.0  1.5  2.5
//   1.2  1.9  3.3
//   1.8  2.6  4.7
// and the fall table's
//   0.7  0.9  1.6
//   1.1  1.4  2.0
//   1.3  2.2  3.1

TEST(EcsmRead, GridInRowMajorOrder)
{
  auto set = read_case("ecsm_grid.lib");
  EXPECT_EQ(set.index_1, (std::vector<double>{0.1, 0.2, 0.4}));
  EXPECT_EQ(set.index_2, (std::vector<double>{0.01, 0.03, 0.07}));
  ASSERT_EQ(set.waveforms.size(), 9u);
  EXPECT_DOUBLE_EQ(set.waveforms[1].times[0], 1.5);   // i 0, j 1
  EXPECT_DOUBLE_EQ(set.waveforms[3].times[0], 1.2);   // i 1, j 0
  EXPECT_DOUBLE_EQ(set.waveforms[8].times[14], 4.7 + 0.131);
  for (std::size_t m = 0; m < 15; ++m)
    EXPECT_NEAR(set.waveforms[5].volts[m], kEcsmFractions[m] * 1.2, 1e-12);
}

TEST(EcsmRead, FallTableTakesTheTemplateIndicesAndAnyGroupOrder)
{
  auto set = read_case("ecsm_grid.lib", "fall_transition");
  EXPECT_EQ(set.index_1, (std::vector<double>{0.1, 0.2, 0.4}));
  EXPECT_EQ(set.index_2, (std::vector<double>{0.01, 0.03, 0.07}));
  ASSERT_EQ(set.waveforms.size(), 9u);
  EXPECT_DOUBLE_EQ(set.waveforms[0].times[0], 0.7);
  EXPECT_DOUBLE_EQ(set.waveforms[7].times[0], 2.2);
  EXPECT_NEAR(set.waveforms[7].volts.front(), 0.98 * 1.2, 1e-12);
  EXPECT_NEAR(set.waveforms[7].volts.back(), 0.02 * 1.2, 1e-12);
}

TEST(EcsmRead, LastIndexOfTheGridIsAccepted)
{
  auto set = read_case("ecsm_small.lib");
  ASSERT_EQ(set.waveforms.size(), 4u);
  EXPECT_DOUBLE_EQ(set.waveforms[3].times[0], 0.4);
}

// interpolation

TEST(EcsmInterpolate, OnGridReturnsTheStoredWaveform)
{
  auto set = read_case("ecsm_grid.lib");
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 3; ++j) {
      auto wave = interpolate(set, set.index_1[i], set.index_2[j]);
      EXPECT_EQ(wave.times, set.waveforms[i * 3 + j].times) << i << ", " << j;
      EXPECT_EQ(wave.volts, set.waveforms[i * 3 + j].volts);
    }
}

TEST(EcsmInterpolate, FirstIntervalOffGridInBothAxes)
{
  auto set = read_case("ecsm_grid.lib");
  // fractions 0.5 and 0.5: (1.0 + 1.2 + 1.5 + 1.9) / 4 = 1.4
  expect_times(interpolate(set, 0.15, 0.02), 1.4);
  // fractions 0.3 and 0.75: 0.7*0.25*1.0 + 0.3*0.25*1.2 + 0.7*0.75*1.5 + 0.3*0.75*1.9 = 1.48
  expect_times(interpolate(set, 0.13, 0.025), 1.48);
}

TEST(EcsmInterpolate, LastIntervalOfEachAxis)
{
  auto set = read_case("ecsm_grid.lib");
  // fractions 0.25 and 0.75: 0.75*0.25*1.9 + 0.25*0.25*2.6 + 0.75*0.75*3.3 + 0.25*0.75*4.7 = 3.25625
  expect_times(interpolate(set, 0.25, 0.06), 3.25625);
  // last slew interval, first load interval, fractions 0.5 and 0.5: (1.2 + 1.8 + 1.9 + 2.6) / 4 = 1.875
  expect_times(interpolate(set, 0.3, 0.02), 1.875);
  // the fall table at the same 0.25 and 0.75: 0.75*0.25*1.4 + 0.25*0.25*2.2 + 0.75*0.75*2.0 + 0.25*0.75*3.1
  expect_times(interpolate(read_case("ecsm_grid.lib", "fall_transition"), 0.25, 0.06), 2.10625);
  expect_times(interpolate(read_case("ecsm_grid.lib", "fall_transition"), 0.13, 0.025), 0.9925);
}

TEST(EcsmInterpolate, ExtrapolatesFromTheEndIntervals)
{
  auto set = read_case("ecsm_grid.lib");
  // above both ends, fractions 1.5 and 1.25 of the last intervals:
  // (-0.5)(-0.25)*1.9 + 1.5*(-0.25)*2.6 + (-0.5)*1.25*3.3 + 1.5*1.25*4.7 = 6.0125
  expect_times(interpolate(set, 0.5, 0.08), 6.0125);
  // below both ends, fractions -0.5 and -0.25 of the first intervals:
  // 1.5*1.25*1.0 + (-0.5)*1.25*1.2 + 1.5*(-0.25)*1.5 + (-0.5)(-0.25)*1.9 = 0.8
  expect_times(interpolate(set, 0.05, 0.005), 0.8);
}

TEST(EcsmInterpolate, KeepsTheVoltagesOfTheTable)
{
  auto set = read_case("ecsm_grid.lib", "fall_transition");
  auto wave = interpolate(set, 0.3, 0.05);
  EXPECT_EQ(wave.volts, set.waveforms[0].volts);
}

TEST(EcsmInterpolate, RefusesASetThatDoesNotFillItsGrid)
{
  auto set = read_case("ecsm_grid.lib");
  set.waveforms.pop_back();
  EXPECT_THROW(interpolate(set, 0.2, 0.03), std::invalid_argument);
  set = read_case("ecsm_grid.lib");
  set.waveforms[4].times.pop_back();
  EXPECT_THROW(interpolate(set, 0.2, 0.03), std::invalid_argument);
}

// refusals, each naming its file and line

struct Refusal {
  const char* file;
  int line;
  const char* says;
  const char* type = "rise_transition";
  bool with_library = true;
};

void expect_refusal(const Refusal& refusal)
{
  SCOPED_TRACE(refusal.file);
  Group library = parse_file(case_file(refusal.file));
  try {
    read_ecsm(transition(library, refusal.type), refusal.with_library ? &library : nullptr);
    ADD_FAILURE() << "read without an error";
  } catch (const Error& error) {
    std::string prefix = case_file(refusal.file).string() + ":" + std::to_string(refusal.line) + ": ";
    EXPECT_EQ(std::string(error.what()).rfind(prefix, 0), 0u) << error.what();
    EXPECT_NE(std::string(error.what()).find(refusal.says), std::string::npos) << error.what();
  }
}

TEST(EcsmRefuse, UnequalCounts) { expect_refusal({"ecsm_count_mismatch.lib", 32, "15 voltages in index_1 and 14 times"}); }

TEST(EcsmRefuse, OneTooFewAndOneTooMany)
{
  expect_refusal({"ecsm_fourteen.lib", 27, "holds 14 points, and a waveform takes 15"});
  expect_refusal({"ecsm_sixteen.lib", 35, "holds 16 points, and a waveform takes 15"});
}

TEST(EcsmRefuse, TimesThatRepeat) { expect_refusal({"ecsm_times_equal.lib", 32, "do not increase at entry 7"}); }

TEST(EcsmRefuse, VoltagesAgainstTheTableDirection)
{
  expect_refusal({"ecsm_wrong_direction.lib", 23, "does not fall at entry 2", "fall_transition"});
  expect_refusal({"ecsm_volts_equal.lib", 27, "does not rise at entry 10"});
}

TEST(EcsmRefuse, VoltagesThatAreNotFractionsOfNomVoltage)
{
  expect_refusal({"ecsm_not_vdd.lib", 35, "of nom_voltage 1.2"});
}

TEST(EcsmRefuse, VoltagesThatDifferBetweenGridPoints)
{
  expect_refusal({"ecsm_volts_differ.lib", 35, "where ecsm_waveform (0) at line 22 has", "rise_transition", false});
}

TEST(EcsmRefuse, IndexJustPastTheGrid) { expect_refusal({"ecsm_index_outside.lib", 38, "outside the 2 x 2 grid"}); }

TEST(EcsmRefuse, IndexThatIsNotAWholeNumber) { expect_refusal({"ecsm_index_garbled.lib", 22, "needs one grid index"}); }

TEST(EcsmRefuse, RepeatedIndex) { expect_refusal({"ecsm_index_repeated.lib", 34, "repeats the one at line 26"}); }

TEST(EcsmRefuse, MissingIndex) { expect_refusal({"ecsm_index_missing.lib", 18, "lacks ecsm_waveform (2)"}); }

TEST(EcsmRefuse, TableWithoutWaveforms) { expect_refusal({"ecsm_none.lib", 18, "has no ecsm_waveform groups"}); }

TEST(EcsmRefuse, GarbledNumber) { expect_refusal({"ecsm_not_number.lib", 32, "'0.3x'"}); }

TEST(EcsmRefuse, GroupThatIsNotATransitionTable)
{
  Group library = parse_file(case_file("ecsm_small.lib"));
  const Group& timing = *library.group("cell", "buffer")->group("pin", "Z")->groups("timing").front();
  try {
    read_ecsm(timing, &library);
    ADD_FAILURE() << "read a timing group";
  } catch (const Error& error) {
    EXPECT_EQ(error.line, 16) << error.what();
  }
}

TEST(EcsmRefuse, VoltageJustPastTheRoundingAllowance)
{
  // 0.6 V is the 50 % point of 1.2 V; 0.1 mV of rounding is allowed
  std::string text;
  {
    std::ifstream in(case_file("ecsm_small.lib"));
    text.assign(std::istreambuf_iterator<char>(in), {});
  }
  auto with_midpoint = [&](const std::string& volts) {
    std::string changed = text;
    std::size_t at = changed.find("0.48, 0.6, 0.72");
    changed.replace(at, 15, "0.48, " + volts + ", 0.72");
    return parse_string(changed, "rounded.lib");
  };
  Group inside = with_midpoint("0.60011");
  Group outside = with_midpoint("0.60013");
  Group below = with_midpoint("0.59987");
  EXPECT_NO_THROW(read_ecsm(transition(inside, "rise_transition"), &inside));
  EXPECT_THROW(read_ecsm(transition(outside, "rise_transition"), &outside), Error);
  EXPECT_THROW(read_ecsm(transition(below, "rise_transition"), &below), Error);
}

}  // namespace
}  // namespace fl::liberty
