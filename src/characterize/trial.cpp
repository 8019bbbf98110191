#include "characterize/trial.hpp"

#include <cstdio>

namespace fl::charz {

using spice::Edge;

namespace {

std::string volts(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f V", value);
  return text;
}

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f ps", seconds * 1e12);
  return text;
}

}  // namespace

Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const EdgeRule& rule) {
  Verdict verdict;
  double old_rail = rule.from ? vdd : 0.0, new_rail = rule.from ? 0.0 : vdd;
  double band = rule.band * vdd;
  if (rule.t_end <= rule.t_event || rule.t_end > time.back() * (1 + 1e-9)) {
    verdict.reason = "observation window lies outside the run";
    return verdict;
  }

  double before = spice::max_deviation(time, output, old_rail, time.front(), rule.t_event);
  if (before > band) {
    verdict.reason = "output left its old rail by " + volts(before) + " before the event";
    return verdict;
  }

  Edge edge = rule.from ? Edge::Fall : Edge::Rise;
  auto half = spice::crossing(time, output, 0.5 * vdd, edge, rule.t_event);
  if (!half || *half > rule.t_end) {
    verdict.reason = "no output edge";
    return verdict;
  }
  verdict.delay = *half - rule.t_event;
  if (verdict.delay > (1 + rule.pushout) * rule.reference_delay) {
    verdict.reason = "delay " + picoseconds(verdict.delay) + " pushed out beyond " +
                     picoseconds((1 + rule.pushout) * rule.reference_delay);
    return verdict;
  }

  if (spice::crossing(time, output, 0.5 * vdd, rule.from ? Edge::Rise : Edge::Fall, *half) &&
      *spice::crossing(time, output, 0.5 * vdd, rule.from ? Edge::Rise : Edge::Fall, *half) <= rule.t_end) {
    verdict.reason = "output returned across 50 % after its edge";
    return verdict;
  }
  auto arrived = spice::crossing(time, output, rule.from ? band : vdd - band, edge, *half);
  if (!arrived || *arrived > rule.t_end) {
    verdict.reason = "output never reached its new rail";
    return verdict;
  }
  double after = spice::max_deviation(time, output, new_rail, *arrived, rule.t_end);
  if (after > band * (1 + 1e-9)) {
    verdict.reason = "output left its new rail by " + volts(after) + " before the window ended";
    return verdict;
  }
  verdict.pass = true;
  return verdict;
}

Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const SteadyRule& rule) {
  Verdict verdict;
  if (rule.t_end <= rule.t_start || rule.t_end > time.back() * (1 + 1e-9)) {
    verdict.reason = "observation window lies outside the run";
    return verdict;
  }
  double rail = rule.level ? vdd : 0.0;
  double worst = spice::max_deviation(time, output, rail, rule.t_start, rule.t_end);
  if (worst > rule.band * vdd) {
    verdict.reason = "output moved " + volts(worst) + " from its rail";
    return verdict;
  }
  verdict.pass = true;
  return verdict;
}

}  // namespace fl::charz
