#include "aging/aged_netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <utility>

#include "version.hpp"

namespace fl::aging {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

struct Word {
  std::string text;
  std::size_t at = 0;
};

std::vector<Word> split(const std::string& text) {
  std::vector<Word> words;
  std::size_t i = 0;
  while (i < text.size()) {
    while (i < text.size() && std::isspace(static_cast<unsigned char>(text[i]))) ++i;
    if (i == text.size()) break;
    std::size_t start = i;
    while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) ++i;
    words.push_back({text.substr(start, i - start), start});
  }
  return words;
}

// one SPICE statement with its continuation lines joined
struct Statement {
  std::vector<std::string> lines;
  std::string text;
  bool comment = false;
};

std::vector<Statement> statements(const kit::Subcircuit& subckt) {
  std::vector<Statement> result;
  std::istringstream in(subckt.text);
  std::string line;
  int last = -1;
  while (std::getline(in, line)) {
    auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '*') {
      result.push_back({{line}, "", true});
      continue;
    }
    if (line[first] == '+') {
      if (last < 0) throw AgedNetlistError(subckt.name + ": continuation line before any statement");
      result[last].lines.push_back(line);
      result[last].text += " " + line.substr(first + 1);
      continue;
    }
    result.push_back({{line}, line, false});
    last = static_cast<int>(result.size()) - 1;
  }
  return result;
}

// the words before the parameters, which are the instance name, its nodes and the subcircuit it calls
std::size_t head_length(const std::vector<Word>& words) {
  for (std::size_t i = 0; i < words.size(); ++i) {
    if (lower(words[i].text) == "params:") return i;
    auto equals = words[i].text.find('=');
    if (equals == 0) return i == 0 ? 0 : i - 1;
    if (equals != std::string::npos) return i;
  }
  return words.size();
}

std::string volts(double value) {
  if (value == 0) return "0";
  std::ostringstream text;
  text << std::setprecision(12) << value;
  return text.str();
}

bool is_sha256(const std::string& text) {
  return text.size() == 64 && std::all_of(text.begin(), text.end(), [](unsigned char c) {
           return std::isdigit(c) || (c >= 'a' && c <= 'f');
         });
}

}  // namespace

std::string fixed_source_subcircuit(const kit::Subcircuit& subckt, const CellShifts& shifts,
                                    const std::string& nmos_device, const std::string& pmos_device) {
  const std::string& cell = subckt.name;
  if (nmos_device.empty() || pmos_device.empty() || lower(nmos_device) == lower(pmos_device))
    throw AgedNetlistError(cell + ": the kit's nMOS '" + nmos_device + "' and pMOS '" + pmos_device +
                           "' must be two different devices");

  auto parts = statements(subckt);
  std::vector<std::size_t> body;
  for (std::size_t i = 0; i < parts.size(); ++i)
    if (!parts[i].comment) body.push_back(i);
  if (body.size() < 2) throw AgedNetlistError(cell + ": no .subckt ... .ends text");
  auto header = split(parts[body.front()].text);
  if (header.size() < 2 || lower(header[0].text) != ".subckt" || header[1].text != cell)
    throw AgedNetlistError(cell + ": the text does not open with .subckt " + cell);
  if (lower(split(parts[body.back()].text)[0].text) != ".ends")
    throw AgedNetlistError(cell + ": the text does not close with .ends");

  // names already in use
  std::set<std::string> taken;
  for (std::size_t i : body)
    for (const auto& word : split(parts[i].text)) taken.insert(lower(word.text));

  std::set<std::string> instances, added;
  auto claim = [&](const std::string& name, const std::string& transistor) {
    if (taken.count(lower(name)) || !added.insert(lower(name)).second)
      throw AgedNetlistError(cell + " " + transistor + ": the name " + name + " for its gate source is already in use");
  };

  std::ostringstream out;
  for (std::size_t i = 0; i < parts.size(); ++i) {
    const auto& part = parts[i];
    bool inner = !part.comment && i != body.front() && i != body.back();
    char kind = inner ? std::tolower(static_cast<unsigned char>(split(part.text)[0].text[0])) : ' ';
    if (kind == '.' && lower(split(part.text)[0].text) == ".subckt")
      throw AgedNetlistError(cell + ": nested " + part.text);
    if (kind == 'm')
      throw AgedNetlistError(cell + " " + split(part.text)[0].text +
                             ": a MOSFET element, but the kit's transistors are subcircuit instances");
    if (kind != 'x') {
      for (const auto& line : part.lines) out << line << '\n';
      continue;
    }

    auto words = split(part.text);
    std::size_t head = head_length(words);
    const std::string& name = words[0].text;
    if (head < 2) throw AgedNetlistError(cell + " " + name + ": no device name");
    const std::string& device = words[head - 1].text;
    std::string device_kind;
    if (lower(device) == lower(nmos_device))
      device_kind = "nmos";
    else if (lower(device) == lower(pmos_device))
      device_kind = "pmos";
    else
      throw AgedNetlistError(cell + " " + name + ": device " + device + " is neither the kit's nMOS " + nmos_device +
                             " nor its pMOS " + pmos_device);
    if (head != 6)
      throw AgedNetlistError(cell + " " + name + ": " + std::to_string(head - 2) +
                             " nodes, not drain, gate, source and bulk");
    if (!instances.insert(lower(name)).second) throw AgedNetlistError(cell + ": transistor " + name + " twice");

    auto found = shifts.transistors.find(name);
    if (found == shifts.transistors.end())
      throw AgedNetlistError(cell + " " + name + ": no entry in dvth.json");
    const auto& shift = found->second;
    if (shift.kind != device_kind)
      throw AgedNetlistError(cell + " " + name + ": dvth.json says " + shift.kind + " but the netlist has " +
                             device_kind + " " + device);
    if (!std::isfinite(shift.shift_v)) throw AgedNetlistError(cell + " " + name + ": shift is not a number");

    std::string gate_node = "aged_gate_" + name;
    std::string source = "Vaged_" + name;
    claim(gate_node, name);
    claim(source, name);

    // V(device gate) - V(gate net) = offset
    double offset = device_kind == "nmos" ? -shift.shift_v : shift.shift_v;
    out << source << ' ' << gate_node << ' ' << words[2].text << " DC " << volts(offset) << '\n';
    out << name << ' ' << words[1].text << ' ' << gate_node << ' ' << words[3].text << ' ' << words[4].text << ' '
        << device;
    if (head < words.size()) out << ' ' << part.text.substr(words[head].at);
    out << '\n';
  }

  for (const auto& [name, shift] : shifts.transistors)
    if (!instances.count(lower(name)))
      throw AgedNetlistError(cell + " " + name + ": in dvth.json but not in the netlist");
  return out.str();
}

void write_aged_netlists(const kit::Kit& kit, const Dvth& dvth, const std::vector<std::string>& cells,
                         const fs::path& dir) {
  if (cells.empty()) throw AgedNetlistError("no cells to write aged netlists for");
  if (!is_sha256(dvth.sha256))
    throw AgedNetlistError(dvth.file.string() + ": no SHA-256 of dvth.json to name in the aged netlists");
  if (dvth.kit != kit.name)
    throw AgedNetlistError(dvth.file.string() + ": shifts for kit " + dvth.kit + ", not " + kit.name);

  // all cells first, so that a refused cell leaves no file behind
  std::vector<std::pair<fs::path, std::string>> files;
  for (const auto& cell : cells) {
    std::string text = "* " + cell + " with fixed BTI gate sources, generated by forecastlib " + kVersion +
                       " from dvth.json sha256 " + dvth.sha256 + ", not to be edited\n";
    text += fixed_source_subcircuit(kit::find_subcircuit(kit.netlist, cell), dvth.cell(cell), kit.nmos.name,
                                    kit.pmos.name);
    files.emplace_back(dir / (cell + ".sp"), std::move(text));
  }

  fs::create_directories(dir);
  for (const auto& [file, text] : files) {
    auto partial = file;
    partial += ".partial";
    {
      std::ofstream out(partial, std::ios::binary);
      out << text;
      out.flush();
      if (!out) {
        std::error_code ignored;
        fs::remove(partial, ignored);
        throw AgedNetlistError(partial.string() + ": cannot write");
      }
    }
    fs::rename(partial, file);
  }
}

}  // namespace fl::aging
