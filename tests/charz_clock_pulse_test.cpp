// The committed clock pulse widths held to plain batch ngspice runs of the kit netlist, storing
// either value: no deck, trial or rule of the characteriser.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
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
constexpr double kPulseAt = 3e-9;    // 50 % point of the pulse's first ramp

// A cell, its clock pin and the pulse that stores through it. The clock edge at 1 ns takes the
// opposite value, and the data moves to the value to store at 2 ns.
struct PulseBench {
  std::string cell;
  std::string instance;          // the cell and its Q_N load, # for each copy's tag and @ for the value stored
  std::string pin, clock;        // the clock pin in the library and its node in the deck
  int idle = 1;                  // the clock's level outside the pulse
  bool event_on_return = false;  // a flip-flop's low pulse stores on the clock's return
  std::string data_sources;      // every input but the clock and D
};

// sg13g2_sdfbbp_1 stores through D with SCE low; its low clock pulse lets the master take D
PulseBench scan_flop_low_clock() {
  return {"sg13g2_sdfbbp_1", "x# q# qn# clk# d@ reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1\ncqn# qn# 0 10f\n", "CLK",
          "clk", 1, true, "vreset reset_b 0 1.2\nvset set_b 0 1.2\nvsce sce 0 0\nvscd scd 0 0\n"};
}

// sg13g2_dllrq_1 is transparent while GATE_N is low
PulseBench latch_low_enable() {
  return {"sg13g2_dllrq_1", "x# q# d@ gate_n# reset_b vdd vss sg13g2_dllrq_1\n", "GATE_N", "gate_n", 1, false,
          "vreset reset_b 0 1.2\n"};
}

std::string ramp(double at, int from, double slew) {
  double half = slew / 1.2;
  std::ostringstream text;
  text << at - half << " " << from * kVdd << " " << at + half << " " << (1 - from) * kVdd;
  return text.str();
}

// One run of three copies of the cell for each value stored, one after a wide pulse and the
// others after pulses `widths` wide between their 50 % points, with Q at 10 fF. A pulse stores
// the value when Q has crossed 50 % by 1.1 times its delay after the wide pulse and is within
// 10 % of VDD of the new rail at the window's end, 0.5 ns after the pulse's second ramp.
// Gives, per value, whether each width stored it.
std::map<int, std::vector<bool>> stored(const kit::Kit& kit, const PulseBench& bench, const std::vector<double>& widths) {
  double half = kSlew / 1.2;
  double wide = kSlew / 0.6 + 1e-9;
  std::vector<double> all{wide};
  all.insert(all.end(), widths.begin(), widths.end());
  auto event = [&](double width) { return bench.event_on_return ? kPulseAt + width : kPulseAt; };
  auto end = [&](double width) { return kPulseAt + width + half + 0.5e-9; };

  std::ostringstream deck, control;
  deck << "* clock pulses of " << bench.cell << " storing either value\n"
       << ".lib " << kit.model_lib.string() << " mos_tt\n"
       << ".include " << kit.netlist.string() << "\n"
       << ".temp 25\n"
       << ".option method=trap trtol=0.5 chgtol=1e-16\n"
       << "vdd vdd 0 " << kVdd << "\nvss vss 0 0\n" << bench.data_sources;
  control << ".control\nset numdgt=8\ntran 1p " << end(wide) + 1e-12 << " 0 5p\n";
  std::vector<std::string> names;
  for (int value : {1, 0}) {
    // the clock's edge at 1 ns closes the latch or clocks the flip-flop with the other value
    deck << "vd" << value << " d" << value << " 0 pwl(0 " << (1 - value) * kVdd << " " << ramp(2e-9, 1 - value, kSlew)
         << ")\n";
    for (size_t k = 0; k < all.size(); ++k) {
      std::string tag = std::to_string(value) + "_" + std::to_string(k);
      double back = kPulseAt + all[k];
      deck << "vclk" << tag << " " << bench.clock << tag << " 0 pwl(0 " << (1 - bench.idle) * kVdd << " "
           << ramp(1e-9, 1 - bench.idle, kSlew) << " " << ramp(kPulseAt, bench.idle, kSlew) << " "
           << ramp(back, 1 - bench.idle, kSlew) << ")\n";
      std::string instance = bench.instance;
      for (size_t at = instance.find('#'); at != std::string::npos; at = instance.find('#', at)) instance.replace(at, 1, tag);
      for (size_t at = instance.find('@'); at != std::string::npos; at = instance.find('@', at))
        instance.replace(at, 1, std::to_string(value));
      deck << instance << "cq" << tag << " q" << tag << " 0 10f\n";
      control << "meas tran before" << tag << " find v(q" << tag << ") at=" << kPulseAt - half << "\n";
      names.push_back("before" + tag);
      if (k == 0) {
        control << "meas tran cross" << tag << " when v(q" << tag << ")=" << kVdd / 2 << (value ? " rise=1" : " fall=1")
                << " td=" << event(wide) << "\n"
                << "let reference" << value << " = cross" << tag << " - " << event(wide) << "\n";
        continue;
      }
      control << "let probe" << tag << " = " << event(all[k]) << " + 1.1 * reference" << value << "\n"
              << "meas tran probe" << tag << " find v(q" << tag << ") at=$&probe" << tag << "\n"
              << "meas tran end" << tag << " find v(q" << tag << ") at=" << end(all[k]) << "\n";
      names.push_back("probe" + tag);
      names.push_back("end" + tag);
    }
  }
  control << ".endc\n.end\n";
  auto values = test_support::batch_values(kit, bench.cell + "-clock-pulses", deck.str() + control.str(), names);

  auto near_rail = [](double volts, int value) { return std::abs(volts - value * kVdd) < 0.1 * kVdd; };
  std::map<int, std::vector<bool>> found;
  for (int value : {1, 0})
    for (size_t k = 0; k < all.size(); ++k) {
      std::string tag = std::to_string(value) + "_" + std::to_string(k);
      if (!near_rail(values.at("before" + tag), 1 - value))
        throw std::runtime_error(bench.cell + ": Q was not at " + std::to_string(1 - value) + " before the pulse");
      if (k == 0) continue;
      double probe = values.at("probe" + tag), last = values.at("end" + tag);
      bool in_time = value ? probe > kVdd / 2 : probe < kVdd / 2;
      std::cout << bench.cell << " " << bench.pin << " pulse " << all[k] * 1e12 << " ps storing " << value << ": Q " << probe
                << " V at 1.1 times the wide pulse's delay, " << last << " V at the end\n";
      found[value].push_back(in_time && near_rail(last, value));
    }
  return found;
}

// At the committed width, 5 % wider, the pulse must store both values; 30 % narrower it must miss
// at least one. A table that took one stored value alone, or is off by a factor of 2 either way,
// fails.
void hold_committed_width(const PulseBench& bench, const std::string& table_type) {
  auto kit = kit::load("ihp-sg13g2", kSource / "kits");
  double width = test_support::first_committed_value(bench.cell, bench.pin, bench.pin, "min_pulse_width", table_type);
  auto found = stored(kit, bench, {1.05 * width, 0.7 * width});
  EXPECT_TRUE(found.at(1).at(0)) << bench.cell << ": " << 1.05 * width * 1e12 << " ps does not store a 1";
  EXPECT_TRUE(found.at(0).at(0)) << bench.cell << ": " << 1.05 * width * 1e12 << " ps does not store a 0";
  EXPECT_FALSE(found.at(1).at(1) && found.at(0).at(1)) << bench.cell << ": " << 0.7 * width * 1e12 << " ps stores both values";
}

}  // namespace

TEST(ClockPulseSecondRun, ScanFlopLowClockPulseStoresEitherValue) {
  hold_committed_width(scan_flop_low_clock(), "fall_constraint");
}

TEST(ClockPulseSecondRun, LatchOpenPulseStoresEitherValue) {
  hold_committed_width(latch_low_enable(), "fall_constraint");
}

}  // namespace fl::charz
