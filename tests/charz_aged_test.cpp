#include <cmath>
#include <iostream>

#include <gtest/gtest.h>

#include "characterize/aged.hpp"
#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "spice/session.hpp"
#include "spice_support.hpp"

using namespace fl;

namespace {

kit::Kit test_kit() { return kit::load("ihp-sg13g2", std::filesystem::path(FL_SOURCE_DIR) / "kits"); }

// one nMOS and one pMOS with their own gates and drains
const char* kPair =
    ".subckt devpair GN GP DN DP VDD VSS\n"
    "XN1 DN GN VSS VSS sg13_lv_nmos w=1.0u l=130.00n ng=1 m=1\n"
    "XP1 DP GP VDD VDD sg13_lv_pmos w=1.0u l=130.00n ng=1 m=1\n"
    ".ends\n";

aging::CellShifts pair_shifts(double nmos, double pmos) {
  aging::CellShifts shifts;
  shifts.stored = "0";
  shifts.transistors["XN1"] = {"nmos", nmos, {nmos}};
  shifts.transistors["XP1"] = {"pmos", pmos, {pmos}};
  return shifts;
}

// drain currents of both devices at |V_GS| = |V_DS| = VDD, from an operating point
std::pair<double, double> on_currents(const std::string& subckt, const spice::External& external,
                                      const std::string& folder) {
  std::string deck = "* devpair on-currents\n.lib \"" + spice::pdk_root() +
                     "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" mos_tt\n" + subckt +
                     "vdd vdd 0 1.2\nvss vss 0 0\nvgn gn 0 1.2\nvgp gp 0 0\nvdn dn 0 1.2\nvdp dp 0 0\n"
                     "xdut gn gp dn dp vdd vss devpair\n.end\n";
  // each test its own run folder, because ctest runs them side by side
  spice::Session session(spice::test_support::worker_options(folder));
  session.load(deck, external);
  spice::Point point;
  point.analysis = spice::Point::Analysis::Op;
  auto result = session.run(point);
  return {std::fabs(result.at("vdn#branch").at(0)), std::fabs(result.at("vdp#branch").at(0))};
}

}  // namespace

TEST(AgedCallback, EveryGateGoesThroughOneExternalSource) {
  auto kit = test_kit();
  auto cell = charz::callback_subcircuit(kPair, kit, pair_shifts(0.02, 0.03), "digest");
  EXPECT_NE(cell.subckt.find("vage_xn1 GN gage_xn1 dc 0 external"), std::string::npos) << cell.subckt;
  EXPECT_NE(cell.subckt.find("XN1 DN gage_xn1 VSS VSS sg13_lv_nmos"), std::string::npos) << cell.subckt;
  EXPECT_NE(cell.subckt.find("XP1 DP gage_xp1 VDD VDD sg13_lv_pmos"), std::string::npos) << cell.subckt;
  EXPECT_NE(cell.subckt.find(".subckt devpair GN GP DN DP VDD VSS"), std::string::npos);
  EXPECT_EQ(cell.external.values.size(), 2u);
  EXPECT_EQ(cell.external.digest, "digest");
}

TEST(AgedCallback, MissingExtraOrMismatchedShiftsAreRefused) {
  auto kit = test_kit();
  auto missing = pair_shifts(0.01, 0.01);
  missing.transistors.erase("XP1");
  EXPECT_THROW(charz::callback_subcircuit(kPair, kit, missing, "d"), charz::Error);
  auto extra = pair_shifts(0.01, 0.01);
  extra.transistors["XP9"] = {"pmos", 0.01, {0.01}};
  EXPECT_THROW(charz::callback_subcircuit(kPair, kit, extra, "d"), charz::Error);
  auto swapped = pair_shifts(0.01, 0.01);
  swapped.transistors["XN1"].kind = "pmos";
  EXPECT_THROW(charz::callback_subcircuit(kPair, kit, swapped, "d"), charz::Error);
  EXPECT_THROW(charz::callback_subcircuit(".subckt none A\nR1 A 0 1k\n.ends\n", kit, missing, "d"), charz::Error);
}

TEST(AgedCallback, ReadsTheKitCellsTransistors) {
  auto kit = test_kit();
  auto subckt = kit::find_subcircuit(kit.netlist, "sg13g2_dlhrq_1");
  auto devices = charz::transistors(subckt.text, kit);
  ASSERT_EQ(devices.size(), 20u);
  EXPECT_EQ(devices[0].name, "XN8");
  EXPECT_EQ(devices[0].gate, "RESET_B");
  EXPECT_EQ(devices[0].source, "VSS");
  EXPECT_EQ(devices[0].kind, "nmos");
}

// Both aged devices must conduct less than fresh ones at |V_GS| = VDD. The operating point runs
// through the worker's callback, which is what char --dvth uses.
TEST(AgedDevice, AgedPmosAndNmosEachConductLess) {
  auto kit = test_kit();
  auto fresh = on_currents(kPair, {}, "aged-polarity");
  auto aged_cell = charz::callback_subcircuit(kPair, kit, pair_shifts(0.05, 0.05), "test");
  auto aged = on_currents(aged_cell.subckt, aged_cell.external, "aged-polarity");
  std::cout << "nMOS " << fresh.first << " A fresh, " << aged.first << " A aged; pMOS " << fresh.second << " A fresh, "
            << aged.second << " A aged\n";
  EXPECT_GT(fresh.first, 1e-5);
  EXPECT_GT(fresh.second, 1e-5);
  EXPECT_LT(aged.first, 0.98 * fresh.first) << "nMOS " << aged.first << " A against " << fresh.first << " A fresh";
  EXPECT_LT(aged.second, 0.98 * fresh.second) << "pMOS " << aged.second << " A against " << fresh.second << " A fresh";
}

TEST(AgedDevice, ZeroShiftsGiveTheFreshCurrents) {
  auto kit = test_kit();
  auto fresh = on_currents(kPair, {}, "aged-zero");
  auto aged_cell = charz::callback_subcircuit(kPair, kit, pair_shifts(0, 0), "test");
  auto aged = on_currents(aged_cell.subckt, aged_cell.external, "aged-zero");
  EXPECT_NEAR(aged.first, fresh.first, 1e-6 * fresh.first);
  EXPECT_NEAR(aged.second, fresh.second, 1e-6 * fresh.second);
}

TEST(AgedDevice, AnUnansweredSourceFailsTheRun) {
  auto kit = test_kit();
  auto aged_cell = charz::callback_subcircuit(kPair, kit, pair_shifts(0.05, 0.05), "test");
  aged_cell.external.values.erase("v.xdut.vage_xp1");
  EXPECT_THROW(on_currents(aged_cell.subckt, aged_cell.external, "aged-unanswered"), spice::SimulationError);
}

// The deck text of the callback path holds no shift, so only the digest of the dvth.json tells two
// aged runs of the same deck apart in the result cache.
TEST(AgedCache, OtherShiftsMissTheCacheAndChangeTheResult) {
  auto kit = test_kit();
  auto options = spice::test_support::worker_options("aged-cache");
  options.cache_dir = std::filesystem::path(FL_BINARY_DIR) / "test-run" / "aged-cache" / "cache";
  std::filesystem::remove_all(options.cache_dir);
  auto first = charz::callback_subcircuit(kPair, kit, pair_shifts(0.05, 0.05), "first");
  auto second = charz::callback_subcircuit(kPair, kit, pair_shifts(0.0, 0.0), "second");
  ASSERT_EQ(first.subckt, second.subckt);

  std::string deck = "* devpair\n.lib \"" + spice::pdk_root() +
                     "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" mos_tt\n" + first.subckt +
                     "vdd vdd 0 1.2\nvss vss 0 0\nvgn gn 0 1.2\nvgp gp 0 0\nvdn dn 0 1.2\nvdp dp 0 0\n"
                     "xdut gn gp dn dp vdd vss devpair\n.end\n";
  spice::Point point;
  point.analysis = spice::Point::Analysis::Op;
  auto current = [](const spice::Waveform& wave) { return nlohmann::json(std::fabs(wave.at("vdn#branch").at(0))); };

  spice::Session session(options);
  session.load(deck, first.external);
  std::string first_key = session.cache_key(point, {{"kind", "on"}});
  double aged = session.measure(point, {{"kind", "on"}}, current).get<double>();
  session.load(deck, second.external);
  std::string second_key = session.cache_key(point, {{"kind", "on"}});
  double fresh = session.measure(point, {{"kind", "on"}}, current).get<double>();

  EXPECT_NE(first_key, second_key);
  EXPECT_EQ(session.counts().cache_hits, 0);
  EXPECT_LT(aged, 0.98 * fresh);
}
