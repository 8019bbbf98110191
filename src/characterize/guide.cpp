#include "characterize/guide.hpp"

#include <cctype>
#include <cmath>

#include "characterize/cell.hpp"
#include "liberty/parser.hpp"
#include "spice/digest.hpp"

namespace fl::charz {

namespace {

std::string location(const liberty::Group& group) { return group.file + ":" + std::to_string(group.line); }

}  // namespace

const liberty::Group& find_timing(const liberty::Group& pin, const std::string& related, const std::string& type,
                                  const std::string& when, const std::string& file) {
  for (const auto* timing : pin.groups("timing"))
    if (timing->simple("related_pin") == related && timing->simple("timing_type") == type &&
        timing->simple("when").value_or("") == when)
      return *timing;
  throw Error(file + ": pin " + pin.names.at(0) + " has no timing group " + type + " from " + related);
}

const liberty::Group& find_table(const liberty::Group& timing, const std::string& type, const std::string& file) {
  auto found = timing.groups(type);
  if (found.empty()) throw Error(file + ":" + std::to_string(timing.line) + ": timing group has no " + type);
  return *found.front();
}

double library_time_unit(const liberty::Group& library) {
  const auto* attribute = library.attribute("time_unit");
  if (!attribute) throw Error(location(library) + ": the library has no time_unit");
  std::string where = library.file + ":" + std::to_string(attribute->line);
  auto text = library.simple("time_unit");
  if (!text) throw Error(where + ": time_unit is not a simple attribute");

  size_t split = 0;
  while (split < text->size() && (std::isdigit(static_cast<unsigned char>((*text)[split])) || (*text)[split] == '.'))
    ++split;
  double count = 0;
  std::string suffix = text->substr(split);
  static const std::pair<const char*, double> units[] = {{"s", 1},     {"ms", 1e-3},  {"us", 1e-6},
                                                         {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
  if (liberty::parse_number(text->substr(0, split), count) && count > 0)
    for (const auto& [name, scale] : units)
      if (suffix == name) return count * scale;
  throw Error(where + ": time_unit \"" + *text + "\" is not a time");
}

std::optional<double> Guide::at(const std::string& table, const GridPoint& point) const {
  auto found = tables.find(table);
  if (found == tables.end()) return std::nullopt;
  return found->second.interpolate(point.first / time_unit, point.second / time_unit) * time_unit;
}

Guide read_guide(const std::filesystem::path& file, const std::string& cell_name, const Arcs& arcs) {
  liberty::Group library;
  try {
    library = liberty::parse_file(file);
  } catch (const liberty::Error& error) {
    throw Error(error.what());
  }
  const liberty::Group* cell = library.group("cell", cell_name);
  if (!cell) throw Error(file.string() + ": no cell " + cell_name);
  Guide guide;
  guide.file = file;
  guide.sha256 = spice::file_digest(file);
  guide.time_unit = library_time_unit(library);
  auto pin_of = [&](const std::string& name) -> const liberty::Group& {
    const auto* pin = cell->group("pin", name);
    if (!pin) throw Error(file.string() + ": cell " + cell_name + " has no pin " + name);
    return *pin;
  };

  for (const auto& arc : arcs.constraints) {
    const auto& timing = find_timing(pin_of(arc.constrained), arc.related, arc.timing_type, "", file.string());
    for (const auto& the_case : arc.cases) {
      std::string label = arc.label() + (the_case.constrained_to ? " rise" : " fall");
      if (guide.tables.count(label)) continue;
      const auto& table = find_table(timing, the_case.constrained_to ? "rise_constraint" : "fall_constraint", file.string());
      guide.tables[label] = liberty::read_table(table, &library);
    }
  }
  for (const auto& arc : arcs.pulses) {
    const auto& timing = find_timing(pin_of(arc.pin), arc.pin, "min_pulse_width", "", file.string());
    const auto& table = find_table(timing, arc.level ? "rise_constraint" : "fall_constraint", file.string());
    guide.tables[arc.label()] = liberty::read_table(table, &library);
  }
  return guide;
}

GuidedGuess guided_guess(double guide_at_point, const GridPoint& point,
                         const std::vector<std::pair<GridPoint, double>>& offsets,
                         const std::vector<double>& complete_axis_1, const std::vector<double>& complete_axis_2) {
  std::map<GridPoint, double> known(offsets.begin(), offsets.end());
  if (complete_axis_1.size() >= 2) {
    auto grid = first_guess(complete_axis_1, complete_axis_2, [&](size_t i, size_t j) -> std::optional<double> {
      auto found = known.find({complete_axis_1[i], complete_axis_2[j]});
      if (found == known.end()) return std::nullopt;
      return found->second;
    }, point);
    if (grid) return {guide_at_point + grid->value, grid->quadratic ? "guide quadratic" : "guide linear"};
  }
  if (auto near = nearest_value(offsets, point)) return {guide_at_point + *near, "guide nearest"};
  return {guide_at_point, "guide"};
}

}  // namespace fl::charz
