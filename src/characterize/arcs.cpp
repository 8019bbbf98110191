#include "characterize/arcs.hpp"

#include <set>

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

// the inputs that feed next_state, set so that a capture stores `value` whatever the select pin
Vector feeding(const CellModel& cell, int value) {
  Vector vector;
  vector[cell.data] = value;
  if (cell.scan_enable) {
    vector[*cell.scan_enable] = 0;
    vector[*cell.scan_data] = value;
  }
  return vector;
}

Vector joined(Vector base, const Vector& more) {
  for (const auto& [pin, value] : more) base[pin] = value;
  return base;
}

// the levels of the other next_state inputs under which an edge of `pin` changes what a capture
// stores, with `pin` itself at `from`; a plain data pin has one, each pin of a scan mux two
std::vector<Vector> sensitizing(const CellModel& cell, const std::string& pin, int from) {
  std::vector<std::string> pins{cell.data};
  if (cell.scan_enable) pins = {cell.data, *cell.scan_data, *cell.scan_enable};
  std::vector<std::string> others;
  for (const auto& each : pins)
    if (each != pin) others.push_back(each);
  std::vector<Vector> found;
  for (size_t bits = 0; bits < (size_t{1} << others.size()); ++bits) {
    Vector before;
    for (size_t i = 0; i < others.size(); ++i) before[others[i]] = (bits >> (others.size() - 1 - i)) & 1;
    before[pin] = from;
    Vector after = before;
    after[pin] = 1 - from;
    if (cell.captured(before) != cell.captured(after)) found.push_back(before);
  }
  return found;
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
      DelayCase c;
      c.output_to = output_to;
      c.related_to = cell.clock.active;
      // every state of the next_state inputs that lets the edge happen
      for (const auto& state : states_with(cell, fixed, 1 - stored_after))
        if (cell.captured(state.inputs) == stored_after) c.states.push_back(state);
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

  // each next_state input, under every level of the others that lets its edge matter; a table
  // holds the largest over those cases
  std::vector<std::string> constrained{cell.data};
  if (cell.scan_enable) constrained = {cell.data, *cell.scan_data, *cell.scan_enable};
  for (const auto& pin : constrained) {
    for (auto kind : {ConstraintKind::Setup, ConstraintKind::Hold}) {
      ConstraintArc arc;
      arc.kind = kind;
      arc.constrained = pin;
      arc.related = cell.clock.pin;
      arc.related_to = related_to;
      arc.output = output;
      arc.single_related_edge = !ff;
      arc.timing_type = std::string(kind == ConstraintKind::Setup ? "setup_" : "hold_") + edge;
      // setup captures what differs from the stored value, so the correct outcome is an edge;
      // hold starts with the old capture stored, so the correct outcome is a steady output
      for (int to : {1, 0})
        for (const auto& levels : sensitizing(cell, pin, 1 - to)) {
          ConstraintCase c;
          c.constrained_to = to;
          c.initial.inputs = joined(quiet, levels);
          c.initial.inputs[cell.clock.pin] = related_from;
          c.initial.stored = cell.captured(c.initial.inputs);
          c.output_from = cell.output_value(output, c.initial.stored);
          c.edge = kind == ConstraintKind::Setup;
          arc.cases.push_back(c);
        }
      // a flip-flop's hold must also let the old capture replace an opposite stored value, with
      // an edge that arrives in time and stays; a latch that is open already holds its data
      if (kind == ConstraintKind::Hold && ff) {
        size_t steady = arc.cases.size();
        for (size_t k = 0; k < steady; ++k) {
          ConstraintCase c = arc.cases[k];
          c.initial.stored = 1 - c.initial.stored;
          c.output_from = cell.output_value(output, c.initial.stored);
          c.edge = true;
          arc.cases.push_back(c);
        }
      }
      check_select_cases(cell, arc);
      arcs.constraints.push_back(arc);
    }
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
      arc.single_related_edge = !ff;
      arc.timing_type = std::string(kind == ConstraintKind::Recovery ? "recovery_" : "removal_") + edge;
      ConstraintCase c;
      c.constrained_to = 1 - (*control)->active;
      // the data opposes the forced value, so a late release shows as a missing edge
      c.initial.inputs = joined(quiet, feeding(cell, is_clear ? 1 : 0));
      c.initial.inputs[(*control)->pin] = (*control)->active;
      c.initial.inputs[cell.clock.pin] = related_from;
      c.initial.stored = is_clear ? 0 : 1;
      c.output_from = cell.output_value(output, c.initial.stored);
      c.edge = kind == ConstraintKind::Recovery;
      arc.cases.push_back(c);
      arcs.constraints.push_back(arc);
    }
  }

  // Both asserted, the stored value is the one clear_preset_var1 names, which is the forced
  // value of one of the two (the leading pin). Released first, it hands the output to the other
  // pin's forced value (setup, an edge); released after the other, it keeps it (hold, steady).
  if (cell.clear && cell.preset && cell.clear_and_preset) {
    int both = *cell.clear_and_preset;
    const Control& leading = both ? *cell.preset : *cell.clear;
    const Control& other = both ? *cell.clear : *cell.preset;
    int other_to = 1 - other.active;
    for (auto kind : {ConstraintKind::NonSeqSetup, ConstraintKind::NonSeqHold}) {
      ConstraintArc arc;
      arc.kind = kind;
      arc.constrained = leading.pin;
      arc.related = other.pin;
      arc.related_to = other_to;
      arc.output = output;
      arc.single_related_edge = true;
      arc.timing_type = std::string(kind == ConstraintKind::NonSeqSetup ? "non_seq_setup_" : "non_seq_hold_") +
                        (other_to ? "rising" : "falling");
      ConstraintCase c;
      c.constrained_to = 1 - leading.active;
      c.initial.inputs = joined(quiet, feeding(cell, both));
      c.initial.inputs[leading.pin] = leading.active;
      c.initial.inputs[other.pin] = other.active;
      c.initial.inputs[cell.clock.pin] = 1 - cell.clock.active;
      c.initial.stored = both;
      c.output_from = cell.output_value(output, both);
      c.edge = kind == ConstraintKind::NonSeqSetup;
      arc.cases.push_back(c);
      arcs.constraints.push_back(arc);
    }
  }
}

void add_pulses(const CellModel& cell, const Output& output, Arcs& arcs) {
  Vector quiet = inactive_controls(cell);
  bool ff = cell.storage == Storage::FlipFlop;

  // each value the pulse can store, from the opposite one: a scan flop takes it through D
  auto storing = [&](int idle) {
    std::vector<PulseCase> cases;
    for (int value : {1, 0}) {
      PulseCase c;
      c.initial.inputs = joined(quiet, feeding(cell, value));
      c.initial.inputs[cell.clock.pin] = idle;
      c.initial.stored = 1 - value;
      c.output_to = cell.output_value(output, value);
      cases.push_back(c);
    }
    return cases;
  };

  // clock: the active phase must pass data; a flip-flop's idle phase must let the master take it
  {
    PulseArc arc;
    arc.pin = cell.clock.pin;
    arc.level = cell.clock.active;
    arc.output = output;
    arc.cases = storing(1 - cell.clock.active);
    arcs.pulses.push_back(arc);
  }
  if (ff) {
    PulseArc arc;
    arc.pin = cell.clock.pin;
    arc.level = 1 - cell.clock.active;
    arc.output = output;
    arc.event_on_return = true;
    arc.cases = storing(cell.clock.active);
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
    int output_to = cell.output_value(output, is_clear ? 0 : 1);
    Vector fixed = quiet;
    for (const auto& state : states_with(cell, fixed, is_clear ? 1 : 0)) {
      if (cell.transparent(state.inputs)) continue;   // an open latch follows its data again afterwards
      arc.cases.push_back({state, output_to});
    }
    arcs.pulses.push_back(arc);
  }
}

// A clock gate's latch is open while the clock is low and closes on its rising edge, and the
// gated output is the clock and the stored enable. The output follows the clock, so every trial's
// event is a clock edge, and the rule follows what the closing edge has captured: an enabled
// phase must be a whole high pulse of the output (output-edge rule up to the end of the window),
// a disabled phase must leave it low throughout (steady-output rule).
void add_clock_gate_arcs(const CellModel& cell, Arcs& arcs) {
  const Output& output = cell.outputs.front();
  const std::string& clock = cell.clock.pin;
  std::vector<std::string> enables{*cell.enable};
  if (cell.scan_enable) enables.push_back(*cell.scan_enable);

  // the clock to the output, in every state whose stored value lets the edge through
  {
    DelayArc arc;
    arc.related = clock;
    arc.output = output;
    arc.timing_type = "combinational";
    arc.sense = "positive_unate";
    for (int output_to : {1, 0}) {
      DelayCase c;
      c.output_to = output_to;
      c.related_to = output_to;
      c.states = states_with(cell, {{clock, 1 - output_to}}, 1);
      arc.cases.push_back(c);
    }
    arcs.delays.push_back(arc);
  }

  // each enable against the closing edge, the other enables low
  for (const auto& pin : enables) {
    for (auto kind : {ConstraintKind::Setup, ConstraintKind::Hold}) {
      ConstraintArc arc;
      arc.kind = kind;
      arc.constrained = pin;
      arc.related = clock;
      arc.related_to = 1 - cell.clock.active;
      arc.output = output;
      arc.single_related_edge = true;
      arc.timing_type = std::string(kind == ConstraintKind::Setup ? "setup_" : "hold_") +
                        (arc.related_to ? "rising" : "falling");
      for (int to : {1, 0}) {
        ConstraintCase c;
        c.constrained_to = to;
        for (const auto& other : enables) c.initial.inputs[other] = 0;
        c.initial.inputs[pin] = 1 - to;
        c.initial.inputs[clock] = cell.clock.active;
        c.initial.stored = cell.captured(c.initial.inputs);
        c.output_from = cell.output_value(output, c.initial);
        // setup: the capture is the new level; hold: the capture is the old one
        int enabled = kind == ConstraintKind::Setup ? to : 1 - to;
        c.edge = enabled == 1;
        arc.cases.push_back(c);
      }
      arcs.constraints.push_back(arc);
    }
  }

  // the clock's pulses, in every state that enables the gate: a high pulse must make a whole
  // output pulse, and a low pulse must let the open latch take the enable so that the output
  // rises with the clock's return
  for (int level : {1, 0}) {
    PulseArc arc;
    arc.pin = clock;
    arc.level = level;
    arc.output = output;
    // a low pulse is the open phase: the latch holds a 0 before it and must take a 1 during it
    bool open_phase = level == cell.clock.active;
    arc.event_on_return = open_phase;
    for (const auto& state : states_with(cell, {{clock, 1 - level}}, open_phase ? 0 : 1)) {
      if (cell.captured(state.inputs) != 1) continue;
      arc.cases.push_back({state, 1});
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
    case ConstraintKind::NonSeqSetup: return "non_seq_setup";
    case ConstraintKind::NonSeqHold: return "non_seq_hold";
  }
  return "";
}

std::string ConstraintArc::label() const { return kind_name() + " " + constrained + "->" + related; }

std::string PulseArc::label() const { return std::string("pulse ") + (level ? "high " : "low ") + pin; }

void check_select_cases(const CellModel& cell, const ConstraintArc& arc) {
  if (!cell.scan_enable || arc.constrained != *cell.scan_enable) return;
  if (arc.kind != ConstraintKind::Setup && arc.kind != ConstraintKind::Hold) return;
  for (int to : {1, 0}) {
    std::set<int> stored;
    bool any = false;
    for (const auto& c : arc.cases) {
      if (c.constrained_to != to) continue;
      any = true;
      Vector inputs = c.initial.inputs;
      // setup stores the capture after the select's edge, hold the one before it
      if (arc.kind == ConstraintKind::Setup) inputs.at(arc.constrained) = to;
      stored.insert(cell.captured(inputs));
    }
    if (any && stored.size() < 2)
      throw Error(cell.name + " " + arc.label() + (to ? " rise" : " fall") + ": the select pin is judged from storing " +
                  std::to_string(*stored.begin()) + " only, where its " + arc.kind_name() +
                  " must hold for storing either level");
  }
}

Arcs infer_arcs(const CellModel& cell) {
  Arcs arcs;
  if (cell.storage == Storage::ClockGate) {
    add_clock_gate_arcs(cell, arcs);
    return arcs;
  }
  for (const auto& output : cell.outputs) {
    add_delay_arcs(cell, output, arcs);
  }
  // constraints and pulses are watched on the first output
  add_constraints(cell, cell.outputs.front(), arcs);
  add_pulses(cell, cell.outputs.front(), arcs);
  return arcs;
}

}  // namespace fl::charz
