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
#include "characterize/schedule.hpp"
#include "characterize/series.hpp"
#include "characterize/trial.hpp"
#include "characterize/work.hpp"
#include "spice/measure.hpp"

namespace fl::charz {

namespace {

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
        const auto& model = cell.model;
        bool both = model.clear && model.preset && state.inputs.at(model.clear->pin) == model.clear->active &&
                    state.inputs.at(model.preset->pin) == model.preset->active;
        for (const auto& output : model.outputs) {
          double want = model.output_value(output, state) ? vdd : 0.0;
          double got = result.at(node(output.pin)).get<double>();
          if (std::abs(got - want) <= 0.1 * vdd) continue;
          // with both asserted the skeleton's clear_preset_var1 and clear_preset_var2 said what is stored
          if (both)
            throw Error(model.clear_and_preset_at + ": clear_preset_var1 and clear_preset_var2 of " + model.name +
                        " disagree with a settled run of " + describe(state) + ", which left " + output.pin + " at " +
                        std::to_string(got) + " V");
          throw Error(model.name + ": the settling run for " + describe(state) + " left " + output.pin + " at " +
                      std::to_string(got) + " V");
        }
        std::lock_guard<std::mutex> lock(mutex_);
        for (auto& [name, value] : result.items()) cell.voltages[key][name] = value.get<double>();
      });
    }
  }
  batch.label = "settled states";
}


// ---------------------------------------------------------------------------------------------
// leakage, pin capacitance and input power

namespace {

// The states in which the pin rises and falls back with no output moving and the cell back in
// its state. The stored value may follow the pin while no output shows it: a clock gate's
// open latch takes GATE while GCLK stays low with the clock.
std::vector<State> passive_states(const CellModel& cell, const std::string& pin) {
  std::vector<State> found;
  for (const auto& state : cell.all_states()) {
    if (state.inputs.at(pin) != 0) continue;
    State raised = state;
    raised.inputs[pin] = 1;
    raised.stored = next_stored(cell, state, pin, 1);
    if (!cell.consistent(raised) || next_stored(cell, raised, pin, 0) != state.stored) continue;
    bool still = true;
    for (const auto& output : cell.outputs)
      still = still && cell.output_value(output, raised) == cell.output_value(output, state);
    if (still) found.push_back(state);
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
        double want = cell.model.output_value(output, state) ? vdd : 0.0;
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
              double rail = cell.model.output_value(output, state) ? vdd : 0.0;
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
// run report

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
    for (size_t a = 0; a < cell->arcs.pulses.size(); ++a) {
      tables.push_back(grid_report(*cell->pulse_grids[a], cell->arcs.pulses[a].label()));
      tables.back()["written"] = cell->pulse_grids[a]->holds();
    }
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
      entry.case_values[p][c] = value;
      double& slot = arc.cases[c].constrained_to ? entry.values[p].first : entry.values[p].second;
      slot = std::isnan(slot) ? value : std::max(slot, value);
    });
  };
  for (size_t k = 0; k < plan.constraints.size(); ++k) {
    auto& entry = plan.constraints[k];
    entry.values.assign(entry.points.size(), {NAN, NAN});
    entry.case_values.assign(entry.points.size(), std::vector<double>(entry.arc->cases.size(), NAN));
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
  plan.constraints.push_back({cell, &arc, points, guesses, {}, {}});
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