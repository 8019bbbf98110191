#include "characterize/bisect.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace fl::charz {

namespace {

std::string seconds(double value) {
  char text[48];
  std::snprintf(text, sizeof text, "%.4g ps", value * 1e12);
  return text;
}

}  // namespace

Bisection bisect(const std::function<bool(double)>& trial, double pass_end, double fail_end, double tolerance,
                 int max_steps) {
  Bisection result;
  bool pass_ok = trial(pass_end);
  bool fail_ok = !trial(fail_end);
  result.trials = 2;
  if (!pass_ok || !fail_ok)
    throw BracketError("the bracket does not bracket: " + seconds(pass_end) + (pass_ok ? " passes" : " fails") +
                       ", " + seconds(fail_end) + (fail_ok ? " fails" : " passes"));
  int steps = 0;
  while (std::abs(pass_end - fail_end) > tolerance) {
    if (++steps > max_steps)
      throw BracketError("no convergence to " + seconds(tolerance) + " after " + std::to_string(max_steps) +
                         " steps; last bracket " + seconds(fail_end) + " to " + seconds(pass_end));
    double middle = 0.5 * (pass_end + fail_end);
    if (trial(middle))
      pass_end = middle;
    else
      fail_end = middle;
    ++result.trials;
  }
  result.value = pass_end;
  result.failing = fail_end;
  return result;
}

Bisection bisect_near(const std::function<bool(double)>& trial, double guess, double half_width, bool larger_passes,
                      double lowest, double highest, double tolerance, int max_widen, int max_steps) {
  if (!(lowest < highest) || half_width <= 0) throw BracketError("empty search range");
  double sign = larger_passes ? 1.0 : -1.0;
  auto clamp = [&](double x) { return std::clamp(x, lowest, highest); };
  double pass_end = clamp(guess + sign * half_width);
  double fail_end = clamp(guess - sign * half_width);
  int trials = 0;

  // widen whichever end is wrong; each probe that lands becomes the new opposite end
  bool pass_ok = trial(pass_end);
  bool fail_ok = !trial(fail_end);
  trials += 2;
  double width = half_width;
  for (int widen = 0; (!pass_ok || !fail_ok) && widen < max_widen; ++widen) {
    width *= 2;
    if (!pass_ok) {
      fail_end = pass_end;
      fail_ok = true;
      pass_end = clamp(pass_end + sign * width);
      pass_ok = trial(pass_end);
    } else {
      pass_end = fail_end;
      pass_ok = true;
      fail_end = clamp(fail_end - sign * width);
      fail_ok = !trial(fail_end);
    }
    ++trials;
  }
  if (!pass_ok || !fail_ok)
    throw BracketError("no bracket found near " + seconds(guess) + ": " + seconds(pass_end) +
                       (pass_ok ? " passes" : " fails") + ", " + seconds(fail_end) + (fail_ok ? " fails" : " passes"));

  Bisection result;
  int steps = 0;
  while (std::abs(pass_end - fail_end) > tolerance) {
    if (++steps > max_steps)
      throw BracketError("no convergence to " + seconds(tolerance) + " after " + std::to_string(max_steps) + " steps");
    double middle = 0.5 * (pass_end + fail_end);
    if (trial(middle))
      pass_end = middle;
    else
      fail_end = middle;
    ++trials;
  }
  result.value = pass_end;
  result.failing = fail_end;
  result.trials = trials;
  return result;
}

}  // namespace fl::charz
