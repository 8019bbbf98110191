// ECSM voltage waveforms inside rise_transition and fall_transition groups
#pragma once

#include <array>
#include <vector>

#include "liberty/tree.hpp"

namespace fl::liberty {

// fractions of the swing at which the output's crossing times are written, in crossing order
inline constexpr std::array<double, 15> kEcsmFractions = {0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5,
                                                          0.6,  0.7,  0.8, 0.85, 0.9, 0.95, 0.98};

// output voltages in the order the output crosses them, and the crossing times from the input's
// 50 % crossing, in the library's units
struct EcsmWaveform {
  std::vector<double> volts, times;
};

// the waveforms of one table, row-major over index_1 x index_2 (k = i * index_2.size() + j)
struct EcsmSet {
  std::vector<double> index_1, index_2;
  std::vector<EcsmWaveform> waveforms;
};

// The ecsm_waveform groups of one rise_transition or fall_transition group. Refuses, with file
// and line, a table without them, an index that is not a grid point, a repeated or missing index,
// index_1 and values of unequal length or not of 15 entries, times that do not increase,
// voltages that do not rise (rise_transition) or fall (fall_transition) and voltages that differ
// between the groups of one table. Given the library, the voltages must also be the fractions of
// its nom_voltage, and the table's indices may come from its template.
EcsmSet read_ecsm(const Group& transition, const Group* library = nullptr);

// Each voltage's crossing time, bilinear between the four grid points around (slew, load) and
// extrapolated from the end interval outside the grid, as Table::interpolate does
EcsmWaveform interpolate(const EcsmSet& set, double slew, double load);

}  // namespace fl::liberty
