#pragma once

#include <cstddef>
#include <vector>

#include "aging/tables.hpp"

namespace fl::aging {

struct Step {
  double duration_s;
  double u_v;
};

// Occupancy of each defect of one table, advanced with Eq. (1) of the BTI framework paper
class Occupancy {
 public:
  explicit Occupancy(std::size_t defects);

  void apply(const TimeTable& table, const Step& step);

  // `repetitions` of the period as one affine map; need not be an integer
  void apply_pattern(const TimeTable& table, const std::vector<Step>& period, double repetitions);

  double shift_v(const std::vector<Defect>& defects) const;   // Eq. (2)
  const std::vector<double>& occupancy() const { return occupancy_; }

  // one per defect and constant step evaluated, pattern steps included
  long long updates() const { return updates_; }

 private:
  void check(const TimeTable& table, const Step& step) const;

  std::vector<double> occupancy_;
  long long updates_ = 0;
  std::vector<double> ln_tau_c_, ln_tau_e_;
  std::vector<double> decrement_, offset_;
};

}  // namespace fl::aging
