#pragma once

#include "aging/ensemble.hpp"

namespace fl::aging {

constexpr double kBoltzmannEv = 8.617333262e-5;   // eV/K
constexpr double kZeroCelsius = 273.15;           // K

// u is the stress bias: V_GS for an nMOS, -V_GS for a pMOS
struct Barrier {
  double capture_ev;    // ε12
  double emission_ev;   // ε21
};

Barrier barrier(const Defect& defect, double u_v, double tox_nm);

struct Times {
  double tau_c_s;
  double tau_e_s;
};

struct LogTimes {
  double ln_tau_c;
  double ln_tau_e;
};

Times times(const Defect& defect, double u_v, double temp_c, double tox_nm, double tau0_s);

// the same without the exponential, for tables and for barriers whose times overflow a double
LogTimes log_times(const Defect& defect, double u_v, double temp_c, double tox_nm, double tau0_s);

}  // namespace fl::aging
