#include "characterize/cell.hpp"

#include <algorithm>
#include <cctype>
#include <functional>
#include <set>
#include <sstream>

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

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

// a single pin or its complement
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
  if (!contains(inputs, body))
    throw Error(location(group) + ": " + attribute + " names " + body + ", which is not an input pin");
  return {body, active};
}

// Boolean function strings

struct FunctionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Expression {
  char op = 'p';   // p pin, c constant, ! & | ^
  std::string pin;
  int constant = 0;
  std::vector<Expression> operands;

  int value(const Vector& levels) const {
    switch (op) {
      case 'p': return levels.at(pin);
      case 'c': return constant;
      case '!': return 1 - operands[0].value(levels);
      case '&': return operands[0].value(levels) & operands[1].value(levels);
      case '|': return operands[0].value(levels) | operands[1].value(levels);
      default: return operands[0].value(levels) ^ operands[1].value(levels);
    }
  }

  void collect(std::set<std::string>& pins) const {
    if (op == 'p') pins.insert(pin);
    for (const auto& operand : operands) operand.collect(pins);
  }
};

// Liberty precedence: inversion, then ^, then & (or * or a blank), then | (or +)
class FunctionReader {
 public:
  explicit FunctionReader(const std::string& text) {
    for (size_t i = 0; i < text.size();) {
      char c = text[i];
      if (std::isspace(static_cast<unsigned char>(c))) {
        ++i;
      } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
        size_t end = i;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
        tokens_.push_back(text.substr(i, end - i));
        i = end;
      } else if (std::string("!'&*|+^()").find(c) != std::string::npos) {
        tokens_.push_back(std::string(1, c));
        ++i;
      } else {
        throw FunctionError(std::string("unexpected '") + c + "'");
      }
    }
  }

  Expression read() {
    if (tokens_.empty()) throw FunctionError("empty function");
    auto expression = either();
    if (at_ < tokens_.size()) throw FunctionError("unexpected '" + tokens_[at_] + "'");
    return expression;
  }

 private:
  bool next_is(const std::string& token) const { return at_ < tokens_.size() && tokens_[at_] == token; }
  bool starts_operand() const {
    return at_ < tokens_.size() && (next_is("!") || next_is("(") || is_name(tokens_[at_]));
  }

  static Expression binary(char op, Expression left, Expression right) {
    Expression node;
    node.op = op;
    node.operands = {std::move(left), std::move(right)};
    return node;
  }

  Expression either() {
    auto left = both();
    while (next_is("|") || next_is("+")) {
      ++at_;
      left = binary('|', std::move(left), both());
    }
    return left;
  }

  Expression both() {
    auto left = exclusive();
    while (true) {
      if (next_is("&") || next_is("*")) {
        ++at_;
      } else if (!starts_operand()) {
        return left;
      }
      left = binary('&', std::move(left), exclusive());
    }
  }

  Expression exclusive() {
    auto left = unary();
    while (next_is("^")) {
      ++at_;
      left = binary('^', std::move(left), unary());
    }
    return left;
  }

  Expression unary() {
    if (next_is("!")) {
      ++at_;
      Expression node;
      node.op = '!';
      node.operands = {unary()};
      return node;
    }
    auto operand = primary();
    while (next_is("'")) {
      ++at_;
      Expression node;
      node.op = '!';
      node.operands = {std::move(operand)};
      operand = std::move(node);
    }
    return operand;
  }

  Expression primary() {
    if (at_ >= tokens_.size()) throw FunctionError("the function ends early");
    const auto& token = tokens_[at_++];
    if (token == "(") {
      auto inner = either();
      if (!next_is(")")) throw FunctionError("a '(' is not closed");
      ++at_;
      return inner;
    }
    Expression node;
    if (token == "0" || token == "1") {
      node.op = 'c';
      node.constant = token == "1";
    } else if (is_name(token)) {
      node.pin = token;
    } else {
      throw FunctionError("unexpected '" + token + "'");
    }
    return node;
  }

  std::vector<std::string> tokens_;
  size_t at_ = 0;
};

// a function string whose pins are all among `known`
Expression function(const liberty::Group& group, const std::string& attribute, const std::vector<std::string>& known,
                    std::vector<std::string>& pins) {
  auto text = group.simple(attribute);
  if (!text) throw Error(location(group) + ": " + group.type + " has no " + attribute);
  Expression expression;
  try {
    expression = FunctionReader(*text).read();
  } catch (const FunctionError& error) {
    throw Error(location(group) + ": " + attribute + " \"" + *text + "\" is not a Boolean function (" + error.what() + ")");
  }
  std::set<std::string> found;
  expression.collect(found);
  for (const auto& pin : found)
    if (!contains(known, pin)) throw Error(location(group) + ": " + attribute + " names " + pin + ", which is not an input pin");
  pins.assign(found.begin(), found.end());
  return expression;
}

// true when `test` holds for every level of `pins`
bool for_all(const std::vector<std::string>& pins, const std::function<bool(const Vector&)>& test) {
  for (size_t bits = 0; bits < (size_t{1} << pins.size()); ++bits) {
    Vector levels;
    for (size_t i = 0; i < pins.size(); ++i) levels[pins[i]] = (bits >> i) & 1;
    if (!test(levels)) return false;
  }
  return true;
}

// next_state is one pin or a 2:1 mux of two pins under a third
void read_next_state(const liberty::Group& ff, CellModel& cell) {
  std::vector<std::string> pins;
  auto next_state = function(ff, "next_state", cell.inputs, pins);
  auto text = *ff.simple("next_state");
  if (pins.size() == 1 && for_all(pins, [&](const Vector& v) { return next_state.value(v) == v.at(pins[0]); })) {
    cell.data = pins[0];
    return;
  }
  if (pins.size() == 3) {
    for (const auto& select : pins) {
      std::vector<std::string> rest;
      for (const auto& pin : pins)
        if (pin != select) rest.push_back(pin);
      for (int swap : {0, 1}) {
        const auto& low = rest[swap];
        const auto& high = rest[1 - swap];
        auto mux = [&](const Vector& v) { return next_state.value(v) == (v.at(select) ? v.at(high) : v.at(low)); };
        if (for_all(pins, mux)) {
          cell.data = low;
          cell.scan_enable = select;
          cell.scan_data = high;
          return;
        }
      }
    }
  }
  throw Error(location(ff) + ": next_state \"" + text + "\" is neither a pin nor a mux of two pins under a third");
}

// the test_cell of a scan flop must name the pins that the mux does
void check_test_cell(const liberty::Group& group, const CellModel& cell) {
  auto test_cells = group.groups("test_cell");
  if (test_cells.empty()) return;
  const auto& test_cell = *test_cells[0];
  if (!cell.scan_enable) throw Error(location(test_cell) + ": a test_cell, but next_state is no scan mux");
  for (const auto* ff : test_cell.groups("ff")) {
    auto next_state = ff->simple("next_state");
    if (!next_state || strip(*next_state) != cell.data)
      throw Error(location(*ff) + ": the test_cell's next_state is not " + cell.data);
  }
  std::map<std::string, std::string> marked;   // signal_type -> pin
  for (const auto* pin : test_cell.groups("pin")) {
    auto type = pin->simple("signal_type");
    if (type && pin->names.size() == 1) marked[*type] = pin->names[0];
  }
  for (const auto& [type, wanted] : {std::pair{std::string("test_scan_enable"), *cell.scan_enable},
                                     std::pair{std::string("test_scan_in"), *cell.scan_data}}) {
    auto found = marked.find(type);
    if (found == marked.end() || found->second != wanted)
      throw Error(location(test_cell) + ": the test_cell does not mark " + wanted + " as " + type);
  }
}

// what clear and preset asserted together leave in IQ and IQN
void read_clear_and_preset(const liberty::Group& storage, CellModel& cell) {
  auto first = storage.simple("clear_preset_var1");
  auto second = storage.simple("clear_preset_var2");
  if (!first && !second) return;
  if (!cell.clear || !cell.preset)
    throw Error(location(storage) + ": clear_preset_var1 or clear_preset_var2 without both clear and preset");
  if (!first || !second || (*first != "L" && *first != "H") || *second != (*first == "L" ? "H" : "L"))
    throw Error(location(storage) + ": clear_preset_var1 and clear_preset_var2 must be L and H or H and L, since IQN is !IQ");
  cell.clear_and_preset = *first == "H" ? 1 : 0;
  cell.clear_and_preset_at = storage.file + ":" + std::to_string(storage.attribute("clear_preset_var1")->line);
}

// next value of a one-node statetable for every input level and current value
std::map<std::vector<int>, int> statetable(const liberty::Group& table, size_t input_count) {
  auto text = table.simple("table");
  if (!text) throw Error(location(table) + ": statetable has no table");
  std::vector<std::vector<std::vector<std::string>>> rows;
  std::stringstream all(*text);
  std::string row_text;
  while (std::getline(all, row_text, ',')) {
    std::vector<std::vector<std::string>> fields;
    std::stringstream row(row_text);
    std::string field_text;
    while (std::getline(row, field_text, ':')) {
      std::stringstream field(field_text);
      std::vector<std::string> levels;
      for (std::string level; field >> level;) levels.push_back(level);
      fields.push_back(levels);
    }
    if (fields.size() != 3 || fields[0].size() != input_count || fields[1].size() != 1 || fields[2].size() != 1)
      throw Error(location(table) + ": statetable row \"" + row_text + "\" is not " + std::to_string(input_count) +
                  " inputs : one current value : one next value");
    for (const auto& level : fields[0])
      if (level != "L" && level != "H" && level != "-")
        throw Error(location(table) + ": statetable input level " + level + " is not read (L, H or -)");
    if (fields[1][0] != "L" && fields[1][0] != "H" && fields[1][0] != "-")
      throw Error(location(table) + ": statetable current value " + fields[1][0] + " is not read (L, H or -)");
    if (fields[2][0] != "L" && fields[2][0] != "H" && fields[2][0] != "N")
      throw Error(location(table) + ": statetable next value " + fields[2][0] + " is not read (L, H or N)");
    rows.push_back(fields);
  }

  std::map<std::vector<int>, int> next;
  for (size_t bits = 0; bits < (size_t{1} << (input_count + 1)); ++bits) {
    std::vector<int> key;
    for (size_t i = 0; i <= input_count; ++i) key.push_back((bits >> (input_count - i)) & 1);
    std::optional<int> found;
    for (const auto& fields : rows) {
      bool match = true;
      for (size_t i = 0; i <= input_count; ++i) {
        const auto& level = i < input_count ? fields[0][i] : fields[1][0];
        if (level != "-" && (level == "H") != (key[i] == 1)) match = false;
      }
      if (!match) continue;
      int value = fields[2][0] == "N" ? key.back() : fields[2][0] == "H";
      if (found && *found != value) throw Error(location(table) + ": statetable rows disagree");
      found = value;
    }
    if (!found) throw Error(location(table) + ": statetable has no row for some levels");
    next[key] = *found;
  }
  return next;
}

// clock gate pins from their clock_gate_* attributes, behaviour from the statetable
void read_clock_gate(const liberty::Group& group, const liberty::Group& table, CellModel& cell) {
  auto kind = group.simple("clock_gating_integrated_cell");
  if (!kind) throw Error(location(group) + ": a statetable is read only for a clock gate (clock_gating_integrated_cell)");
  bool test_pin = *kind == "latch_posedge_precontrol";
  if (!test_pin && *kind != "latch_posedge")
    throw Error(location(group) + ": clock_gating_integrated_cell \"" + *kind +
                "\" is not read (latch_posedge or latch_posedge_precontrol)");

  std::map<std::string, std::vector<std::string>> marked;   // attribute -> pins
  for (const auto* pin : group.groups("pin"))
    for (const char* attribute : {"clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"})
      if (pin->simple(attribute) == std::optional<std::string>("true")) marked[attribute].push_back(pin->names[0]);
  auto one = [&](const std::string& attribute, bool wanted) {
    const auto& pins = marked[attribute];
    if (pins.size() != (wanted ? 1u : 0u))
      throw Error(location(group) + ": a " + *kind + " cell " + (wanted ? "needs one pin" : "takes no pin") + " with " + attribute);
    return wanted ? pins[0] : std::string();
  };
  std::string clock = one("clock_gate_clock_pin", true);
  std::string enable = one("clock_gate_enable_pin", true);
  std::string test = one("clock_gate_test_pin", test_pin);
  std::string out = one("clock_gate_out_pin", true);
  for (const auto& pin : {clock, enable, test})
    if (!pin.empty() && !contains(cell.inputs, pin))
      throw Error(location(group) + ": clock gate pin " + pin + " is not an input pin");
  if (cell.outputs.size() != 1 || cell.outputs[0].pin != out)
    throw Error(location(group) + ": " + out + " must be the clock gate's only output");
  cell.storage = Storage::ClockGate;
  cell.clock = {clock, 0};
  cell.enable = enable;
  if (test_pin) cell.scan_enable = test;

  // the table must be a latch open while the clock is low that stores the enable, or'd with the test pin
  std::vector<std::string> nodes;
  if (table.names.size() == 2) {
    std::stringstream inputs(table.names[0]);
    for (std::string name; inputs >> name;) nodes.push_back(name);
  }
  if (table.names.size() != 2 || !is_name(table.names[1]))
    throw Error(location(table) + ": a clock gate's statetable has input nodes and one internal node");
  const std::string& internal = table.names[1];
  std::vector<std::string> wanted{clock, enable};
  if (test_pin) wanted.push_back(test);
  auto sorted = [](std::vector<std::string> names) {
    std::sort(names.begin(), names.end());
    return names;
  };
  if (sorted(nodes) != sorted(wanted))
    throw Error(location(table) + ": statetable inputs \"" + table.names[0] + "\" are not the clock gate's pins");
  auto next = statetable(table, nodes.size());
  for (const auto& [key, value] : next) {
    Vector inputs;
    for (size_t i = 0; i < nodes.size(); ++i) inputs[nodes[i]] = key[i];
    int expected = inputs.at(clock) == cell.clock.active ? cell.captured(inputs) : key.back();
    if (value != expected)
      throw Error(location(table) + ": statetable is not a latch open while " + clock + " is low that stores " + enable +
                  (test_pin ? " | " + test : ""));
  }

  const auto& out_pin = *group.group("pin", out);
  std::vector<std::string> known = cell.inputs;
  known.push_back(internal);
  std::vector<std::string> pins;
  auto gated = function(out_pin, "state_function", known, pins);
  if (!for_all(known, [&](const Vector& v) { return gated.value(v) == (v.at(clock) & v.at(internal)); }))
    throw Error(location(out_pin) + ": state_function of " + out + " is not " + clock + "&" + internal);
}

}  // namespace

std::vector<Output> switching_with(const CellModel& cell, const Output& own, int stored_from, int stored_to) {
  std::vector<Output> switching;
  for (const auto& other : cell.outputs)
    if (other.pin != own.pin && cell.output_value(other, stored_from) != cell.output_value(other, stored_to))
      switching.push_back(other);
  return switching;
}

bool CellModel::controls_active(const Vector& vector) const {
  return (clear && vector.at(clear->pin) == clear->active) || (preset && vector.at(preset->pin) == preset->active);
}

bool CellModel::transparent(const Vector& vector) const {
  return storage != Storage::FlipFlop && !controls_active(vector) && vector.at(clock.pin) == clock.active;
}

int CellModel::captured(const Vector& vector) const {
  if (storage == Storage::ClockGate) return vector.at(*enable) | (scan_enable ? vector.at(*scan_enable) : 0);
  if (scan_enable && vector.at(*scan_enable)) return vector.at(*scan_data);
  return vector.at(data);
}

bool CellModel::consistent(const State& state) const {
  bool cleared = clear && state.inputs.at(clear->pin) == clear->active;
  bool preset_on = preset && state.inputs.at(preset->pin) == preset->active;
  if (cleared && preset_on) return clear_and_preset && state.stored == *clear_and_preset;
  if (cleared) return state.stored == 0;
  if (preset_on) return state.stored == 1;
  if (transparent(state.inputs)) return state.stored == captured(state.inputs);
  return true;
}

int CellModel::output_value(const Output& output, int stored) const {
  if (output.gated) throw Error(name + ": " + output.pin + " follows the clock as well as the stored value");
  return output.inverted ? 1 - stored : stored;
}

int CellModel::output_value(const Output& output, const State& state) const {
  if (output.gated) return state.inputs.at(clock.pin) & state.stored;
  return output_value(output, state.stored);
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
  for (const auto& output : outputs) add(output.pin, output_value(output, state));
  return text;
}

std::map<std::string, std::string> roles(const CellModel& cell) {
  std::map<std::string, std::string> found;
  found["clock"] = cell.clock.pin;
  if (!cell.data.empty()) found["data"] = cell.data;
  if (cell.clear) found["reset"] = cell.clear->pin;
  if (cell.preset) found["set"] = cell.preset->pin;
  if (cell.scan_enable) found["scan_enable"] = *cell.scan_enable;
  if (cell.scan_data) found["scan_data"] = *cell.scan_data;
  if (cell.enable) found["enable"] = *cell.enable;
  return found;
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
      if (!function && pin->simple("state_function")) {
        cell.outputs.push_back({pin->names[0], false, true});
        continue;
      }
      if (!function) throw Error(location(*pin) + ": output " + pin->names[0] + " has no function");
      std::string body = strip(*function);
      if (body != "IQ" && body != "IQN")
        throw Error(location(*pin) + ": output function \"" + *function + "\" is neither IQ nor IQN");
      cell.outputs.push_back({pin->names[0], body == "IQN"});
    } else if (*direction != "internal") {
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
    if (contains(skeleton_inputs, port)) cell.inputs.push_back(port);

  auto flip_flops = group.groups("ff");
  auto latches = group.groups("latch");
  auto tables = group.groups("statetable");
  if (flip_flops.size() + latches.size() + tables.size() != 1)
    throw Error(location(group) + ": a skeleton needs exactly one ff, latch or statetable group");
  if (!flip_flops.empty()) {
    const auto& ff = *flip_flops[0];
    cell.storage = Storage::FlipFlop;
    cell.clock = control(ff, "clocked_on", cell.inputs);
    read_next_state(ff, cell);
    if (ff.simple("clear")) cell.clear = control(ff, "clear", cell.inputs);
    if (ff.simple("preset")) cell.preset = control(ff, "preset", cell.inputs);
    read_clear_and_preset(ff, cell);
    check_test_cell(group, cell);
  } else if (!latches.empty()) {
    const auto& latch = *latches[0];
    cell.storage = Storage::Latch;
    cell.clock = control(latch, "enable", cell.inputs);
    auto data = control(latch, "data_in", cell.inputs);
    if (!data.active) throw Error(location(latch) + ": data_in \"!" + data.pin + "\" is inverted, which is not read");
    cell.data = data.pin;
    if (latch.simple("clear")) cell.clear = control(latch, "clear", cell.inputs);
    if (latch.simple("preset")) cell.preset = control(latch, "preset", cell.inputs);
    read_clear_and_preset(latch, cell);
  } else {
    read_clock_gate(group, *tables[0], cell);
  }

  for (const auto& output : cell.outputs)
    if (output.gated != (cell.storage == Storage::ClockGate))
      throw Error(location(*group.group("pin", output.pin)) + ": output " + output.pin +
                  (output.gated ? " has a state_function, which only a clock gate's output has"
                                : " has a function, where a clock gate's output has a state_function"));

  // each input plays exactly one role
  std::map<std::string, std::vector<std::string>> played;
  for (const auto& [role, pin] : roles(cell)) played[pin].push_back(role);
  for (const auto& pin : cell.inputs) {
    auto found = played.find(pin);
    if (found == played.end()) throw Error(location(group) + ": input " + pin + " has no part in the cell's function");
    if (found->second.size() > 1)
      throw Error(location(group) + ": input " + pin + " is both " + found->second[0] + " and " + found->second[1]);
  }
  return cell;
}

}  // namespace fl::charz
