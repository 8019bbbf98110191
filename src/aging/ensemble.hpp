#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace fl::aging {

enum class Kind { Nmos, Pmos };

std::string kind_name(Kind kind);   // "nmos" / "pmos"

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Defect {
  int id = 0;
  Kind kind = Kind::Nmos;
  double depth_nm = 0;          // x_T, from the interface
  double trap_level_ev = 0;     // E_T at zero stress bias
  double relaxation_ev = 0;     // S
  double curvature_ratio = 1;   // R
  double shift_mv = 0;          // ΔVth_i when charged
};

struct Ensemble {
  double tau0_s = 0;
  std::vector<Defect> defects;
  std::filesystem::path file;

  std::vector<Defect> of(Kind kind) const;
};

// CSV with a header row naming the columns, "# tau0_s = VALUE" as data and any other "#" line as a comment
Ensemble read_ensemble(const std::filesystem::path& file);

}  // namespace fl::aging
