#include "characterize/logic.hpp"

namespace fl::charz {

int next_stored(const CellModel& cell, const State& state, const std::string& pin, int value) {
  Vector after = state.inputs;
  after.at(pin) = value;
  bool cleared = cell.clear && after.at(cell.clear->pin) == cell.clear->active;
  bool preset = cell.preset && after.at(cell.preset->pin) == cell.preset->active;
  if (cleared && preset && cell.clear_and_preset) return *cell.clear_and_preset;
  if (cleared) return 0;
  if (preset) return 1;
  if (cell.storage == Storage::FlipFlop) {
    bool capture = pin == cell.clock.pin && state.inputs.at(pin) != value && value == cell.clock.active;
    return capture ? cell.captured(after) : state.stored;
  }
  return cell.transparent(after) ? cell.captured(after) : state.stored;
}

Sequence settle_sequence(const CellModel& cell, const State& target) {
  Sequence sequence;
  sequence.stop = 6e-9;
  if (cell.controls_active(target.inputs)) {
    sequence.start = target.inputs;
    return sequence;
  }
  // open the path with the wanted value on it, then close it and move to the target vector
  sequence.start = target.inputs;
  Vector path;
  if (cell.storage == Storage::ClockGate) {
    path[*cell.enable] = target.stored;
    if (cell.scan_enable && !target.stored) path[*cell.scan_enable] = 0;
  } else if (cell.scan_enable && target.inputs.at(*cell.scan_enable)) {
    path[*cell.scan_data] = target.stored;
  } else {
    path[cell.data] = target.stored;
  }
  for (const auto& [pin, value] : path) sequence.start[pin] = value;
  if (cell.storage == Storage::FlipFlop) {
    sequence.start[cell.clock.pin] = 1 - cell.clock.active;
    sequence.edges.push_back({cell.clock.pin, 1e-9});
    if (target.inputs.at(cell.clock.pin) != cell.clock.active) sequence.edges.push_back({cell.clock.pin, 2e-9});
  } else {
    sequence.start[cell.clock.pin] = cell.clock.active;
    if (target.inputs.at(cell.clock.pin) != cell.clock.active) sequence.edges.push_back({cell.clock.pin, 1e-9});
  }
  for (const auto& [pin, value] : path)
    if (target.inputs.at(pin) != value) sequence.edges.push_back({pin, 3e-9});
  return sequence;
}

std::string describe(const State& state) {
  std::string text;
  for (const auto& [pin, value] : state.inputs) text += pin + "=" + std::to_string(value) + " ";
  return text + "stored=" + std::to_string(state.stored);
}

std::string state_key(const State& state) {
  std::string key;
  for (const auto& [pin, value] : state.inputs) key += pin + std::to_string(value) + ",";
  return key + "s" + std::to_string(state.stored);
}

}  // namespace fl::charz
