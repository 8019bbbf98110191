// Scheduling: the grids of every added cell are refined in rounds, each round one batch of
// delay series, constraint searches (queued in fixed chunks of points) and pulse-width searches.
#include <algorithm>
#include <chrono>
#include <cmath>

#include "characterize/logic.hpp"
#include "characterize/schedule.hpp"
#include "characterize/series.hpp"

namespace fl::charz {

namespace {

constexpr size_t kChunk = 4;                 // constraint points per task

// first brackets, half widths by the kind of guess; in the run of 2026-12-21 a quadratic through
// refined neighbours missed the final value by 0.25 to 1.25 ps at the median (doc/design.md, Search)
constexpr double kQuadraticGuessWidth = 0.25e-12;
constexpr double kLinearGuessWidth = 1e-12;
constexpr double kNearestGuessWidth = 30e-12;
constexpr double kNoGuessWidth = 100e-12;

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
              std::make_unique<Refiner>(constraint_slews, constraint_slews, constraint_trigger, options_.refine_rounds,
                                        options_.constraint_checks);
    }
    for (size_t a = 0; a < cell->arcs.pulses.size(); ++a)
      cell->pulse_grids.push_back(
          std::make_unique<Refiner>(constraint_slews, std::vector<double>{}, constraint_trigger, options_.pulse_rounds));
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

}  // namespace fl::charz
