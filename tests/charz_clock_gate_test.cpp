// The clock gate's high clock pulse, which signoff's arcs check does not simulate (it notes that
// no allowed input sequence shows it), held to plain batch ngspice runs of the kit netlist: no
// deck, trial or rule of the characteriser.
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>

#include "charz_support.hpp"
#include "kit/kit.hpp"

namespace fs = std::filesystem;

namespace fl::charz {
namespace {

const fs::path kSource = FL_SOURCE_DIR;
constexpr double kVdd = 1.2;
constexpr double kSlew = 18.6e-12;   // the first index value

// the committed fresh min_pulse_width of CLK at 18.6 ps, rise_constraint (high) or fall_constraint (low)
double table_value(const std::string& type) {
  return test_support::first_committed_value("sg13g2_slgcp_1", "CLK", "CLK", "min_pulse_width", type);
}

// GATE high and SCE low, CLK a high pulse `width` wide between its 50 % points, GCLK into the
// constraint load of 10 fF: GCLK at the 50 % point of CLK's return
double gated_at_return(const kit::Kit& kit, double width, const std::string& folder_name) {
  double ramp = kSlew / 0.6;
  double rise_at = 1e-9, fall_at = rise_at + width, end = fall_at + 1e-9;
  std::ostringstream deck;
  deck << "* a high pulse of CLK into an enabled clock gate\n"
       << ".lib " << kit.model_lib.string() << " mos_tt\n"
       << ".include " << kit.netlist.string() << "\n"
       << ".temp 25\n"
       << "vdd vdd 0 " << kVdd << "\nvss vss 0 0\nvgate gate 0 " << kVdd << "\nvsce sce 0 0\n"
       << "vclk clk 0 pwl(0 0 " << rise_at - ramp / 2 << " 0 " << rise_at + ramp / 2 << " " << kVdd << " "
       << fall_at - ramp / 2 << " " << kVdd << " " << fall_at + ramp / 2 << " 0)\n"
       << "x1 gclk clk gate sce vdd vss sg13g2_slgcp_1\n"
       << "cgclk gclk 0 10f\n"
       << ".control\nset numdgt=8\ntran 1p " << end << " 0 2p\n"
       << "meas tran at_return find v(gclk) at=" << fall_at << "\n"
       << ".endc\n.end\n";
  return test_support::batch_values(kit, folder_name, deck.str(), {"at_return"}).at("at_return");
}

}  // namespace

// The trial passes a high pulse once GCLK is within 10 % of VDD when CLK's return crosses 50 %.
// At the table's value that holds within the search's 0.25 ps, so these runs take signoff's
// margins: the pulse 5 % wider must get there and 30 % narrower must not. A table off by a factor
// of 2 either way fails one of them.
TEST(ClockGateSecondRun, HighPulseIsWholeAtTheTableValueAndNotShortOfIt) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  double width = table_value("rise_constraint");
  double wide = gated_at_return(kit, 1.05 * width, "clock-gate-pulse-at");
  double narrow = gated_at_return(kit, 0.7 * width, "clock-gate-pulse-short");
  std::cout << "CLK high pulse " << width * 1e12 << " ps: GCLK at CLK's return " << wide << " V 5 % wider, " << narrow
            << " V 30 % narrower\n";
  EXPECT_GT(wide, 0.9 * kVdd);
  EXPECT_LT(narrow, 0.9 * kVdd);
}

}  // namespace fl::charz
