#include "aging/engine.hpp"

#include <cmath>
#include <sstream>

namespace fl::aging {

namespace {

// Eq. (1) over one constant step, as p <- p + (target - p)·decrement
struct Relaxation {
  double target;
  double decrement;
};

inline Relaxation relaxation(double ln_tau_c, double ln_tau_e, double duration_s) {
  const double capture = std::exp(-ln_tau_c);
  const double emission = std::exp(-ln_tau_e);
  const double rate = capture + emission;
  if (rate == 0) return {0, 0};   // both times too long for a double
  return {capture / rate, -std::expm1(-duration_s * rate)};
}

}  // namespace

Occupancy::Occupancy(std::size_t defects) : occupancy_(defects, 0.0) {}

void Occupancy::check(const TimeTable& table, const Step& step) const {
  if (table.defects().size() != occupancy_.size())
    throw Error("time table has " + std::to_string(table.defects().size()) + " defects, the occupancy " +
                std::to_string(occupancy_.size()));
  if (!(step.duration_s >= 0) || !std::isfinite(step.duration_s)) {
    std::ostringstream text;
    text << "step duration " << step.duration_s << " s is not a finite non-negative time";
    throw Error(text.str());
  }
}

void Occupancy::apply(const TimeTable& table, const Step& step) {
  check(table, step);
  table.lookup(step.u_v, ln_tau_c_, ln_tau_e_);
  const std::size_t count = occupancy_.size();
  for (std::size_t i = 0; i < count; ++i) {
    const Relaxation move = relaxation(ln_tau_c_[i], ln_tau_e_[i], step.duration_s);
    occupancy_[i] += (move.target - occupancy_[i]) * move.decrement;
  }
  updates_ += static_cast<long long>(count);
}

void Occupancy::apply_pattern(const TimeTable& table, const std::vector<Step>& period, double repetitions) {
  for (const auto& step : period) check(table, step);
  if (!(repetitions >= 0) || !std::isfinite(repetitions)) {
    std::ostringstream text;
    text << "pattern repetitions " << repetitions << " is not a finite non-negative count";
    throw Error(text.str());
  }
  if (period.empty() || repetitions == 0) return;

  // compose one period as p -> p - D·p + B
  // The decrement D = 1 - A is carried instead of A, because a 5 ns step on a slow defect has
  // exp(-x) == 1.0 in double precision, and A^N then turns the N-fold map into 0/0.
  const std::size_t count = occupancy_.size();
  decrement_.assign(count, 0.0);
  offset_.assign(count, 0.0);
  for (const auto& step : period) {
    table.lookup(step.u_v, ln_tau_c_, ln_tau_e_);
    for (std::size_t i = 0; i < count; ++i) {
      const Relaxation move = relaxation(ln_tau_c_[i], ln_tau_e_[i], step.duration_s);
      offset_[i] += (move.target - offset_[i]) * move.decrement;
      decrement_[i] += move.decrement - decrement_[i] * move.decrement;
    }
  }
  updates_ += static_cast<long long>(count * period.size());

  // N-fold map, 1 - A^N = -expm1(N·log1p(-D))
  for (std::size_t i = 0; i < count; ++i) {
    const double decrement = decrement_[i];
    if (decrement == 0) continue;
    const double moved = -std::expm1(repetitions * std::log1p(-decrement));
    occupancy_[i] += (offset_[i] / decrement - occupancy_[i]) * moved;
  }
}

double Occupancy::shift_v(const std::vector<Defect>& defects) const {
  if (defects.size() != occupancy_.size())
    throw Error(std::to_string(defects.size()) + " defects given for an occupancy of " +
                std::to_string(occupancy_.size()));
  double shift_mv = 0;
  for (std::size_t i = 0; i < defects.size(); ++i) shift_mv += occupancy_[i] * defects[i].shift_mv;
  return shift_mv * 1e-3;
}

}  // namespace fl::aging
