#include "characterize/measurements.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "characterize/cell.hpp"
#include "spice/measure.hpp"

namespace fl::charz {

using spice::Edge;

namespace {

std::string ps(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
  return text;
}

}  // namespace

double internal_energy(const spice::Samples& time, const spice::Samples& supply_current, double vdd,
                       double t_start, double t_end, int output_to, double load, std::optional<double> t_switch,
                       std::optional<double> load_swing) {
  double charge = -spice::integrate(time, supply_current, t_start, t_end);
  // leakage of the old state up to the switching point, of the new one after it
  double split = t_switch ? std::clamp(*t_switch, t_start, t_end) : t_end;
  double leakage = -spice::value_at(time, supply_current, t_start) * (split - t_start) -
                   supply_current.back() * (t_end - split);
  double energy = vdd * (charge - leakage);
  // the supply delivers a rising output's load charge at VDD; a falling one empties to ground
  if (output_to == 1) energy -= load * vdd * load_swing.value_or(vdd);
  return energy;
}

std::optional<double> event_end(const spice::Samples& time, const spice::Samples& output, int output_to,
                                const spice::Samples& supply_current, double vdd, double t_from) {
  double rail = output_to ? vdd : 0.0;
  auto settled = spice::settle_time(time, output, rail, 1e-3 * vdd, t_from);
  if (!settled) return std::nullopt;
  // the band is 0.1 % of the whole event's current swing about the final current, and the
  // current must have stayed in it for a stretch, so a run cut off mid-tail gives nothing
  double final_current = supply_current.back();
  double peak = 0;
  for (double current : supply_current) peak = std::max(peak, std::abs(current - final_current));
  auto quiet = spice::settle_time(time, supply_current, final_current, std::max(1e-3 * peak, 1e-12), t_from);
  if (!quiet) return std::nullopt;
  double end = std::max(*settled, *quiet);
  if (time.back() - end < std::max(50e-12, 0.1 * (end - t_from))) return std::nullopt;
  return end;
}

nlohmann::json measure_edge(const spice::Waveform& wave, const EdgeSpec& spec) {
  const auto& time = wave.time;
  const auto& input = wave.at(spec.input);
  const auto& output = wave.at(spec.output);
  const auto& th = spec.thresholds;
  nlohmann::json result{{"complete", false}};

  double input_level = (spec.input_to ? th.input_rise : th.input_fall) * spec.vdd;
  auto t_in = spice::crossing(time, input, input_level, spec.input_to ? Edge::Rise : Edge::Fall);
  if (!t_in) throw Error("the input " + spec.input + " never crossed " + std::to_string(input_level) + " V");
  if (std::abs(*t_in - spec.t_input) > 0.05e-12)
    throw Error("the input " + spec.input + " crossed at " + ps(*t_in) + ", not at the deck's " + ps(spec.t_input));

  Edge out_edge = spec.output_to ? Edge::Rise : Edge::Fall;
  double out_level = (spec.output_to ? th.output_rise : th.output_fall) * spec.vdd;
  double lower = spec.output_to ? th.lower_rise : th.lower_fall;
  double upper = spec.output_to ? th.upper_rise : th.upper_fall;
  double far = (spec.output_to ? upper : lower) * spec.vdd;

  // the output may start before the input's 50 % point with slow ramps
  auto t_out = spice::crossing(time, output, out_level, out_edge, spec.t_window);
  if (!t_out) {
    double final_level = output.back();
    if (std::abs(final_level - (spec.output_to ? 0.0 : spec.vdd)) < 0.1 * spec.vdd && time.back() > *t_in + 20e-9)
      throw Error("the output " + spec.output + " never switched");
    return result;
  }
  auto t_far = spice::crossing(time, output, far, out_edge, *t_out);
  if (!t_far) {
    result["reason"] = "the output did not reach " + std::to_string(far) + " V";
    return result;
  }
  auto slew = spice::transition(time, output, 0, spec.vdd, lower, upper, out_edge, spec.t_window);
  if (!slew) return result;

  // the waveform's ends, 2 % and 98 % of the swing, come after the far slew threshold
  nlohmann::json crossings = nlohmann::json::array();
  double from = spec.t_window;
  for (double fraction : liberty::kEcsmFractions) {
    double level = (spec.output_to ? fraction : 1 - fraction) * spec.vdd;
    auto at = spice::crossing(time, output, level, out_edge, from);
    if (!at) {
      result["reason"] = "the output did not reach " + std::to_string(level) + " V";
      return result;
    }
    crossings.push_back(*at - *t_in);
    from = *at;
  }

  result["delay"] = *t_out - *t_in;
  result["transition"] = *slew / th.derate;
  result["crossings"] = crossings;
  if (spec.energy) {
    const auto& supply = wave.at(spec.supply_current);
    auto end = event_end(time, output, spec.output_to, supply, spec.vdd, *t_far);
    if (!end) {
      char text[200];
      std::snprintf(text, sizeof text, "not settled by %.4g ns: output %.6g V, supply %.4g A", time.back() * 1e9,
                    output.back(), supply.back());
      result["reason"] = text;
      return result;
    }
    if (spec.sharing < 1) throw Error("an event's energy shared by " + std::to_string(spec.sharing) + " outputs");
    // The load's charge up to the window's end: the output is then within 0.1 % of its rail, so
    // taking the load's whole C*V^2 off took up to 0.43 fJ at 300 fF that the supply had not yet
    // delivered, 3.6 % of the clock gate's 11.9 fJ rising energy there
    double swing = spice::value_at(time, output, *end) - spice::value_at(time, output, spec.t_window);
    double internal =
        internal_energy(time, supply, spec.vdd, spec.t_window, *end, spec.output_to, spec.load, *t_out, swing);
    result["energy"] = (internal - spec.other_rising_load * spec.vdd * spec.vdd) / spec.sharing;
    result["window_end"] = *end;
  }
  double final_rail = spec.output_to ? spec.vdd : 0.0;
  if (std::abs(output.back() - final_rail) > 0.1 * spec.vdd)
    throw Error("the output " + spec.output + " did not stay at its new rail");
  result["complete"] = true;
  return result;
}

nlohmann::json measure_passive(const spice::Waveform& wave, const PassiveSpec& spec) {
  const auto& time = wave.time;
  const auto& pin = wave.at(spec.input_current);
  const auto& supply = wave.at(spec.supply_current);
  auto energy = [&](double from, double to) { return internal_energy(time, supply, spec.vdd, from, to, 0, 0); };
  // the source's current flows into its positive node, so charge into the pin is its negative
  double rise_charge = -spice::integrate(time, pin, spec.rise_start, spec.fall_start);
  double fall_charge = -spice::integrate(time, pin, spec.fall_start, spec.stop);
  return {{"rise_energy", energy(spec.rise_start, spec.fall_start)},
          {"fall_energy", energy(spec.fall_start, spec.stop)},
          {"rise_capacitance", rise_charge / spec.vdd},
          {"fall_capacitance", -fall_charge / spec.vdd}};
}

}  // namespace fl::charz
