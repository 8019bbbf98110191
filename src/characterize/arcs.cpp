#include "characterize/arcs.hpp"

namespace fl::charz {

namespace {

// every consistent state with the named pins fixed, other inputs free
std::vector<State> states_with(const CellModel& cell, const Vector& fixed, int stored) {
  std::vector<State> found;
  for (const auto& state : cell.all_states()) {
    if (state.stored != stored) continue;
    bool match = true;
    for (const auto& [pin, value] : fixed)
      if (state.inputs.at(pin) != value) match = false;
    if (match) found.push_back(state);
  }
  return found;
}

Vector inactive_controls(const CellModel& cell) {
  Vector vector;
  if (cell.clear) vector[cell.clear->pin] = 1 - cell.clear->active;
  if (cell.preset) vector[cell.preset->pin] = 1 - cell.preset->active;
  return vector;
}

void add_delay_arcs(const CellModel& cell, const Output& output, Arcs& arcs) {
  Vector quiet = inactive_controls(cell);
  bool ff = cell.storage == Storage::FlipFlop;

  // clock or enable to output
  {
    DelayArc arc;
    arc.related = cell.clock.pin;
    arc.output = output;
    arc.timing_type = cell.clock.active ? "rising_edge" : "falling_edge";
    arc.sense = "non_unate";
    for (int output_to : {1, 0}) {
      int stored_after = output.inverted ? 1 - output_to : output_to;
      Vector fixed = quiet;
      fixed[cell.clock.pin] = 1 - cell.clock.active;
      fixed[cell.data] = stored_after;
      DelayCase c;
      c.output_to = output_to;
      c.related_to = cell.clock.active;
      c.states = states_with(cell, fixed, 1 - stored_after);
      if (!c.states.empty()) arc.cases.push_back(c);
    }
    arcs.delays.push_back(arc);
  }

  // data to output through an open latch
  if (!ff) {
    DelayArc arc;
    arc.related = cell.data;
    arc.output = output;
    arc.timing_type = "combinational";
    arc.sense = output.inverted ? "negative_unate" : "positive_unate";
    for (int output_to : {1, 0}) {
      int data_to = output.inverted ? 1 - output_to : output_to;
      Vector fixed = quiet;
      fixed[cell.clock.pin] = cell.clock.active;
      fixed[cell.data] = 1 - data_to;
      DelayCase c;
      c.output_to = output_to;
      c.related_to = data_to;
      c.states = states_with(cell, fixed, 1 - data_to);
      arc.cases.push_back(c);
    }
    arcs.delays.push_back(arc);
  }

  // clear and preset on assertion, in every side state that leaves the output to change
  for (const auto* control : {&cell.clear, &cell.preset}) {
    if (!*control) continue;
    bool is_clear = control == &cell.clear;
    int stored_after = is_clear ? 0 : 1;
    int output_to = cell.output_value(output, stored_after);
    DelayArc arc;
    arc.related = (*control)->pin;
    arc.output = output;
    // Liberty names these arcs by the output's edge: clear makes it fall, preset rise, so the
    // inverted output of a clear pin has a preset arc
    arc.timing_type = output_to ? "preset" : "clear";
    bool follows = (output_to == (*control)->active);
    arc.sense = follows ? "positive_unate" : "negative_unate";
    Vector fixed = quiet;
    fixed[(*control)->pin] = 1 - (*control)->active;
    DelayCase c;
    c.output_to = output_to;
    c.related_to = (*control)->active;
    c.states = states_with(cell, fixed, 1 - stored_after);
    arc.cases.push_back(c);
    arcs.delays.push_back(arc);

    // a latch that is open passes its data on release
    if (!ff) {
      int data = 1 - stored_after;
      DelayArc release;
      release.related = (*control)->pin;
      release.output = output;
      int released_to = cell.output_value(output, data);
      release.timing_type = released_to ? "combinational_rise" : "combinational_fall";
      release.sense = (released_to == 1 - (*control)->active) ? "positive_unate" : "negative_unate";
      release.when = std::string(cell.clock.active ? "" : "!") + cell.clock.pin + "&" + (data ? "" : "!") + cell.data;
      Vector held = quiet;
      held[(*control)->pin] = (*control)->active;
      held[cell.clock.pin] = cell.clock.active;
      held[cell.data] = data;
      DelayCase r;
      r.output_to = released_to;
      r.related_to = 1 - (*control)->active;
      r.states = states_with(cell, held, stored_after);
      release.cases.push_back(r);
      arcs.delays.push_back(release);
    }
  }
}

void add_constraints(const CellModel& cell, const Output& output, Arcs& arcs) {
  Vector quiet = inactive_controls(cell);
  bool ff = cell.storage == Storage::FlipFlop;
  // a flip-flop is constrained against its capturing edge, a latch against its closing edge
  int related_to = ff ? cell.clock.active : 1 - cell.clock.active;
  int related_from = 1 - related_to;
  std::string edge = related_to ? "rising" : "falling";

  for (auto kind : {ConstraintKind::Setup, ConstraintKind::Hold}) {
    ConstraintArc arc;
    arc.kind = kind;
    arc.constrained = cell.data;
    arc.related = cell.clock.pin;
    arc.related_to = related_to;
    arc.output = output;
    arc.latch = !ff;
    arc.timing_type = std::string(kind == ConstraintKind::Setup ? "setup_" : "hold_") + edge;
    for (int to : {1, 0}) {
      ConstraintCase c;
      c.constrained_to = to;
      c.initial.inputs = quiet;
      c.initial.inputs[cell.clock.pin] = related_from;
      // setup captures data that differs from the stored value, so the correct outcome is an
      // edge; hold starts with the old data stored, so the correct outcome is a steady output
      c.initial.inputs[cell.data] = 1 - to;
      c.initial.stored = 1 - to;
      c.output_from = cell.output_value(output, c.initial.stored);
      c.edge = kind == ConstraintKind::Setup;
      arc.cases.push_back(c);
    }
    // a flip-flop's hold must also let the old data replace an opposite stored value, with an
    // edge that arrives in time and stays; a latch that is open already holds its data
    if (kind == ConstraintKind::Hold && ff) {
      for (int to : {1, 0}) {
        ConstraintCase c = arc.cases[to ? 0 : 1];
        c.initial.stored = to;
        c.output_from = cell.output_value(output, c.initial.stored);
        c.edge = true;
        arc.cases.push_back(c);
      }
    }
    arcs.constraints.push_back(arc);
  }

  for (const auto* control : {&cell.clear, &cell.preset}) {
    if (!*control) continue;
    bool is_clear = control == &cell.clear;
    for (auto kind : {ConstraintKind::Recovery, ConstraintKind::Removal}) {
      ConstraintArc arc;
      arc.kind = kind;
      arc.constrained = (*control)->pin;
      arc.related = cell.clock.pin;
      arc.related_to = related_to;
      arc.output = output;
      arc.latch = !ff;
      arc.timing_type = std::string(kind == ConstraintKind::Recovery ? "recovery_" : "removal_") + edge;
      ConstraintCase c;
      c.constrained_to = 1 - (*control)->active;
      c.initial.inputs = quiet;
      c.initial.inputs[(*control)->pin] = (*control)->active;
      c.initial.inputs[cell.clock.pin] = related_from;
      // the data opposes the forced value, so a late release shows as a missing edge
      c.initial.inputs[cell.data] = is_clear ? 1 : 0;
      c.initial.stored = is_clear ? 0 : 1;
      c.output_from = cell.output_value(output, c.initial.stored);
      c.edge = kind == ConstraintKind::Recovery;
      arc.cases.push_back(c);
      arcs.constraints.push_back(arc);
    }
  }
}

void add_pulses(const CellModel& cell, const Output& output, Arcs& arcs) {
  Vector quiet = inactive_controls(cell);
  bool ff = cell.storage == Storage::FlipFlop;

  // clock: the active phase must pass data; a flip-flop's idle phase must let the master take it
  {
    PulseArc arc;
    arc.pin = cell.clock.pin;
    arc.level = cell.clock.active;
    arc.output = output;
    arc.output_to = cell.output_value(output, 1);
    PulseCase c;
    c.initial.inputs = quiet;
    c.initial.inputs[cell.clock.pin] = 1 - cell.clock.active;
    c.initial.inputs[cell.data] = 1;
    c.initial.stored = 0;
    arc.cases.push_back(c);
    arcs.pulses.push_back(arc);
  }
  if (ff) {
    PulseArc arc;
    arc.pin = cell.clock.pin;
    arc.level = 1 - cell.clock.active;
    arc.output = output;
    arc.output_to = cell.output_value(output, 1);
    arc.event_on_return = true;
    PulseCase c;
    c.initial.inputs = quiet;
    c.initial.inputs[cell.clock.pin] = cell.clock.active;
    c.initial.inputs[cell.data] = 1;
    c.initial.stored = 0;
    arc.cases.push_back(c);
    arcs.pulses.push_back(arc);
  }

  // clear and preset: the output must be forced and stay forced, in every closed side state
  for (const auto* control : {&cell.clear, &cell.preset}) {
    if (!*control) continue;
    bool is_clear = control == &cell.clear;
    PulseArc arc;
    arc.pin = (*control)->pin;
    arc.level = (*control)->active;
    arc.output = output;
    arc.output_to = cell.output_value(output, is_clear ? 0 : 1);
    Vector fixed = quiet;
    for (const auto& state : states_with(cell, fixed, is_clear ? 1 : 0)) {
      if (cell.transparent(state.inputs)) continue;   // an open latch follows its data again afterwards
      arc.cases.push_back({state});
    }
    arcs.pulses.push_back(arc);
  }
}

}  // namespace

std::string DelayArc::label() const { return related + "->" + output.pin; }

std::string ConstraintArc::kind_name() const {
  switch (kind) {
    case ConstraintKind::Setup: return "setup";
    case ConstraintKind::Hold: return "hold";
    case ConstraintKind::Recovery: return "recovery";
    case ConstraintKind::Removal: return "removal";
  }
  return "";
}

std::string ConstraintArc::label() const { return kind_name() + " " + constrained + "->" + related; }

std::string PulseArc::label() const { return std::string("pulse ") + (level ? "high " : "low ") + pin; }

Arcs infer_arcs(const CellModel& cell) {
  if (cell.storage == Storage::ClockGate) throw Error(cell.name + ": arcs of a clock gate are not built yet");
  if (cell.scan_enable) throw Error(cell.name + ": arcs of a scan flip-flop are not built yet");
  Arcs arcs;
  for (const auto& output : cell.outputs) {
    add_delay_arcs(cell, output, arcs);
  }
  // constraints and pulses are watched on the first output
  add_constraints(cell, cell.outputs.front(), arcs);
  add_pulses(cell, cell.outputs.front(), arcs);
  return arcs;
}

}  // namespace fl::charz
