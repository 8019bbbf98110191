#include "characterize/bench.hpp"

#include <chrono>
#include <cstdio>
#include <fstream>

#include <nlohmann/json.hpp>

#include "characterize/characterizer.hpp"
#include "spice/pool.hpp"

namespace fl::charz {

namespace {

struct Timing {
  long runs = 0;
  double seconds = 0;
  double per_run() const { return runs ? seconds / static_cast<double>(runs) : 0; }
};

// the same sample in one mode: delay points of the first arc and one bisection per trial arc
enum class Mode { Alter, Reset, NewCircuit };

std::map<std::string, Timing> sample(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
                                     const std::string& cell, spice::WorkerOptions workers, Mode mode) {
  workers.reload_per_point = mode == Mode::NewCircuit;
  workers.reset_per_point = mode == Mode::Reset;
  workers.cache_dir.clear();
  workers.run_root /= mode == Mode::Alter ? "bench-alter" : mode == Mode::Reset ? "bench-reset" : "bench-new";
  std::map<std::string, Timing> timings;
  auto timed = [&](const std::string& kind, spice::Pool& pool, const std::function<void()>& work) {
    long before = pool.totals().runs;
    auto started = std::chrono::steady_clock::now();
    work();
    timings[kind].seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    timings[kind].runs += pool.totals().runs - before;
  };

  spice::Pool pool(1, workers);
  Options options;
  options.root = root;
  Characterizer characterizer(kit, corner, pool, options);
  characterizer.add_cell(cell);
  const auto& header = characterizer.kit_header();
  const auto& arcs = characterizer.arcs(cell);
  std::vector<GridPoint> points;
  for (size_t k = 0; k < header.slews.size(); k += 3)
    points.push_back({header.slews[k] * header.time_unit, header.loads[k] * header.capacitance_unit});
  double slew = header.constraint_slews[1] * header.time_unit;

  // the settling runs are not timed; both modes need them once
  characterizer.delay_points(cell, arcs.delays.front(), {points.front()});
  timed("delay", pool, [&] { characterizer.delay_points(cell, arcs.delays.front(), points); });
  for (const auto& arc : arcs.constraints)
    timed(arc.kind_name(), pool, [&] { characterizer.constraint_points(cell, arc, {{slew, slew}}, {{}}); });
  for (const auto& arc : arcs.pulses)
    timed("min_pulse_width", pool, [&] { characterizer.pulse_points(cell, arc, {slew}, {std::nullopt}); });
  return timings;
}

}  // namespace

int run_bench(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
              const std::vector<std::string>& cells, spice::WorkerOptions workers,
              const std::filesystem::path& char_report, const std::filesystem::path& report_path) {
  nlohmann::json counts = nlohmann::json::object();
  if (!char_report.empty()) {
    std::ifstream in(char_report);
    if (!in) throw Error(char_report.string() + ": no characterisation report");
    counts = nlohmann::json::parse(in);
  }
  nlohmann::json report = nlohmann::json::object();
  std::printf("%-18s %-16s %9s %11s %11s %11s\n", "cell", "kind", "char_runs", "alter_s", "reset_s", "new_deck_s");
  for (const auto& cell : cells) {
    auto alter = sample(root, kit, corner, cell, workers, Mode::Alter);
    auto reset = sample(root, kit, corner, cell, workers, Mode::Reset);
    auto fresh = sample(root, kit, corner, cell, workers, Mode::NewCircuit);
    for (const auto& [kind, timing] : alter) {
      long runs = 0;
      if (counts.contains(cell) && counts[cell].contains("runs") && counts[cell]["runs"].contains(kind))
        runs = counts[cell]["runs"][kind].get<long>();
      std::printf("%-18s %-16s %9ld %11.3f %11.3f %11.3f\n", cell.c_str(), kind.c_str(), runs, timing.per_run(),
                  reset.at(kind).per_run(), fresh.at(kind).per_run());
      report[cell][kind] = {{"runs_in_characterisation", runs},
                            {"alter_seconds_per_run", timing.per_run()},
                            {"alterparam_reset_seconds_per_run", reset.at(kind).per_run()},
                            {"new_circuit_seconds_per_run", fresh.at(kind).per_run()},
                            {"sample_runs", timing.runs}};
    }
    if (counts.contains(cell) && counts[cell].contains("runs"))
      for (const auto& [kind, runs] : counts[cell]["runs"].items())
        if (!alter.count(kind)) {
          std::printf("%-18s %-16s %9ld %11s %11s %11s\n", cell.c_str(), kind.c_str(), runs.get<long>(), "-", "-", "-");
          report[cell][kind] = {{"runs_in_characterisation", runs}};
        }
  }
  std::filesystem::create_directories(report_path.parent_path());
  std::ofstream(report_path) << report.dump(2) << "\n";
  return 0;
}

int run_margins(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
                const std::vector<std::string>& cells, spice::WorkerOptions workers, const std::filesystem::path& report_path) {
  workers.cache_dir.clear();
  workers.run_root /= "margins";
  spice::Pool pool(1, workers);
  Options options;
  options.root = root;
  Characterizer characterizer(kit, corner, pool, options);
  std::vector<double> offsets;
  for (int k = -6; k <= 6; ++k) offsets.push_back(k * 0.5e-12);
  nlohmann::json report = nlohmann::json::array();
  std::printf("%-16s %-34s %9s  %s\n", "cell", "table", "value_ps", "margin at value + k * 0.5 ps, k = -6 .. 6 (* fails)");
  auto print = [&](const std::string& cell, const std::string& table, const Characterizer::MarginStudy& study) {
    std::printf("%-16s %-34s %9.2f ", cell.c_str(), table.c_str(), study.value * 1e12);
    nlohmann::json samples = nlohmann::json::array();
    for (const auto& [at, verdict] : study.samples) {
      std::printf(" %6.3f%s", verdict.margin, verdict.pass ? " " : "*");
      samples.push_back({{"at", at}, {"pass", verdict.pass}, {"margin", verdict.margin}, {"reason", verdict.reason}});
    }
    std::printf("\n");
    report.push_back({{"cell", cell}, {"table", table}, {"value", study.value}, {"samples", samples}});
  };
  for (const auto& cell : cells) {
    characterizer.add_cell(cell);
    const auto& header = characterizer.kit_header();
    double slew = header.constraint_slews[1] * header.time_unit;
    const auto& arcs = characterizer.arcs(cell);
    for (const auto& arc : arcs.constraints)
      for (int direction : {1, 0})
        for (size_t c = 0; c < arc.cases.size(); ++c) {
          if (arc.cases[c].constrained_to != direction) continue;
          auto study = characterizer.margin_study(cell, &arc, nullptr, c, {slew, slew}, offsets);
          print(cell, arc.label() + (direction ? " rise" : " fall") + (arc.cases[c].edge ? " (edge)" : " (steady)"), study);
        }
    for (const auto& arc : arcs.pulses)
      print(cell, arc.label(), characterizer.margin_study(cell, nullptr, &arc, 0, {slew, 0}, offsets));
  }
  std::filesystem::create_directories(report_path.parent_path());
  std::ofstream(report_path) << report.dump(2) << "\n";
  return 0;
}

}  // namespace fl::charz
