#include "characterize/deck.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "characterize/logic.hpp"

namespace fl::charz {

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.12g", value);
  return buffer;
}

std::string node(const std::string& pin) {
  std::string lower = pin;
  std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
  return lower;
}

std::string source_current(const std::string& pin) { return "v_" + node(pin) + "#branch"; }

std::string load_template(const std::filesystem::path& decks_dir, const std::string& name) {
  auto path = decks_dir / (name + ".sp");
  std::ifstream in(path);
  if (!in) throw Error(path.string() + ": no such deck template");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string render_template(const std::string& text, const std::map<std::string, std::string>& fields,
                            const std::string& template_name) {
  std::string out;
  std::set<std::string> used;
  int line = 1;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '\n') ++line;
    if (text[i] == '$' && i + 1 < text.size() && text[i + 1] == '{') {
      auto end = text.find_first_of("}\n \t", i + 2);
      if (end == std::string::npos || text[end] != '}')
        throw Error(template_name + ":" + std::to_string(line) + ": unclosed ${");
      std::string name = text.substr(i + 2, end - i - 2);
      auto found = fields.find(name);
      if (found == fields.end())
        throw Error(template_name + ":" + std::to_string(line) + ": no value for ${" + name + "}");
      out += found->second;
      used.insert(name);
      i = end;
      continue;
    }
    out += text[i];
  }
  for (const auto& [name, value] : fields)
    if (!used.count(name)) throw Error(template_name + ": has no field ${" + name + "}");
  return out;
}

std::vector<std::pair<double, double>> pwl_points(const Drive& drive, double vdd) {
  auto level = [vdd](int value) { return value ? vdd : 0.0; };
  std::vector<std::pair<double, double>> points{{0.0, level(drive.initial)}};
  if (drive.pulse) {
    // the level reached is the fraction f of the swing; with f < 1 the plateau has no length
    const auto& ramp = *drive.pulse;
    double half = ramp.slew / 1.2;
    double fraction = std::min(1.0, 0.5 + 0.3 * drive.width / ramp.slew);
    double peak = drive.initial ? vdd * (1 - fraction) : vdd * fraction;
    double start = ramp.at - half, stop = ramp.at + drive.width + half;
    points.push_back({start, level(drive.initial)});
    points.push_back({start + 2 * half * fraction, peak});
    points.push_back({stop - 2 * half * fraction + 1e-14, peak});
    points.push_back({stop, level(drive.initial)});
  } else {
    int value = drive.initial;
    for (const auto& ramp : drive.edges) {
      double half = ramp.slew / 1.2;
      points.push_back({ramp.at - half, level(value)});
      value = 1 - value;
      points.push_back({ramp.at + half, level(value)});
    }
  }
  for (size_t i = 1; i < points.size(); ++i)
    if (!(points[i].first > points[i - 1].first))
      throw Error("a drive's ramps overlap or start before 0 (corner " + std::to_string(i) + " at " +
                  number(points[i].first) + " s)");
  return points;
}

Settling settling_deck(const CellModel& cell, const State& state, double load, const std::string& purpose) {
  auto sequence = settle_sequence(cell, state);
  Settling settling;
  settling.deck.purpose = purpose;
  for (const auto& pin : cell.inputs) settling.deck.drives[pin].initial = sequence.start.at(pin);
  for (const auto& [pin, at] : sequence.edges) settling.deck.drives[pin].edges.push_back({at, 50e-12});
  for (const auto& output : cell.outputs) settling.deck.loads[output.pin] = load;
  settling.stop = sequence.stop;
  return settling;
}

std::string source_line(const std::string& pin, const Drive& drive, double vdd) {
  std::string line = "v_" + node(pin) + " " + node(pin) + " 0 ";
  if (!drive.switching()) return line + (drive.initial ? number(vdd) : "0");
  line += "pwl(";
  bool first = true;
  for (const auto& [time, volts] : pwl_points(drive, vdd)) {
    line += (first ? "" : " ") + number(time) + " " + number(volts);
    first = false;
  }
  return line + ")";
}

std::vector<std::string> alter_commands(const std::map<std::string, Drive>& drives,
                                        const std::map<std::string, double>& loads, double vdd) {
  std::vector<std::string> commands;
  for (const auto& [pin, drive] : drives) {
    if (!drive.switching()) continue;
    std::string text = "@v_" + node(pin) + "[pwl] = [";
    for (const auto& [time, volts] : pwl_points(drive, vdd)) text += " " + number(time) + " " + number(volts);
    commands.push_back(text + " ]");
  }
  for (const auto& [pin, farads] : loads) commands.push_back("c_" + node(pin) + " = " + number(farads));
  return commands;
}

namespace {

std::map<std::string, std::string> common_fields(const Context& context, const std::string& purpose) {
  const auto& cell = *context.cell;
  std::string ports;
  for (const auto& port : cell.ports) ports += (ports.empty() ? "" : " ") + node(port);
  return {
      {"purpose", purpose},
      {"cell", cell.name},
      {"corner", context.corner->name},
      {"model_lib", context.kit->model_lib.string()},
      {"section", context.corner->section},
      {"subckt", context.subckt},
      {"vdd", number(context.corner->vdd)},
      {"temp", number(context.corner->temp)},
      {"power_pin", node(cell.power_pin)},
      {"ground_pin", node(cell.ground_pin)},
      {"ports", ports},
  };
}

}  // namespace

std::string render_transient(const Context& context, const Deck& deck) {
  auto fields = common_fields(context, deck.purpose);
  std::string sources, loads, initial, save;
  double vdd = context.corner->vdd;
  for (const auto& pin : context.cell->inputs) {
    auto found = deck.drives.find(pin);
    if (found == deck.drives.end()) throw Error(deck.purpose + ": input " + pin + " has no drive");
    sources += source_line(pin, found->second, vdd) + "\n";
  }
  for (const auto& output : context.cell->outputs) {
    auto found = deck.loads.find(output.pin);
    if (found == deck.loads.end()) throw Error(deck.purpose + ": output " + output.pin + " has no load");
    loads += "c_" + node(output.pin) + " " + node(output.pin) + " 0 " + number(found->second) + "\n";
  }
  if (!deck.initial.empty()) {
    initial = ".ic";
    for (const auto& [name, volts] : deck.initial) initial += " v(" + name + ")=" + number(volts);
  }
  if (!deck.saves.empty()) {
    save = ".save";
    for (const auto& name : deck.saves) save += " " + name;
  }
  fields["options"] = context.options;
  fields["sources"] = sources;
  fields["loads"] = loads;
  fields["initial"] = initial;
  fields["save"] = save;
  return render_template(load_template(context.decks_dir, "transient"), fields, "decks/transient.sp");
}

std::string render_operating_point(const Context& context, const std::string& purpose, const Vector& inputs,
                                   const std::map<std::string, double>& nodeset, const std::string& options) {
  auto fields = common_fields(context, purpose);
  std::string sources, nodes;
  for (const auto& pin : context.cell->inputs) {
    Drive drive;
    drive.initial = inputs.at(pin);
    sources += source_line(pin, drive, context.corner->vdd) + "\n";
  }
  if (!nodeset.empty()) {
    nodes = ".nodeset";
    for (const auto& [name, volts] : nodeset) nodes += " v(" + name + ")=" + number(volts);
  }
  fields["options"] = options;
  fields["sources"] = sources;
  fields["nodeset"] = nodes;
  return render_template(load_template(context.decks_dir, "operating_point"), fields, "decks/operating_point.sp");
}

}  // namespace fl::charz
