#include "characterize/aged.hpp"

#include <algorithm>
#include <set>
#include <sstream>

#include "characterize/cell.hpp"
#include "characterize/deck.hpp"

namespace fl::charz {

namespace {

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> parts;
  for (std::string part; stream >> part;) parts.push_back(part);
  return parts;
}

// continuation lines joined, comments dropped
std::vector<std::string> logical_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    auto start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] == '*') continue;
    if (line[start] == '+' && !lines.empty()) {
      lines.back() += " " + line.substr(start + 1);
      continue;
    }
    lines.push_back(line);
  }
  return lines;
}

std::string source_name(const std::string& transistor) { return "vage_" + node(transistor); }
std::string gate_node(const std::string& transistor) { return "gage_" + node(transistor); }

}  // namespace

std::vector<Transistor> transistors(const std::string& subckt_text, const kit::Kit& kit) {
  std::vector<Transistor> found;
  for (const auto& line : logical_lines(subckt_text)) {
    auto parts = words(line);
    if (parts.empty() || (parts[0][0] != 'X' && parts[0][0] != 'x')) continue;
    if (parts.size() < 6) throw Error("subcircuit line '" + line + "' is too short for a transistor");
    const std::string& device = parts[5];
    std::string kind = device == kit.nmos.name ? "nmos" : device == kit.pmos.name ? "pmos" : "";
    if (kind.empty()) throw Error("instance " + parts[0] + " is a " + device + ", not a " + kit.nmos.name + " or " + kit.pmos.name);
    found.push_back({parts[0], parts[1], parts[2], parts[3], parts[4], kind});
  }
  if (found.empty()) throw Error("subcircuit holds no transistor");
  return found;
}

CallbackCell callback_subcircuit(const std::string& subckt_text, const kit::Kit& kit, const aging::CellShifts& shifts,
                                 const std::string& dvth_digest) {
  auto devices = transistors(subckt_text, kit);
  std::set<std::string> names;
  for (const auto& device : devices) {
    names.insert(device.name);
    auto entry = shifts.transistors.find(device.name);
    if (entry == shifts.transistors.end()) throw Error("no shift for transistor " + device.name);
    if (entry->second.kind != device.kind)
      throw Error("transistor " + device.name + " is a " + device.kind + " but its shift is for a " + entry->second.kind);
  }
  for (const auto& [name, shift] : shifts.transistors)
    if (!names.count(name)) throw Error("shift for transistor " + name + ", which the subcircuit lacks");

  CallbackCell cell;
  cell.external.digest = dvth_digest;
  std::ostringstream out;
  for (const auto& line : logical_lines(subckt_text)) {
    auto parts = words(line);
    bool device = !parts.empty() && (parts[0][0] == 'X' || parts[0][0] == 'x') && names.count(parts[0]);
    if (!device) {
      if (!parts.empty() && node(parts[0]) == ".ends") out << "* gate sources answered through GetVSRCData\n";
      out << line << '\n';
      continue;
    }
    // the source runs from the gate net to the device's gate, so the device sees V(gate) minus its value
    const auto& name = parts[0];
    double shift = shifts.transistors.at(name).shift_v;
    bool pmos = shifts.transistors.at(name).kind == "pmos";
    cell.external.values["v.xdut." + source_name(name)] = pmos ? -shift : shift;
    out << source_name(name) << ' ' << parts[2] << ' ' << gate_node(name) << " dc 0 external\n";
    parts[2] = gate_node(name);
    for (size_t i = 0; i < parts.size(); ++i) out << (i ? " " : "") << parts[i];
    out << '\n';
  }
  cell.subckt = out.str();
  return cell;
}

}  // namespace fl::charz
