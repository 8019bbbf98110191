// The runs of one arc case: a delay series over (slew, load) points, and the constraint and
// pulse-width trials with their searches. The characteriser's batches and its direct evaluation
// both call these.
#pragma once

#include <mutex>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterize/arcs.hpp"
#include "characterize/bisect.hpp"
#include "characterize/characterizer.hpp"
#include "characterize/deck.hpp"
#include "characterize/header.hpp"
#include "characterize/trial.hpp"
#include "characterize/work.hpp"
#include "spice/session.hpp"

namespace fl::charz {

constexpr double kStart = 20e-12;            // first ramp starts here
constexpr double kStateStep = 20e-12;
constexpr double kPassiveStep = 5e-12;      // tmax of input capacitance and energy runs
// a flip-flop's clock returns with this slew, so a slow constrained edge does not stretch every run
constexpr double kReturnSlew = 20e-12;
// a pulse trial's window grows by this much per farad on the other outputs above the constraint load
constexpr double kSettlePerFarad = 10e3;

inline double half(double slew) { return slew / 1.2; }

std::string point_label(const GridPoint& point);

Deck static_deck(const CellModel& cell, const State& state, const std::string& purpose);
std::map<std::string, double> output_loads(const CellModel& cell, const std::string& watched, double load,
                                           double other);
std::map<std::string, double> state_initial(const CellWork& work, const State& state);

// one side state of a delay case with the other outputs at `other_load`, at every point in order;
// energy at the points of `with_energy`
std::vector<StateRun> run_delay_series(spice::Session& session, const CellWork& cell, const DelayArc& arc,
                                       const DelayCase& c, const State& state, double other_load,
                                       const std::vector<GridPoint>& points, const std::set<GridPoint>& with_energy,
                                       const KitHeader& header, double vdd, const Options& options);

// The trials of one constraint case, on a circuit loaded once.
class ConstraintTrials {
 public:
  ConstraintTrials(spice::Session& session, CellWork& cell, const ConstraintArc& arc, const ConstraintCase& c,
                   double vdd, const Options& options, std::mutex& mutex);

  // the related ramp at tc (a flip-flop's clock returning a high phase later), the constrained ramp at td
  std::pair<Drive, Drive> drives(double tc, double td, double srel, double scon) const;
  // the active phase holds 0.5 ns between the two clock ramps
  static double high_phase(double srel) { return half(srel) + 0.5e-9 + half(kReturnSlew); }
  // the separation at which the data edge is distant; all trials lie at or below it
  static double distant(double scon, double srel) { return half(scon) + half(srel) + 1.0e-9; }

  bool edge_kind() const { return case_.edge; }
  bool data_first() const;
  // a latch's output follows its data and the output of SET_B against RESET_B the constrained
  // pin, so a data-first trial's event is the constrained edge; a clock gate's output follows
  // the clock
  bool output_follows_constrained() const;

  // the verdict over every watched output, and each output's delay
  Verdict trial(double scon, double srel, double separation, const std::vector<double>& references,
                std::vector<double>* delays = nullptr);
  // each watched output's delay with a distant data edge, the first being the arc's own
  std::vector<double> reference(double scon, double srel);
  std::vector<double> references(double scon, double srel);
  std::vector<Verdict> around(double scon, double srel, const std::vector<double>& separations);
  Bisection value(double scon, double srel, std::optional<double> guess, double half_width, double tolerance);

 private:
  std::string where(double scon, double srel) const;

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

// The trials of one pulse-width case, on a circuit loaded once.
class PulseTrials {
 public:
  // the other outputs at `other_load`; above the constraint load the window grows by 10 ps a
  // femtofarad, so that a heavily loaded output settles inside it
  PulseTrials(spice::Session& session, const CellWork& cell, const PulseArc& arc, const PulseCase& c, double vdd,
              const Options& options, double other_load);

  static double wide(double slew) { return slew / 0.6 + 1.0e-9; }
  // the end of a trial's window: 0.5 ns after the pulse's second ramp plus `settle`, or for a
  // clock gate's high pulse the 50 % point of the clock's return, which the output follows
  static double window_end(const PulseArc& arc, double slew, double width, double settle);
  Drive drive(double slew, double width) const;
  Verdict trial(double slew, double width, const std::vector<double>& references, std::vector<double>* delays = nullptr);
  // each watched output's delay after a pulse wide enough to pass
  std::vector<double> reference(double slew);
  std::vector<Verdict> around(double slew, const std::vector<double>& widths);
  Bisection value(double slew, std::optional<double> guess, double half_width, double tolerance);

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

}  // namespace fl::charz
