#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace fl::charz {

// internal energy of one clock-to-output edge of each sense, by hand from a batch run's supply
// charge (negative: drawn from the supply), supply current before the edge and window length
struct HandEnergy {
  double rise = 0, fall = 0;
};
HandEnergy hand_energy(double vdd, double load, double rise_charge, double rise_current, double rise_window,
                       double fall_charge, double fall_current, double fall_window);

// "name = value" lines of ngspice's batch output; every name must appear once with a number
std::map<std::string, double> read_values(const std::string& output, const std::vector<std::string>& names);

struct Comparison {
  std::string figure;
  double library = 0, hand = 0;
  double error_percent = 0;
  bool pass = false;
};
Comparison compare(const std::string& figure, double library, double hand, double percent = 5);

// Compares rise_power and fall_power of the clock arc at the first slew and the largest load,
// and one leakage state, with a hand calculation from a separate batch ngspice run; 0 when
// every figure is within 5 %, else 1.
int run_power_check(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
                    const std::vector<std::string>& cells, const std::vector<std::filesystem::path>& libraries,
                    const std::filesystem::path& report);

}  // namespace fl::charz
