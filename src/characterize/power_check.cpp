#include "characterize/power_check.hpp"

#include <array>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include <nlohmann/json.hpp>

#include "characterize/cell.hpp"
#include "characterize/header.hpp"
#include "characterize/logic.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace fl::charz {

namespace fs = std::filesystem;

double shared_energy(const CellModel& cell, const Output& output, int stored_from, int stored_to, double energy,
                     double other_load, double vdd) {
  auto switching = switching_with(cell, output, stored_from, stored_to);
  for (const auto& other : switching)
    if (cell.output_value(other, stored_to) == 1) energy -= other_load * vdd * vdd;
  return energy / (1 + static_cast<double>(switching.size()));
}

HandEnergy hand_energy(double vdd, double load, double rise_charge, double rise_current, double rise_window,
                       double fall_charge, double fall_current, double fall_window) {
  HandEnergy energy;
  energy.rise = vdd * (-rise_charge) - vdd * (-rise_current) * rise_window - load * vdd * vdd;
  energy.fall = vdd * (-fall_charge) - vdd * (-fall_current) * fall_window;
  return energy;
}

std::map<std::string, double> read_values(const std::string& output, const std::vector<std::string>& names) {
  std::map<std::string, double> values;
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);) {
    auto equals = line.find('=');
    if (equals == std::string::npos) continue;
    std::string name = line.substr(0, equals);
    name.erase(0, name.find_first_not_of(" \t"));
    name.erase(name.find_last_not_of(" \t") + 1);
    if (std::find(names.begin(), names.end(), name) == names.end()) continue;
    std::istringstream rest(line.substr(equals + 1));
    std::string token;
    rest >> token;
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || end != token.c_str() + token.size() || !std::isfinite(value))
      throw Error("ngspice printed an unreadable value for " + name + ": " + line);
    if (values.count(name)) throw Error("ngspice printed " + name + " twice");
    values[name] = value;
  }
  for (const auto& name : names)
    if (!values.count(name)) throw Error("ngspice printed no value for " + name);
  return values;
}

Comparison compare(const std::string& figure, double library, double hand, double percent) {
  Comparison result;
  result.figure = figure;
  result.library = library;
  result.hand = hand;
  result.bound_percent = percent;
  if (hand == 0 || std::isnan(hand) || std::isnan(library)) {
    result.error_percent = NAN;
    return result;
  }
  result.error_percent = 100 * std::abs(library - hand) / std::abs(hand);
  result.pass = result.error_percent <= percent;
  return result;
}

namespace {

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), ::tolower);
  return text;
}

// writes `text` to FOLDER/FILE, runs `command` there and keeps its output in FOLDER/LOG; a
// non-zero exit or a line matching `bad` (other than one holding `ignore`) is an error
std::string run_tool(const fs::path& folder, const std::string& file, const std::string& text, const std::string& command,
                     const std::string& log, const std::regex& bad, const std::string& ignore) {
  fs::create_directories(folder);
  std::ofstream(folder / file) << text;
  FILE* pipe = popen(("cd '" + folder.string() + "' && " + command + " 2>&1").c_str(), "r");
  if (!pipe) throw Error("cannot start " + command + " for the power check");
  std::string output;
  std::array<char, 4096> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  int status = pclose(pipe);
  std::ofstream(folder / log) << output;
  if (status != 0)
    throw Error(command + " exited with status " + std::to_string(status) + "; see " + (folder / log).string());
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);)
    if (std::regex_search(line, bad) && (ignore.empty() || line.find(ignore) == std::string::npos))
      throw Error(command + " reported: " + line + " (" + (folder / log).string() + ")");
  return output;
}

std::string run_ngspice(const fs::path& folder, const std::string& deck, const kit::Kit& kit) {
  fs::create_directories(folder);
  fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
  // one thread a run: several run at once, and OpenMP threads that spin while waiting for
  // each other made two of these runs take 17 times as long on two cores
  return run_tool(folder, "check.sp", deck, "PDK=" + kit.pdk + " OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b check.sp",
                  "check.log",
                  std::regex("(error|abort|timestep too small|singular matrix)", std::regex::icase), "power check");
}

std::string pwl(const std::string& name, const std::string& node, int initial,
                const std::vector<double>& toggles, double slew, double vdd) {
  std::string text = name + " " + node + " 0 pwl(0 " + number(initial * vdd);
  int level = initial;
  for (double at : toggles) {
    text += " " + number(at - slew / 1.2) + " " + number(level * vdd);
    level = 1 - level;
    text += " " + number(at + slew / 1.2) + " " + number(level * vdd);
  }
  return text + ")";
}


// one input's source: a level, then a ramp of `slew` (20 % to 80 %) centred on each toggle
struct Stimulus {
  int initial = 0;
  std::vector<double> toggles;
};

std::string deck_head(const std::string& title, const kit::Kit& kit, const kit::Corner& corner,
                      const kit::Subcircuit& subckt) {
  std::ostringstream deck;
  deck << "* forecastlib power check: " << title << "\n"
       << ".lib \"" << kit.model_lib.string() << "\" " << corner.section << "\n"
       << subckt.text << ".temp " << number(corner.temp) << "\n.option method=gear trtol=0.5 chgtol=1e-16\n"
       << "vpower " << lower(kit.power_pin) << " 0 " << number(corner.vdd) << "\n"
       << "vground " << lower(kit.ground_pin) << " 0 0\n";
  return deck.str();
}

std::string deck_body(const CellModel& cell, const kit::Subcircuit& subckt, const std::map<std::string, Stimulus>& inputs,
                      const std::string& loaded, double load, double slew, double vdd) {
  std::ostringstream deck;
  for (const auto& input : cell.inputs) {
    auto found = inputs.find(input);
    if (found == inputs.end()) throw Error(cell.name + ": the power check has no level for input " + input);
    deck << pwl("v_" + lower(input), lower(input), found->second.initial, found->second.toggles, slew, vdd) << "\n";
  }
  for (const auto& each : cell.outputs)
    deck << "c_" << lower(each.pin) << " " << lower(each.pin) << " 0 " << number(each.pin == loaded ? load : kOtherLoad) << "\n";
  deck << "xdut";
  for (const auto& port : subckt.ports) deck << " " << lower(port);
  deck << " " << cell.name << "\n";
  return deck.str();
}

// Two output events, each with a window of `window` from rise_start and fall_start: the supply's
// charge over each and its current at each start, the output before the first and after each,
// and its highest value over both
const std::vector<std::string> kTwoEventValues{"rise_charge", "rise_current", "rise_before", "rise_after",
                                               "fall_charge", "fall_current", "fall_after", "highest"};

std::string two_event_deck(const std::string& title, const kit::Kit& kit, const kit::Corner& corner,
                           const kit::Subcircuit& subckt, const CellModel& cell,
                           const std::map<std::string, Stimulus>& inputs, const std::string& output, double load,
                           double slew, double vdd, double rise_start, double fall_start, double window) {
  std::string q = lower(output);
  std::ostringstream deck;
  deck << deck_head(title, kit, corner, subckt) << deck_body(cell, subckt, inputs, output, load, slew, vdd)
       << ".tran 1p " << number(fall_start + window + 1e-9) << " 0 5p\n"
       << ".meas tran rise_charge integ i(vpower) from=" << number(rise_start) << " to=" << number(rise_start + window) << "\n"
       << ".meas tran rise_current find i(vpower) at=" << number(rise_start) << "\n"
       << ".meas tran rise_before find v(" << q << ") at=" << number(rise_start) << "\n"
       << ".meas tran rise_after find v(" << q << ") at=" << number(rise_start + window) << "\n"
       << ".meas tran fall_charge integ i(vpower) from=" << number(fall_start) << " to=" << number(fall_start + window) << "\n"
       << ".meas tran fall_current find i(vpower) at=" << number(fall_start) << "\n"
       << ".meas tran fall_after find v(" << q << ") at=" << number(fall_start + window) << "\n"
       << ".meas tran highest max v(" << q << ") from=" << number(rise_start) << " to=" << number(fall_start + window) << "\n"
       << ".end\n";
  return deck.str();
}

// A clocked run: the supply's charge over [start, stop], its current at two settled times, one
// in each clock phase, and the output's lowest and highest values over [start, stop]
const std::vector<std::string> kClockedValues{"charge", "phase_current_1", "phase_current_2", "lowest", "highest"};

std::string clocked_deck(const std::string& title, const kit::Kit& kit, const kit::Corner& corner,
                         const kit::Subcircuit& subckt, const CellModel& cell, const std::map<std::string, Stimulus>& inputs,
                         const std::string& output, double load, double slew, double vdd, double start, double stop,
                         double settled_1, double settled_2) {
  std::string q = lower(output);
  std::ostringstream deck;
  deck << deck_head(title, kit, corner, subckt) << deck_body(cell, subckt, inputs, output, load, slew, vdd)
       << ".tran 1p " << number(stop + 1e-9) << " 0 5p\n"
       << ".meas tran charge integ i(vpower) from=" << number(start) << " to=" << number(stop) << "\n"
       << ".meas tran phase_current_1 find i(vpower) at=" << number(settled_1) << "\n"
       << ".meas tran phase_current_2 find i(vpower) at=" << number(settled_2) << "\n"
       << ".meas tran lowest min v(" << q << ") from=" << number(start) << " to=" << number(stop) << "\n"
       << ".meas tran highest max v(" << q << ") from=" << number(start) << " to=" << number(stop) << "\n"
       << ".end\n";
  return deck.str();
}

const liberty::Group* power_group(const liberty::Group& pin, const std::string& related, bool with_when) {
  for (const auto* group : pin.groups("internal_power"))
    if (group->simple("related_pin") == related && group->simple("when").has_value() == with_when) return group;
  return nullptr;
}

const liberty::Group* power_group_when(const liberty::Group& pin, const std::string& related, const std::string& when,
                                       const std::string& type) {
  for (const auto* group : pin.groups("internal_power"))
    if (group->simple("related_pin") == related && group->simple("when") == when && !group->groups(type).empty())
      return group;
  return nullptr;
}

// the inputs at their held levels, 0 where none is given
Vector held_inputs(const CellModel& cell, const std::map<std::string, int>& held) {
  Vector inputs;
  for (const auto& input : cell.inputs) {
    auto level = held.find(input);
    inputs[input] = level == held.end() ? 0 : level->second;
  }
  return inputs;
}

// a clock gate under the held enables with its latch open, storing what they give
State open_gate(const CellModel& cell, const std::map<std::string, int>& held) {
  State state;
  state.inputs = held_inputs(cell, held);
  state.inputs[cell.clock.pin] = cell.clock.active;
  state.stored = cell.captured(state.inputs);
  return state;
}

}  // namespace

ClockPower clock_power_groups(const liberty::Group& pin, const CellModel& cell, const Output& output,
                              const std::map<std::string, int>& held, const std::string& file) {
  ClockPower found;
  found.rise = found.fall = power_group(pin, cell.clock.pin, false);
  if (found.rise) return found;
  std::vector<std::string> skip{cell.clock.pin};
  for (const auto& each : cell.outputs) skip.push_back(each.pin);
  if (cell.storage == Storage::ClockGate) {
    // both edges of an enabled gate pass through one state: the held enables, stored while the
    // latch is open
    State state = open_gate(cell, held);
    if (!state.stored) throw Error(cell.name + ": the held levels disable the gate, so " + output.pin + " has no clock edge");
    std::string when = cell.when(state, skip);
    found.rise = power_group_when(pin, cell.clock.pin, when, "rise_power");
    found.fall = power_group_when(pin, cell.clock.pin, when, "fall_power");
    if (!found.rise || !found.fall)
      throw Error(file + ": " + output.pin + " has no internal_power from " + cell.clock.pin +
                  " without when, nor rise_power and fall_power when \"" + when + "\"");
    return found;
  }
  auto before = [&](int captured) {
    State state;
    state.inputs = held_inputs(cell, held);
    state.inputs[cell.clock.pin] = cell.storage == Storage::FlipFlop ? 1 - cell.clock.active : cell.clock.active;
    state.inputs[cell.data] = captured;
    if (cell.clear) state.inputs[cell.clear->pin] = 1 - cell.clear->active;
    if (cell.preset) state.inputs[cell.preset->pin] = 1 - cell.preset->active;
    state.stored = 1 - captured;
    return cell.when(state, skip);
  };
  // the output rises when a 1 is captured, or a 0 for an inverted output
  int rising_store = output.inverted ? 0 : 1;
  std::string rise_when = before(rising_store), fall_when = before(1 - rising_store);
  found.rise = power_group_when(pin, cell.clock.pin, rise_when, "rise_power");
  found.fall = power_group_when(pin, cell.clock.pin, fall_when, "fall_power");
  if (!found.rise || !found.fall)
    throw Error(file + ": " + output.pin + " has no internal_power from " + cell.clock.pin + " without when, nor rise_power when \"" +
                rise_when + "\" and fall_power when \"" + fall_when + "\"");
  return found;
}

const liberty::Group& disabled_clock_power_group(const liberty::Group& clock_pin, const CellModel& cell,
                                                const std::map<std::string, int>& held, const std::string& file) {
  if (cell.storage != Storage::ClockGate) throw Error(cell.name + " is no clock gate");
  State state = open_gate(cell, held);
  if (state.stored) throw Error(cell.name + ": the held levels enable the gate, so its clock pin is not alone in toggling");
  std::string when = cell.when(state, {cell.clock.pin});
  for (const auto* group : clock_pin.groups("internal_power"))
    if (!group->simple("related_pin") && group->simple("when") == when && !group->groups("rise_power").empty() &&
        !group->groups("fall_power").empty())
      return *group;
  throw Error(file + ": pin " + cell.clock.pin + " has no internal_power with rise_power and fall_power when \"" + when + "\"");
}

namespace {

std::string run_sta(const fs::path& folder, const std::string& script) {
  return run_tool(folder, "power.tcl", script, "sta -no_init -no_splash -exit power.tcl", "power.log",
                  std::regex("^(Error|Warning)", std::regex::icase), "");
}

}  // namespace

double read_sta_internal(const std::string& report) {
  std::istringstream lines(report);
  bool header = false;
  std::optional<double> internal;
  for (std::string line; std::getline(lines, line);) {
    if (line.find("Power (Watts)") != std::string::npos) header = true;
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (first != "Total") continue;
    std::vector<double> numbers;
    for (std::string word; words >> word;) {
      double value = 0;
      if (word.back() == '%') continue;
      if (!liberty::parse_number(word, value)) throw Error("report_power's Total row has a garbled value: " + line);
      numbers.push_back(value);
    }
    if (numbers.size() != 4) throw Error("report_power's Total row does not hold four figures: " + line);
    if (internal) throw Error("report_power printed two Total rows");
    internal = numbers[0];
  }
  if (!header) throw Error("the report has no report_power table (no \"Power (Watts)\" heading)");
  if (!internal) throw Error("the report has no report_power Total row");
  return *internal;
}

std::map<std::string, int> when_levels(const std::string& when) {
  std::map<std::string, int> levels;
  std::istringstream terms(when);
  for (std::string term; std::getline(terms, term, '&');) {
    int level = 1;
    if (!term.empty() && term.front() == '!') {
      level = 0;
      term.erase(0, 1);
    }
    bool name = !term.empty() && std::all_of(term.begin(), term.end(), [](char c) {
      return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
    if (!name) throw Error("when \"" + when + "\" is not a conjunction of pins and their complements");
    if (levels.count(term)) throw Error("when \"" + when + "\" names " + term + " twice");
    levels[term] = level;
  }
  if (levels.empty()) throw Error("an empty when");
  return levels;
}

double sta_internal_power(const fs::path& folder, const fs::path& library, const std::string& cell,
                          const std::vector<std::string>& inputs, const std::vector<std::string>& outputs,
                          const std::string& clock, const std::map<std::string, int>& held, double frequency,
                          double slew, double load, double time_unit, double capacitance_unit) {
  fs::create_directories(folder);
  std::ofstream verilog(folder / "top.v");
  verilog << "module top (";
  std::string ports, connections;
  for (const auto& pin : inputs) ports += (ports.empty() ? "" : ", ") + pin;
  for (const auto& pin : outputs) ports += ", " + pin;
  verilog << ports << ");\n";
  for (const auto& pin : inputs) verilog << "  input " << pin << ";\n";
  for (const auto& pin : outputs) verilog << "  output " << pin << ";\n";
  for (const auto& pin : inputs) connections += std::string(connections.empty() ? "" : ", ") + "." + pin + "(" + pin + ")";
  for (const auto& pin : outputs) connections += ", ." + pin + "(" + pin + ")";
  verilog << "  " << cell << " dut (" << connections << ");\nendmodule\n";
  verilog.close();

  std::ostringstream script;
  script << "read_liberty {" << library.string() << "}\n"
         << "read_verilog top.v\nlink_design top\n"
         << "create_clock -name clock -period " << number(1 / frequency / time_unit) << " [get_ports " << clock << "]\n"
         << "set_clock_transition " << number(slew / time_unit) << " [get_clocks clock]\n"
         << "set_input_transition " << number(slew / time_unit) << " [all_inputs]\n"
         << "set_load " << number(load / capacitance_unit) << " [all_outputs]\n";
  for (const auto& pin : inputs) {
    if (pin == clock) continue;
    auto found = held.find(pin);
    if (found == held.end()) throw Error(cell + ": no level for " + pin + " in the report_power run");
    script << "set_power_activity -input_ports " << pin << " -activity 0 -duty " << found->second << "\n";
  }
  script << "report_power -digits 6\n";
  return read_sta_internal(run_sta(folder, script.str()));
}

const std::set<std::string>& power_figures() {
  static const std::set<std::string> figures{"energy", "leakage", "report_power"};
  return figures;
}

int run_power_check(const fs::path& root, const kit::Kit& kit, const kit::Corner& corner,
                    const std::vector<std::string>& cells, const std::vector<fs::path>& libraries, const fs::path& report_path,
                    const std::set<std::string>& figures, int jobs) {
  if (figures.empty()) throw Error("the power check was given no figure to compare");
  for (const auto& figure : figures)
    if (!power_figures().count(figure)) throw Error("the power check has no figure '" + figure + "'");
  auto header = read_kit_header(kit, corner);
  double vdd = corner.vdd;
  double slew = header.slews.front() * header.time_unit;
  double load = header.loads.back() * header.capacitance_unit;
  double window = 15e-9;
  auto switched = [vdd](double volts, int level) { return std::abs(volts - level * vdd) < 0.01 * vdd; };

  // every cell is read and checked before any run; each figure is then a batch run of its own,
  // run `jobs` at a time and reported in this order
  struct Read {
    fs::path file;
    liberty::Group library;
    const liberty::Group* cell_group = nullptr;
    kit::Subcircuit subckt;
    CellModel cell;
    const liberty::Group* pin = nullptr;
    fs::path folder;
    Output output;
    Control clear;
  };
  std::vector<std::unique_ptr<Read>> reads;
  std::vector<std::function<std::vector<Comparison>()>> parts;
  std::vector<bool> longest;
  auto add = [&](const std::string& figure, std::function<std::vector<Comparison>()> part) {
    if (!figures.count(figure)) return;
    parts.push_back(std::move(part));
    longest.push_back(figure == "report_power");
  };

  // A clock gate, enabled by its enable pin and disabled, the test pin low in both: the clock
  // arc's energy of the enabled group and the clock pin's own energy of the disabled state, the
  // leakage of an open latch, and report_power at both points. The enabled gate's output toggles,
  // so its load's C*V^2 each cycle, which report_power counts as switching power, is taken off
  // the ngspice figure.
  using TableAt = std::function<double(const liberty::Group&, const char*)>;
  auto add_clock_gate_parts = [&](const Read& x, TableAt table_at, std::function<std::vector<Comparison>()> leakage_part) {
    const std::string& name = x.cell.name;
    std::map<std::string, int> enabled{{*x.cell.enable, 1}}, disabled{{*x.cell.enable, 0}};
    if (x.cell.scan_enable) enabled[*x.cell.scan_enable] = disabled[*x.cell.scan_enable] = 0;
    auto levels = [](const std::map<std::string, int>& held) {
      std::string text;
      for (const auto& [pin, level] : held) text += (text.empty() ? "" : ", ") + pin + "=" + std::to_string(level);
      return text;
    };
    auto stimulus = [&x](const std::map<std::string, int>& held, std::vector<double> clock_toggles) {
      std::map<std::string, Stimulus> inputs;
      for (const auto& [input, level] : held) inputs[input] = {level, {}};
      inputs[x.cell.clock.pin] = {x.cell.clock.active, std::move(clock_toggles)};
      return inputs;
    };
    double rise_at = 5e-9, fall_at = rise_at + window + 5e-9;
    double rise_start = rise_at - slew / 1.2 - 10e-12, fall_start = fall_at - slew / 1.2 - 10e-12;
    auto energy_deck = [&kit, &corner, &x, load, slew, vdd, window, rise_start, fall_start](
                           const std::string& title, const std::map<std::string, Stimulus>& inputs) {
      return two_event_deck(title, kit, corner, x.subckt, x.cell, inputs, x.output.pin, load, slew, vdd, rise_start,
                            fall_start, window);
    };

    // enabled: the clock's rise raises the output into the largest load, its fall lowers it
    add("energy", [=, &kit, &x]() {
      auto groups = clock_power_groups(*x.pin, x.cell, x.output, enabled, x.file.string());
      std::string when = *groups.rise->simple("when");
      double library_rise = table_at(*groups.rise, "rise_power"), library_fall = table_at(*groups.fall, "fall_power");
      auto values = read_values(run_ngspice(x.folder, energy_deck(name + " enabled", stimulus(enabled, {rise_at, fall_at})), kit),
                                kTwoEventValues);
      if (!switched(values["rise_before"], 0) || !switched(values["rise_after"], 1) || !switched(values["fall_after"], 0))
        throw Error(name + ": the enabled gate's stimulus did not switch " + x.output.pin + " as planned");
      auto hand = hand_energy(vdd, load, values["rise_charge"], values["rise_current"], window, values["fall_charge"],
                              values["fall_current"], window);
      std::string arc = name + " " + x.cell.clock.pin + "->" + x.output.pin;
      std::string point = " when " + when + ", enabled (" + levels(enabled) + ")";
      return std::vector<Comparison>{compare(arc + " rise_power" + point, library_rise, hand.rise, kEnergyPercent),
                                     compare(arc + " fall_power" + point, library_fall, hand.fall, kEnergyPercent)};
    });

    // disabled: the clock toggles alone and its pin's own group holds the energy
    add("energy", [=, &kit, &header, &x]() {
      const auto* clock_pin = x.cell_group->group("pin", x.cell.clock.pin);
      if (!clock_pin) throw Error(x.file.string() + ": no pin " + x.cell.clock.pin);
      const auto& power = disabled_clock_power_group(*clock_pin, x.cell, disabled, x.file.string());
      std::string when = *power.simple("when");
      auto one_d = [&](const char* type) {
        return liberty::read_table(*power.groups(type).front(), &x.library).interpolate(slew / header.time_unit) *
               header.energy_unit;
      };
      auto values = read_values(run_ngspice(root / "build" / "powercheck" / (name + "-disabled"),
                                            energy_deck(name + " disabled", stimulus(disabled, {rise_at, fall_at})), kit),
                                kTwoEventValues);
      if (values["highest"] > 0.1 * vdd)
        throw Error(name + ": " + x.output.pin + " moved in the disabled gate, up to " + number(values["highest"]) + " V");
      auto hand = hand_energy(vdd, 0, values["rise_charge"], values["rise_current"], window, values["fall_charge"],
                              values["fall_current"], window);
      std::string point = " when " + when + ", disabled (" + levels(disabled) + ")";
      return std::vector<Comparison>{
          compare(name + " " + x.cell.clock.pin + " rise_power" + point, one_d("rise_power"), hand.rise, kEnergyPercent),
          compare(name + " " + x.cell.clock.pin + " fall_power" + point, one_d("fall_power"), hand.fall, kEnergyPercent)};
    });

    add("leakage", leakage_part);

    // report_power with the clock at 100 MHz, enabled and disabled
    for (bool on : {true, false}) {
      add("report_power", [=, &kit, &header, &x]() {
        const auto& held = on ? enabled : disabled;
        double frequency = 100e6, period = 1 / frequency;
        int warm = 2, cycles = 20;
        // the clock rises at 1 ns plus whole periods, closing the latch, and falls half a period later
        std::vector<double> toggles;
        for (int k = 0; k < warm + cycles; ++k) {
          toggles.push_back(1e-9 + k * period);
          toggles.push_back(1e-9 + (k + 0.5) * period);
        }
        double start = 1e-9 + warm * period - period / 4, stop = start + cycles * period;
        double before_rise = 1e-9 + (warm + cycles - 1) * period - 1e-9;   // settled, clock low
        double before_fall = before_rise + period / 2;                      // settled, clock high
        double first_load = header.loads.front() * header.capacitance_unit;
        std::string label = on ? "enabled" : "disabled";
        auto deck = clocked_deck(name + " clock at 100 MHz, " + label, kit, corner, x.subckt, x.cell, stimulus(held, toggles),
                                 x.output.pin, first_load, slew, vdd, start, stop, before_rise, before_fall);
        auto values =
            read_values(run_ngspice(root / "build" / "powercheck" / (name + "-clocked-" + label), deck, kit), kClockedValues);
        // a fast clock edge couples into the 1 fF output past the rails: 63 mV below ground and
        // 93 mV above VDD in the enabled run of 2026-12-22
        bool followed = on ? values["lowest"] < 0.1 * vdd && values["highest"] > 0.9 * vdd : values["highest"] < 0.1 * vdd;
        if (!followed)
          throw Error(name + ": " + x.output.pin + " did not " + (on ? "follow" : "stay low with") + " the clock in the " +
                      label + " gate: it spanned " + number(values["lowest"]) + " to " + number(values["highest"]) + " V");
        double leakage = -0.5 * (values["phase_current_1"] + values["phase_current_2"]) * vdd;
        double spice_power = -values["charge"] * vdd / (stop - start) - leakage;
        // report_power counts the output load's C*V^2 as switching power, once a cycle
        if (on) spice_power -= first_load * vdd * vdd * frequency;
        std::vector<std::string> outputs;
        for (const auto& each : x.cell.outputs) outputs.push_back(each.pin);
        double sta_power = sta_internal_power(root / "build" / "powercheck" / (name + "-sta-" + label), x.file, name,
                                              x.cell.inputs, outputs, x.cell.clock.pin, held, frequency, slew, first_load,
                                              header.time_unit, header.capacitance_unit);
        return std::vector<Comparison>{compare(name + " report_power internal, " + x.cell.clock.pin + " at 100 MHz, " + label +
                                                   " (" + levels(held) + ")",
                                               sta_power, spice_power, kStaPowerPercent)};
      });
    }
  };

  for (const auto& name : cells) {
    auto read = std::make_unique<Read>();
    read->file = library_for(name, libraries);
    read->library = liberty::parse_file(read->file);
    read->cell_group = read->library.group("cell", name);
    if (!read->cell_group) throw Error(read->file.string() + ": no cell " + name);
    read->subckt = kit::find_subcircuit(kit.netlist, name);
    read->cell = load_cell(kit.cells / (name + ".lib"), read->subckt.ports, kit.power_pin, kit.ground_pin);
    const auto& output = read->cell.outputs.front();
    read->pin = read->cell_group->group("pin", output.pin);
    if (!read->pin) throw Error(read->file.string() + ": no pin " + output.pin);
    bool gate = read->cell.storage == Storage::ClockGate;
    if (!gate && !read->cell.clear) throw Error(name + ": the power check needs a clear pin");
    read->folder = root / "build" / "powercheck" / name;
    read->output = output;
    if (!gate) read->clear = *read->cell.clear;
    reads.push_back(std::move(read));
    const Read& x = *reads.back();
    auto table_at = [&x, &header, slew, load](const liberty::Group& power, const char* type) {
      auto found = power.groups(type);
      if (found.empty()) throw Error(x.file.string() + ":" + std::to_string(power.line) + ": no " + type);
      return liberty::read_table(*found.front(), &x.library).interpolate(slew / header.time_unit, load / header.capacitance_unit) *
             header.energy_unit;
    };

    // leakage in a state the clear pin fixes, or a clock gate's open latch, so the operating point
    // needs no stored value
    auto leakage_part = [=, &kit, &corner, &header, &x]() {
      const auto& [file, library, cell_group, subckt, cell, pin, folder, output, clear] = x;
      std::vector<Comparison> found;
      const liberty::Group* state = nullptr;
      // the pin whose level fixes the stored value: the clear asserted, or a clock gate's clock
      // at the level that opens its latch
      bool gate = cell.storage == Storage::ClockGate;
      const Control& fixing = gate ? cell.clock : clear;
      std::map<std::string, int> levels;
      for (const auto* group : cell_group->groups("leakage_power")) {
        levels = when_levels(group->simple("when").value_or(""));
        auto at = levels.find(fixing.pin);
        if (at != levels.end() && at->second == fixing.active) {
          state = group;
          break;
        }
      }
      if (!state)
        throw Error(file.string() + ": no leakage_power state with " + (gate ? "the latch open" : clear.pin + " asserted"));
      std::string when = *state->simple("when");
      std::ostringstream op;
      op << "* forecastlib power check: leakage of " << name << " when " << when << "\n"
         << ".lib \"" << kit.model_lib.string() << "\" " << corner.section << "\n"
         << subckt.text << ".temp " << number(corner.temp) << "\n"
         << "vpower " << lower(kit.power_pin) << " 0 " << number(vdd) << "\n"
         << "vground " << lower(kit.ground_pin) << " 0 0\n";
      std::vector<std::string> high;
      for (const auto& input : cell.inputs) {
        auto level = levels.find(input);
        if (level == levels.end()) throw Error(file.string() + ": leakage state " + when + " does not name " + input);
        bool negated = level->second == 0;
        op << "v_" << lower(input) << " " << lower(input) << " 0 " << (negated ? "0" : number(vdd)) << "\n";
        if (!negated) high.push_back("v_" + lower(input));
      }
      op << "xdut";
      for (const auto& port : subckt.ports) op << " " << lower(port);
      op << " " << name << "\n.control\nop\nprint vpower#branch";
      for (const auto& source : high) op << " " << source << "#branch";
      op << "\n.endc\n.end\n";
      auto op_text = run_ngspice(root / "build" / "powercheck" / (name + "-leakage"), op.str(), kit);
      std::vector<std::string> names{"vpower#branch"};
      for (const auto& source : high) names.push_back(source + "#branch");
      auto currents = read_values(op_text, names);
      double hand_leakage = 0;
      for (const auto& [source, current] : currents) hand_leakage += -vdd * current;
      double library_leakage = state->number("value") * header.leakage_unit;
      found.push_back(compare(name + " leakage when " + when, library_leakage, hand_leakage, kLeakagePercent));
      return found;
    };

    if (gate) {
      add_clock_gate_parts(x, table_at, leakage_part);
      continue;
    }

    // clock arc: store 0, then a clock edge that raises the output, then one that lowers it
    add("energy", [=, &kit, &corner, &header, &x]() {
      const auto& [file, library, cell_group, subckt, cell, pin, folder, output, clear] = x;
      std::vector<Comparison> found;
      int active = cell.clock.active;
      bool ff = cell.storage == Storage::FlipFlop;
      double rise_at = 5e-9, fall_at = rise_at + window + 5e-9;
      std::map<std::string, Stimulus> inputs;
      int data_from = output.inverted ? 1 : 0;
      // a scan flop captures D with SCE and SCD held low
      if (cell.scan_enable) {
        inputs[*cell.scan_enable] = {0, {}};
        inputs[*cell.scan_data] = {0, {}};
      }
      std::map<std::string, int> held;
      for (const auto& [input, stimulus] : inputs) held[input] = stimulus.initial;
      auto groups = clock_power_groups(*pin, cell, output, held, file.string());
      double library_rise = table_at(*groups.rise, "rise_power"), library_fall = table_at(*groups.fall, "fall_power");
      if (ff) {
        inputs[cell.clock.pin] = {1 - active, {1e-9, 2e-9, rise_at, rise_at + window + 1e-9, fall_at}};
        inputs[cell.data] = {data_from, {3e-9, rise_at + window + 2e-9}};
      } else {
        inputs[cell.clock.pin] = {active, {1e-9, rise_at, rise_at + window + 1e-9, fall_at}};
        inputs[cell.data] = {data_from, {2e-9, rise_at + window + 2e-9}};
      }
      inputs[clear.pin] = {1 - clear.active, {}};
      if (cell.preset) inputs[cell.preset->pin] = {1 - cell.preset->active, {}};
      double rise_start = rise_at - slew / 1.2 - 10e-12, fall_start = fall_at - slew / 1.2 - 10e-12;
      auto deck = two_event_deck(name, kit, corner, subckt, cell, inputs, output.pin, load, slew, vdd, rise_start,
                                 fall_start, window);
      auto values = read_values(run_ngspice(folder, deck, kit), kTwoEventValues);
      int low = output.inverted ? 1 : 0;
      if (!switched(values["rise_before"], low) || !switched(values["rise_after"], 1 - low) ||
          !switched(values["fall_after"], low))
        throw Error(name + ": the power check's stimulus did not switch " + output.pin + " as planned");
      auto hand = hand_energy(vdd, load, values["rise_charge"], values["rise_current"], window, values["fall_charge"],
                              values["fall_current"], window);
      std::string arc = name + " " + cell.clock.pin + "->" + output.pin;
      // the output rises when the stored value becomes 1, or 0 for an inverted output
      int rising_store = output.inverted ? 0 : 1;
      double rise = shared_energy(cell, output, 1 - rising_store, rising_store, hand.rise, kOtherLoad, vdd);
      double fall = shared_energy(cell, output, rising_store, 1 - rising_store, hand.fall, kOtherLoad, vdd);
      found.push_back(compare(arc + " rise_power", library_rise, rise, kEnergyPercent));
      found.push_back(compare(arc + " fall_power", library_fall, fall, kEnergyPercent));
      return found;
    });

    // the first when group of the clear arc: settle into its side state with the output set,
    // then assert the clear
    add("energy", [=, &kit, &corner, &header, &x]() {
      const auto& [file, library, cell_group, subckt, cell, pin, folder, output, clear] = x;
      std::vector<Comparison> found;
      int output_to = cell.output_value(output, 0);
      const char* type = output_to ? "rise_power" : "fall_power";
      const liberty::Group* power = nullptr;
      for (const auto* group : pin->groups("internal_power"))
        if (!power && group->simple("related_pin") == clear.pin && group->simple("when") && !group->groups(type).empty())
          power = group;
      if (!power) throw Error(file.string() + ": " + output.pin + " has no internal_power from " + clear.pin + " with when and " + type);
      std::string when = *power->simple("when");
      double library_energy = table_at(*power, type);
      State state;
      for (const auto& input : cell.inputs) state.inputs[input] = 0;
      state.inputs[clear.pin] = 1 - clear.active;
      if (cell.preset) state.inputs[cell.preset->pin] = 1 - cell.preset->active;
      for (const auto& [input, level] : when_levels(when)) {
        if (!state.inputs.count(input) || input == clear.pin)
          throw Error(file.string() + ":" + std::to_string(power->line) + ": when \"" + when + "\" names " + input +
                      ", which is not a side input of " + clear.pin);
        state.inputs[input] = level;
      }
      state.stored = 1;
      if (!cell.consistent(state)) throw Error(name + ": when \"" + when + "\" cannot hold a stored 1");
      auto sequence = settle_sequence(cell, state);
      std::map<std::string, Stimulus> inputs;
      for (const auto& input : cell.inputs) inputs[input] = {sequence.start.at(input), {}};
      for (const auto& [input, at] : sequence.edges) inputs[input].toggles.push_back(at);
      // the output's tail into 300 fF must be over before the window opens, because the current
      // at its start is taken as leakage (at the settling run's 6 ns it still drew 0.3 uA)
      double event = sequence.stop + 14e-9;
      inputs[clear.pin].toggles.push_back(event);
      double start = event - slew / 1.2 - 10e-12;
      std::string q = lower(output.pin);
      std::ostringstream deck;
      deck << deck_head(name + " " + clear.pin + " when " + when, kit, corner, subckt)
           << deck_body(cell, subckt, inputs, output.pin, load, slew, vdd) << ".tran 1p "
           << number(start + window + 1e-9) << " 0 5p\n"
           << ".meas tran charge integ i(vpower) from=" << number(start) << " to=" << number(start + window) << "\n"
           << ".meas tran current find i(vpower) at=" << number(start) << "\n"
           << ".meas tran before find v(" << q << ") at=" << number(start) << "\n"
           << ".meas tran after find v(" << q << ") at=" << number(start + window) << "\n"
           << ".end\n";
      auto values = read_values(run_ngspice(root / "build" / "powercheck" / (name + "-clear"), deck.str(), kit),
                                {"charge", "current", "before", "after"});
      if (!switched(values["before"], 1 - output_to) || !switched(values["after"], output_to))
        throw Error(name + ": the clear did not switch " + output.pin + " when " + when);
      // the same hand calculation as the clock arc's: charge times VDD less the leakage
      // current held over the window, and the load's C*V^2 only where the output rises
      auto hand = hand_energy(vdd, load, values["charge"], values["current"], window, values["charge"], values["current"], window);
      double energy = shared_energy(cell, output, 1, 0, output_to ? hand.rise : hand.fall, kOtherLoad, vdd);
      found.push_back(compare(name + " " + clear.pin + "->" + output.pin + " " + type + " when " + when, library_energy,
                              energy, kEnergyPercent));
      return found;
    });

    add("leakage", leakage_part);

    // OpenSTA's report_power with the clock at 100 MHz, the data at the output's low level
    // and the controls inactive, against the supply power of the same stimulus in ngspice
    add("report_power", [=, &kit, &corner, &header, &x]() {
      const auto& [file, library, cell_group, subckt, cell, pin, folder, output, clear] = x;
      std::vector<Comparison> found;
      double frequency = 100e6, period = 1 / frequency;
      int warm = 2, cycles = 20;
      std::map<std::string, int> held;
      held[cell.data] = output.inverted ? 1 : 0;
      if (cell.scan_enable) {
        held[*cell.scan_enable] = 0;
        held[*cell.scan_data] = held[cell.data];
      }
      held[clear.pin] = 1 - clear.active;
      if (cell.preset) held[cell.preset->pin] = 1 - cell.preset->active;
      std::map<std::string, Stimulus> inputs;
      for (const auto& [input, level] : held) inputs[input] = {level, {}};
      // the active edge at 1 ns plus whole periods, the other edge half a period later
      Stimulus clock{1 - cell.clock.active, {}};
      for (int k = 0; k < warm + cycles; ++k) {
        clock.toggles.push_back(1e-9 + k * period);
        clock.toggles.push_back(1e-9 + (k + 0.5) * period);
      }
      inputs[cell.clock.pin] = clock;
      double start = 1e-9 + warm * period - period / 4, stop = start + cycles * period;
      double before_active = 1e-9 + (warm + cycles - 1) * period - 1e-9;   // settled, clock inactive
      double before_return = before_active + period / 2;                    // settled, clock active
      auto deck = clocked_deck(name + " clock at 100 MHz", kit, corner, subckt, cell, inputs, output.pin,
                               header.loads.front() * header.capacitance_unit, slew, vdd, start, stop, before_active,
                               before_return);
      auto values = read_values(run_ngspice(root / "build" / "powercheck" / (name + "-clocked"), deck, kit), kClockedValues);
      int level = cell.output_value(output, 0);
      if (!switched(values["lowest"], level) || !switched(values["highest"], level))
        throw Error(name + ": " + output.pin + " moved while only the clock toggled");
      double leakage = -0.5 * (values["phase_current_1"] + values["phase_current_2"]) * vdd;
      double spice_power = -values["charge"] * vdd / (stop - start) - leakage;
      std::vector<std::string> outputs;
      for (const auto& each : cell.outputs) outputs.push_back(each.pin);
      double sta_power = sta_internal_power(root / "build" / "powercheck" / (name + "-sta"), file, name, cell.inputs, outputs,
                                            cell.clock.pin, held, frequency, slew,
                                            header.loads.front() * header.capacitance_unit, header.time_unit,
                                            header.capacitance_unit);
      found.push_back(compare(name + " report_power internal, " + cell.clock.pin + " at 100 MHz", sta_power, spice_power,
                              kStaPowerPercent));
      return found;
    });
  }

  // The parts, `jobs` at a time, the longest first: report_power's run of 22 clock cycles takes
  // several times as long as the others. The first failure is rethrown once all have ended.
  std::vector<size_t> order;
  for (size_t k = 0; k < parts.size(); ++k)
    if (longest[k]) order.push_back(k);
  for (size_t k = 0; k < parts.size(); ++k)
    if (!longest[k]) order.push_back(k);
  std::vector<std::vector<Comparison>> found(parts.size());
  std::vector<std::exception_ptr> failures(parts.size());
  std::atomic<size_t> next{0};
  auto work = [&]() {
    for (size_t n = next++; n < order.size(); n = next++) {
      size_t k = order[n];
      try {
        found[k] = parts[k]();
      } catch (...) {
        failures[k] = std::current_exception();
      }
    }
  };
  std::vector<std::thread> threads;
  for (int t = 0; t < std::max(1, jobs); ++t) threads.emplace_back(work);
  for (auto& thread : threads) thread.join();
  for (const auto& failure : failures)
    if (failure) std::rethrow_exception(failure);
  std::vector<Comparison> results;
  for (const auto& part : found) results.insert(results.end(), part.begin(), part.end());

  bool pass = !results.empty();
  nlohmann::json rows = nlohmann::json::array();
  std::printf("%-60s %14s %14s %9s %7s  %s\n", "figure", "library", "hand", "error_%", "bound", "verdict");
  for (const auto& result : results) {
    pass = pass && result.pass;
    std::printf("%-60s %14.5g %14.5g %9.3f %7.2f  %s\n", result.figure.c_str(), result.library, result.hand,
                result.error_percent, result.bound_percent, result.pass ? "pass" : "FAIL");
    rows.push_back({{"figure", result.figure}, {"library", result.library}, {"hand", result.hand},
                    {"error_percent", result.error_percent}, {"bound_percent", result.bound_percent}, {"pass", result.pass}});
  }
  fs::create_directories(report_path.parent_path());
  std::ofstream(report_path) << nlohmann::json{{"figures", rows}, {"pass", pass}}.dump(2) << "\n";
  std::printf("power check: %s\n", pass ? "PASS" : "FAIL");
  return pass ? 0 : 1;
}

}  // namespace fl::charz
