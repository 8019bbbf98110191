#include <gtest/gtest.h>

#include <filesystem>
#include <sstream>
#include <string>

#include "charz_support.hpp"
#include "kit/kit.hpp"

namespace fs = std::filesystem;

namespace fl::charz {
namespace {

const fs::path kSource = FL_SOURCE_DIR;
constexpr double kVdd = 1.2;
constexpr double kSlew = 18.6e-12;   // both pins, the first index value of both axes

double table_value(const std::string& type) {
  return test_support::first_committed_value("sg13g2_sdfbbp_1", "SET_B", "RESET_B", type, "rise_constraint");
}

struct Outcome {
  double lowest = 0, last = 0;   // Q over the run after the first release, and at its end
  double highest_n = 0;          // Q_N over the same span
};

// SET_B and RESET_B released from both low, SET_B's 50 % crossing `lead` before RESET_B's, in a
// plain batch run of the kit netlist: no deck, trial or rule of the characteriser
Outcome release(const kit::Kit& kit, double lead, const std::string& folder_name) {
  double ramp = kSlew / 0.6;
  double set_at = 2e-9 + std::max(0.0, -lead), reset_at = set_at + lead;
  double first = std::min(set_at, reset_at) - ramp / 2, end = std::max(set_at, reset_at) + 2e-9;
  auto pwl = [&](double half_at) {
    std::ostringstream text;
    text << "pwl(0 0 " << half_at - ramp / 2 << " 0 " << half_at + ramp / 2 << " " << kVdd << ")";
    return text.str();
  };
  std::ostringstream deck;
  deck << "* SET_B against RESET_B from both low\n"
       << ".lib " << kit.model_lib.string() << " mos_tt\n"
       << ".include " << kit.netlist.string() << "\n"
       << ".temp 25\n"
       << "vdd vdd 0 " << kVdd << "\nvss vss 0 0\nvclk clk 0 0\nvd d 0 " << kVdd << "\nvscd scd 0 " << kVdd
       << "\nvsce sce 0 0\n"
       << "vset set_b 0 " << pwl(set_at) << "\n"
       << "vreset reset_b 0 " << pwl(reset_at) << "\n"
       << "x1 q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1\n"
       << "cq q 0 10f\ncqn q_n 0 1f\n"
       << ".control\nset numdgt=8\ntran 1p " << end << " 0 5p\n"
       << "meas tran lowest min v(q) from=" << first << " to=" << end - 10e-12 << "\n"
       << "meas tran last find v(q) at=" << end - 10e-12 << "\n"
       << "meas tran highest_n max v(q_n) from=" << first << " to=" << end - 10e-12 << "\n"
       << ".endc\n.end\n";
  auto values = test_support::batch_values(kit, folder_name, deck.str(), {"lowest", "last", "highest_n"});
  return {values.at("lowest"), values.at("last"), values.at("highest_n")};
}

// 30 % short of the table's value, but at least 10 ps
double short_of(double value) { return std::max(0.3 * std::abs(value), 10e-12); }

}  // namespace

// The committed fresh table at 18.6 ps on both pins, against batch runs at its value and 30 %
// short of it. SET_B released that much before RESET_B must let the reset clear Q; released
// later than the hold value after RESET_B, Q must stay at the preset's 1.
TEST(NonSequentialSecondRun, SetupClearsQAtTheTableValueAndNotShortOfIt) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  double setup = table_value("non_seq_setup_rising");
  auto at = release(kit, setup, "non-seq-setup-at");
  auto early = release(kit, setup - short_of(setup), "non-seq-setup-short");
  std::cout << "non_seq_setup " << setup * 1e12 << " ps: Q ends at " << at.last << " V; " << short_of(setup) * 1e12
            << " ps short, at " << early.last << " V\n";
  EXPECT_LT(at.last, 0.1 * kVdd);
  EXPECT_GT(early.last, 0.9 * kVdd);
}

// The trial holds both outputs within 10 % of VDD, and at the table's value Q_N's excursion sits
// at that edge within the search's 0.25 ps, so these runs judge it at 20 %, clear of the two
// simulators' differences in step control; a factor of 2 or a swapped edge still shows.
TEST(NonSequentialSecondRun, HoldKeepsQAtTheTableValueAndNotShortOfIt) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  double hold = table_value("non_seq_hold_rising");
  auto at = release(kit, -hold, "non-seq-hold-at");
  auto early = release(kit, -(hold - short_of(hold)), "non-seq-hold-short");
  std::cout << "non_seq_hold " << hold * 1e12 << " ps: Q lowest " << at.lowest << " V, Q_N highest " << at.highest_n
            << " V; " << short_of(hold) * 1e12 << " ps short, Q lowest " << early.lowest << " V, Q_N highest "
            << early.highest_n << " V\n";
  EXPECT_GT(at.lowest, 0.8 * kVdd);
  EXPECT_LT(at.highest_n, 0.2 * kVdd);
  EXPECT_GT(at.last, 0.9 * kVdd);
  EXPECT_TRUE(early.lowest < 0.8 * kVdd || early.highest_n > 0.2 * kVdd);
}

}  // namespace fl::charz
