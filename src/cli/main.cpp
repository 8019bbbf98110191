// forecastlib command line
#include <algorithm>
#include <cctype>
#include <chrono>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>

#include "aging/age.hpp"
#include "aging/aged_netlist.hpp"
#include "aging/dvth.hpp"
#include "aging/lut_study.hpp"
#include "aging/profile.hpp"
#include "characterize/bench.hpp"
#include "characterize/characterizer.hpp"
#include "characterize/kit_errors.hpp"
#include "characterize/library.hpp"
#include "characterize/offgrid.hpp"
#include "characterize/playback.hpp"
#include "characterize/power_check.hpp"
#include "characterize/provenance.hpp"
#include "characterize/windows.hpp"
#include "kit/kit.hpp"
#include "liberty/parser.hpp"
#include "liberty/subset.hpp"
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

// a library in OUT made with other shifts (or fresh where aged is asked, or the other way) is not
// overwritten unless forced, so that one folder never mixes two mission profiles
void check_overwrite(const fs::path& out, const std::vector<std::string>& names, const aging::Dvth* dvth, bool force) {
  std::string wanted = dvth ? "dvth.json sha256 " + dvth->sha256 : "fresh";
  for (const auto& name : names) {
    fs::path existing = out / (name + ".lib");
    if (!fs::exists(existing)) continue;
    std::string ageing = charz::ageing_of(existing);
    if (ageing == wanted || force) continue;
    throw charz::Error(existing.string() + ": was written " + (ageing.empty() ? "with no ageing line" : "for ageing " + ageing) +
                       ", not " + wanted + "; give --force to overwrite it");
  }
}

int run_char(const fs::path& root, const std::string& kit_name, const std::string& corner_name,
             const std::string& cells, const fs::path& out, int jobs, bool cache, const fs::path& report_path,
             int refine_rounds, const fs::path& dvth_file, bool force) {
  auto started = std::chrono::steady_clock::now();
  auto kit = kit::load(kit_name, root / "kits");
  kit::Corner corner = kit.corner(corner_name);
  std::optional<aging::Dvth> dvth;
  if (!dvth_file.empty()) {
    dvth = aging::read_dvth(dvth_file);
    if (dvth->kit != kit.name || dvth->corner != corner.name)
      throw charz::Error(dvth_file.string() + ": shifts for kit " + dvth->kit + " at " + dvth->corner + ", not " +
                         kit.name + " at " + corner.name);
    corner.name = dvth->aged_corner;
  }
  auto names = split(cells);
  if (names.empty()) throw charz::Error("--cells names no cell");
  check_overwrite(out, names, dvth ? &*dvth : nullptr, force);

  spice::Pool pool(jobs, worker_options(kit, root, cache));
  charz::Options options;
  options.root = root;
  options.refine_rounds = refine_rounds;
  options.dvth = dvth ? &*dvth : nullptr;
  charz::Characterizer characterizer(kit, corner, pool, options);
  for (const auto& name : names) characterizer.add_cell(name);
  characterizer.run();

  std::string ngspice;
  pool.run_all({[&](spice::Session& session) { ngspice = session.ngspice_version(); }}, "version");
  std::vector<double> index_loads;
  const auto& header = characterizer.kit_header();
  for (double value : header.loads) index_loads.push_back(value * header.capacitance_unit);
  auto other = charz::other_output_loads(2, index_loads, options.constraint_load);
  auto comment = charz::provenance(kit, corner, ngspice, options.dvth, other.loads, options.constraint_load);

  // build every library before writing any, so a failure leaves the folder as it was
  std::vector<std::pair<fs::path, liberty::Group>> libraries;
  for (const auto& name : names) libraries.push_back({out / (name + ".lib"), characterizer.library(name)});
  fs::create_directories(out);
  for (const auto& [path, library] : libraries) liberty::write_file_atomic(library, path, comment);

  auto report = characterizer.report();
  report["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  report["jobs"] = pool.jobs();
  fs::path where = report_path.empty() ? root / "build" / "reports" / ("char-" + corner.name + ".json") : report_path;
  fs::create_directories(where.parent_path());
  std::ofstream(where) << report.dump(2) << "\n";
  for (const auto& name : names)
    for (const auto& table : report[name]["tables"])
      if (table.contains("written") && !table["written"].get<bool>())
        std::cerr << name << " " << table["table"].get<std::string>() << ": left out of the library, "
                  << table["misses"].size() << " checks still missed after " << table["insertions"].get<int>()
                  << " insertions\n";
  for (const auto& name : names)
    for (const auto& [kind, tally] : report[name]["search_kinds"].items())
      std::cerr << name << " " << kind << ": " << tally["searches"].get<long>() << " searches, "
                << tally["trials"].get<long>() << " transients, " << tally["trials_per_search"].get<double>()
                << " a search\n";
  std::cerr << "wrote " << names.size() << " libraries to " << out.string() << " in " << report["seconds"].get<double>()
            << " s; report " << where.string() << "\n";
  return 0;
}

int run_age(const fs::path& root, const fs::path& ensemble, const fs::path& profile_file, const fs::path& out,
            int table_size, int jobs, const std::string& report_path) {
  auto profile = aging::read_profile(profile_file);
  auto kit = kit::load(profile.kit, root / "kits");
  spice::Pool pool(jobs, worker_options(kit, root, true));
  aging::AgeOptions options;
  options.root = root;
  options.table_size = table_size;
  auto result = aging::age(kit, ensemble, profile_file, pool, options);
  aging::write_dvth(result.dvth, out);

  fs::path where = report_path.empty() ? root / "build" / "reports" / "age.json" : fs::absolute(report_path);
  fs::create_directories(where.parent_path());
  std::ofstream(where) << result.report.dump(2) << "\n";
  for (const auto& [cell, shifts] : result.dvth.cells) {
    double nmos = 0, pmos = 0;
    std::string worst_n, worst_p;
    for (const auto& [name, shift] : shifts.transistors) {
      double& worst = shift.kind == "nmos" ? nmos : pmos;
      if (shift.shift_v >= worst) {
        worst = shift.shift_v;
        (shift.kind == "nmos" ? worst_n : worst_p) = name;
      }
    }
    std::cerr << cell << " (stored " << shifts.stored << "): largest pMOS shift " << pmos * 1e3 << " mV (" << worst_p
              << "), largest nMOS " << nmos * 1e3 << " mV (" << worst_n << ")\n";
  }
  const auto& figures = result.report;
  std::cerr << "age: " << figures["bias_runs"].get<long>() << " bias runs in " << figures["bias_seconds"].get<double>()
            << " s, tables in " << figures["table_seconds"].get<double>() << " s, engine "
            << figures["engine_seconds"].get<double>() << " s for " << figures["defect_updates"].get<long long>()
            << " defect updates (" << figures["updates_per_second"].get<double>() << " a second); wrote " << out.string()
            << "\n";
  return 0;
}

// CELL:RELATED->OUTPUT for every pair of an output pin and a related pin with a delay table
std::vector<std::string> output_arcs(const std::string& cell, const std::vector<fs::path>& libraries) {
  auto library = liberty::parse_file(charz::library_for(cell, libraries));
  const auto* found = library.group("cell", cell);
  if (!found) throw charz::Error("no cell " + cell + " in its library");
  std::vector<std::string> arcs;
  for (const auto* pin : found->groups("pin"))
    for (const auto* timing : pin->groups("timing")) {
      if (timing->groups("cell_rise").empty() && timing->groups("cell_fall").empty()) continue;
      std::string name = cell + ":" + timing->simple("related_pin").value_or("?") + "->" + pin->names.at(0);
      if (std::find(arcs.begin(), arcs.end(), name) == arcs.end()) arcs.push_back(name);
    }
  if (arcs.empty()) throw charz::Error(cell + ": its library holds no delay arc");
  return arcs;
}

int run_netlists(const fs::path& root, const fs::path& dvth_file, const std::string& cells, const std::string& out) {
  auto dvth = aging::read_dvth(dvth_file);
  auto kit = kit::load(dvth.kit, root / "kits");
  std::vector<std::string> names = split(cells);
  if (names.empty())
    for (const auto& [name, shifts] : dvth.cells) names.push_back(name);
  fs::path folder = out.empty() ? root / "build" / "aged" / dvth.aged_corner : fs::absolute(out);
  aging::write_aged_netlists(kit, dvth, names, folder);
  std::cerr << "wrote " << names.size() << " aged netlists to " << folder.string() << "\n";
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
  bool no_cache = false, force = false;
  std::string dvth_file;

  auto* characterize = app.add_subcommand("char", "characterise cells into one Liberty file each");
  characterize->add_option("--kit", kit_name)->required();
  characterize->add_option("--corner", corner_name)->required();
  characterize->add_option("--cells", cells, "comma-separated cell names")->required();
  characterize->add_option("--out", out)->required();
  characterize->add_option("--jobs", jobs, "workers (default: the number of cores)");
  characterize->add_option("--report", report, "run report (default build/reports/char-CORNER.json)");
  characterize->add_flag("--no-cache", no_cache, "simulate every point again");
  characterize->add_option("--refine-rounds", refine_rounds, "midpoint insertion rounds per delay or constraint table (default 3)");
  characterize->add_option("--dvth", dvth_file, "age every transistor by the shifts in this dvth.json");
  characterize->add_flag("--force", force, "overwrite libraries made with other shifts");

  auto* offgrid = app.add_subcommand("offgrid", "check tables between their index values against direct runs");
  offgrid->add_option("--kit", kit_name)->required();
  offgrid->add_option("--corner", corner_name)->required();
  offgrid->add_option("--cells", cells)->required();
  offgrid->add_option("--lib", libraries, "CELL.lib files, or folders holding them (repeatable)")->required();
  offgrid->add_option("--jobs", jobs);
  offgrid->add_option("--report", report);
  std::string netlist_dir;
  offgrid->add_option("--netlists", netlist_dir, "simulate DIR/CELL.sp instead of the kit netlist (aged netlists)");

  auto* power = app.add_subcommand("powercheck", "check energy and leakage at one point against a hand calculation");
  power->add_option("--kit", kit_name)->required();
  power->add_option("--corner", corner_name)->required();
  power->add_option("--cells", cells)->required();
  power->add_option("--lib", libraries, "CELL.lib files, or folders holding them (repeatable)")->required();
  power->add_option("--report", report);
  power->add_option("--jobs", jobs, "batch runs at a time (default: the number of cores)");
  std::string power_figures = "energy,leakage,report_power";
  power->add_option("--figures", power_figures, "comma-separated among energy, leakage and report_power (default: all)");

  std::string char_report;
  auto* bench = app.add_subcommand("bench", "seconds per run with alterparam and with a new circuit per point");
  bench->add_option("--kit", kit_name)->required();
  bench->add_option("--corner", corner_name)->required();
  bench->add_option("--cells", cells)->required();
  bench->add_option("--char-report", char_report, "a characterisation report whose run counts to print beside");
  bool margins = false;
  bench->add_flag("--margins", margins, "instead, trial margins about one search of each constraint and pulse case");
  bench->add_option("--report", report);

  std::string ensemble_file, profile_file;
  int table_size = 256;
  auto* age = app.add_subcommand("age", "BTI shifts of every transistor of the profile's cells, into dvth.json");
  age->add_option("--ensemble", ensemble_file, "defect ensemble CSV")->required();
  age->add_option("--profile", profile_file, "mission profile")->required();
  age->add_option("--out", out, "dvth.json to write")->required();
  age->add_option("--table-size", table_size, "entries of each time table (default 256)");
  age->add_option("--jobs", jobs);
  age->add_option("--report", report, "run report (default build/reports/age.json)");

  auto* netlists = app.add_subcommand("netlists", "cell netlists with fixed DC gate sources from a dvth.json");
  netlists->add_option("--dvth", dvth_file, "the shifts")->required();
  netlists->add_option("--cells", cells, "comma-separated cell names (default: every cell of the dvth.json)");
  netlists->add_option("--out", out, "folder (default build/aged/AGED_CORNER)");

  auto* lut = app.add_subcommand("lutstudy", "error of the time tables by size against 16384 entries, and engine speed");
  lut->add_option("--ensemble", ensemble_file, "defect ensemble CSV")->required();
  lut->add_option("--kit", kit_name, "kit whose oxide thickness applies")->required();

  std::string arc;
  auto* playback = app.add_subcommand("playback", "replay one arc's ECSM waveforms into a receiver against the real cell");
  playback->add_option("--kit", kit_name)->required();
  playback->add_option("--corner", corner_name)->required();
  std::string playback_cell;
  auto* arc_option = playback->add_option("--arc", arc, "CELL:PIN->PIN");
  playback->add_option("--cell", playback_cell, "every output arc of this cell that its library holds")->excludes(arc_option);
  playback->add_option("--lib", libraries, "CELL.lib files, or folders holding them (repeatable)")->required();
  playback->add_option("--netlists", netlist_dir, "the real cell from DIR/CELL.sp (aged netlists)");
  playback->add_option("--report", report);

  std::string subset_lib;
  bool nldm = false;
  auto* subset = app.add_subcommand("subset", "a library with only the named cells, optionally without ECSM groups");
  subset->add_option("--cells", cells, "comma-separated cell names")->required();
  subset->add_option("lib", subset_lib, "the library to copy from")->required();
  subset->add_flag("--nldm", nldm, "drop every ecsm_waveform group");
  subset->add_option("--out", out, "file to write")->required();

  std::string kit_csv;
  auto* kit_errors = app.add_subcommand("kiterrors", "error of our tables against the kit's, per cell and arc class");
  kit_errors->add_option("csv", kit_csv, "the sign-off tool's reference CSV")->required();

  auto* windows = app.add_subcommand("windows", "setup plus hold and recovery plus removal at shared index points");
  windows->add_option("--lib", libraries, "CELL.lib files, or folders holding them (repeatable)")->required();
  windows->add_option("--cells", cells, "comma-separated cell names (default: every cell of the libraries)");

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    return app.exit(error);
  }

  try {
    fs::path project = fs::absolute(root);
    if (characterize->parsed())
      return run_char(project, kit_name, corner_name, cells, fs::absolute(out), jobs, !no_cache,
                      report.empty() ? fs::path() : fs::absolute(report), refine_rounds, dvth_file, force);
    if (offgrid->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      spice::Pool pool(jobs, worker_options(kit, project, true));
      return charz::run_offgrid(project, kit, kit.corner(corner_name), pool, split(cells), absolute(libraries),
                                report.empty() ? project / "build" / "reports" / ("offgrid-" + corner_name + ".json")
                                               : fs::absolute(report),
                                netlist_dir.empty() ? fs::path() : fs::absolute(netlist_dir));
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
    if (age->parsed()) return run_age(project, ensemble_file, profile_file, out, table_size, jobs, report);
    if (netlists->parsed()) return run_netlists(project, dvth_file, cells, out);
    if (lut->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      auto ensemble = aging::read_ensemble(ensemble_file);
      aging::LutStudyOptions study;
      std::cout << aging::lut_report(aging::lut_study(ensemble, kit.pmos.tox_nm, study), study);
      std::cout << aging::speed_report(aging::update_speed(ensemble, kit.pmos.tox_nm));
      return 0;
    }
    if (playback->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      std::vector<std::string> arcs;
      if (!arc.empty()) arcs.push_back(arc);
      if (!playback_cell.empty()) arcs = output_arcs(playback_cell, absolute(libraries));
      if (arcs.empty()) throw charz::Error("playback needs --arc or --cell");
      fs::path folder = report.empty() ? project / "build" / "reports" : fs::absolute(report);
      int status = 0;
      for (const auto& each : arcs) {
        std::string name = each;
        for (char& c : name)
          if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
        status |= charz::run_playback(project, kit, kit.corner(corner_name), each, absolute(libraries),
                                      folder / ("playback-" + corner_name + "-" + name + ".json"),
                                      netlist_dir.empty() ? fs::path() : fs::absolute(netlist_dir));
      }
      if (arcs.size() > 1) std::cout << "playback of " << arcs.size() << " arcs: " << (status ? "FAIL" : "PASS") << "\n";
      return status;
    }
    if (subset->parsed()) {
      liberty::subset_file(subset_lib, split(cells), nldm, out);
      std::cerr << "wrote " << out << "\n";
      return 0;
    }
    if (kit_errors->parsed()) return charz::run_kit_errors(kit_csv, std::cout);
    if (windows->parsed())
      return charz::run_windows(std::vector<fs::path>(libraries.begin(), libraries.end()), split(cells), std::cout);
    if (power->parsed()) {
      auto kit = kit::load(kit_name, project / "kits");
      auto figures = split(power_figures);
      return charz::run_power_check(project, kit, kit.corner(corner_name), split(cells), absolute(libraries),
                                    report.empty() ? project / "build" / "reports" / ("powercheck-" + corner_name + ".json")
                                                   : fs::absolute(report),
                                    std::set<std::string>(figures.begin(), figures.end()),
                                    jobs > 0 ? jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency())));
    }
  } catch (const std::exception& error) {
    std::cerr << "forecastlib: " << error.what() << "\n";
    return 1;
  }
  return 2;
}
