#include "characterize/windows.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <utility>

#include "characterize/cell.hpp"
#include "characterize/lookup.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace fl::charz {

namespace {

namespace fs = std::filesystem;

const std::pair<const char*, const char*> kPairs[] = {
    {"setup_rising", "hold_rising"},
    {"setup_falling", "hold_falling"},
    {"recovery_rising", "removal_rising"},
    {"recovery_falling", "removal_falling"},
    {"non_seq_setup_rising", "non_seq_hold_rising"},
    {"non_seq_setup_falling", "non_seq_hold_falling"}};

const char* const kKinds[] = {"rise_constraint", "fall_constraint"};

std::string location(const liberty::Group& group) { return group.file + ":" + std::to_string(group.line); }

// Index values are written with 6 significant digits, so two tables refined apart can carry
// the same point with a last digit rounded differently.
bool same_index(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); }

liberty::Group parse(const fs::path& file) {
  try {
    return liberty::parse_file(file);
  } catch (const liberty::Error& error) {
    throw Error(error.what());
  }
}

liberty::Table read(const liberty::Group& table_group, const liberty::Group& library) {
  try {
    return liberty::read_table(table_group, &library);
  } catch (const liberty::Error& error) {
    throw Error(error.what());
  }
}

// variable_1 and variable_2 of the table's template, empty when the library has none of that name
std::vector<std::string> variables(const liberty::Group& table_group, const liberty::Group& library) {
  std::vector<std::string> names;
  const auto* found = library.group("lu_table_template", table_group.names.front());
  if (!found) return names;
  for (const char* name : {"variable_1", "variable_2"})
    if (auto variable = found->simple(name)) names.push_back(*variable);
  return names;
}

int axes(const liberty::Table& table) { return table.index_1.empty() ? 0 : table.index_2.empty() ? 1 : 2; }

// positions in `a` and `b` of the values both hold; a table without the axis counts as one point
std::vector<std::pair<size_t, size_t>> shared(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.empty() && b.empty()) return {{0, 0}};
  std::vector<std::pair<size_t, size_t>> found;
  for (size_t i = 0; i < a.size(); ++i)
    for (size_t j = 0; j < b.size(); ++j)
      if (same_index(a[i], b[j])) {
        found.push_back({i, j});
        break;
      }
  return found;
}

std::vector<double> merged(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.empty() && b.empty()) return {0.0};
  std::vector<double> all = a;
  all.insert(all.end(), b.begin(), b.end());
  std::sort(all.begin(), all.end());
  std::vector<double> points;
  for (double x : all)
    if (points.empty() || !same_index(points.back(), x)) points.push_back(x);
  return points;
}

double value_at(const liberty::Table& table, size_t i, size_t j) {
  if (table.index_1.empty()) return table.values[0][0];
  if (table.index_2.empty()) return table.values.size() == 1 ? table.values[0][i] : table.values[i][0];
  return table.values[i][j];
}

double index_at(const std::vector<double>& axis, size_t i) { return axis.empty() ? 0 : axis[i]; }

std::string describe(const WindowPair& pair, const std::string& type) {
  return type + " of pin " + pair.pin + " against " + pair.related_pin + (pair.when.empty() ? "" : " when " + pair.when);
}

// one table kind of a pair, both tables read in the library's time unit
void compare(const liberty::Group& first_group, const liberty::Group& second_group, const liberty::Group& library,
             double unit, double tolerance, WindowPair& pair) {
  auto first = read(first_group, library);
  auto second = read(second_group, library);
  std::string what = pair.table + " of " + describe(pair, pair.first_type);
  std::string partner = pair.second_type + " at line " + std::to_string(second_group.line);

  if (axes(first) != axes(second))
    throw Error(location(first_group) + ": " + what + " has " + std::to_string(axes(first)) + " axes, that of " +
                partner + " has " + std::to_string(axes(second)));
  auto first_variables = variables(first_group, library);
  auto second_variables = variables(second_group, library);
  if (!first_variables.empty() && !second_variables.empty() && first_variables != second_variables)
    throw Error(location(first_group) + ": " + what + " and that of " + partner +
                " are indexed by different variables (templates " + first.template_name + " and " +
                second.template_name + ")");

  auto rows = shared(first.index_1, second.index_1);
  auto columns = shared(first.index_2, second.index_2);
  if (rows.empty() || columns.empty())
    throw Error(location(first_group) + ": " + what + " shares no index point with that of " + partner);

  // shared points
  double limit = -tolerance / unit;
  double least = 0;
  for (const auto& [i1, i2] : rows)
    for (const auto& [j1, j2] : columns) {
      double a = value_at(first, i1, j1), b = value_at(second, i2, j2);
      WindowPoint point{index_at(first.index_1, i1) * unit, index_at(first.index_2, j1) * unit, a * unit, b * unit};
      if (a + b < limit) pair.findings.push_back(point);
      if (pair.shared_points == 0 || a + b < least) {
        least = a + b;
        pair.least = point;
      }
      ++pair.shared_points;
    }

  // union of both grids
  double least_interpolated = 0;
  for (double x1 : merged(first.index_1, second.index_1))
    for (double x2 : merged(first.index_2, second.index_2)) {
      double a = first.interpolate(x1, x2), b = second.interpolate(x1, x2);
      if (pair.union_points == 0 || a + b < least_interpolated) {
        least_interpolated = a + b;
        pair.least_interpolated = {x1 * unit, x2 * unit, a * unit, b * unit};
      }
      ++pair.union_points;
    }
  pair.axes = axes(first);
}

struct Timing {
  std::string type, related_pin, when;
  const liberty::Group* group = nullptr;
};

const Timing* find(const std::vector<Timing>& timings, const std::string& type, const Timing& like) {
  for (const auto& timing : timings)
    if (timing.type == type && timing.related_pin == like.related_pin && timing.when == like.when) return &timing;
  return nullptr;
}

void check_pin(const liberty::Group& cell, const liberty::Group& pin, const liberty::Group& library, double unit,
               double tolerance, std::vector<WindowPair>& pairs) {
  std::string pin_name = pin.names.empty() ? "?" : pin.names.front();

  // constraint groups that take part in a window, in file order
  std::vector<Timing> timings;
  for (const auto* group : pin.groups("timing")) {
    auto type = group->simple("timing_type");
    if (!type) continue;
    bool paired = std::any_of(std::begin(kPairs), std::end(kPairs),
                              [&](const auto& names) { return *type == names.first || *type == names.second; });
    if (!paired) continue;
    auto related = group->simple("related_pin");
    if (!related) throw Error(location(*group) + ": " + *type + " of pin " + pin_name + " has no related_pin");
    Timing timing{*type, *related, group->simple("when").value_or(""), group};
    if (const auto* earlier = find(timings, timing.type, timing))
      throw Error(location(*group) + ": a second " + timing.type + " of pin " + pin_name + " against " + *related +
                  ", the first at line " + std::to_string(earlier->group->line));
    timings.push_back(timing);
  }

  for (const auto& timing : timings)
    for (const auto& [first_type, second_type] : kPairs) {
      if (timing.type == second_type && !find(timings, first_type, timing))
        throw Error(location(*timing.group) + ": " + second_type + " of pin " + pin_name + " against " +
                    timing.related_pin + " has no " + first_type + " to pair with");
      if (timing.type != first_type) continue;

      const Timing* partner = find(timings, second_type, timing);
      if (!partner)
        throw Error(location(*timing.group) + ": " + first_type + " of pin " + pin_name + " against " +
                    timing.related_pin + " has no " + second_type + " to pair with");

      WindowPair pair;
      pair.file = library.file;
      pair.cell = cell.names.front();
      pair.pin = pin_name;
      pair.related_pin = timing.related_pin;
      pair.when = timing.when;
      pair.first_type = first_type;
      pair.second_type = second_type;

      bool any = false;
      for (const char* kind : kKinds) {
        auto first_tables = timing.group->groups(kind);
        auto second_tables = partner->group->groups(kind);
        if (first_tables.empty() && second_tables.empty()) continue;
        if (second_tables.empty())
          throw Error(location(*partner->group) + ": " + describe(pair, second_type) + " has no " + kind + ", which " +
                      first_type + " at line " + std::to_string(timing.group->line) + " has");
        if (first_tables.empty())
          throw Error(location(*timing.group) + ": " + describe(pair, first_type) + " has no " + kind + ", which " +
                      second_type + " at line " + std::to_string(partner->group->line) + " has");
        any = true;
        WindowPair each = pair;
        each.table = kind;
        each.line = first_tables.front()->line;
        compare(*first_tables.front(), *second_tables.front(), library, unit, tolerance, each);
        pairs.push_back(each);
      }
      if (!any)
        throw Error(location(*timing.group) + ": " + describe(pair, first_type) +
                    " holds neither rise_constraint nor fall_constraint");
    }
}

// the CELL.lib files of the given places, folders sorted by name
std::vector<fs::path> library_files(const std::vector<fs::path>& places) {
  std::vector<fs::path> files;
  for (const auto& place : places) {
    if (fs::is_directory(place)) {
      std::vector<fs::path> found;
      for (const auto& entry : fs::directory_iterator(place))
        if (entry.path().extension() == ".lib") found.push_back(entry.path());
      if (found.empty()) throw Error(place.string() + ": holds no .lib file");
      std::sort(found.begin(), found.end());
      files.insert(files.end(), found.begin(), found.end());
    } else if (fs::exists(place)) {
      files.push_back(place);
    } else {
      throw Error(place.string() + ": no such file or folder");
    }
  }
  return files;
}

std::string ps(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
  return text;
}

std::string where(const WindowPoint& point, int axes) {
  if (axes == 0) return "the scalar";
  char text[64];
  if (axes == 1)
    std::snprintf(text, sizeof text, "(%g ps)", point.index_1 * 1e12);
  else
    std::snprintf(text, sizeof text, "(%g ps, %g ps)", point.index_1 * 1e12, point.index_2 * 1e12);
  return text;
}

std::string label(const WindowPair& pair) {
  return pair.cell + " " + pair.pin + " against " + pair.related_pin + (pair.when.empty() ? "" : " when " + pair.when) +
         " " + pair.first_type + "/" + pair.second_type + " " + pair.table;
}

}  // namespace

std::vector<WindowPair> check_windows(const liberty::Group& library, const std::vector<std::string>& cells,
                                      double tolerance) {
  if (library.type != "library") throw Error(location(library) + ": the file holds a " + library.type + " group, not a library");
  double unit = library_time_unit(library);

  std::vector<const liberty::Group*> chosen;
  if (cells.empty()) chosen = library.groups("cell");
  for (const auto& name : cells) {
    const auto* cell = library.group("cell", name);
    if (!cell) throw Error(library.file + ": no cell " + name);
    chosen.push_back(cell);
  }

  std::vector<WindowPair> pairs;
  for (const auto* cell : chosen) {
    if (cell->names.empty()) throw Error(location(*cell) + ": a cell group without a name");
    for (const auto* pin : cell->groups("pin")) check_pin(*cell, *pin, library, unit, tolerance, pairs);
  }
  return pairs;
}

std::vector<WindowPair> check_windows(const std::vector<fs::path>& libraries, const std::vector<std::string>& cells,
                                      double tolerance) {
  std::vector<WindowPair> pairs;
  auto add = [&](const fs::path& file, const std::vector<std::string>& names) {
    auto found = check_windows(parse(file), names, tolerance);
    pairs.insert(pairs.end(), found.begin(), found.end());
  };
  if (cells.empty())
    for (const auto& file : library_files(libraries)) add(file, {});
  for (const auto& name : cells) add(library_for(name, libraries), {name});

  if (pairs.empty()) {
    std::string places;
    for (const auto& place : libraries) places += (places.empty() ? "" : ", ") + place.string();
    throw Error("no setup/hold or recovery/removal pair in " + (places.empty() ? std::string("no library") : places));
  }
  return pairs;
}

void print_windows(std::ostream& out, const std::vector<WindowPair>& pairs, double tolerance) {
  size_t findings = 0;
  for (const auto& pair : pairs) {
    out << label(pair) << ": " << pair.shared_points << " shared points, least " << ps(pair.least.window()) << " at "
        << where(pair.least, pair.axes) << "; " << pair.union_points << " interpolated, least "
        << ps(pair.least_interpolated.window()) << " at " << where(pair.least_interpolated, pair.axes) << "\n";
    findings += pair.findings.size();
  }
  for (const auto& pair : pairs)
    for (const auto& point : pair.findings)
      out << "finding: " << pair.file << ":" << pair.line << ": " << label(pair) << " at " << where(point, pair.axes)
          << ": " << pair.first_type << " " << ps(point.first) << " + " << pair.second_type << " " << ps(point.second)
          << " = " << ps(point.window()) << ", below " << ps(-tolerance) << "\n";
  out << "windows check: " << (findings ? "FAIL" : "PASS") << "\n";
}

int run_windows(const std::vector<fs::path>& libraries, const std::vector<std::string>& cells, std::ostream& out,
                double tolerance) {
  auto pairs = check_windows(libraries, cells, tolerance);
  print_windows(out, pairs, tolerance);
  for (const auto& pair : pairs)
    if (!pair.findings.empty()) return 1;
  return 0;
}

}  // namespace fl::charz
