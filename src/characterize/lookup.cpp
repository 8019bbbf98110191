#include "characterize/lookup.hpp"

#include <cctype>

#include "characterize/cell.hpp"
#include "liberty/parser.hpp"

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

}  // namespace fl::charz
