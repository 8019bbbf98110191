#pragma once

#include "liberty/tree.hpp"

#include <string>
#include <vector>

namespace fl::liberty {

// One lookup table group, such as cell_rise (TEMPLATE) { index_1 (...); index_2 (...); values (...); }.
// values[i][j] belongs to index_1[i] and index_2[j]. A 1-D table keeps the shape Liberty gave
// it, one row or one column, and a scalar table is template "scalar" with one value.
struct Table {
  std::string template_name;
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;

  // Bilinear in 2-D, linear in 1-D, the value itself for a scalar, as OpenSTA does it: a point
  // off the grid extrapolates from the nearest end interval, and an axis of one point uses
  // that point. Throws std::invalid_argument when the shape does not fit the indices.
  double interpolate(double x1, double x2 = 0) const;
};

// Indices missing from the group come from the lu_table_template or power_lut_template of that
// name in `library`. A garbled or misshapen table throws Error with the file and line.
Table read_table(const Group& table_group, const Group* library = nullptr);

// Replaces the first child group of `group_type` where it stands, or appends one, and writes
// index_1, index_2 (when present) and values explicitly, numbers as %.6g.
void write_table(Group& parent, const std::string& group_type, const Table& table);

}  // namespace fl::liberty
