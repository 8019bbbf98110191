#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/tree.hpp"

namespace fl::charz {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Storage { FlipFlop, Latch, ClockGate };

// a pin named in a function string, with the level at which it acts
struct Control {
  std::string pin;
  int active = 1;
};

struct Output {
  std::string pin;
  bool inverted = false;   // function IQN
  bool gated = false;      // clock gate: state_function of the clock and the stored value
};

using Vector = std::map<std::string, int>;   // input pin -> 0 or 1

struct State {
  Vector inputs;
  int stored = 0;
};

struct CellModel {
  std::string name;
  liberty::Group skeleton;
  std::filesystem::path skeleton_file;
  Storage storage = Storage::FlipFlop;
  Control clock;                   // ff: the edge to active captures; latch and clock gate: transparent while active
  std::string data;                // ff and latch
  std::optional<std::string> scan_enable;   // selects scan_data in a scan flop, the test pin of a clock gate
  std::optional<std::string> scan_data;
  std::optional<std::string> enable;        // clock gate
  std::optional<Control> clear;
  std::optional<Control> preset;
  std::optional<int> clear_and_preset;      // stored while both are asserted (clear_preset_var1), none if not allowed
  std::string clear_and_preset_at;          // FILE:LINE of clear_preset_var1
  std::vector<Output> outputs;
  std::vector<std::string> inputs;  // netlist order
  std::vector<std::string> ports;   // netlist order, supplies included
  std::string power_pin;
  std::string ground_pin;
  double area = 0;

  bool controls_active(const Vector& inputs) const;   // clear or preset asserted
  bool transparent(const Vector& inputs) const;       // latch open, no clear or preset
  bool consistent(const State& state) const;          // stored value possible with these inputs
  int captured(const Vector& inputs) const;           // what a capturing edge or an open latch stores
  int output_value(const Output& output, int stored) const;   // not for a gated output
  int output_value(const Output& output, const State& state) const;
  std::vector<State> all_states() const;               // every consistent state
  std::string when(const State& state, const std::vector<std::string>& skip = {}) const;  // Liberty when string
};

// the outputs other than `own` that change when the stored value goes from `stored_from` to `stored_to`
std::vector<Output> switching_with(const CellModel& cell, const Output& own, int stored_from, int stored_to);

// role -> pin for the roles a mission profile names (clock, data, reset, set, scan_enable, scan_data, enable)
std::map<std::string, std::string> roles(const CellModel& cell);

// the one CELL.lib among `places`: files named so, or folders holding one; none or two is an error
std::filesystem::path library_for(const std::string& cell, const std::vector<std::filesystem::path>& places);

// reads cells/KIT/CELL.lib and checks it against the kit netlist's port list
CellModel load_cell(const std::filesystem::path& skeleton_file, const std::vector<std::string>& netlist_ports,
                    const std::string& power_pin, const std::string& ground_pin);

}  // namespace fl::charz
