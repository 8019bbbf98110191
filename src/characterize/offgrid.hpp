#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterize/grid.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"

namespace fl::charz {

// Points that no refined grid holds: every one is off the index in both axes, and the set
// covers the last interval of each axis. Dyadic refinement never reaches 0.37 or 0.61 of an
// interval.
std::vector<GridPoint> offgrid_points(const std::vector<double>& axis_1, const std::vector<double>& axis_2);
// A constraint table's points: those of offgrid_points on its axis in both axes, and one more in
// the first interval of both, at 0.055 of it in the constrained pin's slew and 0.23 in the related
// pin's (46.0 and 133.1 ps on the kit's index), where setup and recovery bend most. Four rounds of
// midpoints come no closer to it than 0.12 of their own interval.
std::vector<GridPoint> constraint_offgrid_points(const std::vector<double>& axis);
// A pulse-width axis gets 0.37 of its first interval and 0.61 of its middle and last ones, and
// also 0.055 and 0.1 of the first, because pulse widths bend within the first tenth of the kit's
// first constraint interval. Five rounds of midpoints come no closer to any of them than 0.16 of
// their own interval.
std::vector<double> offgrid_points(const std::vector<double>& axis);

// 5 % of the direct value or 2 ps, whichever is larger
double allowed_error(double direct, double percent = 5, double seconds = 2e-12);

// the worst comparison of one arc class, by error over allowed error
struct ClassWorst {
  std::string where;
  double table = 0, direct = 0, error = 0, allowed = 0;
  int compared = 0;
  double ratio() const { return compared ? error / allowed : 0; }
  bool pass() const { return compared > 0 && error <= allowed; }
  void add(const std::string& place, double table_value, double direct_value);
};

// Simulates the fixed off-grid points of every delay, slew, constraint and pulse-width table
// of the cells, each read from CELL.lib in one of `libraries` (files or folders) and compares them with the tables; 0 when every class is within
// 5 % or 2 ps, else 1. A missing library or table fails.
int run_offgrid(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner, spice::Pool& pool,
                const std::vector<std::string>& cells, const std::vector<std::filesystem::path>& libraries,
                const std::filesystem::path& report, const std::filesystem::path& netlist_dir = {});

}  // namespace fl::charz
