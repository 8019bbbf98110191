#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "aging/dvth.hpp"
#include "characterize/arcs.hpp"
#include "characterize/cell.hpp"
#include "characterize/deck.hpp"
#include "characterize/grid.hpp"
#include "characterize/header.hpp"
#include "characterize/trial.hpp"
#include "kit/kit.hpp"
#include "liberty/tree.hpp"
#include "spice/pool.hpp"

namespace fl::charz {

// raised whenever a measurement's definition changes, so old cache entries no longer match
inline constexpr int kMeasurementVersion = 9;

struct Options {
  std::filesystem::path root = ".";       // decks/ and cells/ live here
  double constraint_load = 10e-15;        // F, on the watched output of constraint and pulse trials
  int refine_rounds = 3;                  // midpoint insertion rounds of a delay or constraint grid
  // Pulse widths bend within the first tenth of the kit's first constraint interval (18.6 to
  // 516.4 ps), so a pulse grid gets five rounds, which narrow it to 15.6 ps. A pulse table whose
  // grid still misses a check after them is left out of the library.
  int pulse_rounds = 5;
  // A constraint grid checks each cell's edge midpoints as well as its centre: a setup table falls
  // convexly with the clock's slew and rises concavely with the data's, and the two interpolation
  // errors cancel at a centre. Delay grids check centres alone.
  CellChecks constraint_checks = CellChecks::CentreAndEdges;
  double bound_percent = 5;               // the accuracy bound the grids are refined for
  double bound_seconds = 2e-12;
  double bisection_tolerance = 0.25e-12;
  // chgtol well below a femtofarad node's charge; the default 1e-14 C shifts fast edges by 1 ps
  std::string spice_options = "method=gear trtol=0.5 chgtol=1e-16";
  // delay and slew runs also take reltol 1e-4, which brings ngspice's own step noise under 0.1 ps
  std::string delay_options = "method=gear trtol=0.5 chgtol=1e-16 reltol=1e-4";
  // constraint and pulse trials integrate with the trapezoidal rule, which ran a third faster
  // and moved no constraint of a 32-point sample by more than 0.6 ps against gear
  std::string trial_options = "method=trap trtol=0.5 chgtol=1e-16";
  double delay_step_scale = 1.0;           // multiplies the delay runs' step ceiling
  // trials leave the step to ngspice's truncation-error control; a 25 ps ceiling ran nearly twice
  // as fast as 5 ps and moved no value of a 48-bisection sample by more than 0.6 ps
  double trial_step = 25e-12;              // tmax of constraint and pulse trials
  // a delay run without energy ends at the output's 98 % crossing, after which nothing is
  // measured; false runs it to its stop time
  bool stop_early = true;
  // aged runs: every gate through an external source answered from these shifts
  const aging::Dvth* dvth = nullptr;
  // cells from DIR/CELL.sp instead of the kit netlist (the fixed-source aged netlists)
  std::filesystem::path netlist_dir;
};

// one cell being characterised: its model, arcs, grids and results
struct CellWork;

class Characterizer {
 public:
  Characterizer(const kit::Kit& kit, const kit::Corner& corner, spice::Pool& pool, Options options);
  ~Characterizer();

  void add_cell(const std::string& name);
  void run();                                              // every cell added, together
  liberty::Group library(const std::string& cell) const;   // a library holding the finished cell
  nlohmann::json report() const;

  // direct evaluation, for the off-grid check; slews in s, loads in F
  struct DelayValues {
    double rise_delay = NAN, rise_transition = NAN, fall_delay = NAN, fall_transition = NAN;
  };
  // Everything the off-grid check asks of its cells, run in two batches so that no arc waits for
  // another's last task: the delays and one screening trial per constraint and pulse condition,
  // then the searches the screen left. `evaluate` fills each entry's values.
  struct DirectPlan {
    struct Delays {
      std::string cell;
      const DelayArc* arc = nullptr;
      std::vector<GridPoint> points;
      std::vector<DelayValues> values;
    };
    struct Constraints {
      std::string cell;
      const ConstraintArc* arc = nullptr;
      std::vector<GridPoint> points;
      std::vector<std::pair<std::optional<double>, std::optional<double>>> guesses;   // rise, fall
      std::vector<std::pair<double, double>> values;
      std::vector<std::vector<double>> case_values;   // point, case; NAN where the screen left a case out
    };
    struct Pulses {
      std::string cell;
      const PulseArc* arc = nullptr;
      std::vector<double> slews;
      std::vector<std::optional<double>> guesses;
      std::vector<double> values;
    };
    std::vector<Delays> delays;
    std::vector<Constraints> constraints;
    std::vector<Pulses> pulses;
  };
  void evaluate(DirectPlan& plan);
  std::vector<DelayValues> delay_points(const std::string& cell, const DelayArc& arc, const std::vector<GridPoint>& points);
  // a guess only narrows the first bracket; both ends of the final bracket are simulated
  std::vector<std::pair<double, double>> constraint_points(
      const std::string& cell, const ConstraintArc& arc, const std::vector<GridPoint>& points,
      const std::vector<std::pair<std::optional<double>, std::optional<double>>>& guesses);
  std::vector<double> pulse_points(const std::string& cell, const PulseArc& arc, const std::vector<double>& slews,
                                   const std::vector<std::optional<double>>& guesses);
  // One search of a constraint (or pulse) case at a point, then trials at the found value plus
  // each offset, for a study of the trial margin; no result is kept.
  struct MarginStudy {
    double value = NAN;
    std::vector<std::pair<double, Verdict>> samples;
  };
  MarginStudy margin_study(const std::string& cell, const ConstraintArc* constraint, const PulseArc* pulse,
                           size_t case_index, const GridPoint& point, const std::vector<double>& offsets);
  const Arcs& arcs(const std::string& cell) const;
  const KitHeader& kit_header() const { return header_; }
  double delay_bound(double value) const;                  // 5 % or 2 ps

 private:
  struct Batch;
  void settle_states(Batch& batch);
  void add_power_tasks(Batch& batch, CellWork& cell, const std::vector<double>& slews);
  void queue_requests(Batch& batch, CellWork& cell, const std::set<GridPoint>& base_grid);
  void run_batch(Batch& batch);
  void add_task(Batch& batch, CellWork& cell, const std::string& kind, std::function<void(spice::Session&)> task);
  CellWork& work(const std::string& cell);
  const CellWork& work(const std::string& cell) const;

  const kit::Kit& kit_;
  const kit::Corner& corner_;
  spice::Pool& pool_;
  Options options_;
  KitHeader header_;
  std::vector<std::unique_ptr<CellWork>> cells_;
  std::mutex mutex_;
};

}  // namespace fl::charz
