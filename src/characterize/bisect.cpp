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

// Truncation of the interpolated point toward the middle, delta = kappa * width^2. At a 6 ps
// bracket it is 0.14 ps and at 3 ps 0.04 ps, so on a smooth margin the first two trials land
// on either side of the root and close a 0.25 ps bracket.
constexpr double kKappa = 0.004e12;   // per second

// the trial's margin, forced to its outcome's side, with a floor at one band's depth
double signed_margin(const Outcome& outcome) {
  double margin = std::clamp(outcome.margin, -1.0, 1.0);
  return outcome.pass ? std::max(margin, 1e-9) : std::min(margin, -1e-9);
}

// ITP with no slack (n0 = 0), in a coordinate where the failing end lies below the passing one
void close_in(const TrialFunction& trial, double& pass_end, double& fail_end, Outcome pass_outcome,
              Outcome fail_outcome, double tolerance, int max_steps, Bisection& result) {
  double sign = pass_end >= fail_end ? 1.0 : -1.0;
  double low = sign * fail_end, high = sign * pass_end;
  double f_low = signed_margin(fail_outcome), f_high = signed_margin(pass_outcome);
  double epsilon = tolerance / 2;
  int most = std::max(0, static_cast<int>(std::ceil(std::log2((high - low) / tolerance * (1 - 1e-12)))));
  for (int step = 0; high - low > tolerance * (1 + 1e-9); ++step) {
    if (step >= max_steps)
      throw BracketError("no convergence to " + seconds(tolerance) + " after " + std::to_string(max_steps) +
                         " steps; last bracket " + seconds(fail_end) + " to " + seconds(pass_end));
    double width = high - low, middle = 0.5 * (low + high);
    double radius = std::max(0.0, epsilon * std::ldexp(1.0, most - step) - width / 2);
    double delta = kKappa * width * width;
    double interpolated = (f_high * low - f_low * high) / (f_high - f_low);
    double toward = middle >= interpolated ? 1.0 : -1.0;
    double truncated = delta <= std::abs(middle - interpolated) ? interpolated + toward * delta : middle;
    double next = std::abs(truncated - middle) <= radius ? truncated : middle - toward * radius;
    // a trial on an end would learn nothing
    next = std::clamp(next, low + 1e-3 * tolerance, high - 1e-3 * tolerance);

    Outcome outcome = trial(sign * next);
    result.probes.push_back({sign * next, outcome});
    ++result.trials;
    if (outcome.pass) {
      high = next;
      f_high = signed_margin(outcome);
    } else {
      low = next;
      f_low = signed_margin(outcome);
    }
  }
  pass_end = sign * high;
  fail_end = sign * low;
}

}  // namespace

int halving_steps(double width, double tolerance) {
  int steps = 0;
  for (; std::abs(width) > tolerance * (1 + 1e-9); width /= 2) ++steps;
  return steps;
}

Bisection bisect(const TrialFunction& trial, double pass_end, double fail_end, double tolerance, int max_steps) {
  Bisection result;
  Outcome at_pass = trial(pass_end);
  Outcome at_fail = trial(fail_end);
  result.probes = {{pass_end, at_pass}, {fail_end, at_fail}};
  result.trials = 2;
  if (!at_pass.pass || at_fail.pass)
    throw BracketError("the bracket does not bracket: " + seconds(pass_end) + (at_pass.pass ? " passes" : " fails") +
                       ", " + seconds(fail_end) + (at_fail.pass ? " passes" : " fails"));
  close_in(trial, pass_end, fail_end, at_pass, at_fail, tolerance, max_steps, result);
  result.value = pass_end;
  result.failing = fail_end;
  return result;
}

Bisection bisect_near(const TrialFunction& trial, double guess, double half_width, bool larger_passes, double lowest,
                      double highest, double tolerance, int max_widen, int max_steps) {
  if (!(lowest < highest) || half_width <= 0) throw BracketError("empty search range");
  double sign = larger_passes ? 1.0 : -1.0;
  auto clamp = [&](double x) { return std::clamp(x, lowest, highest); };
  double pass_end = clamp(guess + sign * half_width);
  double fail_end = clamp(guess - sign * half_width);
  Bisection result;
  auto run = [&](double at) {
    Outcome outcome = trial(at);
    result.probes.push_back({at, outcome});
    ++result.trials;
    return outcome;
  };

  // widen whichever end is wrong; each probe that lands becomes the new opposite end
  Outcome at_pass = run(pass_end);
  Outcome at_fail = run(fail_end);
  double width = half_width;
  for (int widen = 0; (!at_pass.pass || at_fail.pass) && widen < max_widen; ++widen) {
    width *= 2;
    // an end held at its limit cannot move, so a further probe there is wasted
    if (!at_pass.pass) {
      double next = clamp(pass_end + sign * width);
      if (next == pass_end) break;
      fail_end = pass_end;
      at_fail = at_pass;
      pass_end = next;
      at_pass = run(pass_end);
    } else {
      double next = clamp(fail_end - sign * width);
      if (next == fail_end) break;
      pass_end = fail_end;
      at_pass = at_fail;
      fail_end = next;
      at_fail = run(fail_end);
    }
  }
  if (!at_pass.pass || at_fail.pass)
    throw BracketError("no bracket found near " + seconds(guess) + ": " + seconds(pass_end) +
                       (at_pass.pass ? " passes" : " fails") + ", " + seconds(fail_end) +
                       (at_fail.pass ? " passes" : " fails"));

  close_in(trial, pass_end, fail_end, at_pass, at_fail, tolerance, max_steps, result);
  result.value = pass_end;
  result.failing = fail_end;
  return result;
}

}  // namespace fl::charz
