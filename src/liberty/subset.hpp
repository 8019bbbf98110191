#pragma once

#include "liberty/tree.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace fl::liberty {

// The library with only the named cells, in the order given, standing where its first cell stood.
// Every attribute and every group that is not a cell is kept in order, except that template
// groups (lu_table_template, power_lut_template and any other *_template) are kept only when a
// kept group names them. With nldm, the ECSM groups (ecsm_waveform, ecsm_waveform_set,
// ecsm_capacitance, any type beginning with ecsm_) are dropped from the kept cells before the
// templates are chosen. An unknown or repeated cell throws Error naming it and the library's cells.
Group subset(const Group& library, const std::vector<std::string>& cells, bool nldm);

// Reads LIB and writes the subset to OUT with write_file_atomic, keeping LIB's header comment
// and adding one line that names the kept cells and says whether the ECSM groups were dropped.
// Any failure throws before OUT is touched.
void subset_file(const std::filesystem::path& lib, const std::vector<std::string>& cells, bool nldm,
                 const std::filesystem::path& out);

}  // namespace fl::liberty
