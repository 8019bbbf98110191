#include "characterize/library.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <iostream>

#include "characterize/cell.hpp"
#include "characterize/measurements.hpp"
#include "liberty/parser.hpp"

namespace fl::charz {
namespace {

constexpr double ps = 1e-12;
constexpr double fJ = 1e-15;

const std::vector<GridPoint> kPoints{{20 * ps, 1e-15}, {100 * ps, 1e-15}, {400 * ps, 1e-15}};

// state 1 is slower at the first and last point, state 0 at the middle one, state 1's edge is
// the slower one everywhere, and state 1 draws 10 % more energy everywhere
std::vector<std::vector<StateRun>> crossing_states() {
  return {{{100 * ps, 30 * ps, 20.0 * fJ, {}}, {106 * ps, 31 * ps, 21.0 * fJ, {}}, {110 * ps, 32 * ps, 22.0 * fJ, {}}},
          {{102 * ps, 40 * ps, 22.0 * fJ, {}}, {105 * ps, 41 * ps, 23.1 * fJ, {}}, {112 * ps, 42 * ps, 24.2 * fJ, {}}}};
}

// a one-output cell: each state at the nominal load only
SideRuns one_load(const std::vector<std::vector<StateRun>>& states) {
  SideRuns runs;
  for (const auto& state : states) runs.push_back({state});
  return runs;
}

const OtherLoads kOneLoad{{10e-15}, 0};
const OtherLoads kThreeLoads{{1e-15, 10e-15, 300e-15}, 1};

// one state of a two-output cell at the three other loads, with the delay falling as the other
// load grows and the transition largest at 10 fF, as Q of a flip-flop with Q_N beside it
SideRuns falling_with_other_load() {
  std::vector<std::vector<StateRun>> loads;
  for (auto [delay, transition] : {std::pair{221.3, 20.2}, {210.3, 22.7}, {201.1, 19.7}}) {
    std::vector<StateRun> series;
    for (size_t p = 0; p < kPoints.size(); ++p)
      series.push_back({(delay + 10.0 * p) * ps, transition * ps, 5.0 * fJ, {}});
    loads.push_back(series);
  }
  return {loads};
}

liberty::Table energy_table(const std::map<GridPoint, double>& energy) {
  liberty::Table table;
  table.template_name = "cell_energy";
  table.index_1 = {0.02, 0.1, 0.4};
  table.index_2 = {0.001};
  for (const auto& point : kPoints) table.values.push_back({energy.at(point) / 1e-12});
  return table;
}

// combine_side_states

TEST(SideStates, SlowestDelayAndLargestTransitionAtEachPoint) {
  auto values = combine_side_states(kPoints, one_load(crossing_states()), kOneLoad, {kPoints.begin(), kPoints.end()});
  EXPECT_DOUBLE_EQ(values.timing.at(kPoints[0])[0], 102 * ps);
  EXPECT_DOUBLE_EQ(values.timing.at(kPoints[0])[1], 40 * ps);
  EXPECT_DOUBLE_EQ(values.timing.at(kPoints[1])[0], 106 * ps);
  EXPECT_DOUBLE_EQ(values.timing.at(kPoints[1])[1], 41 * ps);
  EXPECT_DOUBLE_EQ(values.timing.at(kPoints[2])[0], 112 * ps);
  EXPECT_DOUBLE_EQ(values.timing.at(kPoints[2])[1], 42 * ps);
  EXPECT_EQ(values.chosen.at(kPoints[1]).delay_state, 0u);
  EXPECT_EQ(values.chosen.at(kPoints[1]).transition_state, 1u);
  EXPECT_DOUBLE_EQ(values.chosen.at(kPoints[1]).slowest_transition, 31 * ps);
}

// the delays cross between the points, and the state with the wider edge is never the slowest
// at the middle point, whichever comes first
TEST(SideStates, StatesWhoseDelaysCrossGiveTheLargerSlewInEitherOrder) {
  for (bool swapped : {false, true}) {
    auto states = crossing_states();
    states[1][1].delay = 104 * ps;
    states[0][0].transition = 45 * ps;
    if (swapped) std::swap(states[0], states[1]);
    auto values = combine_side_states(kPoints, one_load(states), kOneLoad, {});
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[0])[0], 102 * ps) << swapped;
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[0])[1], 45 * ps) << swapped;
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[1])[0], 106 * ps) << swapped;
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[1])[1], 41 * ps) << swapped;
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[2])[0], 112 * ps) << swapped;
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[2])[1], 42 * ps) << swapped;
  }
}

TEST(SideStates, DelayFallingWithTheOtherLoadTakesTheSmallestLoad) {
  auto values = combine_side_states(kPoints, falling_with_other_load(), kThreeLoads, {});
  for (size_t p = 0; p < kPoints.size(); ++p) {
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[p])[0], (221.3 + 10.0 * p) * ps);
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[p])[1], 22.7 * ps);
    EXPECT_EQ(values.chosen.at(kPoints[p]).delay_load, 0u);
    EXPECT_EQ(values.chosen.at(kPoints[p]).transition_load, 1u);
    ASSERT_EQ(values.chosen.at(kPoints[p]).delay_by_load.size(), 3u);
    EXPECT_DOUBLE_EQ(values.chosen.at(kPoints[p]).delay_by_load[2], (201.1 + 10.0 * p) * ps);
  }
}

TEST(SideStates, DelayRisingWithTheOtherLoadTakesTheLargestLoad) {
  auto runs = falling_with_other_load();
  std::swap(runs[0][0], runs[0][2]);
  auto values = combine_side_states(kPoints, runs, kThreeLoads, {});
  for (size_t p = 0; p < kPoints.size(); ++p) {
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[p])[0], (221.3 + 10.0 * p) * ps);
    EXPECT_EQ(values.chosen.at(kPoints[p]).delay_load, 2u);
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[p])[1], 22.7 * ps);
  }
}

// the slowest delay at one load of one state, the widest edge at another load of the other
TEST(SideStates, StatesAndLoadsTogetherInEitherOrder) {
  for (bool swapped : {false, true}) {
    auto runs = falling_with_other_load();
    auto second = runs[0];
    for (auto& series : second)
      for (auto& run : series) run.delay -= 30 * ps;
    second[2][1].transition = 50 * ps;
    runs.push_back(second);
    if (swapped) std::swap(runs[0], runs[1]);
    auto values = combine_side_states(kPoints, runs, kThreeLoads, {});
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[1])[0], 231.3 * ps) << swapped;
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[1])[1], 50 * ps) << swapped;
    EXPECT_EQ(values.chosen.at(kPoints[1]).delay_state, swapped ? 1u : 0u);
    EXPECT_EQ(values.chosen.at(kPoints[1]).transition_state, swapped ? 0u : 1u);
    EXPECT_EQ(values.chosen.at(kPoints[1]).transition_load, 2u);
    EXPECT_DOUBLE_EQ(values.timing.at(kPoints[0])[1], 22.7 * ps) << swapped;
  }
}

// a made-up edge of 15 crossings, 2 ps apart from `start`
std::vector<double> edge(double start) {
  std::vector<double> crossings;
  for (size_t k = 0; k < std::size(liberty::kEcsmFractions); ++k) crossings.push_back(start + 2 * ps * k);
  return crossings;
}

// the waveform is the widest edge moved so that it crosses 50 % at the slowest delay
TEST(SideStates, WaveformIsTheWidestEdgeMovedToTheSlowestDelay) {
  auto states = crossing_states();
  for (auto& state : states)
    for (auto& run : state) run.crossings = edge(run.delay - 14 * ps);
  auto values = combine_side_states(kPoints, one_load(states), kOneLoad, {});
  const auto& crossings = values.waveforms.at(kPoints[1]);
  size_t middle = std::find(liberty::kEcsmFractions.begin(), liberty::kEcsmFractions.end(), 0.5) -
                  liberty::kEcsmFractions.begin();
  EXPECT_DOUBLE_EQ(crossings.at(middle), 106 * ps);
  EXPECT_DOUBLE_EQ(crossings.front(), 106 * ps - 14 * ps);
  EXPECT_DOUBLE_EQ(values.waveforms.at(kPoints[0]).at(middle), 102 * ps);
}

TEST(SideStates, EachStateKeepsItsOwnEnergy) {
  auto values = combine_side_states(kPoints, one_load(crossing_states()), kOneLoad, {kPoints.begin(), kPoints.end()});
  ASSERT_EQ(values.energy.size(), 2u);
  EXPECT_DOUBLE_EQ(values.energy[0].at(kPoints[0]), 20.0 * fJ);
  EXPECT_DOUBLE_EQ(values.energy[0].at(kPoints[1]), 21.0 * fJ);
  EXPECT_DOUBLE_EQ(values.energy[0].at(kPoints[2]), 22.0 * fJ);
  EXPECT_DOUBLE_EQ(values.energy[1].at(kPoints[0]), 22.0 * fJ);
  EXPECT_DOUBLE_EQ(values.energy[1].at(kPoints[1]), 23.1 * fJ);
  EXPECT_DOUBLE_EQ(values.energy[1].at(kPoints[2]), 24.2 * fJ);
}

TEST(SideStates, EnergyOnlyWhereItWasRun) {
  auto values = combine_side_states(kPoints, one_load(crossing_states()), kOneLoad, {kPoints[1]});
  EXPECT_EQ(values.energy[0].size(), 1u);
  EXPECT_EQ(values.energy[1].count(kPoints[1]), 1u);
}

TEST(SideStates, MissingEnergyRunFails) {
  auto states = crossing_states();
  states[1][2].energy = NAN;
  EXPECT_THROW(combine_side_states(kPoints, one_load(states), kOneLoad, {kPoints[2]}), Error);
  EXPECT_NO_THROW(combine_side_states(kPoints, one_load(states), kOneLoad, {kPoints[0], kPoints[1]}));
}

// energy comes from the nominal load's runs, the others carry none
TEST(SideStates, EnergyOnlyFromTheNominalLoad) {
  auto runs = falling_with_other_load();
  for (size_t l : {0u, 2u})
    for (auto& run : runs[0][l]) run.energy = NAN;
  auto values = combine_side_states(kPoints, runs, kThreeLoads, {kPoints.begin(), kPoints.end()});
  EXPECT_DOUBLE_EQ(values.energy[0].at(kPoints[0]), 5.0 * fJ);
  runs[0][1][0].energy = NAN;
  EXPECT_THROW(combine_side_states(kPoints, runs, kThreeLoads, {kPoints.begin(), kPoints.end()}), Error);
}

TEST(SideStates, MissingLoadsOrPointsFail) {
  auto runs = falling_with_other_load();
  EXPECT_THROW(combine_side_states(kPoints, runs, kOneLoad, {}), Error);
  runs[0][2].pop_back();
  EXPECT_THROW(combine_side_states(kPoints, runs, kThreeLoads, {}), Error);
  EXPECT_THROW(combine_side_states(kPoints, {}, kThreeLoads, {}), Error);
  auto garbled = falling_with_other_load();
  garbled[0][1][1].transition = NAN;
  EXPECT_ANY_THROW(combine_side_states(kPoints, garbled, kThreeLoads, {}));
}

// other_output_loads

TEST(OtherLoads, OneOutputKeepsTheNominalLoad) {
  auto other = other_output_loads(1, {1e-15, 10e-15, 300e-15}, 10e-15);
  ASSERT_EQ(other.loads.size(), 1u);
  EXPECT_DOUBLE_EQ(other.loads[0], 10e-15);
  EXPECT_EQ(other.nominal, 0u);
}

TEST(OtherLoads, TwoOutputsGetBothEndsAndTheNominalLoad) {
  auto other = other_output_loads(2, {300e-15, 1e-15, 3.5e-15, 100e-15}, 10e-15);
  ASSERT_EQ(other.loads.size(), 3u);
  EXPECT_DOUBLE_EQ(other.loads[0], 1e-15);
  EXPECT_DOUBLE_EQ(other.loads[1], 10e-15);
  EXPECT_DOUBLE_EQ(other.loads[2], 300e-15);
  EXPECT_EQ(other.nominal, 1u);
}

TEST(OtherLoads, NominalOutsideTheIndexOrNoIndexFails) {
  EXPECT_THROW(other_output_loads(2, {1e-15, 300e-15}, 0.5e-15), Error);
  EXPECT_THROW(other_output_loads(2, {1e-15, 300e-15}, 300e-15), Error);
  EXPECT_THROW(other_output_loads(2, {}, 10e-15), Error);
}

// output_power_groups

TEST(OutputPower, TwoStatesGiveTwoWhenTablesWithTheirOwnValues) {
  auto values = combine_side_states(kPoints, one_load(crossing_states()), kOneLoad, {kPoints.begin(), kPoints.end()});
  auto groups = output_power_groups("RESET_B", {{"!CLK&!D", 0, energy_table(values.energy[0])},
                                                {"CLK&D", 0, energy_table(values.energy[1])}});
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].simple("when"), "!CLK&!D");
  EXPECT_EQ(groups[1].simple("when"), "CLK&D");
  for (size_t g = 0; g < 2; ++g) {
    EXPECT_EQ(groups[g].simple("related_pin"), "RESET_B");
    EXPECT_TRUE(groups[g].groups("rise_power").empty());
    auto table = liberty::read_table(*groups[g].groups("fall_power").front());
    for (size_t p = 0; p < kPoints.size(); ++p)
      EXPECT_NEAR(table.values[p][0] * 1e-12, values.energy[g].at(kPoints[p]), 1e-6 * fJ);
  }
}

TEST(OutputPower, OneStatePerCaseGivesOneGroupWithoutWhen) {
  std::map<GridPoint, double> rise{{kPoints[0], 21 * fJ}, {kPoints[1], 22 * fJ}, {kPoints[2], 23 * fJ}};
  std::map<GridPoint, double> fall{{kPoints[0], 24 * fJ}, {kPoints[1], 25 * fJ}, {kPoints[2], 26 * fJ}};
  auto groups = output_power_groups("CLK", {{"", 1, energy_table(rise)}, {"", 0, energy_table(fall)}});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_FALSE(groups[0].simple("when"));
  EXPECT_NEAR(liberty::read_table(*groups[0].groups("rise_power").front()).values[0][0], 0.021, 1e-9);
  EXPECT_NEAR(liberty::read_table(*groups[0].groups("fall_power").front()).values[0][0], 0.024, 1e-9);
}

TEST(OutputPower, RiseAndFallOfOneStateShareAGroup) {
  std::map<GridPoint, double> energy{{kPoints[0], 1 * fJ}, {kPoints[1], 2 * fJ}, {kPoints[2], 3 * fJ}};
  auto groups = output_power_groups("RESET_B", {{"D&GATE", 0, energy_table(energy)},
                                                {"!D&!GATE", 0, energy_table(energy)},
                                                {"D&GATE", 1, energy_table(energy)}});
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].simple("when"), "D&GATE");
  EXPECT_EQ(groups[0].groups("rise_power").size(), 1u);
  EXPECT_EQ(groups[0].groups("fall_power").size(), 1u);
  EXPECT_TRUE(groups[1].groups("rise_power").empty());
}

TEST(OutputPower, GroupWithoutWhenBesideWhenGroupsIsRefused) {
  std::map<GridPoint, double> energy{{kPoints[0], 1 * fJ}, {kPoints[1], 2 * fJ}, {kPoints[2], 3 * fJ}};
  EXPECT_THROW(output_power_groups("RESET_B", {{"CLK", 0, energy_table(energy)}, {"", 1, energy_table(energy)}}),
               Error);
  EXPECT_THROW(output_power_groups("RESET_B", {{"", 1, energy_table(energy)}, {"CLK", 0, energy_table(energy)}}),
               Error);
}

TEST(OutputPower, TwoTablesOfOneEdgeInOneStateAreRefused) {
  std::map<GridPoint, double> energy{{kPoints[0], 1 * fJ}, {kPoints[1], 2 * fJ}, {kPoints[2], 3 * fJ}};
  EXPECT_THROW(output_power_groups("RESET_B", {{"CLK", 0, energy_table(energy)}, {"CLK", 0, energy_table(energy)}}),
               Error);
}

// largest_step

liberty::Table row_table(std::vector<double> row) {
  liberty::Table table;
  table.values = {row};
  return table;
}

TEST(EnergySteps, StepJustPastThreePercentWhereNeighboursAgree) {
  auto inside = largest_step(row_table({10.0, 10.299, 10.0}), 1);
  auto past = largest_step(row_table({10.0, 10.301, 10.0}), 1);
  ASSERT_TRUE(inside && past);
  EXPECT_LT(inside->percent, 3);
  EXPECT_GT(past->percent, 3);
  EXPECT_NEAR(past->percent, 3.01, 1e-9);
}

TEST(EnergySteps, NeighboursJustPastOnePercentApartDoNotCount) {
  // mean 10.0: the outer two 0.99 % and 1.01 % apart
  EXPECT_TRUE(largest_step(row_table({9.9505, 11.0, 10.0495}), 1));
  EXPECT_FALSE(largest_step(row_table({9.9495, 11.0, 10.0505}), 1));
}

TEST(EnergySteps, LargestIsFoundInEitherOrderAndAlongColumns) {
  liberty::Table table;
  table.values = {{10.0, 10.0, 10.0}, {10.5, 10.0, 10.2}, {10.0, 10.0, 10.0}};
  auto step = largest_step(table, 1);
  ASSERT_TRUE(step);
  EXPECT_NEAR(step->percent, 5.0, 1e-9);
  EXPECT_EQ(step->row, 1u);
  EXPECT_EQ(step->column, 0u);
  EXPECT_FALSE(step->along_row);
  table.values = {{10.0, 10.0, 10.0}, {10.2, 10.0, 10.5}, {10.0, 10.0, 10.0}};
  step = largest_step(table, 1);
  ASSERT_TRUE(step);
  EXPECT_NEAR(step->percent, 5.0, 1e-9);
  EXPECT_EQ(step->column, 2u);
}

TEST(EnergySteps, RaggedTableFails) {
  liberty::Table table;
  table.values = {{1.0, 1.0, 1.0}, {1.0, 1.0}};
  EXPECT_THROW(largest_step(table, 1), Error);
}

// The committed libraries: no energy table steps by more than 3 % at a point whose neighbours
// along a row or column agree within 1 %.
TEST(EnergySteps, CommittedLibrariesHaveNoStepsPastThreePercent) {
  namespace fs = std::filesystem;
  const fs::path folder = fs::path(FL_SOURCE_DIR) / "lib" / "fresh" / "tt";
  int tables = 0;
  double worst = 0;
  std::string where;
  for (const char* cell : {"sg13g2_dfrbpq_1", "sg13g2_dlhrq_1"}) {
    auto library = liberty::parse_file(folder / (std::string(cell) + ".lib"));
    const auto* group = library.group("cell", cell);
    ASSERT_TRUE(group) << cell;
    for (const auto* pin : group->groups("pin"))
      for (const auto* power : pin->groups("internal_power"))
        for (const char* type : {"rise_power", "fall_power"})
          for (const auto* table_group : power->groups(type)) {
            auto table = liberty::read_table(*table_group, &library);
            ++tables;
            auto step = largest_step(table, 1);
            if (step && step->percent > worst) {
              worst = step->percent;
              where = std::string(cell) + " " + pin->names.at(0) + " " + type + " when " +
                      power->simple("when").value_or("-") + " related " + power->simple("related_pin").value_or("-");
            }
          }
  }
  EXPECT_GT(tables, 20);
  std::cout << "largest energy step " << worst << " % (" << where << ")\n";
  EXPECT_LE(worst, 3.0) << where;
}


// add_waveforms: a 2 by 2 table whose output ramps linearly from `start` over `length` (ps)

std::vector<double> ramp_crossings(double start, double length) {
  std::vector<double> times;
  for (double fraction : liberty::kEcsmFractions) times.push_back((start + length * fraction) * ps);
  return times;
}

struct WaveformCase {
  std::map<GridPoint, std::vector<double>> crossings;
  liberty::Table delay, transition;
  WaveformTable table;
};

// delay = start + length/2, slew = 0.6 length, in ns; the table points into the case, which
// therefore lives on the caller's side
void fill(WaveformCase& c, int output_to) {
  c.table.axis_1 = {20 * ps, 400 * ps};
  c.table.axis_2 = {1e-15, 10e-15};
  double starts[2][2] = {{10, 30}, {60, 90}}, lengths[2][2] = {{20, 80}, {40, 120}};
  c.delay.index_1 = c.transition.index_1 = {0.02, 0.4};
  c.delay.index_2 = c.transition.index_2 = {0.001, 0.01};
  for (int i = 0; i < 2; ++i) {
    c.delay.values.push_back({});
    c.transition.values.push_back({});
    for (int j = 0; j < 2; ++j) {
      c.crossings[{c.table.axis_1[i], c.table.axis_2[j]}] = ramp_crossings(starts[i][j], lengths[i][j]);
      c.delay.values.back().push_back((starts[i][j] + 0.5 * lengths[i][j]) * 1e-3);
      c.transition.values.back().push_back(0.6 * lengths[i][j] * 1e-3);
    }
  }
  c.table.crossings = &c.crossings;
  c.table.delay = &c.delay;
  c.table.transition = &c.transition;
  c.table.output_to = output_to;
  c.table.vdd = 1.2;
}

TEST(Waveforms, OneGroupPerPointRowMajorWithVoltagesInCrossingOrder) {
  WaveformCase c;
  fill(c, 1);
  liberty::Group transition;
  transition.type = "rise_transition";
  add_waveforms(transition, c.table);
  auto groups = transition.groups("ecsm_waveform");
  ASSERT_EQ(groups.size(), 4u);
  EXPECT_EQ(groups[1]->names.at(0), "1");
  EXPECT_EQ(groups[0]->attribute("index_1")->values.at(0).text.rfind("0.024, 0.06,", 0), 0u);
  // point 1 is (20 ps, 10 fF): start 30 ps, length 80 ps, so 2 % at 31.6 ps
  EXPECT_EQ(groups[1]->attribute("values")->values.at(0).text.rfind("0.0316, 0.034,", 0), 0u)
      << groups[1]->attribute("values")->values.at(0).text;
}

TEST(Waveforms, FallingOutputListsVoltagesDownwards) {
  WaveformCase c;
  fill(c, 0);
  liberty::Group transition;
  transition.type = "fall_transition";
  add_waveforms(transition, c.table);
  EXPECT_EQ(transition.groups("ecsm_waveform")[0]->attribute("index_1")->values.at(0).text.rfind("1.176, 1.14,", 0), 0u);
}

TEST(Waveforms, DelayOffByJustPastTheToleranceIsRefused) {
  for (double offset : {0.11e-3, -0.11e-3}) {
    WaveformCase c;
    fill(c, 1);
    c.delay.values[1][0] += offset;
    liberty::Group transition;
    EXPECT_THROW(add_waveforms(transition, c.table), Error) << offset;
  }
  WaveformCase c;
  fill(c, 1);
  c.delay.values[1][0] += 0.09e-3;
  liberty::Group transition;
  EXPECT_NO_THROW(add_waveforms(transition, c.table));
}

TEST(Waveforms, SlewOffIsRefused) {
  WaveformCase c;
  fill(c, 0);
  c.transition.values[0][1] *= 1.01;
  liberty::Group transition;
  EXPECT_THROW(add_waveforms(transition, c.table), Error);
}

TEST(Waveforms, TimesGoingBackOrAMissingPointAreRefused) {
  WaveformCase c;
  fill(c, 1);
  std::swap(c.crossings.begin()->second[3], c.crossings.begin()->second[4]);
  liberty::Group transition;
  EXPECT_THROW(add_waveforms(transition, c.table), Error);
  WaveformCase missing;
  fill(missing, 1);
  missing.crossings.erase(missing.crossings.begin());
  EXPECT_THROW(add_waveforms(transition, missing.table), Error);
}

}  // namespace
}  // namespace fl::charz
