#include "characterize/library.hpp"

#include <algorithm>
#include <cstdio>
#include <iterator>

#include "characterize/characterizer.hpp"
#include "characterize/logic.hpp"
#include "characterize/measurements.hpp"
#include "characterize/work.hpp"

namespace fl::charz {

namespace {

std::string format(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string joined(const std::vector<double>& values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + format(value / scale);
  return text;
}

liberty::Group make_template(const std::string& type, const std::string& name, const std::vector<std::string>& variables,
                             const std::vector<std::string>& indices) {
  liberty::Group group;
  group.type = type;
  group.names = {name};
  for (size_t k = 0; k < variables.size(); ++k)
    group.set_simple("variable_" + std::to_string(k + 1), variables[k], false);
  for (size_t k = 0; k < indices.size(); ++k)
    group.set_complex("index_" + std::to_string(k + 1), {{indices[k], true}});
  return group;
}

liberty::Table grid_table(const std::string& template_name, const Refiner& grid, size_t column, double x1_scale,
                          double x2_scale, double value_scale, bool one_d) {
  liberty::Table table;
  table.template_name = template_name;
  for (double x : grid.axis_1()) table.index_1.push_back(std::stod(format(x / x1_scale)));
  if (!one_d)
    for (double x : grid.axis_2()) table.index_2.push_back(std::stod(format(x / x2_scale)));
  if (one_d) {
    std::vector<double> row;
    for (double x : grid.axis_1()) row.push_back(grid.values().at({x, grid.axis_2()[0]})[column] / value_scale);
    table.values.push_back(row);
  } else {
    for (double x1 : grid.axis_1()) {
      std::vector<double> row;
      for (double x2 : grid.axis_2()) row.push_back(grid.values().at({x1, x2})[column] / value_scale);
      table.values.push_back(row);
    }
  }
  return table;
}

liberty::Group& pin_group(liberty::Group& cell, const std::string& pin) {
  auto* found = cell.group("pin", pin);
  if (!found) throw Error("cell " + cell.names.at(0) + " has no pin " + pin);
  return *found;
}

liberty::Group& timing_group(liberty::Group& pin, const std::string& related, const std::string& type,
                             const std::string& sense, const std::string& when) {
  for (auto* existing : pin.groups("timing"))
    if (existing->simple("related_pin") == related && existing->simple("timing_type") == type &&
        existing->simple("when").value_or("") == when)
      return *existing;
  auto& group = pin.add_group("timing", {});
  group.set_simple("related_pin", related, true);
  if (!sense.empty()) group.set_simple("timing_sense", sense, false);
  group.set_simple("timing_type", type, false);
  if (!when.empty()) group.set_simple("when", when, true);
  return group;
}

}  // namespace

liberty::Group Characterizer::library(const std::string& name) const {
  const CellWork& cell = work(name);
  const auto& model = cell.model;
  double t = header_.time_unit, c = header_.capacitance_unit, e = header_.energy_unit;

  auto library = library_header(header_, kit_, corner_, "forecastlib_" + name + "_" + corner_.name);
  std::string delay_template = name + "_delay", energy_template = name + "_energy";
  std::string constraint_template = name + "_constraint", pulse_template = name + "_pulse";
  std::string passive_template = name + "_passive";
  std::string slews = joined(header_.slews, 1), loads = joined(header_.loads, 1);
  std::string constraint_slews = joined(header_.constraint_slews, 1);
  library.children.push_back(make_template("lu_table_template", delay_template,
                                           {"input_net_transition", "total_output_net_capacitance"}, {slews, loads}));
  library.children.push_back(make_template("power_lut_template", energy_template,
                                           {"input_transition_time", "total_output_net_capacitance"}, {slews, loads}));
  library.children.push_back(make_template("lu_table_template", constraint_template,
                                           {"constrained_pin_transition", "related_pin_transition"},
                                           {constraint_slews, constraint_slews}));
  library.children.push_back(
      make_template("lu_table_template", pulse_template, {"constrained_pin_transition"}, {constraint_slews}));
  library.children.push_back(make_template("power_lut_template", passive_template, {"input_transition_time"}, {slews}));

  liberty::Group group = model.skeleton;
  group.file.clear();

  // leakage, right after the area
  {
    double sum = 0;
    std::vector<liberty::Group> states;
    for (const auto& [state, power] : cell.leakage) {
      sum += power;
      liberty::Group leakage;
      leakage.type = "leakage_power";
      leakage.set_simple("when", model.when(state), true);
      leakage.set_simple("value", format(power / header_.leakage_unit), false);
      states.push_back(leakage);
    }
    if (cell.leakage.empty()) throw Error(name + ": no leakage was measured");
    auto at = group.children.begin();
    while (at != group.children.end() &&
           !(std::holds_alternative<liberty::Attribute>(*at) && std::get<liberty::Attribute>(*at).name == "area"))
      ++at;
    if (at != group.children.end()) ++at;
    std::vector<std::variant<liberty::Attribute, liberty::Group>> added;
    added.push_back(liberty::Attribute{"cell_leakage_power", {{format(sum / cell.leakage.size() / header_.leakage_unit), false}}, false, 0});
    for (auto& state : states) added.push_back(state);
    group.children.insert(at, added.begin(), added.end());
  }

  // output pins: delay arcs and their energy
  double largest_load = *std::max_element(header_.loads.begin(), header_.loads.end());
  for (const auto& output : model.outputs) pin_group(group, output.pin).set_simple("max_capacitance", format(largest_load), false);
  for (size_t a = 0; a < cell.arcs.delays.size(); ++a) {
    const auto& arc = cell.arcs.delays[a];
    auto& pin = pin_group(group, arc.output.pin);
    auto& timing = timing_group(pin, arc.related, arc.timing_type, arc.sense, arc.when);
    for (size_t k = 0; k < arc.cases.size(); ++k) {
      const auto& grid = *cell.delay_grids.at(a).at(k);
      bool rise = arc.cases[k].output_to == 1;
      auto delay = grid_table(delay_template, grid, 0, t, c, t, false);
      auto transition = grid_table(delay_template, grid, 1, t, c, t, false);
      liberty::write_table(timing, rise ? "cell_rise" : "cell_fall", delay);
      liberty::write_table(timing, rise ? "rise_transition" : "fall_transition", transition);
      WaveformTable waveforms;
      waveforms.axis_1 = grid.axis_1();
      waveforms.axis_2 = grid.axis_2();
      waveforms.crossings = &cell.waveforms.at(a).at(k);
      waveforms.delay = &delay;
      waveforms.transition = &transition;
      waveforms.output_to = arc.cases[k].output_to;
      waveforms.vdd = corner_.vdd;
      waveforms.time_unit = t;
      const auto& th = header_.thresholds;
      waveforms.lower = rise ? th.lower_rise : th.lower_fall;
      waveforms.upper = rise ? th.upper_rise : th.upper_fall;
      waveforms.middle = rise ? th.output_rise : th.output_fall;
      add_waveforms(*timing.groups(rise ? "rise_transition" : "fall_transition").front(), waveforms);
    }
  }
  // output energy by related pin, split by side state where any of its arcs has several
  auto energy_table = [&](const StateEnergy& energy) {
    liberty::Table table;
    table.template_name = energy_template;
    table.index_1 = header_.slews;
    table.index_2 = header_.loads;
    for (double slew : header_.slews) {
      std::vector<double> row;
      for (double load : header_.loads) row.push_back(energy.at({slew * t, load * c}) / e);
      table.values.push_back(row);
    }
    return table;
  };
  std::vector<std::pair<std::string, std::string>> related_pins;   // output, related, in arc order
  for (const auto& arc : cell.arcs.delays)
    if (std::find(related_pins.begin(), related_pins.end(), std::pair{arc.output.pin, arc.related}) == related_pins.end())
      related_pins.push_back({arc.output.pin, arc.related});
  for (const auto& [output_pin, related] : related_pins) {
    bool split = false;
    for (const auto& arc : cell.arcs.delays)
      if (arc.output.pin == output_pin && arc.related == related)
        for (const auto& the_case : arc.cases) split = split || the_case.states.size() > 1;
    std::vector<std::string> skip{related};
    for (const auto& output : model.outputs) skip.push_back(output.pin);
    std::vector<EnergyTable> tables;
    for (size_t a = 0; a < cell.arcs.delays.size(); ++a) {
      const auto& arc = cell.arcs.delays[a];
      if (arc.output.pin != output_pin || arc.related != related) continue;
      for (size_t k = 0; k < arc.cases.size(); ++k) {
        const auto& states = arc.cases[k].states;
        const auto& energies = cell.energy.at(a).at(k);
        if (energies.size() != states.size()) throw Error(name + " " + arc.label() + ": energy is missing for a side state");
        for (size_t s = 0; s < states.size(); ++s)
          tables.push_back({split ? model.when(states[s], skip) : "", arc.cases[k].output_to, energy_table(energies[s])});
      }
    }
    auto& pin = pin_group(group, output_pin);
    for (auto& power : output_power_groups(related, tables)) pin.children.push_back(std::move(power));
  }

  // constraints and pulse widths on the constrained pins
  for (size_t a = 0; a < cell.arcs.constraints.size(); ++a) {
    const auto& arc = cell.arcs.constraints[a];
    auto& timing = timing_group(pin_group(group, arc.constrained), arc.related, arc.timing_type, "", "");
    for (int direction : {1, 0}) {
      auto found = cell.constraint_grids.at(a).find(direction);
      if (found == cell.constraint_grids.at(a).end()) continue;
      liberty::write_table(timing, direction ? "rise_constraint" : "fall_constraint",
                           grid_table(constraint_template, *found->second, 0, t, t, t, false));
    }
  }
  // a pulse table whose grid ran out of rounds with a check still missed is left out; the run
  // report names it (Characterizer::report)
  for (size_t a = 0; a < cell.arcs.pulses.size(); ++a) {
    const auto& arc = cell.arcs.pulses[a];
    if (!cell.pulse_grids.at(a)->holds()) continue;
    auto& timing = timing_group(pin_group(group, arc.pin), arc.pin, "min_pulse_width", "", "");
    liberty::write_table(timing, arc.level ? "rise_constraint" : "fall_constraint",
                         grid_table(pulse_template, *cell.pulse_grids.at(a), 0, t, 1, t, true));
  }

  // input capacitance and input energy
  for (const auto& pin_name : model.inputs) {
    auto& pin = pin_group(group, pin_name);
    auto found = cell.passive.find(pin_name);
    if (found == cell.passive.end() || found->second.empty())
      throw Error(name + ": no state lets " + pin_name + " toggle without an output change");
    auto results = found->second;
    std::sort(results.begin(), results.end(),
              [](const PassiveResult& x, const PassiveResult& y) { return state_key(x.state) < state_key(y.state); });
    double rise_sum = 0, fall_sum = 0;
    double rise_low = 1e300, rise_high = -1e300, fall_low = 1e300, fall_high = -1e300;
    for (const auto& result : results) {
      rise_sum += result.rise_capacitance;
      fall_sum += result.fall_capacitance;
      rise_low = std::min(rise_low, result.rise_capacitance);
      rise_high = std::max(rise_high, result.rise_capacitance);
      fall_low = std::min(fall_low, result.fall_capacitance);
      fall_high = std::max(fall_high, result.fall_capacitance);
    }
    double count = static_cast<double>(results.size());
    pin.set_simple("capacitance", format((rise_sum + fall_sum) / (2 * count) / c), false);
    pin.set_simple("rise_capacitance", format(rise_sum / count / c), false);
    pin.set_complex("rise_capacitance_range", {{format(rise_low / c), false}, {format(rise_high / c), false}});
    pin.set_simple("fall_capacitance", format(fall_sum / count / c), false);
    pin.set_complex("fall_capacitance_range", {{format(fall_low / c), false}, {format(fall_high / c), false}});

    auto passive_table = [&](const std::vector<double>& values) {
      liberty::Table table;
      table.template_name = passive_template;
      table.index_1 = header_.slews;
      std::vector<double> row;
      for (double value : values) row.push_back(value / e);
      table.values.push_back(row);
      return table;
    };
    // no group without `when`: OpenSTA would add it on top of these
    for (const auto& result : results) {
      auto& power = pin.add_group("internal_power", {});
      power.set_simple("when", model.when(result.state, {pin_name}), true);
      liberty::write_table(power, "rise_power", passive_table(result.rise_energy));
      liberty::write_table(power, "fall_power", passive_table(result.fall_energy));
    }
  }

  library.children.push_back(group);
  return library;
}

namespace {

// the time at a fraction of the swing, between the waveform's fractions
double time_at(const std::vector<double>& crossings, double fraction) {
  const auto* begin = std::begin(liberty::kEcsmFractions);
  const auto* end = std::end(liberty::kEcsmFractions);
  auto above = std::lower_bound(begin, end, fraction - 1e-12);
  if (above == end || fraction < *begin) throw Error("threshold " + format(fraction) + " lies outside the waveform");
  size_t i = above - begin;
  if (std::abs(*above - fraction) < 1e-12) return crossings.at(i);
  double f0 = liberty::kEcsmFractions[i - 1], f1 = liberty::kEcsmFractions[i];
  return crossings.at(i - 1) + (crossings.at(i) - crossings.at(i - 1)) * (fraction - f0) / (f1 - f0);
}

}  // namespace

void add_waveforms(liberty::Group& transition, const WaveformTable& table) {
  const size_t count = std::size(liberty::kEcsmFractions);
  std::string volts;
  for (double fraction : liberty::kEcsmFractions)
    volts += (volts.empty() ? "" : ", ") + format((table.output_to ? fraction : 1 - fraction) * table.vdd);
  // thresholds are voltage fractions; a falling output passes its upper one first
  auto swing = [&](double level) { return table.output_to ? level : 1 - level; };
  size_t k = 0;
  for (size_t i = 0; i < table.axis_1.size(); ++i)
    for (size_t j = 0; j < table.axis_2.size(); ++j, ++k) {
      auto found = table.crossings->find({table.axis_1[i], table.axis_2[j]});
      if (found == table.crossings->end() || found->second.size() != count)
        throw Error("no output waveform at point " + std::to_string(k) + " of a " + transition.type + " table");
      const auto& crossings = found->second;
      for (size_t n = 1; n < count; ++n)
        if (!(crossings[n] >= crossings[n - 1]))
          throw Error("the output waveform at point " + std::to_string(k) + " of a " + transition.type +
                      " table goes back in time");
      double delay = time_at(crossings, swing(table.middle)) / table.time_unit;
      double slew = std::abs(time_at(crossings, swing(table.upper)) - time_at(crossings, swing(table.lower))) /
                    table.time_unit;
      double written_delay = table.delay->values.at(i).at(j), written_slew = table.transition->values.at(i).at(j);
      if (std::abs(delay - written_delay) > table.tolerance || std::abs(slew - written_slew) > table.tolerance)
        throw Error("the output waveform at point " + std::to_string(k) + " of a " + transition.type + " table gives " +
                    format(delay) + " and " + format(slew) + " against the tables' " + format(written_delay) + " and " +
                    format(written_slew));

      auto& group = transition.add_group("ecsm_waveform", {std::to_string(k)});
      group.set_complex("index_1", {{volts, true}});
      std::string times;
      for (double at : crossings) times += (times.empty() ? "" : ", ") + format(at / table.time_unit);
      group.set_complex("values", {{times, true}});
    }
}

OtherLoads other_output_loads(size_t outputs, const std::vector<double>& index_loads, double nominal) {
  OtherLoads other;
  other.loads = {nominal};
  if (outputs < 2) return other;
  if (index_loads.empty()) throw Error("no index loads to bound the other outputs over");
  auto [least, largest] = std::minmax_element(index_loads.begin(), index_loads.end());
  if (!(*least < nominal && nominal < *largest))
    throw Error("the other outputs' nominal load " + format(nominal * 1e15) + " fF lies outside the index loads");
  other.loads = {*least, nominal, *largest};
  other.nominal = 1;
  return other;
}

CaseValues combine_side_states(const std::vector<GridPoint>& points, const SideRuns& runs, const OtherLoads& other,
                               const std::set<GridPoint>& with_energy) {
  if (runs.empty()) throw Error("a delay case has no side state");
  for (const auto& state : runs) {
    if (state.size() != other.loads.size()) throw Error("a side state lacks runs at some of the other outputs' loads");
    for (const auto& series : state)
      if (series.size() != points.size()) throw Error("a side state's runs do not match the points");
  }
  CaseValues values;
  values.energy.resize(runs.size());
  for (size_t p = 0; p < points.size(); ++p) {
    Bounding chosen;
    std::vector<double> delays, transitions;
    for (size_t l = 0; l < other.loads.size(); ++l) {
      std::vector<double> at_load, transitions_at_load;
      for (const auto& state : runs) {
        at_load.push_back(state[l][p].delay);
        transitions_at_load.push_back(state[l][p].transition);
      }
      chosen.delay_by_load.push_back(at_load.at(worst_index(at_load)));
      chosen.transition_by_load.push_back(transitions_at_load.at(worst_index(transitions_at_load)));
    }
    for (const auto& state : runs)
      for (const auto& series : state) {
        delays.push_back(series[p].delay);
        transitions.push_back(series[p].transition);
      }
    size_t slowest = worst_index(delays), widest = worst_index(transitions);
    chosen.delay_state = slowest / other.loads.size();
    chosen.delay_load = slowest % other.loads.size();
    chosen.transition_state = widest / other.loads.size();
    chosen.transition_load = widest % other.loads.size();
    double delay = delays[slowest];
    const StateRun& shape = runs[chosen.transition_state][chosen.transition_load][p];
    chosen.slowest_transition = transitions[slowest];
    values.timing[points[p]] = {delay, shape.transition};
    values.chosen[points[p]] = chosen;

    // the widest edge, moved so that it crosses 50 % at the slowest delay
    if (!shape.crossings.empty()) {
      std::vector<double> crossings = shape.crossings;
      for (double& at : crossings) at += delay - shape.delay;
      values.waveforms[points[p]] = crossings;
    }

    if (!with_energy.count(points[p])) continue;
    for (size_t s = 0; s < runs.size(); ++s) {
      double energy = runs[s][other.nominal][p].energy;
      if (std::isnan(energy)) throw Error("a side state has no energy run at a grid point");
      values.energy[s][points[p]] = energy;
    }
  }
  return values;
}

std::vector<liberty::Group> output_power_groups(const std::string& related, const std::vector<EnergyTable>& tables) {
  std::vector<liberty::Group> groups;
  std::vector<std::string> whens;
  bool some_without = false, some_with = false;
  for (const auto& table : tables) {
    (table.when.empty() ? some_without : some_with) = true;
    auto at = std::find(whens.begin(), whens.end(), table.when);
    size_t index = at - whens.begin();
    if (at == whens.end()) {
      whens.push_back(table.when);
      liberty::Group group;
      group.type = "internal_power";
      group.set_simple("related_pin", related, true);
      if (!table.when.empty()) group.set_simple("when", table.when, true);
      groups.push_back(group);
    }
    const char* type = table.output_to ? "rise_power" : "fall_power";
    if (!groups[index].groups(type).empty())
      throw Error("two " + std::string(type) + " tables from " + related + " when \"" + table.when + "\"");
    liberty::write_table(groups[index], type, table.table);
  }
  if (some_without && some_with)
    throw Error("internal_power from " + related + " mixes a group without when and groups with one");
  return groups;
}

std::optional<Step> largest_step(const liberty::Table& table, double agree_percent) {
  std::optional<Step> largest;
  auto consider = [&](double before, double middle, double after, size_t row, size_t column, bool along_row) {
    double mean = 0.5 * (before + after);
    if (mean == 0 || 100 * std::abs(before - after) > agree_percent * std::abs(mean)) return;
    double percent = 100 * std::abs(middle - mean) / std::abs(mean);
    if (!largest || percent > largest->percent) largest = Step{percent, row, column, along_row};
  };
  const auto& values = table.values;
  for (size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != values.front().size()) throw Error("a table's rows differ in length");
    for (size_t j = 1; j + 1 < values[i].size(); ++j)
      consider(values[i][j - 1], values[i][j], values[i][j + 1], i, j, true);
  }
  for (size_t i = 1; i + 1 < values.size(); ++i)
    for (size_t j = 0; j < values[i].size(); ++j)
      consider(values[i - 1][j], values[i][j], values[i + 1][j], i, j, false);
  return largest;
}

}  // namespace fl::charz
