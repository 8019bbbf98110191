#pragma once

#include <functional>
#include <stdexcept>
#include <string>

namespace fl::charz {

struct BracketError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Bisection {
  double value = 0;        // the passing end, within tolerance of the boundary
  double failing = 0;
  int trials = 0;
};

// Trial outcomes are booleans; `pass_end` must pass and `fail_end` must fail, both are
// simulated before any midpoint, and the search stops at `tolerance` or after `max_steps`.
Bisection bisect(const std::function<bool(double)>& trial, double pass_end, double fail_end, double tolerance,
                 int max_steps = 24);

// As bisect, from a guess: the bracket guess +- half_width is widened by doubling, at most
// `max_widen` times and never past [lowest, highest], until its ends pass and fail.
// `larger_passes` says which side passes.
Bisection bisect_near(const std::function<bool(double)>& trial, double guess, double half_width, bool larger_passes,
                      double lowest, double highest, double tolerance, int max_widen = 6, int max_steps = 24);

}  // namespace fl::charz
