#include "characterize/header.hpp"

#include <cmath>

#include "characterize/cell.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace fl::charz {

namespace {

const char* kCopied[] = {
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit", "nom_process", "nom_temperature", "nom_voltage", "input_threshold_pct_rise",
    "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "default_max_transition"};

std::string where(const liberty::Group& group) { return group.file + ":" + std::to_string(group.line); }

double unit_scale(const std::string& text, const std::string& base, const std::string& origin) {
  // "1ns", "1pW", "1uA"
  size_t split = 0;
  while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.')) ++split;
  double count = 0;
  if (!liberty::parse_number(text.substr(0, split), count))
    throw Error(origin + ": unit \"" + text + "\" has no number");
  std::string suffix = text.substr(split);
  if (suffix.size() < base.size() || suffix.compare(suffix.size() - base.size(), base.size(), base) != 0)
    throw Error(origin + ": unit \"" + text + "\" is not in " + base);
  std::string prefix = suffix.substr(0, suffix.size() - base.size());
  static const std::pair<const char*, double> prefixes[] = {{"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9},
                                                            {"p", 1e-12}, {"f", 1e-15}, {"k", 1e3}};
  for (const auto& [name, scale] : prefixes)
    if (prefix == name) return count * scale;
  throw Error(origin + ": unit \"" + text + "\" has an unknown prefix");
}

}  // namespace

KitHeader read_kit_header(const kit::Kit& kit, const kit::Corner& corner) {
  KitHeader header;
  header.file = corner.liberty;
  auto source = liberty::parse_file(corner.liberty);
  if (source.type != "library") throw Error(where(source) + ": the kit's Liberty is not a library group");

  header.library.type = "library";
  for (const char* name : kCopied) {
    const auto* attribute = source.attribute(name);
    if (!attribute) throw Error(where(source) + ": the kit's library has no " + name);
    header.library.children.push_back(*attribute);
  }
  const auto* conditions = source.groups("operating_conditions").empty() ? nullptr : source.groups("operating_conditions")[0];
  if (!conditions) throw Error(where(source) + ": the kit's library has no operating_conditions");
  header.library.children.push_back(*conditions);
  header.library.set_simple("default_operating_conditions", conditions->names.at(0), false);

  // the corner must be the one the kit's file describes
  double voltage = conditions->number("voltage"), temperature = conditions->number("temperature");
  if (std::abs(voltage - corner.vdd) > 1e-6 || std::abs(temperature - corner.temp) > 1e-6)
    throw Error(where(*conditions) + ": operating conditions differ from corner " + corner.name + " of " +
                kit.description.string());

  auto percent = [&](const char* name) { return source.number(name) / 100.0; };
  header.thresholds.input_rise = percent("input_threshold_pct_rise");
  header.thresholds.input_fall = percent("input_threshold_pct_fall");
  header.thresholds.output_rise = percent("output_threshold_pct_rise");
  header.thresholds.output_fall = percent("output_threshold_pct_fall");
  header.thresholds.lower_rise = percent("slew_lower_threshold_pct_rise");
  header.thresholds.upper_rise = percent("slew_upper_threshold_pct_rise");
  header.thresholds.lower_fall = percent("slew_lower_threshold_pct_fall");
  header.thresholds.upper_fall = percent("slew_upper_threshold_pct_fall");
  header.thresholds.derate = source.number("slew_derate_from_library");

  std::string origin = corner.liberty.string();
  header.time_unit = unit_scale(*source.simple("time_unit"), "s", origin);
  header.leakage_unit = unit_scale(*source.simple("leakage_power_unit"), "W", origin);
  double volt = unit_scale(*source.simple("voltage_unit"), "V", origin);
  const auto* load_unit = source.attribute("capacitive_load_unit");
  if (!load_unit || load_unit->values.size() != 2) throw Error(where(source) + ": garbled capacitive_load_unit");
  double count = 0;
  if (!liberty::parse_number(load_unit->values[0].text, count))
    throw Error(origin + ":" + std::to_string(load_unit->line) + ": garbled capacitive_load_unit");
  header.capacitance_unit = count * unit_scale("1" + load_unit->values[1].text, "f", origin + ":" + std::to_string(load_unit->line));
  header.energy_unit = volt * header.capacitance_unit;

  auto index = [&](const std::string& template_name, const char* which) {
    const liberty::Group* found = nullptr;
    for (const auto* group : source.groups("lu_table_template"))
      if (!group->names.empty() && group->names[0] == template_name) found = group;
    if (!found) throw Error(where(source) + ": the kit's library has no lu_table_template " + template_name);
    const auto* attribute = found->attribute(which);
    if (!attribute || attribute->values.size() != 1)
      throw Error(where(*found) + ": template " + template_name + " has no " + which);
    std::vector<double> values;
    std::string text = attribute->values[0].text;
    size_t start = 0;
    while (start <= text.size()) {
      size_t comma = text.find(',', start);
      std::string piece = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
      double value = 0;
      piece.erase(0, piece.find_first_not_of(" \t"));
      piece.erase(piece.find_last_not_of(" \t") + 1);
      if (!liberty::parse_number(piece, value))
        throw Error(found->file + ":" + std::to_string(attribute->line) + ": garbled " + which + " of " + template_name);
      values.push_back(value);
      if (comma == std::string::npos) break;
      start = comma + 1;
    }
    return values;
  };
  header.slews = index(kit.delay_template, "index_1");
  header.loads = index(kit.delay_template, "index_2");
  header.constraint_slews = index(kit.constraint_template, "index_1");
  return header;
}

liberty::Group library_header(const KitHeader& header, const kit::Kit& kit, const kit::Corner& corner,
                              const std::string& name) {
  liberty::Group library = header.library;
  library.names = {name};
  char volts[32];
  std::snprintf(volts, sizeof volts, "%.6g", corner.vdd);
  liberty::Attribute power{"voltage_map", {{kit.power_pin, false}, {volts, false}}, true, 0};
  liberty::Attribute ground{"voltage_map", {{kit.ground_pin, false}, {"0", false}}, true, 0};
  library.children.push_back(power);
  library.children.push_back(ground);
  return library;
}

}  // namespace fl::charz
