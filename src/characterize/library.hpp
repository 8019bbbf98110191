// Pieces of the written library that are decided apart from the simulations
#pragma once

#include <cmath>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "characterize/grid.hpp"
#include "liberty/table.hpp"
#include "liberty/tree.hpp"

namespace fl::charz {

// one side state's delay run at one grid point
struct StateRun {
  double delay = NAN, transition = NAN, energy = NAN;
  std::vector<double> crossings;   // the output waveform, s from the input's 50 % point
};

// The loads that an output's tables are bounded over on each other output of the cell: the
// smallest index load, the nominal load of the energy runs and the largest (max_capacitance).
// A cell with one output gets the nominal load alone.
struct OtherLoads {
  std::vector<double> loads;      // F, ascending
  size_t nominal = 0;             // the entry whose runs carry the energy
};
OtherLoads other_output_loads(size_t outputs, const std::vector<double>& index_loads, double nominal);

// where a bound came from at one point, and how far the other outputs' load moves the case
struct Bounding {
  size_t delay_state = 0, delay_load = 0;             // the slowest delay
  size_t transition_state = 0, transition_load = 0;   // the largest transition
  double slowest_transition = 0;                      // the transition of the slowest delay's condition
  std::vector<double> delay_by_load, transition_by_load;   // the largest over the side states, per load
};

// A delay case over its side conditions, each side state with the other outputs at each of
// their loads: the slowest delay and the largest transition at each point, which a table
// without `when` must bound, though the two may come from different conditions. The waveform
// is the one with the largest transition, moved later so that its 50 % point is the slowest
// delay. Energy is each state's own at the nominal load, and never follows the delay's choice.
struct CaseValues {
  std::map<GridPoint, PointValues> timing;
  std::map<GridPoint, std::vector<double>> waveforms;
  std::map<GridPoint, Bounding> chosen;
  std::vector<std::map<GridPoint, double>> energy;   // by side state
};
// runs[state][load][point]; every state has one run list per entry of `other`
using SideRuns = std::vector<std::vector<std::vector<StateRun>>>;
CaseValues combine_side_states(const std::vector<GridPoint>& points, const SideRuns& runs, const OtherLoads& other,
                               const std::set<GridPoint>& with_energy);

// One ecsm_waveform group per point of a rise_transition or fall_transition table, row-major,
// each holding the output voltages in the order the output passes them and the times it does
// (library units). The waveform's 50 % time must equal the table's delay and its 20-80 % time
// the transition, within `tolerance` in the library's time unit, or it throws.
struct WaveformTable {
  std::vector<double> axis_1, axis_2;                           // s and F, as the grid holds them
  const std::map<GridPoint, std::vector<double>>* crossings = nullptr;
  const liberty::Table* delay = nullptr;                        // cell_rise or cell_fall as written
  const liberty::Table* transition = nullptr;
  int output_to = 1;
  double vdd = 0;
  double time_unit = 1e-9;
  double lower = 0.2, upper = 0.8, middle = 0.5;                // thresholds, fractions of the swing
  double tolerance = 1e-4;
};
void add_waveforms(liberty::Group& transition, const WaveformTable& table);

// one rise_power or fall_power table of an output, for one side state or for all
struct EnergyTable {
  std::string when;          // empty: the related pin's arcs have one side state each
  int output_to = 1;
  liberty::Table table;
};

// The internal_power groups of an output from one related pin: one group per distinct `when`,
// in the order given, holding that state's rise_power and fall_power. No group without `when`
// stands beside them, because OpenSTA's report_power adds such a group on top of the `when`
// groups instead of using it for the states they leave out.
std::vector<liberty::Group> output_power_groups(const std::string& related, const std::vector<EnergyTable>& tables);

// A table's largest step: over every three neighbouring values along a row or a column whose
// outer two agree within `agree_percent` of their mean, the middle one's distance from that
// mean, in percent of it. Nothing when no three qualify.
struct Step {
  double percent = 0;
  size_t row = 0, column = 0;   // the middle value
  bool along_row = true;
};
std::optional<Step> largest_step(const liberty::Table& table, double agree_percent);

}  // namespace fl::charz
