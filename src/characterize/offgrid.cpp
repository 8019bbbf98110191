#include "characterize/offgrid.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>

#include "characterize/characterizer.hpp"
#include "characterize/lookup.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace fl::charz {

namespace {

double inside(const std::vector<double>& axis, size_t interval, double fraction) {
  return axis[interval] + fraction * (axis[interval + 1] - axis[interval]);
}

std::string place(const std::string& cell, const std::string& table, double x1, double x2, bool one_d) {
  char text[200];
  if (one_d)
    std::snprintf(text, sizeof text, "%s %s at %.4g ps", cell.c_str(), table.c_str(), x1 * 1e12);
  else
    std::snprintf(text, sizeof text, "%s %s at (%.4g ps, %.4g %s)", cell.c_str(), table.c_str(), x1 * 1e12,
                  table.find("constraint") != std::string::npos || table.find("setup") != std::string::npos ||
                          table.find("hold") != std::string::npos || table.find("recovery") != std::string::npos ||
                          table.find("removal") != std::string::npos
                      ? x2 * 1e12
                      : x2 * 1e15,
                  table.find("delay") != std::string::npos || table.find("slew") != std::string::npos ? "fF" : "ps");
  return text;
}

}  // namespace

std::vector<GridPoint> offgrid_points(const std::vector<double>& axis_1, const std::vector<double>& axis_2) {
  if (axis_1.size() < 3 || axis_2.size() < 3) throw Error("an off-grid set needs three or more index values per axis");
  size_t last_1 = axis_1.size() - 2, last_2 = axis_2.size() - 2;
  size_t middle_1 = last_1 / 2, middle_2 = last_2 / 2;
  return {{inside(axis_1, 0, 0.37), inside(axis_2, last_2, 0.61)},
          {inside(axis_1, last_1, 0.61), inside(axis_2, 0, 0.37)},
          {inside(axis_1, last_1, 0.37), inside(axis_2, last_2, 0.37)},
          {inside(axis_1, middle_1, 0.61), inside(axis_2, middle_2, 0.61)}};
}

std::vector<GridPoint> constraint_offgrid_points(const std::vector<double>& axis) {
  auto points = offgrid_points(axis, axis);
  points.push_back({inside(axis, 0, 0.055), inside(axis, 0, 0.23)});
  return points;
}

std::vector<double> offgrid_points(const std::vector<double>& axis) {
  if (axis.size() < 3) throw Error("an off-grid set needs three or more index values");
  size_t last = axis.size() - 2;
  return {inside(axis, 0, 0.055), inside(axis, 0, 0.1), inside(axis, 0, 0.37), inside(axis, last / 2, 0.61),
          inside(axis, last, 0.61)};
}

double allowed_error(double direct, double percent, double seconds) {
  return std::max(percent / 100 * std::abs(direct), seconds);
}

void ClassWorst::add(const std::string& where_text, double table_value, double direct_value) {
  if (std::isnan(table_value) || std::isnan(direct_value))
    throw Error(where_text + ": no value to compare");
  double error_now = std::abs(table_value - direct_value);
  double allowed_now = allowed_error(direct_value);
  ++compared;
  if (compared == 1 || error_now / allowed_now > error / allowed) {
    where = where_text;
    table = table_value;
    direct = direct_value;
    error = error_now;
    allowed = allowed_now;
  }
}

int run_offgrid(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner, spice::Pool& pool,
                const std::vector<std::string>& cells, const std::vector<std::filesystem::path>& libraries,
                const std::filesystem::path& report_path, const std::filesystem::path& netlist_dir) {
  Options options;
  options.root = root;
  options.netlist_dir = netlist_dir;
  Characterizer characterizer(kit, corner, pool, options);
  for (const auto& cell : cells) characterizer.add_cell(cell);
  const auto& header = characterizer.kit_header();
  double t = header.time_unit, c = header.capacitance_unit;
  std::vector<double> slews, loads, constraint_slews;
  for (double value : header.slews) slews.push_back(value * t);
  for (double value : header.loads) loads.push_back(value * c);
  for (double value : header.constraint_slews) constraint_slews.push_back(value * t);
  auto delay_points = offgrid_points(slews, loads);
  auto constraint_points = constraint_offgrid_points(constraint_slews);
  auto pulse_slews = offgrid_points(constraint_slews);

  std::map<std::string, ClassWorst> classes;
  nlohmann::json rows = nlohmann::json::array();
  auto compare = [&](const std::string& kind, const std::string& where, double table_value, double direct_value) {
    classes[kind].add(where, table_value, direct_value);
    rows.push_back({{"class", kind}, {"where", where}, {"table_ps", table_value * 1e12}, {"direct_ps", direct_value * 1e12},
                    {"allowed_ps", allowed_error(direct_value) * 1e12}});
  };

  // every table first, so that one plan runs the whole check in two batches
  struct DelayTables {
    std::string name, label;
    liberty::Table delay, slew;
    bool rise = false;
    size_t entry = 0;
  };
  struct ConstraintTables {
    std::string name;
    const ConstraintArc* arc = nullptr;
    std::map<int, liberty::Table> tables;
    size_t entry = 0;
  };
  struct PulseTable {
    std::string name;
    const PulseArc* arc = nullptr;
    liberty::Table table;
    size_t entry = 0;
  };
  std::vector<DelayTables> delay_tables;
  std::vector<ConstraintTables> constraint_tables;
  std::vector<PulseTable> pulse_tables;
  Characterizer::DirectPlan plan;
  for (const auto& name : cells) {
    auto file = library_for(name, libraries);
    auto library = liberty::parse_file(file);
    const liberty::Group* cell = library.group("cell", name);
    if (!cell) throw Error(file.string() + ": no cell " + name);
    const auto& arcs = characterizer.arcs(name);

    for (const auto& arc : arcs.delays) {
      const auto* pin = cell->group("pin", arc.output.pin);
      if (!pin) throw Error(file.string() + ": no pin " + arc.output.pin);
      const auto& timing = find_timing(*pin, arc.related, arc.timing_type, arc.when, file.string());
      for (const auto& the_case : arc.cases) {
        bool rise = the_case.output_to == 1;
        DelayTables tables;
        tables.name = name;
        tables.label = arc.label() + " " + arc.timing_type + (rise ? " rise" : " fall");
        tables.delay = liberty::read_table(find_table(timing, rise ? "cell_rise" : "cell_fall", file.string()), &library);
        tables.slew =
            liberty::read_table(find_table(timing, rise ? "rise_transition" : "fall_transition", file.string()), &library);
        tables.rise = rise;
        tables.entry = plan.delays.size();
        delay_tables.push_back(std::move(tables));
      }
      plan.delays.push_back({name, &arc, delay_points, {}});
    }

    for (const auto& arc : arcs.constraints) {
      const auto* pin = cell->group("pin", arc.constrained);
      if (!pin) throw Error(file.string() + ": no pin " + arc.constrained);
      const auto& timing = find_timing(*pin, arc.related, arc.timing_type, "", file.string());
      ConstraintTables tables;
      tables.name = name;
      tables.arc = &arc;
      for (const auto& the_case : arc.cases)
        if (!tables.tables.count(the_case.constrained_to))
          tables.tables[the_case.constrained_to] = liberty::read_table(
              find_table(timing, the_case.constrained_to ? "rise_constraint" : "fall_constraint", file.string()),
              &library);
      std::vector<std::pair<std::optional<double>, std::optional<double>>> guesses;
      for (const auto& point : constraint_points) {
        std::pair<std::optional<double>, std::optional<double>> guess;
        for (const auto& [direction, table] : tables.tables)
          (direction ? guess.first : guess.second) = table.interpolate(point.first / t, point.second / t) * t;
        guesses.push_back(guess);
      }
      tables.entry = plan.constraints.size();
      plan.constraints.push_back({name, &arc, constraint_points, guesses, {}, {}});
      constraint_tables.push_back(std::move(tables));
    }

    for (const auto& arc : arcs.pulses) {
      const auto* pin = cell->group("pin", arc.pin);
      if (!pin) throw Error(file.string() + ": no pin " + arc.pin);
      const auto& timing = find_timing(*pin, arc.pin, "min_pulse_width", "", file.string());
      PulseTable table;
      table.name = name;
      table.arc = &arc;
      table.table = liberty::read_table(find_table(timing, arc.level ? "rise_constraint" : "fall_constraint", file.string()),
                                        &library);
      std::vector<std::optional<double>> guesses;
      for (double slew : pulse_slews) guesses.push_back(table.table.interpolate(slew / t) * t);
      table.entry = plan.pulses.size();
      plan.pulses.push_back({name, &arc, pulse_slews, guesses, {}});
      pulse_tables.push_back(std::move(table));
    }
  }

  characterizer.evaluate(plan);

  // compared cell by cell in the order the tables were read
  for (const auto& name : cells) {
    for (const auto& tables : delay_tables) {
      if (tables.name != name) continue;
      const auto& direct = plan.delays[tables.entry].values;
      for (size_t p = 0; p < delay_points.size(); ++p) {
        double x1 = delay_points[p].first, x2 = delay_points[p].second;
        compare("delay", place(name, "delay " + tables.label, x1, x2, false), tables.delay.interpolate(x1 / t, x2 / c) * t,
                tables.rise ? direct[p].rise_delay : direct[p].fall_delay);
        compare("slew", place(name, "slew " + tables.label, x1, x2, false), tables.slew.interpolate(x1 / t, x2 / c) * t,
                tables.rise ? direct[p].rise_transition : direct[p].fall_transition);
      }
    }
    for (const auto& tables : constraint_tables) {
      if (tables.name != name) continue;
      const auto& direct = plan.constraints[tables.entry].values;
      for (const auto& [direction, table] : tables.tables) {
        for (size_t p = 0; p < constraint_points.size(); ++p) {
          double x1 = constraint_points[p].first, x2 = constraint_points[p].second;
          compare(tables.arc->kind_name(), place(name, tables.arc->label() + (direction ? " rise" : " fall"), x1, x2, false),
                  table.interpolate(x1 / t, x2 / t) * t, direction ? direct[p].first : direct[p].second);
        }
      }
    }
    for (const auto& table : pulse_tables) {
      if (table.name != name) continue;
      const auto& direct = plan.pulses[table.entry].values;
      for (size_t p = 0; p < pulse_slews.size(); ++p)
        compare("min_pulse_width", place(name, table.arc->label(), pulse_slews[p], 0, true),
                table.table.interpolate(pulse_slews[p] / t) * t, direct[p]);
    }
  }

  bool pass = !classes.empty();
  nlohmann::json summary = nlohmann::json::object();
  std::printf("%-16s %9s %10s %10s %10s  %s\n", "class", "compared", "worst_ps", "allowed_ps", "verdict", "where");
  for (const auto& [kind, worst] : classes) {
    pass = pass && worst.pass();
    std::printf("%-16s %9d %10.3f %10.3f %10s  %s (table %.2f ps, direct %.2f ps)\n", kind.c_str(), worst.compared,
                worst.error * 1e12, worst.allowed * 1e12, worst.pass() ? "pass" : "FAIL", worst.where.c_str(),
                worst.table * 1e12, worst.direct * 1e12);
    summary[kind] = {{"compared", worst.compared}, {"worst_ps", worst.error * 1e12}, {"allowed_ps", worst.allowed * 1e12},
                     {"where", worst.where}, {"table_ps", worst.table * 1e12}, {"direct_ps", worst.direct * 1e12},
                     {"pass", worst.pass()}};
  }
  std::filesystem::create_directories(report_path.parent_path());
  std::ofstream(report_path) << nlohmann::json{{"classes", summary}, {"points", rows}, {"pass", pass}}.dump(2) << "\n";
  std::printf("off-grid check: %s\n", pass ? "PASS" : "FAIL");
  return pass ? 0 : 1;
}

}  // namespace fl::charz
