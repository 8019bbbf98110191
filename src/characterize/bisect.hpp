#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace fl::charz {

struct BracketError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// one trial's outcome: the margin is at least 0 on a pass and below 0 on a fail
struct Outcome {
  bool pass = false;
  double margin = 0;
};
using TrialFunction = std::function<Outcome(double)>;

struct Probe {
  double at = 0;
  Outcome outcome;
};

struct Bisection {
  double value = 0;        // the passing end, within tolerance of a failing trial
  double failing = 0;
  int trials = 0;
  std::vector<Probe> probes;   // in the order they were run
};

// From a simulated bracket: `pass_end` must pass and `fail_end` must fail, both run before any
// other trial, and the search stops when a pass and a fail lie within `tolerance`. Inside the
// bracket the next trial is placed by ITP (interpolate, truncate, project) on the trials'
// margins with no slack over halving, so it never needs more trials than halving the same
// bracket, whatever the margins look like. The bracket is kept by pass and fail, never by the
// margin's sign.
Bisection bisect(const TrialFunction& trial, double pass_end, double fail_end, double tolerance, int max_steps = 24);

// As bisect, from a guess: the bracket guess +- half_width is widened by doubling, at most
// `max_widen` times and never past [lowest, highest], until its ends pass and fail. Each probe
// that lands on the wrong side becomes the bracket's other end. `larger_passes` says which side
// passes.
Bisection bisect_near(const TrialFunction& trial, double guess, double half_width, bool larger_passes, double lowest,
                      double highest, double tolerance, int max_widen = 12, int max_steps = 24);

// trials that plain halving needs from a bracket of `width` down to `tolerance`, ends excluded
int halving_steps(double width, double tolerance);

}  // namespace fl::charz
