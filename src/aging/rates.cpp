#include "aging/rates.hpp"

#include <cmath>
#include <sstream>

namespace fl::aging {

namespace {

std::string describe(const Defect& defect, double u_v) {
  std::ostringstream text;
  text << kind_name(defect.kind) << " defect " << defect.id << " at u = " << u_v << " V";
  return text.str();
}

}  // namespace

Barrier barrier(const Defect& defect, double u_v, double tox_nm) {
  if (!(tox_nm > 0)) {
    std::ostringstream text;
    text << "oxide thickness must be positive, not " << tox_nm << " nm";
    throw Error(text.str());
  }
  const double level = defect.trap_level_ev - defect.depth_nm / tox_nm * u_v;   // ΔE(u)
  const double ratio = defect.curvature_ratio;
  const double relaxation = defect.relaxation_ev;

  // (R² - 1)·x² + 2x - c = 0, root nearest the origin
  // Written as c / (1 + sqrt(1 + q·c)), which is exact for R = 1 and free of cancellation near it.
  const double q = (ratio - 1) * (ratio + 1);
  const double c = 1 + level / relaxation;
  const double discriminant = 1 + q * c;
  if (!(discriminant >= 0)) {
    std::ostringstream text;
    text << describe(defect, u_v) << ": the two parabolas do not intersect (R = " << ratio << ", S = " << relaxation
         << " eV, ΔE = " << level << " eV)";
    throw Error(text.str());
  }
  const double x = c / (1 + std::sqrt(discriminant));

  Barrier result;
  result.capture_ev = ratio * ratio * relaxation * x * x;
  result.emission_ev = result.capture_ev - level;
  return result;
}

LogTimes log_times(const Defect& defect, double u_v, double temp_c, double tox_nm, double tau0_s) {
  if (!(tau0_s > 0)) {
    std::ostringstream text;
    text << "tau0 must be positive, not " << tau0_s << " s";
    throw Error(text.str());
  }
  const double kelvin = temp_c + kZeroCelsius;
  if (!(kelvin > 0)) {
    std::ostringstream text;
    text << "temperature " << temp_c << " C is not above absolute zero";
    throw Error(text.str());
  }
  const double kt = kBoltzmannEv * kelvin;
  const Barrier energies = barrier(defect, u_v, tox_nm);
  const double ln_tau0 = std::log(tau0_s);
  return {ln_tau0 + energies.capture_ev / kt, ln_tau0 + energies.emission_ev / kt};
}

Times times(const Defect& defect, double u_v, double temp_c, double tox_nm, double tau0_s) {
  const LogTimes logs = log_times(defect, u_v, temp_c, tox_nm, tau0_s);
  return {std::exp(logs.ln_tau_c), std::exp(logs.ln_tau_e)};
}

}  // namespace fl::aging
