#pragma once

#include <vector>

#include "aging/ensemble.hpp"

namespace fl::aging {

// ln tau_c and ln tau_e of one kind at one temperature, over `size` equidistant biases from u_min to u_max.
// Voltage-major: the defects of one bias are contiguous, so a look-up sweeps two rows.
class TimeTable {
 public:
  TimeTable(std::vector<Defect> defects, double tox_nm, double tau0_s, double temp_c, double u_min, double u_max,
            int size = 256);

  // linear in ln tau between the two neighbouring biases; a bias outside [u_min, u_max] is refused
  void lookup(double u_v, std::vector<double>& ln_tau_c, std::vector<double>& ln_tau_e) const;

  const std::vector<Defect>& defects() const { return defects_; }
  int size() const { return size_; }
  double temp_c() const { return temp_c_; }
  double tox_nm() const { return tox_nm_; }
  double tau0_s() const { return tau0_s_; }
  double u_min() const { return u_min_; }
  double u_max() const { return u_max_; }
  double bias(int entry) const;
  double ln_tau_c(int entry, std::size_t defect) const { return ln_tau_c_[entry * defects_.size() + defect]; }
  double ln_tau_e(int entry, std::size_t defect) const { return ln_tau_e_[entry * defects_.size() + defect]; }

 private:
  std::vector<Defect> defects_;
  double tox_nm_, tau0_s_, temp_c_, u_min_, u_max_;
  int size_;
  std::vector<double> ln_tau_c_;
  std::vector<double> ln_tau_e_;
};

}  // namespace fl::aging
