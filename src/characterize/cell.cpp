#include "characterize/cell.hpp"

#include <algorithm>

#include "liberty/parser.hpp"

namespace fl::charz {

namespace {

std::string location(const liberty::Group& group) {
  return group.file + ":" + std::to_string(group.line);
}

std::string strip(std::string text) {
  text.erase(std::remove_if(text.begin(), text.end(), [](char c) { return c == ' ' || c == '\t'; }), text.end());
  while (text.size() > 2 && text.front() == '(' && text.back() == ')') text = text.substr(1, text.size() - 2);
  return text;
}

bool is_name(const std::string& text) {
  if (text.empty()) return false;
  return std::all_of(text.begin(), text.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// a single pin or its complement; richer functions arrive with the scan cells
Control control(const liberty::Group& group, const std::string& attribute, const std::vector<std::string>& inputs) {
  auto text = group.simple(attribute);
  if (!text) throw Error(location(group) + ": " + group.type + " has no " + attribute);
  std::string body = strip(*text);
  int active = 1;
  if (!body.empty() && body.front() == '!') {
    active = 0;
    body = strip(body.substr(1));
  }
  if (!is_name(body))
    throw Error(location(group) + ": " + attribute + " \"" + *text + "\" is not a pin or its complement");
  if (std::find(inputs.begin(), inputs.end(), body) == inputs.end())
    throw Error(location(group) + ": " + attribute + " names " + body + ", which is not an input pin");
  return {body, active};
}

}  // namespace

bool CellModel::controls_active(const Vector& vector) const {
  return (clear && vector.at(clear->pin) == clear->active) || (preset && vector.at(preset->pin) == preset->active);
}

bool CellModel::transparent(const Vector& vector) const {
  return storage == Storage::Latch && !controls_active(vector) && vector.at(clock.pin) == clock.active;
}

bool CellModel::consistent(const State& state) const {
  bool cleared = clear && state.inputs.at(clear->pin) == clear->active;
  bool preset_on = preset && state.inputs.at(preset->pin) == preset->active;
  if (cleared && preset_on) return false;
  if (cleared) return state.stored == 0;
  if (preset_on) return state.stored == 1;
  if (transparent(state.inputs)) return state.stored == state.inputs.at(data);
  return true;
}

int CellModel::output_value(const Output& output, int stored) const {
  return output.inverted ? 1 - stored : stored;
}

std::vector<State> CellModel::all_states() const {
  std::vector<State> states;
  size_t count = size_t{1} << inputs.size();
  for (size_t bits = 0; bits < count; ++bits) {
    for (int stored = 0; stored <= 1; ++stored) {
      State state;
      for (size_t i = 0; i < inputs.size(); ++i) state.inputs[inputs[i]] = (bits >> (inputs.size() - 1 - i)) & 1;
      state.stored = stored;
      if (consistent(state)) states.push_back(state);
    }
  }
  return states;
}

std::string CellModel::when(const State& state, const std::vector<std::string>& skip) const {
  std::string text;
  auto add = [&](const std::string& pin, int value) {
    if (std::find(skip.begin(), skip.end(), pin) != skip.end()) return;
    text += (text.empty() ? "" : "&") + std::string(value ? "" : "!") + pin;
  };
  for (const auto& pin : inputs) add(pin, state.inputs.at(pin));
  for (const auto& output : outputs) add(output.pin, output_value(output, state.stored));
  return text;
}

std::filesystem::path library_for(const std::string& cell, const std::vector<std::filesystem::path>& places) {
  std::vector<std::filesystem::path> found;
  std::string wanted = cell + ".lib";
  for (const auto& place : places) {
    if (std::filesystem::is_directory(place)) {
      if (std::filesystem::exists(place / wanted)) found.push_back(place / wanted);
    } else if (place.filename() == wanted) {
      if (!std::filesystem::exists(place)) throw Error(place.string() + ": no such library");
      found.push_back(place);
    }
  }
  if (found.empty()) throw Error("no library " + wanted + " among the given files and folders");
  if (found.size() > 1) throw Error(wanted + " is given twice: " + found[0].string() + " and " + found[1].string());
  return found.front();
}

CellModel load_cell(const std::filesystem::path& skeleton_file, const std::vector<std::string>& netlist_ports,
                    const std::string& power_pin, const std::string& ground_pin) {
  if (!std::filesystem::exists(skeleton_file)) throw Error(skeleton_file.string() + ": no such cell skeleton");
  CellModel cell;
  cell.skeleton = liberty::parse_file(skeleton_file);
  cell.skeleton_file = skeleton_file;
  const auto& group = cell.skeleton;
  if (group.type != "cell" || group.names.size() != 1)
    throw Error(location(group) + ": a skeleton holds one cell group");
  cell.name = group.names[0];
  if (skeleton_file.stem().string() != cell.name)
    throw Error(location(group) + ": cell " + cell.name + " differs from the file name");
  cell.area = group.number("area");
  cell.power_pin = power_pin;
  cell.ground_pin = ground_pin;
  cell.ports = netlist_ports;

  std::vector<std::string> skeleton_inputs;
  for (const auto* pin : group.groups("pin")) {
    if (pin->names.size() != 1) throw Error(location(*pin) + ": a pin group names one pin");
    auto direction = pin->simple("direction");
    if (!direction) throw Error(location(*pin) + ": pin " + pin->names[0] + " has no direction");
    if (*direction == "input") {
      skeleton_inputs.push_back(pin->names[0]);
    } else if (*direction == "output") {
      auto function = pin->simple("function");
      if (!function) throw Error(location(*pin) + ": output " + pin->names[0] + " has no function");
      std::string body = strip(*function);
      if (body != "IQ" && body != "IQN")
        throw Error(location(*pin) + ": output function \"" + *function + "\" is neither IQ nor IQN");
      cell.outputs.push_back({pin->names[0], body == "IQN"});
    } else {
      throw Error(location(*pin) + ": pin " + pin->names[0] + " has direction " + *direction);
    }
  }

  // ports must match the netlist exactly, in its order
  std::vector<std::string> signal_ports;
  for (const auto& port : netlist_ports)
    if (port != power_pin && port != ground_pin) signal_ports.push_back(port);
  std::vector<std::string> skeleton_pins = skeleton_inputs;
  for (const auto& output : cell.outputs) skeleton_pins.push_back(output.pin);
  auto sorted = [](std::vector<std::string> names) {
    std::sort(names.begin(), names.end());
    return names;
  };
  if (sorted(skeleton_pins) != sorted(signal_ports))
    throw Error(location(group) + ": pins differ from the netlist's ports of " + cell.name);
  for (const auto& supply : {power_pin, ground_pin}) {
    if (std::find(netlist_ports.begin(), netlist_ports.end(), supply) == netlist_ports.end())
      throw Error(location(group) + ": the netlist of " + cell.name + " has no supply port " + supply);
    if (!group.group("pg_pin", supply)) throw Error(location(group) + ": no pg_pin (" + supply + ")");
  }
  for (const auto& port : signal_ports)
    if (std::find(skeleton_inputs.begin(), skeleton_inputs.end(), port) != skeleton_inputs.end())
      cell.inputs.push_back(port);

  auto flip_flops = group.groups("ff");
  auto latches = group.groups("latch");
  if (flip_flops.size() + latches.size() != 1)
    throw Error(location(group) + ": a skeleton needs exactly one ff or latch group");
  if (!flip_flops.empty()) {
    const auto& ff = *flip_flops[0];
    cell.storage = Storage::FlipFlop;
    cell.clock = control(ff, "clocked_on", cell.inputs);
    cell.data = control(ff, "next_state", cell.inputs).pin;
    if (ff.simple("clear")) cell.clear = control(ff, "clear", cell.inputs);
    if (ff.simple("preset")) cell.preset = control(ff, "preset", cell.inputs);
  } else {
    const auto& latch = *latches[0];
    cell.storage = Storage::Latch;
    cell.clock = control(latch, "enable", cell.inputs);
    cell.data = control(latch, "data_in", cell.inputs).pin;
    if (latch.simple("clear")) cell.clear = control(latch, "clear", cell.inputs);
    if (latch.simple("preset")) cell.preset = control(latch, "preset", cell.inputs);
  }
  return cell;
}

}  // namespace fl::charz
