// helpers shared by the characteriser's tests that run ngspice
#pragma once

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterize/arcs.hpp"
#include "characterize/lookup.hpp"
#include "command_support.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"

namespace fl::charz::test_support {

// the kit's .spiceinit and folders, no cache, run folders under build/test-run/FOLDER
inline spice::WorkerOptions worker(const kit::Kit& kit, const std::string& folder) {
  spice::WorkerOptions options;
  options.run_root = std::string(FL_BINARY_DIR) + "/test-run/" + folder;
  options.spiceinit = kit.spiceinit;
  options.sourcepath = kit.sourcepath;
  options.pdk = kit.pdk;
  options.cache_dir = "";
  options.worker_executable = std::string(FL_BINARY_DIR) + "/forecastlib-worker";
  return options;
}

// the constraint arc of `type` on `pin`
inline const ConstraintArc& constraint_on(const Arcs& arcs, const std::string& pin, const std::string& type) {
  for (const auto& arc : arcs.constraints)
    if (arc.constrained == pin && arc.timing_type == type) return arc;
  throw std::runtime_error("no constraint arc " + type + " on " + pin);
}

// The first entry, at 18.6 ps on each axis, of a table of the committed fresh library of `cell`:
// `table` of the timing group of `timing_type` on `pin` against `related`, in seconds. A missing
// group or a table that starts elsewhere throws.
inline double first_committed_value(const std::string& cell_name, const std::string& pin_name, const std::string& related,
                                    const std::string& timing_type, const std::string& table_type) {
  auto file = std::filesystem::path(FL_SOURCE_DIR) / "lib/fresh/tt" / (cell_name + ".lib");
  auto library = liberty::parse_file(file);
  const auto* cell = library.group("cell", cell_name);
  if (!cell) throw std::runtime_error(file.string() + ": no " + cell_name);
  const auto* pin = cell->group("pin", pin_name);
  if (!pin) throw std::runtime_error(file.string() + ": no pin " + pin_name);
  const auto& timing = find_timing(*pin, related, timing_type, "", file.string());
  auto table = liberty::read_table(find_table(timing, table_type, file.string()), &library);
  bool first = table.index_1.front() == 0.0186 && (table.index_2.empty() || table.index_2.front() == 0.0186);
  if (!first) throw std::runtime_error(file.string() + ": " + timing_type + " " + table_type + " does not start at 18.6 ps");
  return table.values.front().front() * 1e-9;
}

// Writes `deck` into build/test-run/FOLDER beside the kit's .spiceinit, runs batch ngspice there and
// returns the values of `names` from its "name = value" lines. A failed run, or a name printed
// never or twice, throws.
inline std::map<std::string, double> batch_values(const kit::Kit& kit, const std::string& folder_name,
                                                  const std::string& deck, const std::vector<std::string>& names) {
  namespace fs = std::filesystem;
  auto folder = fs::path(FL_BINARY_DIR) / "test-run" / folder_name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::copy_file(kit.spiceinit, folder / ".spiceinit");
  std::ofstream(folder / "deck.sp") << deck;
  auto run = test::run_command("cd '" + folder.string() + "' && PDK_ROOT='" + kit.root.parent_path().string() + "' PDK='" +
                               kit.pdk + "' ngspice -b deck.sp 2>&1");
  if (run.status != 0) throw std::runtime_error("ngspice failed:\n" + run.output);
  std::map<std::string, double> values;
  std::istringstream lines(run.output);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string name, equals;
    double value = 0;
    if (!(words >> name >> equals >> value) || equals != "=") continue;
    bool wanted = false;
    for (const auto& each : names) wanted = wanted || each == name;
    if (!wanted) continue;
    if (values.count(name)) throw std::runtime_error(name + " printed twice:\n" + run.output);
    values[name] = value;
  }
  for (const auto& name : names)
    if (!values.count(name)) throw std::runtime_error("no " + name + " value printed:\n" + run.output);
  return values;
}

}  // namespace fl::charz::test_support
