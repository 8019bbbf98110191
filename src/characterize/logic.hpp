#pragma once

#include "characterize/cell.hpp"

namespace fl::charz {

// the stored value after one input of `state` moves to `value`, by the cell's function
int next_stored(const CellModel& cell, const State& state, const std::string& pin, int value);

// inputs and timing of a run that leaves the cell in `target`, from any power-up state
struct Sequence {
  Vector start;                                      // levels at t = 0
  std::vector<std::pair<std::string, double>> edges; // pin toggles at these times (s)
  double stop = 0;
};
Sequence settle_sequence(const CellModel& cell, const State& target);

std::string describe(const State& state);            // CLK=0 D=1 RESET_B=1 Q=0
std::string state_key(const State& state);            // 0101:1

}  // namespace fl::charz
