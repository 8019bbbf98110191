// forecastlib command line
#include <chrono>
#include <fstream>
#include <iostream>
#include <sstream>

#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>

#include "characterize/bench.hpp"
#include "characterize/characterizer.hpp"
#include "characterize/kit_errors.hpp"
#include "characterize/offgrid.hpp"
#include "characterize/power_check.hpp"
#include "characterize/provenance.hpp"
#include "kit/kit.hpp"
#include "liberty/writer.hpp"
#include "spice/digest.hpp"
#include "spice/pool.hpp"
#include "version.hpp"

namespace fs = std::filesystem;
using namespace fl;

namespace {

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> parts;
  std::stringstream stream(text);
  for (std::string part; std::getline(stream, part, ',');)
    if (!part.empty()) parts.push_back(part);
  return parts;
}

std::vector<fs::path> absolute(const std::vector<std::string>& places) {
  std::vector<fs::path> paths;
  for (const auto& place : places) paths.push_back(fs::absolute(place));
  return paths;
}

// one run folder per worker under build/run, or under --run-dir for a second command at the same time
fs::path run_dir;

spice::WorkerOptions worker_options(const kit::Kit& kit, const fs::path& root, bool cache) {
  spice::WorkerOptions options;
  options.run_root = run_dir.empty() ? root / "build" / "run" : fs::absolute(run_dir);
  options.spiceinit = kit.spiceinit;
  options.sourcepath = kit.sourcepath;
  options.pdk = kit.pdk;
  options.cache_dir = cache ? root / "build" / "cache" : fs::path();
  options.measurement_version = charz::kMeasurementVersion;
  return options;
}

int run_char(const fs::path& root, const std::string& kit_name, const std::string& corner_name,
             const std::string& cells, const fs::path& out, int jobs, bool cache, const fs::path& report_path,
             int refine_rounds) {
  auto started = std::chrono::steady_clock::now();
  auto kit = kit::load(kit_name, root / "kits");
  const auto& corner = kit.corner(corner_name);
  spice::Pool pool(jobs, worker_options(kit, root, cache));
  charz::Options options;
  options.root = root;
  options.refine_rounds = refine_rounds;
  charz::Characterizer characterizer(kit, corner, pool, options);
  auto names = split(cells);
  if (names.empty()) throw charz::Error("--cells names no cell");
  for (const auto& name : names) characterizer.add_cell(name);
  characterizer.run();

  std::string ngspice;
  pool.run_all({[&](spice::Session& session) { ngspice = session.ngspice_version(); }}, "version");
  auto comment = charz::provenance(kit, corner, ngspice);

  // build every library before writing any, so a failure leaves the folder as it was
  std::vector<std::pair<fs::path, liberty::Group>> libraries;
  for (const auto& name : names) libraries.push_back({out / (name + ".lib"), characterizer.library(name)});
  fs::create_directories(out);
  for (const auto& [path, library] : libraries) liberty::write_file_atomic(library, path, comment);

  auto report = characterizer.report();
  report["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  report["jobs"] = pool.jobs();
  fs::path where = report_path.empty() ? root / "build" / "reports" / ("char-" + corner_name + ".json") : report_path;
  fs::create_directories(where.parent_path());
  std::ofstream(where) << report.dump(2) << "\n";
  for (const auto& name : names)
    for (const auto& [kind, tally] : report[name]["search_kinds"].items())
      std::cerr << name << " " << kind << ": " << tally["searches"].get<long>() << " searches, "
                << tally["trials"].get<long>() << " transients, " << tally["trials_per_search"].get<double>()
                << " a search\n";
  std::cerr << "wrote " << names.size() << " libraries to " << out.string() << " in " << report["seconds"].get<double>()
            << " s; report " << where.string() << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"forecastlib: fresh and aged Liberty for sequential cells, from ngspice"};
  app.require_subcommand(1);
  std::string root = ".";
  app.add_option("--root", root, "project folder with kits/, cells/ and decks/");
  app.add_option("--run-dir", run_dir, "folder of the workers' run folders (default ROOT/build/run)");

  std::string kit_name, corner_name, cells, out, report;
  std::vector<std::string> libraries;
  int jobs = 0, refine_rounds = 3;
  bool no_cache = false;

  auto* characterize = app.add_subcommand("char", "characterise cells into one Liberty file each");
  characterize->add_option("--kit", kit_name)->required();
  characterize->add_option("--corner", corner_name)->required();
  characterize->add_option("--cells", cells, "comma-separated cell names")->required();
  characterize->add_option("--out", out)->required();
  characterize->add_option("--jobs", jobs, "workers (default: the number of cores)");
  characterize->add_option("--report", report, "run report (default build/reports/char-CORNER.json)");
  characterize->add_flag("--no-cache", no_cache, "simulate every point again");
  characterize->add_option("--refine-rounds", refine_rounds, "midpoint insertion rounds per table (default 3)");

  auto* offgrid = app.add_subcommand("offgrid", "check tables between their index values against direct runs");
  offgrid->add_option("--kit", kit_name)->required();
  offgrid->add_option("--corner", corner_name)->required();
  offgrid->add_option("--cells", cells)->required();
  offgrid->add_option("--lib", libraries, "CELL.lib files, or folders holding them (repeatable)")->required();
  offgrid->add_option("--jobs", jobs);
  offgrid->add_option("--report", report);

  auto* power = app.add_subcommand("powercheck", "check energy and leakage at one point against a hand calculation");
  power->add_option("--kit", kit_name)->required();
  power->add_option("--corner", corner_name)->required();
  power->add_option("--cells", cells)->required();
  power->add_option("--lib", libraries, "CELL.lib files, or folders holding them (repeatable)")->required();
  power->add_option("--report", report);

  std::string char_report;
  auto* bench = app.add_subcommand("bench", "seconds per run with alterparam and with a new circuit per point");
  bench->add_option("--kit", kit_name)->required();
  bench->add_option("--corner", corner_name)->required();
  bench->add_option("--cells", cells)->required();
  bench->add_option("--char-report", char_report, "a characterisation report whose run counts to print beside");
  bool margins = false;
  bench->add_flag("--margins", margins, "instead, trial margins about one search of each constraint and pulse case");
  bench->add_option("--report", report);

  std::string kit_csv;
  auto* kit_errors = app.add_subcommand("kiterrors", "error of our tables against the kit's, per cell and arc class");
  kit_errors->add_option("csv", kit_csv, "the sign-off tool's reference CSV")->required();

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    return app.exit(error);
  }

  try {
    fs::path project = fs::absolute(root);
    if (characterize->parsed())
      return run_char(project, kit_name, corner_name, cells, fs::absolute(out), jobs, !no_cache,
                      report.empty() ? fs::path() : fs::absolute(report), refine_rounds);
    if (offgrid->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      spice::Pool pool(jobs, worker_options(kit, project, true));
      return charz::run_offgrid(project, kit, kit.corner(corner_name), pool, split(cells), absolute(libraries),
                                report.empty() ? project / "build" / "reports" / ("offgrid-" + corner_name + ".json")
                                               : fs::absolute(report));
    }
    if (bench->parsed() && margins) {
      auto kit = kit::load(kit_name, project / "kits");
      return charz::run_margins(project, kit, kit.corner(corner_name), split(cells), worker_options(kit, project, false),
                                report.empty() ? project / "build" / "reports" / ("margins-" + corner_name + ".json")
                                               : fs::absolute(report));
    }
    if (bench->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      return charz::run_bench(project, kit, kit.corner(corner_name), split(cells), worker_options(kit, project, false),
                              char_report.empty() ? fs::path() : fs::absolute(char_report),
                              report.empty() ? project / "build" / "reports" / ("bench-" + corner_name + ".json")
                                             : fs::absolute(report));
    }
    if (kit_errors->parsed()) return charz::run_kit_errors(kit_csv, std::cout);
    if (power->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      return charz::run_power_check(project, kit, kit.corner(corner_name), split(cells), absolute(libraries),
                                    report.empty() ? project / "build" / "reports" / ("powercheck-" + corner_name + ".json")
                                                   : fs::absolute(report));
    }
  } catch (const std::exception& error) {
    std::cerr << "forecastlib: " << error.what() << "\n";
    return 1;
  }
  return 2;
}
