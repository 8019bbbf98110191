#include "aging/ensemble.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <set>

namespace fl::aging {

namespace {

const std::vector<std::string> kColumns{"id",           "device",       "depth_nm", "trap_level_ev",
                                        "relaxation_ev", "curvature_ratio", "shift_mv"};

std::string trimmed(const std::string& text) {
  auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> fields_of(const std::string& line) {
  std::vector<std::string> fields;
  std::size_t start = 0;
  while (true) {
    auto comma = line.find(',', start);
    fields.push_back(trimmed(line.substr(start, comma - start)));
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return fields;
}

double number(const std::string& text, const std::string& column, const std::string& where) {
  double value = 0;
  auto end = text.data() + text.size();
  auto [stop, status] = std::from_chars(text.data(), end, value);
  if (text.empty() || status != std::errc() || stop != end || !std::isfinite(value))
    throw Error(where + ": " + column + " '" + text + "' is not a number");
  return value;
}

int integer(const std::string& text, const std::string& column, const std::string& where) {
  int value = 0;
  auto end = text.data() + text.size();
  auto [stop, status] = std::from_chars(text.data(), end, value);
  if (text.empty() || status != std::errc() || stop != end)
    throw Error(where + ": " + column + " '" + text + "' is not an integer");
  return value;
}

// "# tau0_s = 1e-13" is data; the caller treats every other "#" line as a comment
bool tau0_line(const std::string& line, std::string& value) {
  auto text = trimmed(line.substr(1));
  const std::string key = "tau0_s";
  if (text.compare(0, key.size(), key) != 0) return false;
  auto rest = trimmed(text.substr(key.size()));
  if (rest.empty() || rest[0] != '=') return false;
  value = trimmed(rest.substr(1));
  return true;
}

}  // namespace

std::string kind_name(Kind kind) { return kind == Kind::Nmos ? "nmos" : "pmos"; }

std::vector<Defect> Ensemble::of(Kind kind) const {
  std::vector<Defect> selected;
  std::copy_if(defects.begin(), defects.end(), std::back_inserter(selected),
               [kind](const Defect& defect) { return defect.kind == kind; });
  return selected;
}

Ensemble read_ensemble(const std::filesystem::path& file) {
  const std::string name = file.string();
  std::ifstream in(file);
  if (!in) throw Error(name + ": cannot open the defect ensemble");

  Ensemble ensemble;
  ensemble.file = file;
  bool have_tau0 = false;
  std::map<std::string, std::size_t> column;   // name -> field index
  std::size_t width = 0;
  std::set<int> ids;

  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    const std::string where = name + ":" + std::to_string(line_number);
    auto text = trimmed(line);
    if (text.empty()) continue;

    // comments and tau0
    if (text[0] == '#') {
      std::string value;
      if (!tau0_line(text, value)) continue;
      if (have_tau0) throw Error(where + ": tau0_s given twice");
      if (!column.empty()) throw Error(where + ": tau0_s must come before the header row");
      ensemble.tau0_s = number(value, "tau0_s", where);
      if (ensemble.tau0_s <= 0) throw Error(where + ": tau0_s must be positive, not " + value);
      have_tau0 = true;
      continue;
    }

    // header row
    auto fields = fields_of(text);
    if (column.empty()) {
      if (!have_tau0) throw Error(where + ": no '# tau0_s = VALUE' line ahead of the header row");
      for (std::size_t i = 0; i < fields.size(); ++i) {
        if (std::find(kColumns.begin(), kColumns.end(), fields[i]) == kColumns.end())
          throw Error(where + ": unknown column '" + fields[i] + "'");
        if (!column.emplace(fields[i], i).second) throw Error(where + ": column '" + fields[i] + "' given twice");
      }
      for (const auto& wanted : kColumns)
        if (!column.count(wanted)) throw Error(where + ": missing column '" + wanted + "'");
      width = fields.size();
      continue;
    }

    // one defect
    if (fields.size() != width)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields, the header has " + std::to_string(width));
    auto field = [&](const std::string& key) -> const std::string& { return fields[column.at(key)]; };
    Defect defect;
    defect.id = integer(field("id"), "id", where);
    if (!ids.insert(defect.id).second) throw Error(where + ": defect id " + field("id") + " given twice");
    if (field("device") == "nmos")
      defect.kind = Kind::Nmos;
    else if (field("device") == "pmos")
      defect.kind = Kind::Pmos;
    else
      throw Error(where + ": unknown device '" + field("device") + "' (nmos or pmos)");
    defect.depth_nm = number(field("depth_nm"), "depth_nm", where);
    defect.trap_level_ev = number(field("trap_level_ev"), "trap_level_ev", where);
    defect.relaxation_ev = number(field("relaxation_ev"), "relaxation_ev", where);
    defect.curvature_ratio = number(field("curvature_ratio"), "curvature_ratio", where);
    defect.shift_mv = number(field("shift_mv"), "shift_mv", where);
    if (defect.depth_nm < 0) throw Error(where + ": depth_nm " + field("depth_nm") + " is negative");
    if (defect.relaxation_ev <= 0)
      throw Error(where + ": relaxation_ev " + field("relaxation_ev") + " is not positive");
    if (defect.curvature_ratio <= 0)
      throw Error(where + ": curvature_ratio " + field("curvature_ratio") + " is not positive");
    ensemble.defects.push_back(defect);
  }
  if (in.bad()) throw Error(name + ":" + std::to_string(line_number + 1) + ": read error");

  const std::string end = name + ":" + std::to_string(std::max(line_number, 1));
  if (!have_tau0) throw Error(end + ": no '# tau0_s = VALUE' line");
  if (column.empty()) throw Error(end + ": no header row");
  if (ensemble.defects.empty()) throw Error(end + ": no defects");
  return ensemble;
}

}  // namespace fl::aging
