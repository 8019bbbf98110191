#include "characterize/playback.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>
#include <string>

#include "liberty/ecsm.hpp"

namespace fl::charz {
namespace {

namespace fs = std::filesystem;

constexpr double ps = 1e-12;
constexpr double kVdd = 1.2;

const fs::path kSource = FL_SOURCE_DIR;
// the runs go to build/playback under this folder
const fs::path kRoot = fs::path(FL_BINARY_DIR) / "test-run" / "playback";

kit::Kit test_kit() { return kit::load("ihp-sg13g2", kSource / "kits"); }

fs::path playback_case() { return kSource / "tests/cases/playback/sg13g2_dlhrq_1.lib"; }

// crossings 10 ps apart, the first 20 ps before the input's 50 % crossing
liberty::EcsmWaveform hand_wave(bool rising) {
  liberty::EcsmWaveform wave;
  for (size_t m = 0; m < liberty::kEcsmFractions.size(); ++m) {
    double fraction = liberty::kEcsmFractions[m];
    wave.volts.push_back((rising ? fraction : 1 - fraction) * kVdd);
    wave.times.push_back((10.0 * m - 20) * ps);
  }
  return wave;
}

// replay_points

TEST(PlaybackPwl, RisingWaveformFromTheLowRail) {
  // the 2 % to 5 % interval (0.036 V in 10 ps) carried down 0.024 V to 0 is 6.667 ps long, and
  // the 95 % to 98 % interval carried up to 1.2 V the same
  auto points = replay_points(hand_wave(true), 1e-9, kVdd);
  ASSERT_EQ(points.size(), 18u);
  EXPECT_EQ(points[0], std::make_pair(0.0, 0.0));
  EXPECT_NEAR(points[1].first, 1e-9 - 20 * ps - 20.0 / 3 * ps, 1e-18);
  EXPECT_DOUBLE_EQ(points[1].second, 0.0);
  for (size_t m = 0; m < 15; ++m) {
    EXPECT_NEAR(points[m + 2].first, 1e-9 + (10.0 * m - 20) * ps, 1e-18) << m;
    EXPECT_NEAR(points[m + 2].second, liberty::kEcsmFractions[m] * kVdd, 1e-15) << m;
  }
  EXPECT_NEAR(points[17].first, 1e-9 + 120 * ps + 20.0 / 3 * ps, 1e-18);
  EXPECT_DOUBLE_EQ(points[17].second, kVdd);
  for (size_t k = 1; k < points.size(); ++k) EXPECT_GT(points[k].first, points[k - 1].first);
}

TEST(PlaybackPwl, FallingWaveformFromTheHighRail) {
  auto points = replay_points(hand_wave(false), 50 * ps, kVdd);
  ASSERT_EQ(points.size(), 18u);
  EXPECT_EQ(points[0], std::make_pair(0.0, kVdd));
  EXPECT_NEAR(points[1].first, 50 * ps - 20 * ps - 20.0 / 3 * ps, 1e-18);
  EXPECT_DOUBLE_EQ(points[1].second, kVdd);
  EXPECT_NEAR(points[2].second, 0.98 * kVdd, 1e-15);
  EXPECT_NEAR(points[16].second, 0.02 * kVdd, 1e-15);
  EXPECT_NEAR(points[17].first, 50 * ps + 120 * ps + 20.0 / 3 * ps, 1e-18);
  EXPECT_DOUBLE_EQ(points[17].second, 0.0);
}

TEST(PlaybackPwl, EndSlopesAreTheirOwnIntervals) {
  // a slower first interval (20 ps) and a faster last one (5 ps) move only their own rail corner
  auto wave = hand_wave(true);
  wave.times[0] = -30 * ps;
  wave.times[14] = 115 * ps;
  auto points = replay_points(wave, 1e-9, kVdd);
  EXPECT_NEAR(points[1].first, 1e-9 - 30 * ps - 20 * ps * 0.024 / 0.036, 1e-18);
  EXPECT_NEAR(points[17].first, 1e-9 + 115 * ps + 5 * ps * 0.024 / 0.036, 1e-18);
}

TEST(PlaybackPwl, RefusesAnEarlyStartAndTimesThatDoNotIncrease) {
  // the old-rail corner lies 26.67 ps before the 50 % crossing
  EXPECT_NO_THROW(replay_points(hand_wave(true), 26.7 * ps, kVdd));
  EXPECT_THROW(replay_points(hand_wave(true), 26.6 * ps, kVdd), Error);
  auto wave = hand_wave(true);
  wave.times[7] = wave.times[6];
  EXPECT_THROW(replay_points(wave, 1e-9, kVdd), Error);
  wave = hand_wave(false);
  wave.times[14] = wave.times[13] - 1 * ps;
  EXPECT_THROW(replay_points(wave, 1e-9, kVdd), Error);
}

// parse_arc

TEST(PlaybackArc, CellRelatedAndOutput) {
  auto arc = parse_arc("sg13g2_dlhrq_1:GATE->Q");
  EXPECT_EQ(arc.cell, "sg13g2_dlhrq_1");
  EXPECT_EQ(arc.related, "GATE");
  EXPECT_EQ(arc.output, "Q");
  EXPECT_EQ(arc.text(), "sg13g2_dlhrq_1:GATE->Q");
}

TEST(PlaybackArc, RefusesOtherShapes) {
  for (const char* text : {"sg13g2_dlhrq_1", "sg13g2_dlhrq_1:GATE", "sg13g2_dlhrq_1:GATE->", ":GATE->Q",
                           "sg13g2_dlhrq_1:->Q", "sg13g2_dlhrq_1:GATE-Q", "a:b:GATE->Q", "c:GATE->Q->Q", "c:GA TE->Q",
                           "c->GATE:Q"})
    EXPECT_THROW(parse_arc(text), Error) << text;
}

// bounding

TEST(PlaybackBounds, LatestReceiverAndSlowestEdgeWhicheverComesFirst) {
  SideRun early{"early", 10e-15, 100 * ps, {150 * ps, 31 * ps}};
  SideRun late{"late", 10e-15, 100.5 * ps, {151 * ps, 30 * ps}};
  EXPECT_EQ(bounding({early, late}).delay, 1u);
  EXPECT_EQ(bounding({early, late}).slew, 0u);
  EXPECT_EQ(bounding({late, early}).delay, 0u);
  EXPECT_EQ(bounding({late, early}).slew, 1u);
  EXPECT_EQ(bounding({early, early, late}).delay, 2u);
  EXPECT_EQ(bounding({late}).delay, 0u);
  EXPECT_EQ(bounding({late}).slew, 0u);
}

TEST(PlaybackBounds, RefusesNoRunsAndARunWithoutReceiverEdge) {
  EXPECT_THROW(bounding({}), Error);
  SideRun good{"good", 10e-15, 100 * ps, {150 * ps, 30 * ps}};
  for (ReceiverEdge edge : {ReceiverEdge{NAN, 30 * ps}, ReceiverEdge{150 * ps, NAN}}) {
    SideRun missing{"missing", 10e-15, 100 * ps, edge};
    EXPECT_THROW(bounding({good, missing}), Error);
    EXPECT_THROW(bounding({missing, good}), Error);
  }
}

// the bound

TEST(PlaybackRow, JustInsideAndJustPastEachBound) {
  PlaybackRow row;
  row.real = {200 * ps, 30 * ps};        // bounds: 10 ps on the delay, 2 ps on the slew
  row.replay = {209.9 * ps, 31.9 * ps};
  EXPECT_TRUE(row.pass());
  row.replay = {190.1 * ps, 28.1 * ps};
  EXPECT_TRUE(row.pass());
  row.replay = {210.1 * ps, 30 * ps};
  EXPECT_FALSE(row.pass());
  row.replay = {189.9 * ps, 30 * ps};
  EXPECT_FALSE(row.pass());
  row.replay = {200 * ps, 32.1 * ps};
  EXPECT_FALSE(row.pass());
  row.replay = {200 * ps, 27.9 * ps};
  EXPECT_FALSE(row.pass());
  row.replay = {NAN, 30 * ps};
  EXPECT_FALSE(row.pass());
}

// the arc's tables

TEST(PlaybackTables, TheTestLibraryHasBothGateTables) {
  auto kit = test_kit();
  Playback playback(kRoot, kit, kit.corner("tt"), "sg13g2_dlhrq_1:GATE->Q", {playback_case()});
  ASSERT_EQ(playback.tables().size(), 2u);
  EXPECT_EQ(playback.tables()[0].label, "rising_edge rise");
  EXPECT_EQ(playback.tables()[1].label, "rising_edge fall");
  EXPECT_EQ(playback.tables()[0].delay_case.output_to, 1);
  EXPECT_EQ(playback.tables()[1].delay_case.output_to, 0);
  EXPECT_EQ(playback.tables()[0].set.waveforms.size(), 49u);
  auto points = playback.points(playback.tables()[0]);
  ASSERT_EQ(points.size(), 5u);
  // the last slew interval at 0.61: 1.263 + 0.61 * 1.2444 ns
  EXPECT_NEAR(points[1].first, (1.263 + 0.61 * 1.2444) * 1e-9, 1e-15);
  // the first load interval at 0.37: 1 fF + 0.37 * 22.4 fF
  EXPECT_NEAR(points[1].second, (0.001 + 0.37 * 0.0224) * 1e-12, 1e-20);
}

TEST(PlaybackTables, MissingEcsmFails) {
  auto kit = test_kit();
  // the committed library has no ECSM groups, and the test library has none on D->Q
  try {
    Playback(kRoot, kit, kit.corner("tt"), "sg13g2_dlhrq_1:GATE->Q", {kSource / "lib/fresh/tt/sg13g2_dlhrq_1.lib"});
    ADD_FAILURE() << "no ECSM accepted";
  } catch (const liberty::Error& error) {
    EXPECT_NE(std::string(error.what()).find("sg13g2_dlhrq_1.lib:"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("has no ecsm_waveform groups"), std::string::npos) << error.what();
  }
  EXPECT_THROW(Playback(kRoot, kit, kit.corner("tt"), "sg13g2_dlhrq_1:D->Q", {playback_case()}), liberty::Error);
}

TEST(PlaybackTables, MissingLibraryCellOrArcFails) {
  auto kit = test_kit();
  auto corner = kit.corner("tt");
  auto folder = playback_case().parent_path();
  EXPECT_THROW(Playback(kRoot, kit, corner, "sg13g2_dlhrq_1:GATE->Q", {folder / "nothing"}), Error);
  EXPECT_THROW(Playback(kRoot, kit, corner, "sg13g2_dfrbpq_1:CLK->Q", {folder}), Error);
  EXPECT_THROW(Playback(kRoot, kit, corner, "sg13g2_dlhrq_1:GATE->QN", {folder}), Error);
  EXPECT_THROW(Playback(kRoot, kit, corner, "sg13g2_dlhrq_1:CLK->Q", {folder}), Error);
  EXPECT_THROW(run_playback(kRoot, kit, corner, "sg13g2_dlhrq_1:D->Q", {folder}, kRoot / "playback.json"),
               liberty::Error);
  EXPECT_FALSE(fs::exists(kRoot / "playback.json"));
}

// one point of the latch, replayed and simulated

TEST(PlaybackRun, OnePointOfTheLatch) {
  auto kit = test_kit();
  auto started = std::chrono::steady_clock::now();
  Playback playback(kRoot, kit, kit.corner("tt"), "sg13g2_dlhrq_1:GATE->Q", {playback_case()});
  const auto& table = playback.tables()[1];
  auto point = playback.points(table)[3];
  auto rows = playback.play({{&table, {point}}});
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  ASSERT_EQ(rows.size(), 1u);
  const auto& row = rows[0];
  // the inverter's gate holds a few femtofarads
  EXPECT_GT(playback.receiver_capacitance(), 1e-15);
  EXPECT_LT(playback.receiver_capacitance(), 5e-15);
  EXPECT_NEAR(row.replay_charge_capacitance, playback.receiver_capacitance(), 0.02 * playback.receiver_capacitance());
  ASSERT_EQ(row.states.size(), 1u);
  EXPECT_GT(row.real.delay, 50 * ps);
  EXPECT_TRUE(row.pass()) << "replay " << row.replay.delay / ps << " ps, " << row.replay.slew / ps << " ps; real "
                          << row.real.delay / ps << " ps, " << row.real.slew / ps << " ps";
  EXPECT_LT(seconds, 20);
}

}  // namespace
}  // namespace fl::charz
