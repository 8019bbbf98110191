#pragma once

#include <nlohmann/json.hpp>

#include "characterize/header.hpp"
#include "liberty/ecsm.hpp"
#include "spice/measure.hpp"
#include "spice/point.hpp"

namespace fl::charz {

// an input edge that makes an output edge; times in seconds, loads in farads
struct EdgeSpec {
  std::string input;              // vector names
  std::string output;
  std::string supply_current;
  int input_to = 1;
  int output_to = 1;
  double vdd = 0;
  Thresholds thresholds;
  double t_input = 0;             // expected 50 % time of the input ramp
  double t_window = 0;            // energy window start, before the input ramp starts
  bool energy = false;
  double load = 0;
  // a cell with several outputs: the loads of the other outputs that rise in the event, whose
  // C*V^2 is not internal either, and the number of outputs that switch, which share the rest
  double other_rising_load = 0;
  int sharing = 1;
};

// {"complete", "delay", "transition", "crossings", "energy"}: crossings are the times from the
// input's 50 % point at which the output passes each of liberty::kEcsmFractions of its swing, each
// searched from the one before. complete is false when the run ended before the
// output passed its far slew threshold (or, with energy, before it settled); the caller then
// runs longer. An output that ends at the wrong rail or an input edge away from its expected
// time throws Error.
nlohmann::json measure_edge(const spice::Waveform& wave, const EdgeSpec& spec);

// Supply energy over [t_start, t_end] less leakage and, for a rising output, less VDD times the
// charge the load took over the window, load * `load_swing` (its voltage change; without it the
// whole swing, VDD, which makes the load's C*V^2); J. Leakage is the supply current at t_start
// held up to t_switch and the run's last one after it (without t_switch, the current at t_start
// over the whole window).
double internal_energy(const spice::Samples& time, const spice::Samples& supply_current, double vdd,
                       double t_start, double t_end, int output_to, double load,
                       std::optional<double> t_switch = std::nullopt, std::optional<double> load_swing = std::nullopt);

// end of an event: output within 0.1 % of its rail and supply current within 0.1 % of the run's
// whole swing about its final value, from t_from on, and staying there for at least 50 ps or a
// tenth of the event; nullopt if the run ends first
std::optional<double> event_end(const spice::Samples& time, const spice::Samples& output, int output_to,
                                const spice::Samples& supply_current, double vdd, double t_from);

// an input toggled up at t_rise and back at t_fall with no output change:
// {"rise_energy", "fall_energy", "rise_capacitance", "fall_capacitance"}
struct PassiveSpec {
  std::string input;
  std::string input_current;
  std::string supply_current;
  double vdd = 0;
  double rise_start = 0, fall_start = 0, stop = 0;   // window limits (s)
};
nlohmann::json measure_passive(const spice::Waveform& wave, const PassiveSpec& spec);

}  // namespace fl::charz
