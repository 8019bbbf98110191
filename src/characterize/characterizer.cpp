#include "characterize/characterizer.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <set>
#include <tuple>

#include "characterize/aged.hpp"
#include "characterize/bisect.hpp"
#include "characterize/library.hpp"
#include "characterize/logic.hpp"
#include "characterize/measurements.hpp"
#include "characterize/trial.hpp"
#include "characterize/work.hpp"
#include "liberty/ecsm.hpp"
#include "liberty/table.hpp"
#include "spice/measure.hpp"

namespace fl::charz {

namespace {

constexpr double kStart = 20e-12;            // first ramp starts here
constexpr double kStateStep = 20e-12;
constexpr double kPassiveStep = 5e-12;      // tmax of input capacitance and energy runs
constexpr size_t kChunk = 4;                 // constraint points per task
// a flip-flop's clock returns with this slew, so a slow constrained edge does not stretch every run
constexpr double kReturnSlew = 20e-12;
// a pulse trial's window grows by this much per farad on the other outputs above the constraint load
constexpr double kSettlePerFarad = 10e3;

// first brackets, half widths by the kind of guess; in the run of 2026-12-21 a quadratic through
// refined neighbours missed the final value by 0.25 to 1.25 ps at the median (doc/design.md, Search)
constexpr double kQuadraticGuessWidth = 0.25e-12;
constexpr double kLinearGuessWidth = 1e-12;
constexpr double kNearestGuessWidth = 30e-12;
constexpr double kNoGuessWidth = 100e-12;

double half(double slew) { return slew / 1.2; }

// rough output slew for the step ceiling; only the run length and step depend on it
double transition_estimate(double load) { return 15e-12 + 4.2e3 * load; }

// with reltol 1e-4 this keeps the delay and slew within 0.1 ps of a run at half the step
double delay_step(double load) {
  double picoseconds = 0.35 * std::sqrt(transition_estimate(load) * 1e12);
  return std::clamp(picoseconds, 1.0, 12.5) * 1e-12;
}

std::string point_label(const GridPoint& point) {
  char text[64];
  std::snprintf(text, sizeof text, "(%.4g ps, %.4g fF)", point.first * 1e12, point.second * 1e15);
  return text;
}

// Where each table's bounds came from: how many points took their delay and their transition
// from each load of the other outputs, how far that load moves them, and how often and by how
// much the largest transition exceeds the slowest delay's own.
nlohmann::json bounds_report(const std::map<GridPoint, Bounding>& bounds, const OtherLoads& other, size_t states) {
  nlohmann::json report{{"side_states", states}, {"points", bounds.size()}};
  std::vector<long> delay_from(other.loads.size()), transition_from(other.loads.size());
  double delay_spread = 0, delay_spread_percent = 0, most_percent = 0, transition_spread = 0, widened = 0,
         widened_percent = 0;
  GridPoint delay_at{NAN, NAN}, most_percent_at{NAN, NAN}, transition_at{NAN, NAN}, widened_at{NAN, NAN};
  long widened_points = 0;
  for (const auto& [point, bound] : bounds) {
    ++delay_from[bound.delay_load];
    ++transition_from[bound.transition_load];
    auto [low, high] = std::minmax_element(bound.delay_by_load.begin(), bound.delay_by_load.end());
    if (*high - *low > delay_spread) {
      delay_spread = *high - *low;
      delay_spread_percent = 100 * delay_spread / *high;
      delay_at = point;
    }
    if (100 * (*high - *low) / *high > most_percent) {
      most_percent = 100 * (*high - *low) / *high;
      most_percent_at = point;
    }
    auto [least, most] = std::minmax_element(bound.transition_by_load.begin(), bound.transition_by_load.end());
    if (*most - *least > transition_spread) {
      transition_spread = *most - *least;
      transition_at = point;
    }
    double excess = *most - bound.slowest_transition;
    if (excess > 0) ++widened_points;
    if (excess > widened) {
      widened = excess;
      widened_percent = 100 * excess / bound.slowest_transition;
      widened_at = point;
    }
  }
  auto where = [](const GridPoint& point) { return nlohmann::json{point.first * 1e12, point.second * 1e15}; };
  if (other.loads.size() > 1) {
    std::vector<double> loads;
    for (double load : other.loads) loads.push_back(load * 1e15);
    report["other_loads_fF"] = loads;
    report["slowest_delay_from_load"] = delay_from;
    report["largest_transition_from_load"] = transition_from;
    report["delay_moved_by_other_load_ps"] = delay_spread * 1e12;
    report["delay_moved_by_other_load_percent"] = delay_spread_percent;
    report["delay_moved_at_ps_fF"] = where(delay_at);
    report["delay_moved_most_percent"] = most_percent;
    report["delay_moved_most_percent_at_ps_fF"] = where(most_percent_at);
    report["transition_moved_by_other_load_ps"] = transition_spread * 1e12;
    report["transition_moved_at_ps_fF"] = where(transition_at);
  }
  report["transition_above_slowest_delays_points"] = widened_points;
  report["transition_above_slowest_delays_ps"] = widened * 1e12;
  report["transition_above_slowest_delays_percent"] = widened_percent;
  report["transition_above_slowest_delays_at_ps_fF"] = where(widened_at);
  return report;
}

}  // namespace


struct Characterizer::Batch {
  std::vector<std::function<void(spice::Session&)>> tasks;
  std::vector<std::function<void()>> finish;     // run in order once every task is done
  std::string label;
};

Characterizer::Characterizer(const kit::Kit& kit, const kit::Corner& corner, spice::Pool& pool, Options options)
    : kit_(kit), corner_(corner), pool_(pool), options_(std::move(options)), header_(read_kit_header(kit, corner)) {}

Characterizer::~Characterizer() = default;

CellWork& Characterizer::work(const std::string& cell) {
  for (auto& each : cells_)
    if (each->model.name == cell) return *each;
  throw Error("cell " + cell + " was not added");
}

const CellWork& Characterizer::work(const std::string& cell) const {
  for (const auto& each : cells_)
    if (each->model.name == cell) return *each;
  throw Error("cell " + cell + " was not added");
}

const Arcs& Characterizer::arcs(const std::string& cell) const { return work(cell).arcs; }

double Characterizer::delay_bound(double value) const {
  return std::max(options_.bound_percent / 100 * std::abs(value), options_.bound_seconds);
}

void Characterizer::add_cell(const std::string& name) {
  auto subckt = kit::find_subcircuit(kit_.netlist, name);
  auto cell = std::make_unique<CellWork>();
  if (!options_.netlist_dir.empty()) {
    auto replaced = kit::find_subcircuit(options_.netlist_dir / (name + ".sp"), name);
    if (replaced.ports != subckt.ports) throw Error((options_.netlist_dir / (name + ".sp")).string() + ": ports differ from the kit netlist's");
    subckt = replaced;
  }
  cell->model = load_cell(kit_.cells / (name + ".lib"), subckt.ports, kit_.power_pin, kit_.ground_pin);
  cell->context.kit = &kit_;
  cell->context.corner = &corner_;
  cell->context.subckt = subckt.text;
  if (options_.dvth) {
    auto aged = callback_subcircuit(subckt.text, kit_, options_.dvth->cell(name), options_.dvth->sha256);
    cell->context.subckt = aged.subckt;
    cell->context.external = aged.external;
  }
  cell->context.decks_dir = options_.root / "decks";
  cell->context.options = options_.spice_options;
  cell->arcs = infer_arcs(cell->model);
  std::vector<double> loads;
  for (double value : header_.loads) loads.push_back(value * header_.capacitance_unit);
  cell->other = other_output_loads(cell->model.outputs.size(), loads, options_.constraint_load);
  cells_.push_back(std::move(cell));
  auto& added = *cells_.back();
  added.context.cell = &added.model;
}

// ---------------------------------------------------------------------------------------------
// decks

namespace {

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

}  // namespace

// ---------------------------------------------------------------------------------------------
// settled states

void Characterizer::settle_states(Batch& batch) {
  for (auto& cell_ptr : cells_) {
    CellWork& cell = *cell_ptr;
    std::map<std::string, State> needed;
    auto need = [&](const State& state) { needed[state_key(state)] = state; };
    for (const auto& arc : cell.arcs.delays)
      for (const auto& c : arc.cases)
        for (const auto& state : c.states) need(state);
    for (const auto& arc : cell.arcs.constraints)
      for (const auto& c : arc.cases) need(c.initial);
    for (const auto& arc : cell.arcs.pulses)
      for (const auto& c : arc.cases) need(c.initial);
    for (const auto& state : cell.model.all_states()) need(state);

    for (const auto& [key, state] : needed) {
      add_task(batch, cell, "settled state", [this, &cell, key = key, state = state](spice::Session& session) {
        auto settling = settling_deck(cell.model, state, options_.constraint_load, "settled state " + describe(state));
        session.load(render_transient(cell.context, settling.deck), cell.context.external);
        spice::Point point;
        point.tstop = settling.stop;
        point.tmax = kStateStep;
        auto result = session.measure(point, {{"kind", "settled state"}}, [&](const spice::Waveform& wave) {
          nlohmann::json nodes = nlohmann::json::object();
          for (const auto& [name, values] : wave.vectors) {
            bool internal = name.rfind("xdut.", 0) == 0 && std::count(name.begin(), name.end(), '.') == 1 &&
                            name.find('#') == std::string::npos;
            bool output = false;
            for (const auto& out : cell.model.outputs) output = output || name == node(out.pin);
            if (internal || output) nodes[name] = values.back();
          }
          return nodes;
        });
        double vdd = corner_.vdd;
        for (const auto& output : cell.model.outputs) {
          double want = cell.model.output_value(output, state.stored) ? vdd : 0.0;
          double got = result.at(node(output.pin)).get<double>();
          if (std::abs(got - want) > 0.1 * vdd)
            throw Error(cell.model.name + ": the settling run for " + describe(state) + " left " + output.pin +
                        " at " + std::to_string(got) + " V");
        }
        std::lock_guard<std::mutex> lock(mutex_);
        for (auto& [name, value] : result.items()) cell.voltages[key][name] = value.get<double>();
      });
    }
  }
  batch.label = "settled states";
}

// ---------------------------------------------------------------------------------------------
// delay series: one arc case in one side state, many (slew, load) points

namespace {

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

}  // namespace

// ---------------------------------------------------------------------------------------------
// constraint and pulse trials

namespace {

struct TrialSetup {
  spice::Point point;
  nlohmann::json description;
  std::function<Verdict(const spice::Waveform&)> judge;
};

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

class ConstraintTrials {
 public:
  ConstraintTrials(spice::Session& session, CellWork& cell, const ConstraintArc& arc, const ConstraintCase& c,
                   double vdd, const Options& options, std::mutex& mutex)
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

  // the clock ramp at tc, a flip-flop's clock returning thigh later, the data ramp at td
  std::pair<Drive, Drive> drives(double tc, double td, double srel, double scon) const {
    Drive related = related_, constrained = constrained_;
    related.edges = {{tc, srel}};
    if (!arc_.latch) related.edges.push_back({tc + high_phase(srel), kReturnSlew});
    constrained.edges = {{td, scon}};
    return {related, constrained};
  }

  // the active phase holds 0.5 ns between the two clock ramps
  static double high_phase(double srel) { return half(srel) + 0.5e-9 + half(kReturnSlew); }

  bool edge_kind() const { return case_.edge; }
  bool data_first() const { return arc_.kind == ConstraintKind::Setup || arc_.kind == ConstraintKind::Recovery; }

  // the separation at which the data edge is distant; all trials lie at or below it
  static double distant(double scon, double srel) { return half(scon) + half(srel) + 1.0e-9; }

  // the verdict over every watched output, and each output's delay
  Verdict trial(double scon, double srel, double separation, const std::vector<double>& references,
                std::vector<double>* delays = nullptr) {
    double thigh = high_phase(srel);
    double signed_separation = data_first() ? separation : -separation;
    double tc = kStart + std::max(half(srel), half(scon) + signed_separation) + 1e-12;
    double td = tc - signed_separation;
    double end = arc_.latch ? std::max(tc + half(srel), td + half(scon)) + 0.5e-9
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
          rule.t_event = arc_.latch && data_first() ? td : tc;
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

  // the delay with a distant data edge depends on one slew only: the clock's for a flip-flop,
  // the data's for a latch, whose output follows the data
  // each watched output's delay in that run, the first being the arc's own
  std::vector<double> reference(double scon, double srel) {
    char key[160];
    std::snprintf(key, sizeof key, "%s %s %.6e", arc_.label().c_str(), describe(case_.initial).c_str(),
                  arc_.latch ? scon : srel);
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
    double scon_used = arc_.latch ? scon : kReturnSlew, srel_used = arc_.latch ? kReturnSlew : srel;
    std::vector<double> delays;
    auto distant_run = trial(scon_used, srel_used, distant(scon_used, srel_used),
                             std::vector<double>(watched_.size(), 1.0), &delays);
    if (!distant_run.pass)
      throw Error(where(scon_used, srel_used) + ": the run with a distant data edge fails: " + distant_run.reason);
    std::lock_guard<std::mutex> lock(mutex_);
    for (size_t k = 0; k < watched_.size(); ++k) cell_.references[std::string(key) + " " + watched_[k].pin] = delays.at(k);
    return delays;
  }

  std::vector<double> references(double scon, double srel) {
    return edge_kind() ? reference(scon, srel) : std::vector<double>(watched_.size(), 0.0);
  }

  std::vector<Verdict> around(double scon, double srel, const std::vector<double>& separations) {
    auto delays = references(scon, srel);
    std::vector<Verdict> verdicts;
    for (double separation : separations) verdicts.push_back(trial(scon, srel, separation, delays));
    return verdicts;
  }

  Bisection value(double scon, double srel, std::optional<double> guess, double half_width, double tolerance) {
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

 private:
  std::string where(double scon, double srel) const {
    char text[160];
    std::snprintf(text, sizeof text, "%s %s %s at %s slew %.4g ps, %s slew %.4g ps", cell_.model.name.c_str(),
                  arc_.label().c_str(), case_.constrained_to ? "rise" : "fall", arc_.constrained.c_str(), scon * 1e12,
                  arc_.related.c_str(), srel * 1e12);
    return text;
  }

  spice::Session& session_;
  CellWork& cell_;
  const ConstraintArc& arc_;
  const ConstraintCase& case_;
  double vdd_;
  double step_;
  std::mutex& mutex_;
  Drive related_, constrained_;
  std::vector<Watched> watched_;
};

class PulseTrials {
 public:
  // the other outputs at `other_load`; above the constraint load the window grows by 10 ps a
  // femtofarad, so that a heavily loaded output settles inside it
  PulseTrials(spice::Session& session, const CellWork& cell, const PulseArc& arc, const PulseCase& c, double vdd,
              const Options& options, double other_load)
      : session_(session), cell_(cell), arc_(arc), case_(c), vdd_(vdd), step_(options.trial_step),
        settle_(std::max(0.0, kSettlePerFarad * (other_load - options.constraint_load))) {
    double load = options.constraint_load;
    Deck deck = static_deck(cell.model, c.initial, arc.label());
    pin_ = deck.drives[arc.pin];
    deck.drives[arc.pin] = drive(0.1e-9, 1e-9);
    deck.loads = output_loads(cell.model, arc.output.pin, load, other_load);
    watched_ = watched_outputs(cell.model, arc.output, 1 - arc.output_to, c.initial);
    deck.saves = {"v(" + node(arc.pin) + ")"};
    for (const auto& output : watched_) deck.saves.push_back("v(" + node(output.pin) + ")");
    deck.initial = state_initial(cell, c.initial);
    Context context = cell.context;
    context.options = options.trial_options;
    session.load(render_transient(context, deck), context.external);
  }

  static double wide(double slew) { return slew / 0.6 + 1.0e-9; }

  Drive drive(double slew, double width) const {
    Drive pulse = pin_;
    pulse.pulse = Ramp{kStart + half(slew), slew};
    pulse.width = width;
    return pulse;
  }

  Verdict trial(double slew, double width, const std::vector<double>& references, std::vector<double>* delays = nullptr) {
    double t1 = kStart + half(slew);
    double end = t1 + width + half(slew) + 0.5e-9 + settle_;
    spice::Point point;
    point.alters = alter_commands({{arc_.pin, drive(slew, width)}}, {}, vdd_);
    point.tstop = end + 1e-12;
    point.tmax = step_;
    int output_from = 1 - arc_.output_to;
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
  std::vector<double> reference(double slew) {
    std::vector<double> delays;
    auto wide_run = trial(slew, wide(slew), std::vector<double>(watched_.size(), 1.0), &delays);
    if (!wide_run.pass)
      throw Error(cell_.model.name + " " + arc_.label() + " at slew " + std::to_string(slew * 1e12) +
                  " ps in " + describe(case_.initial) + ": the wide pulse fails: " + wide_run.reason);
    return delays;
  }

  std::vector<Verdict> around(double slew, const std::vector<double>& widths) {
    auto delays = reference(slew);
    std::vector<Verdict> verdicts;
    for (double width : widths) verdicts.push_back(trial(slew, width, delays));
    return verdicts;
  }

  Bisection value(double slew, std::optional<double> guess, double half_width, double tolerance) {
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

 private:
  spice::Session& session_;
  const CellWork& cell_;
  const PulseArc& arc_;
  const PulseCase& case_;
  double vdd_;
  double step_;
  double settle_;
  Drive pin_;
  std::vector<Watched> watched_;
};

// a batch's values join their series in the order of the requested points, whatever order
// the workers finished in
void remember(CellWork& cell, const std::map<std::string, std::map<GridPoint, double>>& found,
              const std::vector<GridPoint>& points) {
  for (const auto& [series, results] : found)
    for (const auto& point : points)
      if (results.count(point)) cell.known[series].push_back({point, results.at(point)});
}

std::optional<double> nearest(const std::vector<std::pair<GridPoint, double>>& known, const GridPoint& point) {
  std::optional<double> best;
  double distance = 1e300;
  for (const auto& [where, value] : known) {
    double d = std::hypot(std::log(where.first / point.first), std::log((where.second + 1e-15) / (point.second + 1e-15)));
    if (d < distance) {
      distance = d;
      best = value;
    }
  }
  return best;
}

// The values one batch gives a grid: the largest over the grid's series at each point, and
// each series' own values, which join it once the batch is done.
struct Sweep {
  std::map<GridPoint, PointValues> values;
  std::map<std::string, std::map<GridPoint, double>> found;
  std::vector<SearchRecord> searches;
};

// One series' searches over `points` in order. Each starts from the series' own values on the
// last complete grid where the point's cell has all its neighbours, else from the nearest value
// so far, with a first bracket as wide as that guess is usually wrong (doc/design.md, Search).
void sweep(const std::vector<GridPoint>& points, std::vector<std::pair<GridPoint, double>> so_far,
           const Refiner& refiner, const std::string& table, const std::string& series, Sweep& results,
           std::mutex& mutex, const std::function<Bisection(const GridPoint&, std::optional<double>, double)>& search) {
  for (const auto& point : points) {
    std::map<GridPoint, double> values(so_far.begin(), so_far.end());
    const auto& axis_1 = refiner.complete_axis_1();
    const auto& axis_2 = refiner.complete_axis_2();
    auto guess = axis_1.size() < 2 ? std::nullopt : first_guess(axis_1, axis_2, [&](size_t i, size_t j) -> std::optional<double> {
      auto found = values.find({axis_1[i], axis_2[j]});
      if (found == values.end()) return std::nullopt;
      return found->second;
    }, point);
    SearchRecord record;
    record.table = table;
    record.series = series;
    record.point = point;
    std::optional<double> start;
    double width;
    if (guess) {
      start = guess->value;
      record.linear_guess = guess->linear;
      record.guess_kind = guess->quadratic ? "quadratic" : "linear";
      width = guess->quadratic ? kQuadraticGuessWidth : kLinearGuessWidth;
    } else {
      start = nearest(so_far, point);
      record.guess_kind = start ? "nearest" : "none";
      width = start ? kNearestGuessWidth : kNoGuessWidth;
    }
    record.guess = start.value_or(NAN);
    auto found = search(point, start, width);
    record.value = found.value;
    record.trials = found.trials;
    so_far.push_back({point, found.value});
    std::lock_guard<std::mutex> lock(mutex);
    auto& slot = results.values[point];
    if (slot.empty())
      slot.push_back(found.value);
    else
      slot[0] = std::max(slot[0], found.value);
    results.found[series][point] = found.value;
    results.searches.push_back(record);
  }
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// leakage, pin capacitance and input power

namespace {

std::vector<State> passive_states(const CellModel& cell, const std::string& pin) {
  std::vector<State> found;
  for (const auto& state : cell.all_states()) {
    if (state.inputs.at(pin) != 0) continue;
    if (next_stored(cell, state, pin, 1) != state.stored) continue;
    State raised = state;
    raised.inputs[pin] = 1;
    if (!cell.consistent(raised) || next_stored(cell, raised, pin, 0) != state.stored) continue;
    found.push_back(state);
  }
  return found;
}

}  // namespace

void Characterizer::add_power_tasks(Batch& batch, CellWork& cell, const std::vector<double>& slews) {
  double vdd = corner_.vdd;
  auto states = cell.model.all_states();
  add_task(batch, cell, "leakage", [this, &cell, states, vdd](spice::Session& session) {
    std::vector<std::pair<State, double>> results;
    for (const auto& state : states) {
      auto deck = render_operating_point(cell.context, "leakage " + describe(state), state.inputs,
                                         state_initial(cell, state), cell.context.options);
      session.load(deck, cell.context.external);
      spice::Point point;
      point.analysis = spice::Point::Analysis::Op;
      auto result = session.measure(point, {{"kind", "leakage"}}, [&](const spice::Waveform& wave) {
        double power = -vdd * wave.at(kPowerCurrent).at(0);
        for (const auto& pin : cell.model.inputs)
          if (state.inputs.at(pin)) power -= vdd * wave.at(source_current(pin)).at(0);
        nlohmann::json outputs = nlohmann::json::object();
        for (const auto& output : cell.model.outputs) outputs[output.pin] = wave.at(node(output.pin)).at(0);
        return nlohmann::json{{"power", power}, {"outputs", outputs}};
      });
      for (const auto& output : cell.model.outputs) {
        double want = cell.model.output_value(output, state.stored) ? vdd : 0.0;
        double got = result.at("outputs").at(output.pin).get<double>();
        if (std::abs(got - want) > 0.1 * vdd)
          throw Error(cell.model.name + ": the operating point for " + describe(state) + " has " + output.pin + " at " +
                      std::to_string(got) + " V");
      }
      results.push_back({state, result.at("power").get<double>()});
      session.unload();
    }
    std::lock_guard<std::mutex> lock(mutex_);
    cell.leakage = results;
  });

  for (const auto& pin : cell.model.inputs) {
    for (const auto& state : passive_states(cell.model, pin)) {
      add_task(batch, cell, "input power", [this, &cell, pin, state, slews, vdd](spice::Session& session) {
        Deck deck = static_deck(cell.model, state, "input power " + pin);
        auto toggled = [&](double slew) {
          Drive drive = deck.drives[pin];
          double rise_at = kStart + half(slew);
          drive.edges = {{rise_at, slew}, {rise_at + 2 * half(slew) + 1.2e-9, slew}};
          return drive;
        };
        deck.drives[pin] = toggled(slews.front());
        for (const auto& output : cell.model.outputs) deck.loads[output.pin] = options_.constraint_load;
        deck.saves = {"v(" + node(pin) + ")", kPowerCurrent, source_current(pin)};
        for (const auto& output : cell.model.outputs) deck.saves.push_back("v(" + node(output.pin) + ")");
        deck.initial = state_initial(cell, state);
        session.load(render_transient(cell.context, deck), cell.context.external);

        PassiveResult passive;
        passive.state = state;
        for (size_t k = 0; k < slews.size(); ++k) {
          double slew = slews[k];
          double rise_at = kStart + half(slew);
          double fall_at = rise_at + 2 * half(slew) + 1.2e-9;
          PassiveSpec spec;
          spec.input = node(pin);
          spec.input_current = source_current(pin);
          spec.supply_current = kPowerCurrent;
          spec.vdd = vdd;
          spec.rise_start = kStart - 10e-12;
          spec.fall_start = fall_at - half(slew) - 10e-12;
          spec.stop = fall_at + half(slew) + 1.2e-9;
          spice::Point point;
          point.alters = alter_commands({{pin, toggled(slew)}}, {}, vdd);
          point.tstop = spec.stop;
          point.tmax = kPassiveStep;
          auto result = session.measure(point, {{"kind", "passive"}}, [&](const spice::Waveform& wave) {
            for (const auto& output : cell.model.outputs) {
              double rail = cell.model.output_value(output, state.stored) ? vdd : 0.0;
              double moved = spice::max_deviation(wave.time, wave.at(node(output.pin)), rail, wave.time.front(),
                                                  wave.time.back());
              if (moved > 0.1 * vdd)
                throw Error(cell.model.name + ": " + output.pin + " moved " + std::to_string(moved) + " V while " + pin +
                            " toggled in " + describe(state));
            }
            return measure_passive(wave, spec);
          });
          passive.rise_energy.push_back(result.at("rise_energy"));
          passive.fall_energy.push_back(result.at("fall_energy"));
          if (k == 0) {
            passive.rise_capacitance = result.at("rise_capacitance");
            passive.fall_capacitance = result.at("fall_capacitance");
          }
        }
        std::lock_guard<std::mutex> lock(mutex_);
        cell.passive[pin].push_back(passive);
      });
    }
  }
}

// ---------------------------------------------------------------------------------------------
// rounds

void Characterizer::add_task(Batch& batch, CellWork& cell, const std::string& kind,
                             std::function<void(spice::Session&)> task) {
  batch.tasks.push_back([this, &cell, kind, task = std::move(task)](spice::Session& session) {
    long before = session.counts().runs, stopped_before = session.counts().stopped;
    auto started = std::chrono::steady_clock::now();
    task(session);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::lock_guard<std::mutex> lock(mutex_);
    cell.runs_by_kind[kind] += session.counts().runs - before;
    cell.stopped_by_kind[kind] += session.counts().stopped - stopped_before;
    cell.seconds_by_kind[kind] += seconds;
  });
}

void Characterizer::run_batch(Batch& batch) {
  if (!batch.tasks.empty()) pool_.run_all(batch.tasks, batch.label);
  for (auto& step : batch.finish) step();
}

void Characterizer::queue_requests(Batch& batch, CellWork& cell, const std::set<GridPoint>& base_grid) {
  double vdd = corner_.vdd;
  double tolerance = options_.bisection_tolerance;

  // delays: every side state of a case, the slowest taken once all are in
  for (size_t a = 0; a < cell.arcs.delays.size(); ++a) {
    const DelayArc& arc = cell.arcs.delays[a];
    for (size_t c = 0; c < arc.cases.size(); ++c) {
      Refiner* refiner = cell.delay_grids[a][c].get();
      if (refiner->done()) continue;
      auto points = refiner->requests();
      std::set<GridPoint> energy_points;
      for (const auto& point : points)
        if (base_grid.count(point)) energy_points.insert(point);
      const DelayCase& the_case = arc.cases[c];
      // every side state with the other outputs at each of their loads; energy at the nominal one
      const auto& other = cell.other;
      auto runs = std::make_shared<SideRuns>(the_case.states.size(), std::vector<std::vector<StateRun>>(other.loads.size()));
      for (size_t s = 0; s < the_case.states.size(); ++s)
        for (size_t l = 0; l < other.loads.size(); ++l)
          add_task(batch, cell, "delay", [this, &cell, &arc, &the_case, s, l, points, energy_points, runs,
                                          vdd](spice::Session& session) {
            auto result = run_delay_series(session, cell, arc, the_case, the_case.states[s], cell.other.loads[l], points,
                                           l == cell.other.nominal ? energy_points : std::set<GridPoint>{}, header_,
                                           vdd, options_);
            std::lock_guard<std::mutex> lock(mutex_);
            (*runs)[s][l] = std::move(result);
          });
      batch.finish.push_back([&cell, &the_case, a, c, refiner, points, energy_points, runs]() {
        auto values = combine_side_states(points, *runs, cell.other, energy_points);
        for (const auto& [point, crossings] : values.waveforms) cell.waveforms[a][c][point] = crossings;
        for (const auto& [point, chosen] : values.chosen) cell.bounds[a][c][point] = chosen;
        auto& energy = cell.energy[a][c];
        energy.resize(the_case.states.size());
        for (size_t s = 0; s < energy.size(); ++s)
          for (const auto& [point, value] : values.energy[s]) energy[s][point] = value;
        refiner->provide(values.timing);
      });
    }
  }

  // Constraints: one task per case and chunk of points. Each search starts from what the
  // series knew when the batch was queued, plus the points before it in its own chunk; chunks
  // have a fixed size, so the tables come out the same whatever the number of workers.
  for (size_t a = 0; a < cell.arcs.constraints.size(); ++a) {
    const ConstraintArc& arc = cell.arcs.constraints[a];
    for (auto& [direction, grid] : cell.constraint_grids[a]) {
      Refiner* refiner = grid.get();
      if (refiner->done()) continue;
      auto points = refiner->requests();
      auto results = std::make_shared<Sweep>();
      std::string table = arc.label() + (direction ? " rise" : " fall");
      for (size_t c = 0; c < arc.cases.size(); ++c) {
        const ConstraintCase& the_case = arc.cases[c];
        if (the_case.constrained_to != direction) continue;
        std::string series = cell.model.name + " " + arc.label() + (direction ? " rise " : " fall ") + describe(the_case.initial);
        auto known = cell.known[series];
        for (size_t first = 0; first < points.size(); first += kChunk) {
          std::vector<GridPoint> part(points.begin() + first, points.begin() + std::min(points.size(), first + kChunk));
          add_task(batch, cell, arc.kind_name(), [this, &cell, &arc, &the_case, part, known, results, table, series,
                                                  refiner, vdd, tolerance](spice::Session& session) {
            ConstraintTrials trials(session, cell, arc, the_case, vdd, options_, mutex_);
            sweep(part, known, *refiner, table, series, *results, mutex_,
                  [&](const GridPoint& point, std::optional<double> guess, double width) {
                    return trials.value(point.first, point.second, guess, width, tolerance);
                  });
          });
        }
      }
      batch.finish.push_back([&cell, refiner, results, points]() {
        remember(cell, results->found, points);
        cell.searches.insert(cell.searches.end(), results->searches.begin(), results->searches.end());
        refiner->provide(results->values);
      });
    }
  }

  // pulses: the widest over the side states, one task per state, points in order
  for (size_t a = 0; a < cell.arcs.pulses.size(); ++a) {
    Refiner* refiner = cell.pulse_grids[a].get();
    if (refiner->done()) continue;
    auto points = refiner->requests();
    auto results = std::make_shared<Sweep>();
    const PulseArc& arc = cell.arcs.pulses[a];
    // the CLK high pulse of dfrbp_2 grows with Q_N's load, so pulses take every other load too
    for (size_t c = 0; c < arc.cases.size(); ++c)
      for (double other_load : cell.other.loads) {
        std::string series = cell.model.name + " " + arc.label() + " " + describe(arc.cases[c].initial);
        if (cell.other.loads.size() > 1) series += " other " + std::to_string(other_load * 1e15) + " fF";
        auto known = cell.known[series];
        add_task(batch, cell, "min_pulse_width", [this, &cell, &arc, c, other_load, points, known, results, series,
                                                  refiner, vdd, tolerance](spice::Session& session) {
          PulseTrials trials(session, cell, arc, arc.cases[c], vdd, options_, other_load);
          sweep(points, known, *refiner, arc.label(), series, *results, mutex_,
                [&](const GridPoint& point, std::optional<double> guess, double width) {
                  return trials.value(point.first, guess, width, tolerance);
                });
        });
      }
    batch.finish.push_back([&cell, refiner, results, points]() {
      remember(cell, results->found, points);
      cell.searches.insert(cell.searches.end(), results->searches.begin(), results->searches.end());
      refiner->provide(results->values);
    });
  }
}

void Characterizer::run() {
  std::vector<double> slews, loads, constraint_slews;
  for (double value : header_.slews) slews.push_back(value * header_.time_unit);
  for (double value : header_.loads) loads.push_back(value * header_.capacitance_unit);
  for (double value : header_.constraint_slews) constraint_slews.push_back(value * header_.time_unit);
  std::set<GridPoint> base_grid;
  for (double slew : slews)
    for (double load : loads) base_grid.insert({slew, load});

  {
    Batch states;
    settle_states(states);
    run_batch(states);
  }

  Trigger delay_trigger = [this](size_t, double value) { return 0.5 * delay_bound(value); };
  // the two bisections' tolerances come off the bound before interpolation gets the rest
  Trigger constraint_trigger = [this](size_t, double value) {
    return 0.5 * (delay_bound(value) - 2 * options_.bisection_tolerance);
  };

  for (auto& cell : cells_) {
    for (const auto& arc : cell->arcs.delays) {
      cell->delay_grids.emplace_back();
      for (size_t c = 0; c < arc.cases.size(); ++c)
        cell->delay_grids.back().push_back(std::make_unique<Refiner>(slews, loads, delay_trigger, options_.refine_rounds));
    }
    for (const auto& arc : cell->arcs.constraints) {
      cell->constraint_grids.emplace_back();
      for (const auto& the_case : arc.cases)
        if (!cell->constraint_grids.back().count(the_case.constrained_to))
          cell->constraint_grids.back()[the_case.constrained_to] =
              std::make_unique<Refiner>(constraint_slews, constraint_slews, constraint_trigger, options_.refine_rounds);
    }
    for (size_t a = 0; a < cell->arcs.pulses.size(); ++a)
      cell->pulse_grids.push_back(
          std::make_unique<Refiner>(constraint_slews, std::vector<double>{}, constraint_trigger, options_.refine_rounds));
  }

  // tables finished per cell, counted between batches and read by the progress line
  std::vector<std::pair<std::string, std::pair<int, int>>> finished;
  std::mutex finished_mutex;
  auto count_tables = [&]() {
    std::lock_guard<std::mutex> lock(finished_mutex);
    finished.clear();
    for (const auto& cell : cells_) {
      int done = 0, total = 0;
      auto add = [&](const Refiner& grid) {
        ++total;
        if (grid.done()) ++done;
      };
      for (const auto& grids : cell->delay_grids)
        for (const auto& grid : grids) add(*grid);
      for (const auto& grids : cell->constraint_grids)
        for (const auto& [direction, grid] : grids) add(*grid);
      for (const auto& grid : cell->pulse_grids) add(*grid);
      finished.push_back({cell->model.name, {done, total}});
    }
  };
  count_tables();
  // the summary reads this function's locals, so it goes when the function ends, thrown or not
  struct Clear {
    spice::Progress& progress;
    ~Clear() { progress.set_summary(nullptr); }
  } clear{pool_.progress()};
  pool_.progress().set_summary([&]() {
    std::lock_guard<std::mutex> lock(finished_mutex);
    std::string text;
    for (const auto& [name, count] : finished)
      text += (text.empty() ? "" : ", ") + name + " " + std::to_string(count.first) + " of " +
              std::to_string(count.second) + " tables";
    return text;
  });

  for (int round = 0;; ++round) {
    Batch batch;
    batch.label = round == 0 ? "grids" : "refinement " + std::to_string(round);
    for (auto& cell : cells_) {
      queue_requests(batch, *cell, base_grid);
      if (round == 0) add_power_tasks(batch, *cell, slews);
    }
    if (batch.tasks.empty()) break;
    run_batch(batch);
    count_tables();
  }
}

nlohmann::json Characterizer::report() const {
  nlohmann::json report = nlohmann::json::object();
  auto grid_report = [](const Refiner& grid, const std::string& label) {
    nlohmann::json entry{{"table", label},
                         {"index_1", grid.axis_1().size()},
                         {"index_2", grid.axis_2().size() > 1 ? grid.axis_2().size() : 0},
                         {"insertions", grid.rounds()},
                         {"evaluations", grid.evaluations()}};
    nlohmann::json misses = nlohmann::json::array();
    for (const auto& miss : grid.misses())
      misses.push_back({{"x1", miss.point.first}, {"x2", miss.point.second}, {"column", miss.table},
                        {"value", miss.value}, {"interpolated", miss.interpolated}});
    entry["misses"] = misses;
    return entry;
  };
  for (const auto& cell : cells_) {
    nlohmann::json tables = nlohmann::json::array();
    for (size_t a = 0; a < cell->arcs.delays.size(); ++a) {
      const auto& arc = cell->arcs.delays[a];
      for (size_t k = 0; k < arc.cases.size(); ++k) {
        auto entry = grid_report(*cell->delay_grids[a][k], "delay " + arc.label() + " " + arc.timing_type +
                                                              (arc.cases[k].output_to ? " rise" : " fall"));
        entry["bounds"] = bounds_report(cell->bounds.at(a).at(k), cell->other, cell->arcs.delays[a].cases[k].states.size());
        tables.push_back(entry);
      }
    }
    for (size_t a = 0; a < cell->arcs.constraints.size(); ++a) {
      const auto& arc = cell->arcs.constraints[a];
      for (const auto& [direction, grid] : cell->constraint_grids[a])
        tables.push_back(grid_report(*grid, arc.label() + (direction ? " rise" : " fall")));
    }
    for (size_t a = 0; a < cell->arcs.pulses.size(); ++a)
      tables.push_back(grid_report(*cell->pulse_grids[a], cell->arcs.pulses[a].label()));
    // transients per search, by table and by kind, and each search's first guess
    std::map<std::string, std::pair<long, long>> by_table, by_kind;   // searches, trials
    nlohmann::json searches = nlohmann::json::array();
    auto records = cell->searches;
    std::sort(records.begin(), records.end(), [](const SearchRecord& x, const SearchRecord& y) {
      return std::tie(x.table, x.series, x.point) < std::tie(y.table, y.series, y.point);
    });
    for (const auto& record : records) {
      std::string kind = record.table.substr(0, record.table.find(' '));
      if (kind == "pulse") kind = "min_pulse_width";
      for (auto* tally : {&by_table[record.table], &by_kind[kind]}) {
        tally->first += 1;
        tally->second += record.trials;
      }
      auto number = [](double value) { return std::isnan(value) ? nlohmann::json(nullptr) : nlohmann::json(value); };
      searches.push_back({{"table", record.table}, {"series", record.series}, {"x1", record.point.first},
                          {"x2", record.point.second}, {"guess_kind", record.guess_kind}, {"guess", number(record.guess)},
                          {"linear_guess", number(record.linear_guess)}, {"value", record.value},
                          {"trials", record.trials}});
    }
    for (auto& table : tables) {
      auto found = by_table.find(table["table"].get<std::string>());
      if (found == by_table.end()) continue;
      table["searches"] = found->second.first;
      table["search_trials"] = found->second.second;
      table["trials_per_search"] = static_cast<double>(found->second.second) / static_cast<double>(found->second.first);
    }
    nlohmann::json kinds = nlohmann::json::object();
    for (const auto& [kind, tally] : by_kind)
      kinds[kind] = {{"searches", tally.first}, {"trials", tally.second},
                     {"trials_per_search", static_cast<double>(tally.second) / static_cast<double>(tally.first)}};
    report[cell->model.name] = {{"tables", tables}, {"states", cell->voltages.size()}, {"runs", cell->runs_by_kind},
                                {"stopped_early", cell->stopped_by_kind}, {"worker_seconds", cell->seconds_by_kind},
                                {"search_kinds", kinds},
                                {"searches", searches}};
  }
  auto totals = pool_.totals();
  report["runs"] = totals.runs;
  report["cache_hits"] = totals.cache_hits;
  report["retries"] = totals.retries;
  report["stopped_early"] = totals.stopped;
  return report;
}

// ---------------------------------------------------------------------------------------------
// direct evaluation

void Characterizer::evaluate(DirectPlan& plan) {
  bool unsettled = false;
  for (const auto& cell : cells_) unsettled = unsettled || cell->voltages.empty();
  if (unsettled) {
    Batch states;
    settle_states(states);
    run_batch(states);
  }

  // A side condition that passes at the table's value less the first bracket's half width holds
  // a value below that, so it cannot be the largest while another condition fails there; it
  // costs one trial instead of a search. Where every condition of a point passes there, all are
  // searched in the second batch.
  constexpr double kWidth = 4e-12;
  // the tables missed the direct values by 0.5 to 0.75 ps at the median and by up to 9.25 ps
  // (doc/design.md, Off-grid check), so a search starts 1 ps either side of the table's value
  constexpr double kSearchWidth = 1e-12;
  double vdd = corner_.vdd;
  Batch first, second;
  first.label = second.label = "off-grid";

  // delays: every case, side state and other outputs' load, the slowest taken afterwards
  std::vector<std::vector<SideRuns>> delay_runs(plan.delays.size());
  for (size_t d = 0; d < plan.delays.size(); ++d) {
    auto& entry = plan.delays[d];
    CellWork& cell = work(entry.cell);
    const DelayArc& arc = *entry.arc;
    for (const auto& the_case : arc.cases)
      delay_runs[d].emplace_back(the_case.states.size(), std::vector<std::vector<StateRun>>(cell.other.loads.size()));
    for (size_t c = 0; c < arc.cases.size(); ++c)
      for (size_t s = 0; s < arc.cases[c].states.size(); ++s)
        for (size_t l = 0; l < cell.other.loads.size(); ++l)
          first.tasks.push_back([this, &entry, &cell, &arc, &delay_runs, d, c, s, l, vdd](spice::Session& session) {
            auto result = run_delay_series(session, cell, arc, arc.cases[c], arc.cases[c].states[s], cell.other.loads[l],
                                           entry.points, {}, header_, vdd, options_);
            std::lock_guard<std::mutex> lock(mutex_);
            delay_runs[d][c][s][l] = std::move(result);
          });
  }

  // constraints: the screen in the first batch, the searches it leaves in the second
  std::vector<std::set<std::pair<size_t, size_t>>> constraint_below(plan.constraints.size());   // point, case
  auto search_constraint = [&](Batch& batch, size_t k, size_t c, size_t p, bool screen) {
    batch.tasks.push_back([this, &plan, &constraint_below, k, c, p, screen](spice::Session& session) {
      auto& entry = plan.constraints[k];
      CellWork& cell = work(entry.cell);
      const ConstraintArc& arc = *entry.arc;
      ConstraintTrials trials(session, cell, arc, arc.cases[c], corner_.vdd, options_, mutex_);
      auto guess = arc.cases[c].constrained_to ? entry.guesses.at(p).first : entry.guesses.at(p).second;
      const auto& point = entry.points[p];
      if (screen && guess && trials.around(point.first, point.second, {*guess - kWidth}).front().pass) {
        std::lock_guard<std::mutex> lock(mutex_);
        constraint_below[k].insert({p, c});
        return;
      }
      double value = trials.value(point.first, point.second, guess, guess ? kSearchWidth : 100e-12,
                                  options_.bisection_tolerance).value;
      std::lock_guard<std::mutex> lock(mutex_);
      double& slot = arc.cases[c].constrained_to ? entry.values[p].first : entry.values[p].second;
      slot = std::isnan(slot) ? value : std::max(slot, value);
    });
  };
  for (size_t k = 0; k < plan.constraints.size(); ++k) {
    auto& entry = plan.constraints[k];
    entry.values.assign(entry.points.size(), {NAN, NAN});
    for (size_t c = 0; c < entry.arc->cases.size(); ++c)
      for (size_t p = 0; p < entry.points.size(); ++p) search_constraint(first, k, c, p, true);
  }

  // pulses: the same, over the side states and the other outputs' loads
  std::vector<std::set<std::tuple<size_t, size_t, double>>> pulse_below(plan.pulses.size());   // point, case, load
  auto search_pulse = [&](Batch& batch, size_t k, size_t c, size_t p, double other_load, bool screen) {
    batch.tasks.push_back([this, &plan, &pulse_below, k, c, p, other_load, screen](spice::Session& session) {
      auto& entry = plan.pulses[k];
      CellWork& cell = work(entry.cell);
      PulseTrials trials(session, cell, *entry.arc, entry.arc->cases[c], corner_.vdd, options_, other_load);
      auto guess = entry.guesses.at(p);
      double slew = entry.slews[p];
      if (screen && guess && trials.around(slew, {*guess - kWidth}).front().pass) {
        std::lock_guard<std::mutex> lock(mutex_);
        pulse_below[k].insert({p, c, other_load});
        return;
      }
      double value = trials.value(slew, guess, guess ? kSearchWidth : 60e-12, options_.bisection_tolerance).value;
      std::lock_guard<std::mutex> lock(mutex_);
      entry.values[p] = std::isnan(entry.values[p]) ? value : std::max(entry.values[p], value);
    });
  };
  for (size_t k = 0; k < plan.pulses.size(); ++k) {
    auto& entry = plan.pulses[k];
    entry.values.assign(entry.slews.size(), NAN);
    for (size_t c = 0; c < entry.arc->cases.size(); ++c)
      for (size_t p = 0; p < entry.slews.size(); ++p)
        for (double other_load : work(entry.cell).other.loads) search_pulse(first, k, c, p, other_load, true);
  }
  run_batch(first);

  for (size_t k = 0; k < plan.constraints.size(); ++k) {
    const auto& entry = plan.constraints[k];
    for (size_t c = 0; c < entry.arc->cases.size(); ++c)
      for (size_t p = 0; p < entry.points.size(); ++p) {
        double slot = entry.arc->cases[c].constrained_to ? entry.values[p].first : entry.values[p].second;
        if (constraint_below[k].count({p, c}) && std::isnan(slot)) search_constraint(second, k, c, p, false);
      }
  }
  for (size_t k = 0; k < plan.pulses.size(); ++k)
    for (const auto& [p, c, other_load] : pulse_below[k])
      if (std::isnan(plan.pulses[k].values[p])) search_pulse(second, k, c, p, other_load, false);
  run_batch(second);

  for (size_t d = 0; d < plan.delays.size(); ++d) {
    auto& entry = plan.delays[d];
    const DelayArc& arc = *entry.arc;
    entry.values.assign(entry.points.size(), DelayValues{});
    for (size_t c = 0; c < arc.cases.size(); ++c) {
      auto timing = combine_side_states(entry.points, delay_runs[d][c], work(entry.cell).other, {}).timing;
      for (size_t p = 0; p < entry.points.size(); ++p) {
        const auto& bound = timing.at(entry.points[p]);
        auto& values = entry.values[p];
        (arc.cases[c].output_to ? values.rise_delay : values.fall_delay) = bound[0];
        (arc.cases[c].output_to ? values.rise_transition : values.fall_transition) = bound[1];
      }
    }
  }
}

std::vector<Characterizer::DelayValues> Characterizer::delay_points(const std::string& cell, const DelayArc& arc,
                                                                    const std::vector<GridPoint>& points) {
  DirectPlan plan;
  plan.delays.push_back({cell, &arc, points, {}});
  evaluate(plan);
  return plan.delays.front().values;
}

std::vector<std::pair<double, double>> Characterizer::constraint_points(
    const std::string& cell, const ConstraintArc& arc, const std::vector<GridPoint>& points,
    const std::vector<std::pair<std::optional<double>, std::optional<double>>>& guesses) {
  DirectPlan plan;
  plan.constraints.push_back({cell, &arc, points, guesses, {}});
  evaluate(plan);
  return plan.constraints.front().values;
}

std::vector<double> Characterizer::pulse_points(const std::string& cell, const PulseArc& arc,
                                                const std::vector<double>& slews,
                                                const std::vector<std::optional<double>>& guesses) {
  DirectPlan plan;
  plan.pulses.push_back({cell, &arc, slews, guesses, {}});
  evaluate(plan);
  return plan.pulses.front().values;
}

Characterizer::MarginStudy Characterizer::margin_study(const std::string& cell_name, const ConstraintArc* constraint,
                                                       const PulseArc* pulse, size_t case_index, const GridPoint& point,
                                                       const std::vector<double>& offsets) {
  CellWork& cell = work(cell_name);
  if (cell.voltages.empty()) {
    Batch states;
    settle_states(states);
    run_batch(states);
  }
  MarginStudy study;
  Batch batch;
  batch.label = "margins";
  batch.tasks.push_back([&](spice::Session& session) {
    std::vector<double> at;
    std::vector<Verdict> verdicts;
    if (constraint) {
      ConstraintTrials trials(session, cell, *constraint, constraint->cases.at(case_index), corner_.vdd, options_, mutex_);
      auto found = trials.value(point.first, point.second, std::nullopt, 100e-12, options_.bisection_tolerance);
      study.value = found.value;
      for (double offset : offsets) at.push_back(found.value + offset);
      verdicts = trials.around(point.first, point.second, at);
    } else {
      PulseTrials trials(session, cell, *pulse, pulse->cases.at(case_index), corner_.vdd, options_,
                         cell.other.loads.front());
      auto found = trials.value(point.first, std::nullopt, 100e-12, options_.bisection_tolerance);
      study.value = found.value;
      for (double offset : offsets) at.push_back(found.value + offset);
      verdicts = trials.around(point.first, at);
    }
    for (size_t k = 0; k < at.size(); ++k) study.samples.push_back({at[k], verdicts[k]});
  });
  run_batch(batch);
  return study;
}

}  // namespace fl::charz
