#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

#include "liberty/tree.hpp"

namespace fl::charz {

// the search tolerance of every constraint value
constexpr double kWindowTolerance = 0.25e-12;

// one index point of a pair of constraint tables, in seconds
struct WindowPoint {
  double index_1 = 0, index_2 = 0;
  double first = 0, second = 0;   // setup and hold, or recovery and removal
  double window() const { return first + second; }
};

// a setup table and its hold table (or recovery and removal) of one pin against one related pin
struct WindowPair {
  std::string file;
  int line = 0;                     // of the first table
  std::string cell, pin, related_pin, when;
  std::string first_type, second_type;
  std::string table;                // rise_constraint or fall_constraint
  int axes = 2;                     // 0 for a scalar table
  int shared_points = 0;
  int union_points = 0;
  WindowPoint least;                // over the points both tables hold
  WindowPoint least_interpolated;   // over the union of both grids, each table interpolated
  std::vector<WindowPoint> findings;
};

// Pairs of the cells of one parsed library, all of them when `cells` is empty. A shared point
// whose window is below -tolerance (seconds) is a finding. Anything that stops the check throws
// Error naming the file, and the line where there is one.
std::vector<WindowPair> check_windows(const liberty::Group& library, const std::vector<std::string>& cells = {},
                                      double tolerance = kWindowTolerance);

// The same over CELL.lib files or folders of them; with `cells`, each cell from its own CELL.lib.
// A run without a single pair throws.
std::vector<WindowPair> check_windows(const std::vector<std::filesystem::path>& libraries,
                                      const std::vector<std::string>& cells = {}, double tolerance = kWindowTolerance);

// one line per pair, one per finding, then the verdict
void print_windows(std::ostream& out, const std::vector<WindowPair>& pairs, double tolerance = kWindowTolerance);

// 0 without a finding, 1 with one
int run_windows(const std::vector<std::filesystem::path>& libraries, const std::vector<std::string>& cells,
                std::ostream& out, double tolerance = kWindowTolerance);

}  // namespace fl::charz
