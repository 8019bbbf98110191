#include "aging/dvth.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "spice/digest.hpp"

namespace fl::aging {

using nlohmann::json;

const CellShifts& Dvth::cell(const std::string& name) const {
  auto found = cells.find(name);
  if (found == cells.end()) throw DvthError(file.string() + ": no shifts for cell " + name);
  return found->second;
}

namespace {

template <typename T>
T field(const json& object, const std::string& key, const std::string& where) {
  if (!object.is_object() || !object.contains(key)) throw DvthError(where + ": no field '" + key + "'");
  try {
    return object.at(key).get<T>();
  } catch (const json::exception&) {
    throw DvthError(where + ": field '" + key + "' has the wrong type");
  }
}

double volts(const json& value, const std::string& where) {
  if (!value.is_number()) throw DvthError(where + ": not a number");
  double number = value.get<double>();
  if (!std::isfinite(number) || std::fabs(number) > 1.0) throw DvthError(where + ": shift out of range");
  return number;
}

}  // namespace

Dvth read_dvth(const std::filesystem::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw DvthError(file.string() + ": cannot read");
  std::stringstream text;
  text << in.rdbuf();

  json root;
  try {
    root = json::parse(text.str());
  } catch (const json::parse_error& error) {
    throw DvthError(file.string() + ": " + error.what());
  }
  std::string where = file.string();
  Dvth dvth;
  dvth.file = file;
  dvth.sha256 = spice::sha256_hex(text.str());
  dvth.kit = field<std::string>(root, "kit", where);
  dvth.corner = field<std::string>(root, "corner", where);
  dvth.aged_corner = field<std::string>(root, "aged_corner", where);
  auto profile = field<json>(root, "profile", where);
  dvth.profile_file = field<std::string>(profile, "file", where + " profile");
  dvth.profile_sha256 = field<std::string>(profile, "sha256", where + " profile");
  auto ensemble = field<json>(root, "ensemble", where);
  dvth.ensemble_file = field<std::string>(ensemble, "file", where + " ensemble");
  dvth.ensemble_sha256 = field<std::string>(ensemble, "sha256", where + " ensemble");
  dvth.table_size = field<int>(root, "table_size", where);
  dvth.segments = field<std::vector<std::string>>(root, "segments", where);

  auto cells = field<json>(root, "cells", where);
  if (!cells.is_object() || cells.empty()) throw DvthError(where + ": no cells");
  for (const auto& [cell_name, cell] : cells.items()) {
    std::string at = where + " cell " + cell_name;
    CellShifts shifts;
    shifts.stored = field<std::string>(cell, "stored", at);
    auto transistors = field<json>(cell, "transistors", at);
    if (!transistors.is_object() || transistors.empty()) throw DvthError(at + ": no transistors");
    for (const auto& [name, entry] : transistors.items()) {
      std::string here = at + " transistor " + name;
      TransistorShift shift;
      shift.kind = field<std::string>(entry, "kind", here);
      if (shift.kind != "nmos" && shift.kind != "pmos") throw DvthError(here + ": kind '" + shift.kind + "'");
      shift.shift_v = volts(field<json>(entry, "shift_v", here), here + " shift_v");
      for (const auto& value : field<json>(entry, "segment_shifts_v", here))
        shift.segment_shifts_v.push_back(volts(value, here + " segment_shifts_v"));
      if (shift.segment_shifts_v.size() != dvth.segments.size())
        throw DvthError(here + ": " + std::to_string(shift.segment_shifts_v.size()) + " segment shifts for " +
                        std::to_string(dvth.segments.size()) + " segments");
      shifts.transistors[name] = shift;
    }
    dvth.cells[cell_name] = shifts;
  }
  return dvth;
}

void write_dvth(const Dvth& dvth, const std::filesystem::path& file) {
  json cells = json::object();
  for (const auto& [cell_name, cell] : dvth.cells) {
    json transistors = json::object();
    for (const auto& [name, shift] : cell.transistors)
      transistors[name] = {{"kind", shift.kind}, {"shift_v", shift.shift_v}, {"segment_shifts_v", shift.segment_shifts_v}};
    cells[cell_name] = {{"stored", cell.stored}, {"transistors", transistors}};
  }
  json root = {
      {"kit", dvth.kit},
      {"corner", dvth.corner},
      {"aged_corner", dvth.aged_corner},
      {"profile", {{"file", dvth.profile_file}, {"sha256", dvth.profile_sha256}}},
      {"ensemble", {{"file", dvth.ensemble_file}, {"sha256", dvth.ensemble_sha256}}},
      {"table_size", dvth.table_size},
      {"segments", dvth.segments},
      {"cells", cells},
  };

  if (file.has_parent_path()) std::filesystem::create_directories(file.parent_path());
  auto partial = file;
  partial += ".partial";
  {
    std::ofstream out(partial);
    out << root.dump(1) << '\n';
    if (!out) throw DvthError(partial.string() + ": cannot write");
  }
  std::filesystem::rename(partial, file);
}

}  // namespace fl::aging
