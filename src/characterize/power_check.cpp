#include "characterize/power_check.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

#include "characterize/cell.hpp"
#include "characterize/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace fl::charz {

namespace fs = std::filesystem;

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

std::string run_ngspice(const fs::path& folder, const std::string& deck, const kit::Kit& kit) {
  fs::create_directories(folder);
  fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
  std::ofstream(folder / "check.sp") << deck;
  std::string command = "cd '" + folder.string() + "' && PDK=" + kit.pdk + " ngspice -b check.sp 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw Error("cannot start ngspice for the power check");
  std::string output;
  std::array<char, 4096> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  int status = pclose(pipe);
  std::ofstream(folder / "check.log") << output;
  if (status != 0) throw Error("ngspice exited with status " + std::to_string(status) + "; see " + (folder / "check.log").string());
  std::regex bad("(error|abort|timestep too small|singular matrix)", std::regex::icase);
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);)
    if (std::regex_search(line, bad) && line.find("power check") == std::string::npos)
      throw Error("ngspice reported: " + line + " (" + (folder / "check.log").string() + ")");
  return output;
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

}  // namespace

int run_power_check(const fs::path& root, const kit::Kit& kit, const kit::Corner& corner,
                    const std::vector<std::string>& cells, const std::vector<fs::path>& libraries, const fs::path& report_path) {
  auto header = read_kit_header(kit, corner);
  double vdd = corner.vdd;
  double slew = header.slews.front() * header.time_unit;
  double load = header.loads.back() * header.capacitance_unit;
  double window = 15e-9;
  std::vector<Comparison> results;

  for (const auto& name : cells) {
    auto file = library_for(name, libraries);
    auto library = liberty::parse_file(file);
    const auto* cell_group = library.group("cell", name);
    if (!cell_group) throw Error(file.string() + ": no cell " + name);
    auto subckt = kit::find_subcircuit(kit.netlist, name);
    auto cell = load_cell(kit.cells / (name + ".lib"), subckt.ports, kit.power_pin, kit.ground_pin);
    const auto& output = cell.outputs.front();

    // library figures at the first slew and the largest load
    const auto* pin = cell_group->group("pin", output.pin);
    if (!pin) throw Error(file.string() + ": no pin " + output.pin);
    const liberty::Group* power = nullptr;
    for (const auto* group : pin->groups("internal_power"))
      if (group->simple("related_pin") == cell.clock.pin) power = group;
    if (!power) throw Error(file.string() + ": " + output.pin + " has no internal_power from " + cell.clock.pin);
    auto table = [&](const char* type) {
      auto found = power->groups(type);
      if (found.empty()) throw Error(file.string() + ":" + std::to_string(power->line) + ": no " + type);
      return liberty::read_table(*found.front(), &library);
    };
    double energy_unit = header.energy_unit;
    double library_rise = table("rise_power").interpolate(slew / header.time_unit, load / header.capacitance_unit) * energy_unit;
    double library_fall = table("fall_power").interpolate(slew / header.time_unit, load / header.capacitance_unit) * energy_unit;

    // stimulus: store 0, then a clock edge that raises the output, then one that lowers it
    int active = cell.clock.active;
    bool ff = cell.storage == Storage::FlipFlop;
    double rise_at = 5e-9, fall_at = rise_at + window + 5e-9;
    std::vector<double> clock_toggles, data_toggles;
    int clock_initial;
    if (ff) {
      clock_initial = 1 - active;
      clock_toggles = {1e-9, 2e-9, rise_at, rise_at + window + 1e-9, fall_at};
      data_toggles = {3e-9, rise_at + window + 2e-9};
    } else {
      clock_initial = active;
      clock_toggles = {1e-9, rise_at, rise_at + window + 1e-9, fall_at};
      data_toggles = {2e-9, rise_at + window + 2e-9};
    }
    int data_from = output.inverted ? 1 : 0;
    std::ostringstream deck;
    deck << "* forecastlib power check: " << name << "\n"
         << ".lib \"" << kit.model_lib.string() << "\" " << corner.section << "\n"
         << subckt.text << ".temp " << number(corner.temp) << "\n.option method=gear trtol=0.5 chgtol=1e-16\n"
         << "vpower " << lower(kit.power_pin) << " 0 " << number(vdd) << "\n"
         << "vground " << lower(kit.ground_pin) << " 0 0\n";
    for (const auto& input : cell.inputs) {
      std::string source = "v_" + lower(input);
      if (input == cell.clock.pin)
        deck << pwl(source, lower(input), clock_initial, clock_toggles, slew, vdd) << "\n";
      else if (input == cell.data)
        deck << pwl(source, lower(input), data_from, data_toggles, slew, vdd) << "\n";
      else if (cell.clear && input == cell.clear->pin)
        deck << source << " " << lower(input) << " 0 " << number((1 - cell.clear->active) * vdd) << "\n";
      else if (cell.preset && input == cell.preset->pin)
        deck << source << " " << lower(input) << " 0 " << number((1 - cell.preset->active) * vdd) << "\n";
      else
        throw Error(name + ": the power check has no level for input " + input);
    }
    for (const auto& each : cell.outputs)
      deck << "c_" << lower(each.pin) << " " << lower(each.pin) << " 0 " << number(each.pin == output.pin ? load : 1e-15) << "\n";
    deck << "xdut";
    for (const auto& port : subckt.ports) deck << " " << lower(port);
    deck << " " << name << "\n";
    double rise_start = rise_at - slew / 1.2 - 10e-12, fall_start = fall_at - slew / 1.2 - 10e-12;
    std::string q = lower(output.pin);
    deck << ".tran 1p " << number(fall_start + window + 1e-9) << " 0 5p\n"
         << ".meas tran rise_charge integ i(vpower) from=" << number(rise_start) << " to=" << number(rise_start + window) << "\n"
         << ".meas tran rise_current find i(vpower) at=" << number(rise_start) << "\n"
         << ".meas tran rise_before find v(" << q << ") at=" << number(rise_start) << "\n"
         << ".meas tran rise_after find v(" << q << ") at=" << number(rise_start + window) << "\n"
         << ".meas tran fall_charge integ i(vpower) from=" << number(fall_start) << " to=" << number(fall_start + window) << "\n"
         << ".meas tran fall_current find i(vpower) at=" << number(fall_start) << "\n"
         << ".meas tran fall_after find v(" << q << ") at=" << number(fall_start + window) << "\n"
         << ".end\n";
    auto text = run_ngspice(root / "build" / "powercheck" / name, deck.str(), kit);
    auto values = read_values(text, {"rise_charge", "rise_current", "rise_before", "rise_after", "fall_charge",
                                     "fall_current", "fall_after"});
    int low = output.inverted ? 1 : 0;
    auto near = [&](double volts, int level) { return std::abs(volts - level * vdd) < 0.01 * vdd; };
    if (!near(values["rise_before"], low) || !near(values["rise_after"], 1 - low) || !near(values["fall_after"], low))
      throw Error(name + ": the power check's stimulus did not switch " + output.pin + " as planned");
    auto hand = hand_energy(vdd, load, values["rise_charge"], values["rise_current"], window, values["fall_charge"],
                            values["fall_current"], window);
    results.push_back(compare(name + " " + cell.clock.pin + "->" + output.pin + " rise_power", library_rise, hand.rise));
    results.push_back(compare(name + " " + cell.clock.pin + "->" + output.pin + " fall_power", library_fall, hand.fall));

    // leakage in a state the clear pin fixes, so the operating point needs no stored value
    if (!cell.clear) throw Error(name + ": the leakage check needs a clear pin to fix the state");
    const liberty::Group* state = nullptr;
    for (const auto* group : cell_group->groups("leakage_power")) {
      auto when = group->simple("when").value_or("");
      if (when.find("!" + cell.clear->pin) != std::string::npos || (cell.clear->active && when.find(cell.clear->pin) == 0)) {
        state = group;
        break;
      }
    }
    if (!state) throw Error(file.string() + ": no leakage_power state with " + cell.clear->pin + " asserted");
    std::string when = *state->simple("when");
    std::ostringstream op;
    op << "* forecastlib power check: leakage of " << name << " when " << when << "\n"
       << ".lib \"" << kit.model_lib.string() << "\" " << corner.section << "\n"
       << subckt.text << ".temp " << number(corner.temp) << "\n"
       << "vpower " << lower(kit.power_pin) << " 0 " << number(vdd) << "\n"
       << "vground " << lower(kit.ground_pin) << " 0 0\n";
    std::vector<std::string> high;
    for (const auto& input : cell.inputs) {
      bool negated = when.find("!" + input) != std::string::npos;
      bool named = std::regex_search(when, std::regex("(^|[&!])" + input + "($|&)"));
      if (!named) throw Error(file.string() + ": leakage state " + when + " does not name " + input);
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
    results.push_back(compare(name + " leakage when " + when, library_leakage, hand_leakage));
  }

  bool pass = !results.empty();
  nlohmann::json rows = nlohmann::json::array();
  std::printf("%-52s %14s %14s %9s  %s\n", "figure", "library", "hand", "error_%", "verdict");
  for (const auto& result : results) {
    pass = pass && result.pass;
    std::printf("%-52s %14.5g %14.5g %9.3f  %s\n", result.figure.c_str(), result.library, result.hand,
                result.error_percent, result.pass ? "pass" : "FAIL");
    rows.push_back({{"figure", result.figure}, {"library", result.library}, {"hand", result.hand},
                    {"error_percent", result.error_percent}, {"pass", result.pass}});
  }
  fs::create_directories(report_path.parent_path());
  std::ofstream(report_path) << nlohmann::json{{"figures", rows}, {"pass", pass}}.dump(2) << "\n";
  std::printf("power check: %s\n", pass ? "PASS" : "FAIL");
  return pass ? 0 : 1;
}

}  // namespace fl::charz
