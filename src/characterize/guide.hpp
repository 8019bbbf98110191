#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterize/arcs.hpp"
#include "characterize/grid.hpp"
#include "liberty/table.hpp"
#include "liberty/tree.hpp"

namespace fl::charz {

// An earlier library of a cell whose constraint and pulse-width tables place the first bracket
// of each search (char --guide). A guide only moves where a search starts: every written value
// is still the passing end of a bracket whose two ends were simulated.
struct Guide {
  std::filesystem::path file;
  std::string sha256;
  double time_unit = 1e-9;
  std::map<std::string, liberty::Table> tables;   // by the search's table label, "setup D->GATE rise"

  // the table's value at a point in seconds (slews, or a pulse's slew with the second axis unused)
  std::optional<double> at(const std::string& table, const GridPoint& point) const;
};

// the constraint and pulse tables of `cell` in `file` for the arcs given; a missing cell, pin,
// timing group or table is an error that names the file
Guide read_guide(const std::filesystem::path& file, const std::string& cell, const Arcs& arcs);

// A search's first guess from a guide: the guide's value at the point, moved by the series' own
// offset from the guide. The offset comes from the last complete grid where the point's cell
// has all its values (first_guess on the offsets), else from the nearest value found so far,
// else it is zero. `kind` is "guide quadratic", "guide linear", "guide nearest" or "guide".
struct GuidedGuess {
  double value = 0;
  std::string kind;
};
GuidedGuess guided_guess(double guide_at_point, const GridPoint& point,
                         const std::vector<std::pair<GridPoint, double>>& offsets,
                         const std::vector<double>& complete_axis_1, const std::vector<double>& complete_axis_2);

// the timing group of `pin` from `related` with this timing_type and when, or an error naming the file
const liberty::Group& find_timing(const liberty::Group& pin, const std::string& related, const std::string& type,
                                  const std::string& when, const std::string& file);
// the first `type` table of a timing group, or an error naming the file and line
const liberty::Group& find_table(const liberty::Group& timing, const std::string& type, const std::string& file);

// the library's time_unit in seconds ("1ns" is 1e-9); a missing or garbled unit is an error
double library_time_unit(const liberty::Group& library);

}  // namespace fl::charz
