#include "aging/tables.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "aging/rates.hpp"

namespace fl::aging {

TimeTable::TimeTable(std::vector<Defect> defects, double tox_nm, double tau0_s, double temp_c, double u_min,
                     double u_max, int size)
    : defects_(std::move(defects)),
      tox_nm_(tox_nm),
      tau0_s_(tau0_s),
      temp_c_(temp_c),
      u_min_(u_min),
      u_max_(u_max),
      size_(size) {
  if (size < 2) throw Error("a time table needs at least 2 entries, not " + std::to_string(size));
  if (!(std::isfinite(u_min) && std::isfinite(u_max) && u_max > u_min)) {
    std::ostringstream text;
    text << "time table range [" << u_min << ", " << u_max << "] V is empty";
    throw Error(text.str());
  }

  for (const auto& defect : defects_)
    if (defect.kind != defects_.front().kind)
      throw Error("a time table holds one device kind, but defect " + std::to_string(defects_.front().id) + " is " +
                  kind_name(defects_.front().kind) + " and defect " + std::to_string(defect.id) + " " +
                  kind_name(defect.kind));

  const std::size_t count = defects_.size();
  ln_tau_c_.resize(count * size);
  ln_tau_e_.resize(count * size);
  for (int entry = 0; entry < size; ++entry) {
    const double u = bias(entry);
    for (std::size_t i = 0; i < count; ++i) {
      const LogTimes logs = log_times(defects_[i], u, temp_c, tox_nm, tau0_s);
      ln_tau_c_[entry * count + i] = logs.ln_tau_c;
      ln_tau_e_[entry * count + i] = logs.ln_tau_e;
    }
  }
}

// Exactly u_min and u_max at the two ends, so that a look-up there needs no interpolation.
double TimeTable::bias(int entry) const {
  if (entry == size_ - 1) return u_max_;
  return u_min_ + (u_max_ - u_min_) * entry / (size_ - 1);
}

void TimeTable::lookup(double u_v, std::vector<double>& ln_tau_c, std::vector<double>& ln_tau_e) const {
  if (!(u_v >= u_min_ && u_v <= u_max_)) {
    std::ostringstream text;
    text.precision(10);
    text << "bias " << u_v << " V is outside the time table's range [" << u_min_ << ", " << u_max_ << "] V";
    if (!defects_.empty()) text << " (" << kind_name(defects_.front().kind) << ", " << temp_c_ << " C)";
    throw Error(text.str());
  }

  // neighbouring entries
  const double position = (u_v - u_min_) / (u_max_ - u_min_) * (size_ - 1);
  const int below = std::min(static_cast<int>(position), size_ - 2);
  const double weight = position - below;

  const std::size_t count = defects_.size();
  ln_tau_c.resize(count);
  ln_tau_e.resize(count);
  const double* c0 = ln_tau_c_.data() + below * count;
  const double* e0 = ln_tau_e_.data() + below * count;
  const double* c1 = c0 + count;
  const double* e1 = e0 + count;
  for (std::size_t i = 0; i < count; ++i) {
    ln_tau_c[i] = c0[i] + weight * (c1[i] - c0[i]);
    ln_tau_e[i] = e0[i] + weight * (e1[i] - e0[i]);
  }
}

}  // namespace fl::aging
