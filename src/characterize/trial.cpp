#include "characterize/trial.hpp"

#include <algorithm>
#include <cstdio>
#include <vector>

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

// slack of `value` under `limit`, as a share of the limit, in [-1, 1]
double slack(double value, double limit) { return std::clamp(1 - value / limit, -1.0, 1.0); }

}  // namespace

Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const EdgeRule& rule) {
  Verdict verdict;
  double old_rail = rule.from ? vdd : 0.0, new_rail = rule.from ? 0.0 : vdd;
  double band = rule.band * vdd;
  if (rule.t_end <= rule.t_event || rule.t_end > time.back() * (1 + 1e-9)) {
    verdict.reason = "observation window lies outside the run";
    return verdict;
  }
  std::vector<std::string> faults;

  double before = spice::max_deviation(time, output, old_rail, time.front(), rule.t_event);
  double old_rail_margin = slack(before, band);
  if (before > band) faults.push_back("output left its old rail by " + volts(before) + " before the event");

  // the output's closest approach to the new rail after the event, and how far it strays from
  // the new rail once it has been there
  Edge edge = rule.from ? Edge::Fall : Edge::Rise;
  double allowed = (1 + rule.pushout) * rule.reference_delay;
  double pushout_margin = -1, new_rail_margin = -1;
  auto half = spice::crossing(time, output, 0.5 * vdd, edge, rule.t_event);
  if (!half || *half > rule.t_end) {
    faults.push_back("no output edge");
  } else {
    verdict.delay = *half - rule.t_event;
    pushout_margin = slack(verdict.delay, allowed);
    if (verdict.delay > allowed)
      faults.push_back("delay " + picoseconds(verdict.delay) + " pushed out beyond " + picoseconds(allowed));
    auto back = spice::crossing(time, output, 0.5 * vdd, rule.from ? Edge::Rise : Edge::Fall, *half);
    auto arrived = spice::crossing(time, output, rule.from ? band : vdd - band, edge, *half);
    bool returned = back && *back <= rule.t_end;
    bool reached = arrived && *arrived <= rule.t_end;
    if (reached) {
      double after = spice::max_deviation(time, output, new_rail, *arrived, rule.t_end);
      if (!returned && after > band * (1 + 1e-9))
        faults.push_back("output left its new rail by " + volts(after) + " before the window ended");
      // The slack is taken from the time the output is within half the band, since on arrival
      // it is at the band's edge by definition; an excursion before that still counts.
      auto inside = spice::crossing(time, output, rule.from ? band / 2 : vdd - band / 2, edge, *arrived);
      double excursion = after;
      if (inside && *inside <= rule.t_end) {
        double early = spice::max_deviation(time, output, new_rail, *arrived, *inside);
        excursion = spice::max_deviation(time, output, new_rail, *inside, rule.t_end);
        if (early > band * (1 + 1e-9)) excursion = std::max(excursion, early);
      }
      new_rail_margin = slack(excursion, band * (1 + 1e-9));
    } else {
      double closest = vdd - spice::max_deviation(time, output, old_rail, *half, rule.t_end);
      new_rail_margin = slack(closest, band);
    }
    if (returned) {
      new_rail_margin = std::min(new_rail_margin, -1e-6);
      faults.push_back("output returned across 50 % after its edge");
    } else if (!reached) {
      new_rail_margin = std::min(new_rail_margin, -1e-6);
      faults.push_back("output never reached its new rail");
    }
  }

  verdict.margin = std::min({old_rail_margin, pushout_margin, new_rail_margin});
  verdict.pass = faults.empty();
  if (verdict.pass) {
    verdict.margin = std::max(verdict.margin, 0.0);
  } else {
    verdict.reason = faults.front();
    verdict.margin = std::min(verdict.margin, -1e-6);
  }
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
  verdict.margin = slack(worst, rule.band * vdd);
  if (worst > rule.band * vdd) {
    verdict.reason = "output moved " + volts(worst) + " from its rail";
    verdict.margin = std::min(verdict.margin, -1e-6);
    return verdict;
  }
  verdict.margin = std::max(verdict.margin, 0.0);
  verdict.pass = true;
  return verdict;
}

std::vector<Watched> watched_outputs(const CellModel& cell, const Output& own, int own_from, const State& initial) {
  std::vector<Watched> watched{{own.pin, own_from}};
  for (const auto& output : cell.outputs)
    if (output.pin != own.pin) watched.push_back({output.pin, cell.output_value(output, initial)});
  return watched;
}

nlohmann::json combined(const std::vector<Watched>& watched, const std::vector<Verdict>& verdicts) {
  if (verdicts.empty() || verdicts.size() != watched.size())
    throw Error(std::to_string(verdicts.size()) + " verdicts for " + std::to_string(watched.size()) + " outputs");
  Verdict all = verdicts.front();
  all.pass = true;
  nlohmann::json delays = nlohmann::json::array();
  for (size_t k = 0; k < verdicts.size(); ++k) {
    delays.push_back(verdicts[k].delay);
    all.margin = std::min(all.margin, verdicts[k].margin);
    if (!verdicts[k].pass && all.pass) {
      all.pass = false;
      all.reason = watched.size() > 1 ? watched[k].pin + ": " + verdicts[k].reason : verdicts[k].reason;
    }
  }
  nlohmann::json result{{"pass", all.pass}, {"reason", all.reason}, {"delay", all.delay}, {"margin", all.margin}};
  if (watched.size() > 1) result["delays"] = delays;
  return result;
}

}  // namespace fl::charz
