#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterize/cell.hpp"
#include "liberty/tree.hpp"
#include "kit/kit.hpp"

namespace fl::charz {

// internal energy of one clock-to-output edge of each sense, by hand from a batch run's supply
// charge (negative: drawn from the supply), supply current before the edge and window length
struct HandEnergy {
  double rise = 0, fall = 0;
};
HandEnergy hand_energy(double vdd, double load, double rise_charge, double rise_current, double rise_window,
                       double fall_charge, double fall_current, double fall_window);

// An event's internal energy as a library with several outputs writes it for one of them: less
// the C*V^2 of the other outputs that rise (each loaded with `other_load`), shared among all the
// outputs that switch. `stored_from` and `stored_to` are the stored value before and after.
double shared_energy(const CellModel& cell, const Output& output, int stored_from, int stored_to, double energy,
                     double other_load, double vdd);

// "name = value" lines of ngspice's batch output; every name must appear once with a number
std::map<std::string, double> read_values(const std::string& output, const std::vector<std::string>& names);

struct Comparison {
  std::string figure;
  double library = 0, hand = 0;
  double error_percent = 0;
  double bound_percent = 0;
  bool pass = false;
};
Comparison compare(const std::string& figure, double library, double hand, double percent);

// Bounds. The two energy runs agreed within 0.17 to 0.82 % on every clock-arc energy of both
// first cells (CI run of 2026-12-20), while those energies' rise and fall differ by 3.1 to 4.4 %,
// so 1.5 % passes the clean tables and refuses the two labels swapped.
inline constexpr double kEnergyPercent = 1.5;
// the load on a cell's other outputs, as char puts on them in its delay and energy runs
inline constexpr double kOtherLoad = 10e-15;
inline constexpr double kLeakagePercent = 5;
// OpenSTA's report_power against ngspice: a group without `when` added on top of the `when`
// groups doubles the clock pin's energy, and 10 % sees a factor of 1.5 either way
inline constexpr double kStaPowerPercent = 10;

// The clock arc's internal_power groups of `output`: the group without when, or where the side
// states are written apart, the rise_power group of the state before the capture of a 1 and the
// fall_power group of the state before the capture of a 0. Both come from the levels `held` (the
// scan flop's SCE and SCD), the clock at its idle level and the controls inactive. For a clock
// gate both edges come from the one group of the held enables, which must enable it. A missing
// group throws.
struct ClockPower {
  const liberty::Group* rise = nullptr;
  const liberty::Group* fall = nullptr;
};
ClockPower clock_power_groups(const liberty::Group& pin, const CellModel& cell, const Output& output,
                              const std::map<std::string, int>& held, const std::string& file);

// A disabled clock gate's clock pin: the internal_power group without related_pin of the state
// the held enables give with the latch open, holding a 0. A missing group throws, and so do held
// levels that enable the gate.
const liberty::Group& disabled_clock_power_group(const liberty::Group& clock_pin, const CellModel& cell,
                                                const std::map<std::string, int>& held, const std::string& file);

// internal power of report_power's Total row, in watts; a report without it throws
double read_sta_internal(const std::string& report);

// levels of the pins a `when` string names, such as "!CLK&D"; anything but a conjunction of
// pins and complements throws
std::map<std::string, int> when_levels(const std::string& when);

// Runs OpenSTA (sta) on one instance of `cell` from `library`, with `clock` toggling at
// `frequency` with `slew` (s) and the other inputs held at `held`; report_power's internal power, W.
double sta_internal_power(const std::filesystem::path& folder, const std::filesystem::path& library,
                          const std::string& cell, const std::vector<std::string>& inputs,
                          const std::vector<std::string>& outputs, const std::string& clock,
                          const std::map<std::string, int>& held, double frequency, double slew, double load,
                          double time_unit, double capacitance_unit);

// Compares, against separate batch ngspice runs: rise_power and fall_power of the clock arc and
// the first `when` group of the clear arc at the first slew and the largest load, and one
// leakage state, by hand calculation; and OpenSTA's report_power with the clock toggling at
// 100 MHz and the other inputs held, against the supply power of the same stimulus less leakage.
// 0 when every figure is within its bound, else 1.
// `figures` picks among "energy" (the clock arc and the clear arc's group), "leakage" and
// "report_power"; the batch runs go `jobs` at a time.
const std::set<std::string>& power_figures();
int run_power_check(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
                    const std::vector<std::string>& cells, const std::vector<std::filesystem::path>& libraries,
                    const std::filesystem::path& report, const std::set<std::string>& figures = power_figures(),
                    int jobs = 1);

}  // namespace fl::charz
