#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fl::aging {

struct DvthError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct TransistorShift {
  std::string kind;                      // nmos or pmos
  double shift_v = 0;                    // increase of |Vth| at the profile's end
  std::vector<double> segment_shifts_v;  // at each segment's end
};

struct CellShifts {
  std::string stored;                    // 0, 1, or either (each transistor the larger of the two)
  std::map<std::string, TransistorShift> transistors;   // instance name as in the kit netlist (XP15)
};

struct Dvth {
  std::string kit;
  std::string corner;                    // the fresh corner the profile names (tt)
  std::string aged_corner;               // the corner the aged libraries and netlists are written for
  std::string profile_file, profile_sha256;
  std::string ensemble_file, ensemble_sha256;
  int table_size = 0;
  std::vector<std::string> segments;
  std::map<std::string, CellShifts> cells;

  std::filesystem::path file;            // set by read_dvth
  std::string sha256;                    // of the file as read

  const CellShifts& cell(const std::string& name) const;   // throws naming the file and the cell
};

Dvth read_dvth(const std::filesystem::path& file);
// written to a temporary name and renamed when complete
void write_dvth(const Dvth& dvth, const std::filesystem::path& file);

}  // namespace fl::aging
