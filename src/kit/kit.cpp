#include "kit/kit.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <toml++/toml.hpp>

namespace fl::kit {

namespace fs = std::filesystem;

namespace {

std::string where(const fs::path& file, const toml::source_region& region) {
  return file.string() + ":" + std::to_string(region.begin.line);
}

std::string need_string(const toml::table& table, const std::string& key, const fs::path& file) {
  auto node = table.get(key);
  if (!node) throw Error(where(file, table.source()) + ": missing key '" + key + "'");
  auto value = node->value<std::string>();
  if (!value) throw Error(where(file, node->source()) + ": '" + key + "' must be a string");
  return *value;
}

double need_number(const toml::table& table, const std::string& key, const fs::path& file) {
  auto node = table.get(key);
  if (!node) throw Error(where(file, table.source()) + ": missing key '" + key + "'");
  auto value = node->value<double>();
  if (!value) throw Error(where(file, node->source()) + ": '" + key + "' must be a number");
  return *value;
}

const toml::table& need_table(const toml::table& table, const std::string& key, const fs::path& file) {
  auto node = table.get(key);
  if (!node || !node->is_table())
    throw Error(where(file, table.source()) + ": missing table [" + key + "]");
  return *node->as_table();
}

Device read_device(const toml::table& devices, const std::string& kind, const fs::path& file) {
  const auto& table = need_table(devices, kind, file);
  return Device{need_string(table, "name", file), need_number(table, "tox_nm", file)};
}

}  // namespace

const Corner& Kit::corner(const std::string& wanted) const {
  for (const auto& corner : corners)
    if (corner.name == wanted) return corner;
  std::string known;
  for (const auto& corner : corners) known += (known.empty() ? "" : ", ") + corner.name;
  throw Error(description.string() + ": no corner '" + wanted + "' (known: " + known + ")");
}

std::string expand_env(const std::string& text) {
  std::string out;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      out += text[i];
      continue;
    }
    size_t start = i + 1;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) ++start;
    size_t end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    std::string name = text.substr(start, end - start);
    if (name.empty()) throw Error("empty variable name in '" + text + "'");
    if (braced) {
      if (end >= text.size() || text[end] != '}') throw Error("unclosed ${ in '" + text + "'");
      ++end;
    }
    const char* value = std::getenv(name.c_str());
    if (!value) throw Error("environment variable " + name + " is not set (needed by '" + text + "')");
    out += value;
    i = end - 1;
  }
  return out;
}

std::vector<std::string> known_kits(const fs::path& kits_dir) {
  std::vector<std::string> names;
  if (fs::is_directory(kits_dir))
    for (const auto& entry : fs::directory_iterator(kits_dir))
      if (entry.path().extension() == ".toml") names.push_back(entry.path().stem().string());
  std::sort(names.begin(), names.end());
  return names;
}

Kit load(const std::string& name, const fs::path& kits_dir) {
  auto names = known_kits(kits_dir);
  if (std::find(names.begin(), names.end(), name) == names.end()) {
    std::string known;
    for (const auto& each : names) known += (known.empty() ? "" : ", ") + each;
    throw Error("unknown kit '" + name + "' (known kits in " + kits_dir.string() + ": " +
                (known.empty() ? "none" : known) + ")");
  }
  return load_file(kits_dir / (name + ".toml"));
}

Kit load_file(const fs::path& file) {
  if (!fs::exists(file)) throw Error(file.string() + ": no such kit description");
  toml::table top;
  try {
    top = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw Error(file.string() + ":" + std::to_string(error.source().begin.line) + ": " +
                std::string(error.description()));
  }

  Kit kit;
  kit.description = file;
  kit.name = need_string(top, "name", file);
  if (kit.name != file.stem().string())
    throw Error(where(file, top.source()) + ": name '" + kit.name + "' differs from the file name");
  kit.pdk = need_string(top, "pdk", file);
  try {
    kit.root = expand_env(need_string(top, "root", file));
  } catch (const Error& error) {
    throw Error(file.string() + ": root: " + error.what());
  }
  auto in_kit = [&](const std::string& key) { return kit.root / need_string(top, key, file); };
  kit.spiceinit = in_kit("spiceinit");
  kit.model_lib = in_kit("model_lib");
  kit.netlist = in_kit("netlist");
  kit.verilog = in_kit("verilog");
  kit.lef = in_kit("lef");
  kit.cells = file.parent_path().parent_path() / need_string(top, "cells", file);
  kit.power_pin = need_string(top, "power_pin", file);
  kit.ground_pin = need_string(top, "ground_pin", file);
  kit.delay_template = need_string(top, "delay_template", file);
  kit.constraint_template = need_string(top, "constraint_template", file);

  auto paths = top.get("sourcepath");
  if (!paths || !paths->is_array()) throw Error(where(file, top.source()) + ": missing array 'sourcepath'");
  for (const auto& entry : *paths->as_array()) {
    auto text = entry.value<std::string>();
    if (!text) throw Error(where(file, entry.source()) + ": sourcepath entries must be strings");
    kit.sourcepath.push_back(kit.root / *text);
  }

  const auto& devices = need_table(top, "devices", file);
  kit.nmos = read_device(devices, "nmos", file);
  kit.pmos = read_device(devices, "pmos", file);

  auto corners = top.get("corner");
  if (!corners || !corners->is_array_of_tables())
    throw Error(where(file, top.source()) + ": no [[corner]] tables");
  for (const auto& entry : *corners->as_array()) {
    const auto& table = *entry.as_table();
    Corner corner;
    corner.name = need_string(table, "name", file);
    corner.process = need_string(table, "process", file);
    corner.section = need_string(table, "section", file);
    corner.vdd = need_number(table, "vdd", file);
    corner.temp = need_number(table, "temp", file);
    corner.liberty = kit.root / need_string(table, "liberty", file);
    if (corner.vdd <= 0) throw Error(where(file, table.source()) + ": vdd must be positive");
    kit.corners.push_back(corner);
  }
  return kit;
}

Subcircuit find_subcircuit(const fs::path& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw Error(netlist.string() + ": cannot open the cell netlist");
  std::string line;
  int number = 0;
  Subcircuit found;
  bool inside = false;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string first, second;
    words >> first >> second;
    std::string lower = first;
    std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
    if (!inside && lower == ".subckt" && second == cell) {
      inside = true;
      found.name = cell;
      found.line = number;
      std::string port;
      while (words >> port) {
        if (port.find('=') != std::string::npos) break;
        found.ports.push_back(port);
      }
    }
    if (inside) {
      found.text += line + "\n";
      if (lower == ".ends") return found;
    }
  }
  if (inside) throw Error(netlist.string() + ":" + std::to_string(found.line) + ": .subckt " + cell + " has no .ends");
  throw Error(netlist.string() + ": no .subckt " + cell);
}

std::pair<double, double> lef_size(const fs::path& lef, const std::string& macro) {
  std::ifstream in(lef);
  if (!in) throw Error(lef.string() + ": cannot open the LEF");
  std::string line;
  int number = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string keyword;
    words >> keyword;
    if (keyword == "MACRO") {
      std::string name;
      words >> name;
      inside = name == macro;
    } else if (inside && keyword == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(words >> width >> by >> height) || by != "BY")
        throw Error(lef.string() + ":" + std::to_string(number) + ": garbled SIZE of " + macro);
      return {width, height};
    } else if (inside && keyword == "END") {
      std::string name;
      words >> name;
      if (name == macro) break;
    }
  }
  throw Error(lef.string() + ": no SIZE for MACRO " + macro);
}

}  // namespace fl::kit
