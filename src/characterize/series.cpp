#include "characterize/series.hpp"

#include <algorithm>
#include <cmath>

#include "characterize/logic.hpp"
#include "characterize/measurements.hpp"
#include "liberty/ecsm.hpp"
#include "spice/measure.hpp"

namespace fl::charz {

namespace {

// rough output slew for the step ceiling; only the run length and step depend on it
double transition_estimate(double load) { return 15e-12 + 4.2e3 * load; }

// with reltol 1e-4 this keeps the delay and slew within 0.1 ps of a run at half the step
double delay_step(double load) {
  double picoseconds = 0.35 * std::sqrt(transition_estimate(load) * 1e12);
  return std::clamp(picoseconds, 1.0, 12.5) * 1e-12;
}

Verdict verdict_of(const nlohmann::json& result) {
  Verdict verdict;
  verdict.pass = result.at("pass");
  verdict.reason = result.at("reason");
  verdict.delay = result.at("delay");
  verdict.margin = result.at("margin");
  return verdict;
}

// the other outputs, their levels and reference delays join a trial's cache description; a cell
// with one output keeps the description it had before
void describe_others(nlohmann::json& description, const std::vector<Watched>& watched,
                     const std::vector<double>& references) {
  if (watched.size() < 2) return;
  description["others"] = nlohmann::json::array();
  for (size_t k = 1; k < watched.size(); ++k)
    description["others"].push_back({watched[k].pin, watched[k].from, references.at(k)});
}

// each watched output's delay in a trial's result
std::vector<double> delays_of(const nlohmann::json& result) {
  if (result.contains("delays")) return result.at("delays").get<std::vector<double>>();
  return {result.at("delay").get<double>()};
}


}  // namespace

std::string point_label(const GridPoint& point) {
  char text[64];
  std::snprintf(text, sizeof text, "(%.4g ps, %.4g fF)", point.first * 1e12, point.second * 1e15);
  return text;
}


Deck static_deck(const CellModel& cell, const State& state, const std::string& purpose) {
  Deck deck;
  deck.purpose = purpose;
  for (const auto& pin : cell.inputs) deck.drives[pin].initial = state.inputs.at(pin);
  return deck;
}

std::map<std::string, double> output_loads(const CellModel& cell, const std::string& watched, double load,
                                           double other) {
  std::map<std::string, double> loads;
  for (const auto& output : cell.outputs) loads[output.pin] = output.pin == watched ? load : other;
  return loads;
}

std::map<std::string, double> state_initial(const CellWork& work, const State& state) {
  auto found = work.voltages.find(state_key(state));
  if (found == work.voltages.end()) throw Error(work.model.name + ": no settled state " + describe(state));
  return found->second;
}


std::vector<StateRun> run_delay_series(spice::Session& session, const CellWork& cell, const DelayArc& arc,
                                       const DelayCase& c, const State& state, double other_load,
                                       const std::vector<GridPoint>& points, const std::set<GridPoint>& with_energy,
                                       const KitHeader& header, double vdd, const Options& options) {
  Deck deck = static_deck(cell.model, state, "delay " + arc.label() + (c.output_to ? " rise" : " fall"));
  auto related_at = [&](double slew) {
    Drive drive = deck.drives[arc.related];
    drive.edges = {{kStart + half(slew), slew}};
    return drive;
  };
  deck.drives[arc.related] = related_at(points.empty() ? 0.1e-9 : points.front().first);
  deck.loads = output_loads(cell.model, arc.output.pin, points.empty() ? 1e-15 : points.front().second, other_load);
  deck.saves = {"v(" + node(arc.related) + ")", "v(" + node(arc.output.pin) + ")", kPowerCurrent};
  deck.initial = state_initial(cell, state);
  Context context = cell.context;
  context.options = options.delay_options;
  session.load(render_transient(context, deck), context.external);

  // the other outputs that switch with this one share the event's internal energy with it, so
  // that a tool adding every output's internal power counts the event once
  int stored_after = arc.output.inverted ? 1 - c.output_to : c.output_to;
  auto switching = switching_with(cell.model, arc.output, state.stored, stored_after);
  int sharing = 1 + static_cast<int>(switching.size());
  double other_rising_load = 0;
  for (const auto& other : switching)
    if (cell.model.output_value(other, stored_after) == 1) other_rising_load += other_load;

  std::vector<StateRun> runs;
  for (const auto& [slew, load] : points) {
    bool energy = with_energy.count({slew, load}) > 0;
    EdgeSpec spec;
    spec.input = node(arc.related);
    spec.output = node(arc.output.pin);
    spec.supply_current = kPowerCurrent;
    spec.input_to = c.related_to;
    spec.output_to = c.output_to;
    spec.vdd = vdd;
    spec.thresholds = header.thresholds;
    spec.t_input = kStart + half(slew);
    spec.t_window = kStart - 10e-12;
    spec.energy = energy;
    spec.load = load;
    spec.other_rising_load = other_rising_load;
    spec.sharing = sharing;

    spice::Point point;
    point.alters = alter_commands({{arc.related, related_at(slew)}}, output_loads(cell.model, arc.output.pin, load, other_load),
                                  vdd);
    point.tmax = delay_step(load) * options.delay_step_scale;
    double after = half(slew) + 0.6e-9 + 6e3 * load;
    if (energy) after += 7 * transition_estimate(load) / 1.386;
    // Without energy nothing is read past the output's 98 % crossing, which ends the run. An
    // energy run needs the supply current settled and its final value, so it runs to the end.
    if (!energy && options.stop_early) {
      spice::Stop done;
      done.vector = spec.output;
      done.after = spec.t_input;
      double level = liberty::kEcsmFractions.back() * vdd;
      (c.output_to ? done.high : done.low) = c.output_to ? level : vdd - level;
      point.stops = {done};
    }
    nlohmann::json result;
    for (int lengthened = 0; lengthened <= 2;) {
      point.tstop = spec.t_input + after;
      nlohmann::json description{{"kind", "edge"}, {"energy", energy}, {"output_to", c.output_to}, {"waveform", 15}};
      // the energy takes off the load's charge over the window, not its whole C*V^2
      if (energy) description["load_energy"] = "charge taken";
      if (cell.model.outputs.size() > 1) description["shared"] = {sharing, other_rising_load};
      result = session.measure(point, description, [&](const spice::Waveform& wave) {
        auto measured = measure_edge(wave, spec);
        if (wave.stopped) measured["stopped"] = true;
        return measured;
      });
      if (result.at("complete").get<bool>()) break;
      // an edge that wobbles past 98 % before its earlier thresholds is measured from a whole run
      if (result.value("stopped", false)) {
        point.stops.clear();
        continue;
      }
      after *= 2;
      ++lengthened;
    }
    if (!result.at("complete").get<bool>())
      throw Error(cell.model.name + " " + arc.label() + " at " + point_label({slew, load}) + " in " + describe(state) +
                  ": the output did not finish its edge in the run: " + result.value("reason", std::string("?")));
    StateRun run;
    run.delay = result.at("delay");
    run.transition = result.at("transition");
    run.crossings = result.at("crossings").get<std::vector<double>>();
    if (energy) run.energy = result.at("energy");
    runs.push_back(run);
  }
  return runs;
}


ConstraintTrials::ConstraintTrials(spice::Session& session, CellWork& cell, const ConstraintArc& arc,
                                   const ConstraintCase& c, double vdd, const Options& options, std::mutex& mutex)
    : session_(session), cell_(cell), arc_(arc), case_(c), vdd_(vdd), step_(options.trial_step), mutex_(mutex) {
  double load = options.constraint_load;
  Deck deck = static_deck(cell.model, c.initial, arc.label() + (c.constrained_to ? " rise" : " fall"));
  related_ = deck.drives[arc.related];
  constrained_ = deck.drives[arc.constrained];
  auto [related, constrained] = drives(1e-9, 0.5e-9, 0.1e-9, 0.1e-9);
  deck.drives[arc.related] = related;
  deck.drives[arc.constrained] = constrained;
  // the other outputs at their smallest load, where setup, hold and recovery came out largest
  // over the other outputs' range (doc/design.md, Trial rules)
  deck.loads = output_loads(cell.model, arc.output.pin, load, cell.other.loads.front());
  watched_ = watched_outputs(cell.model, arc.output, c.output_from, c.initial);
  deck.saves = {"v(" + node(arc.related) + ")", "v(" + node(arc.constrained) + ")"};
  for (const auto& output : watched_) deck.saves.push_back("v(" + node(output.pin) + ")");
  deck.initial = state_initial(cell, c.initial);
  Context context = cell.context;
  context.options = options.trial_options;
  session.load(render_transient(context, deck), context.external);
}

std::pair<Drive, Drive> ConstraintTrials::drives(double tc, double td, double srel, double scon) const {
  Drive related = related_, constrained = constrained_;
  related.edges = {{tc, srel}};
  if (!arc_.single_related_edge) related.edges.push_back({tc + high_phase(srel), kReturnSlew});
  constrained.edges = {{td, scon}};
  return {related, constrained};
}

bool ConstraintTrials::output_follows_constrained() const { return arc_.single_related_edge && !arc_.output.gated; }

bool ConstraintTrials::data_first() const {
  return arc_.kind == ConstraintKind::Setup || arc_.kind == ConstraintKind::Recovery ||
         arc_.kind == ConstraintKind::NonSeqSetup;
}

// the verdict over every watched output, and each output's delay
Verdict ConstraintTrials::trial(double scon, double srel, double separation, const std::vector<double>& references,
                                std::vector<double>* delays) {
  double thigh = high_phase(srel);
  double signed_separation = data_first() ? separation : -separation;
  double tc = kStart + std::max(half(srel), half(scon) + signed_separation) + 1e-12;
  double td = tc - signed_separation;
  double end = arc_.single_related_edge ? std::max(tc + half(srel), td + half(scon)) + 0.5e-9
                          : std::max(tc + thigh + half(kReturnSlew), td + half(scon)) + 0.4e-9;
  spice::Point point;
  auto [related, constrained] = drives(tc, td, srel, scon);
  point.alters = alter_commands({{arc_.related, related}, {arc_.constrained, constrained}}, {}, vdd_);
  point.tstop = end + 1e-12;
  point.tmax = step_;
  nlohmann::json description{{"kind", "constraint trial"}, {"rule", edge_kind() ? "edge" : "steady"},
                             {"reference_delay", references.at(0)}, {"output_from", case_.output_from},
                             {"with", "margin"}};
  describe_others(description, watched_, references);
  auto result = session_.measure(point, description, [&](const spice::Waveform& wave) {
    std::vector<Verdict> verdicts;
    for (size_t k = 0; k < watched_.size(); ++k) {
      const auto& output = wave.at(node(watched_[k].pin));
      if (edge_kind()) {
        EdgeRule rule;
        rule.from = watched_[k].from;
        rule.t_event = output_follows_constrained() && data_first() ? td : tc;
        rule.reference_delay = references.at(k);
        rule.t_end = end;
        verdicts.push_back(judge(wave.time, output, vdd_, rule));
      } else {
        SteadyRule rule;
        rule.level = watched_[k].from;
        rule.t_start = wave.time.front();
        rule.t_end = end;
        verdicts.push_back(judge(wave.time, output, vdd_, rule));
      }
    }
    return combined(watched_, verdicts);
  });
  if (delays) *delays = delays_of(result);
  return verdict_of(result);
}

// the delay with a distant data edge depends on one slew only: the clock's for a flip-flop and a
// clock gate, the data's for a latch, whose output follows the data
// each watched output's delay in that run, the first being the arc's own
std::vector<double> ConstraintTrials::reference(double scon, double srel) {
  bool follows = output_follows_constrained();
  char key[160];
  std::snprintf(key, sizeof key, "%s %s %.6e", arc_.label().c_str(), describe(case_.initial).c_str(),
                follows ? scon : srel);
  {
    std::lock_guard<std::mutex> lock(mutex_);
    std::vector<double> found;
    for (const auto& output : watched_) {
      auto at = cell_.references.find(std::string(key) + " " + output.pin);
      if (at != cell_.references.end()) found.push_back(at->second);
    }
    if (found.size() == watched_.size()) return found;
  }
  // the other slew is fixed so that the reference does not depend on which point asked first
  double scon_used = follows ? scon : kReturnSlew;
  double srel_used = follows ? kReturnSlew : srel;
  std::vector<double> delays;
  auto distant_run = trial(scon_used, srel_used, distant(scon_used, srel_used),
                           std::vector<double>(watched_.size(), 1.0), &delays);
  if (!distant_run.pass)
    throw Error(where(scon_used, srel_used) + ": the run with a distant data edge fails: " + distant_run.reason);
  std::lock_guard<std::mutex> lock(mutex_);
  for (size_t k = 0; k < watched_.size(); ++k) cell_.references[std::string(key) + " " + watched_[k].pin] = delays.at(k);
  return delays;
}

std::vector<double> ConstraintTrials::references(double scon, double srel) {
  return edge_kind() ? reference(scon, srel) : std::vector<double>(watched_.size(), 0.0);
}

std::vector<Verdict> ConstraintTrials::around(double scon, double srel, const std::vector<double>& separations) {
  auto delays = references(scon, srel);
  std::vector<Verdict> verdicts;
  for (double separation : separations) verdicts.push_back(trial(scon, srel, separation, delays));
  return verdicts;
}

Bisection ConstraintTrials::value(double scon, double srel, std::optional<double> guess, double half_width,
                                  double tolerance) {
  auto delays = references(scon, srel);
  double span = distant(scon, srel);
  auto outcome = [&](double separation) {
    auto verdict = trial(scon, srel, separation, delays);
    return Outcome{verdict.pass, verdict.margin};
  };
  try {
    return bisect_near(outcome, guess.value_or(0.0), half_width, true, -span, span, tolerance);
  } catch (const BracketError& error) {
    throw Error(where(scon, srel) + ": " + error.what());
  }
}

std::string ConstraintTrials::where(double scon, double srel) const {
  char text[160];
  std::snprintf(text, sizeof text, "%s %s %s at %s slew %.4g ps, %s slew %.4g ps", cell_.model.name.c_str(),
                arc_.label().c_str(), case_.constrained_to ? "rise" : "fall", arc_.constrained.c_str(), scon * 1e12,
                arc_.related.c_str(), srel * 1e12);
  return text;
}

// the other outputs at `other_load`; above the constraint load the window grows by 10 ps a
// femtofarad, so that a heavily loaded output settles inside it
PulseTrials::PulseTrials(spice::Session& session, const CellWork& cell, const PulseArc& arc, const PulseCase& c,
                         double vdd, const Options& options, double other_load)
    : session_(session), cell_(cell), arc_(arc), case_(c), vdd_(vdd), step_(options.trial_step),
      settle_(std::max(0.0, kSettlePerFarad * (other_load - options.constraint_load))) {
  double load = options.constraint_load;
  Deck deck = static_deck(cell.model, c.initial, arc.label());
  pin_ = deck.drives[arc.pin];
  deck.drives[arc.pin] = drive(0.1e-9, 1e-9);
  deck.loads = output_loads(cell.model, arc.output.pin, load, other_load);
  watched_ = watched_outputs(cell.model, arc.output, 1 - c.output_to, c.initial);
  deck.saves = {"v(" + node(arc.pin) + ")"};
  for (const auto& output : watched_) deck.saves.push_back("v(" + node(output.pin) + ")");
  deck.initial = state_initial(cell, c.initial);
  Context context = cell.context;
  context.options = options.trial_options;
  session.load(render_transient(context, deck), context.external);
}

double PulseTrials::window_end(const PulseArc& arc, double slew, double width, double settle) {
  double t1 = kStart + half(slew);
  // a clock gate's output follows the clock back, so its high pulse is watched up to the 50 %
  // point of the clock's return and must be whole by then
  if (arc.output.gated && !arc.event_on_return) return t1 + width;
  return t1 + width + half(slew) + 0.5e-9 + settle;
}

Drive PulseTrials::drive(double slew, double width) const {
  Drive pulse = pin_;
  pulse.pulse = Ramp{kStart + half(slew), slew};
  pulse.width = width;
  return pulse;
}

Verdict PulseTrials::trial(double slew, double width, const std::vector<double>& references,
                           std::vector<double>* delays) {
  double t1 = kStart + half(slew);
  double end = window_end(arc_, slew, width, settle_);
  spice::Point point;
  point.alters = alter_commands({{arc_.pin, drive(slew, width)}}, {}, vdd_);
  point.tstop = end + 1e-12;
  point.tmax = step_;
  int output_from = 1 - case_.output_to;
  nlohmann::json description{{"kind", "pulse trial"}, {"reference_delay", references.at(0)}, {"output_from", output_from},
                             {"with", "margin"}};
  describe_others(description, watched_, references);
  auto result = session_.measure(point, description, [&](const spice::Waveform& wave) {
    std::vector<Verdict> verdicts;
    for (size_t k = 0; k < watched_.size(); ++k) {
      EdgeRule rule;
      rule.from = watched_[k].from;
      rule.t_event = arc_.event_on_return ? t1 + width : t1;
      rule.reference_delay = references.at(k);
      rule.t_end = end;
      verdicts.push_back(judge(wave.time, wave.at(node(watched_[k].pin)), vdd_, rule));
    }
    return combined(watched_, verdicts);
  });
  if (delays) *delays = delays_of(result);
  return verdict_of(result);
}

// each watched output's delay after a pulse wide enough to pass
std::vector<double> PulseTrials::reference(double slew) {
  std::vector<double> delays;
  auto wide_run = trial(slew, wide(slew), std::vector<double>(watched_.size(), 1.0), &delays);
  if (!wide_run.pass)
    throw Error(cell_.model.name + " " + arc_.label() + " at slew " + std::to_string(slew * 1e12) +
                " ps in " + describe(case_.initial) + ": the wide pulse fails: " + wide_run.reason);
  return delays;
}

std::vector<Verdict> PulseTrials::around(double slew, const std::vector<double>& widths) {
  auto delays = reference(slew);
  std::vector<Verdict> verdicts;
  for (double width : widths) verdicts.push_back(trial(slew, width, delays));
  return verdicts;
}

Bisection PulseTrials::value(double slew, std::optional<double> guess, double half_width, double tolerance) {
  auto delays = reference(slew);
  auto outcome = [&](double width) {
    auto verdict = trial(slew, width, delays);
    return Outcome{verdict.pass, verdict.margin};
  };
  try {
    return bisect_near(outcome, guess.value_or(150e-12), half_width, true, 1e-12, wide(slew), tolerance);
  } catch (const BracketError& error) {
    throw Error(cell_.model.name + " " + arc_.label() + " at slew " + std::to_string(slew * 1e12) + " ps in " +
                describe(case_.initial) + ": " + error.what());
  }
}
}  // namespace fl::charz
