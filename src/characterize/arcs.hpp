#pragma once

#include <string>
#include <vector>

#include "characterize/cell.hpp"

namespace fl::charz {

// an output edge caused by one input edge, in every side state the arc covers
struct DelayCase {
  int output_to = 1;              // final level of the output
  int related_to = 1;             // final level of the related pin
  std::vector<State> states;      // before the edge; the slowest is written
};

struct DelayArc {
  std::string related;
  Output output;
  std::string timing_type;        // rising_edge, falling_edge, combinational, combinational_rise, clear, preset
  std::string sense;
  std::string when;               // empty: none
  std::vector<DelayCase> cases;
  std::string label() const;      // CLK->Q
};

enum class ConstraintKind { Setup, Hold, Recovery, Removal, NonSeqSetup, NonSeqHold };

// One trial start; a table holds the largest value over the cases of its direction.
struct ConstraintCase {
  int constrained_to = 1;         // 1: rise_constraint
  State initial;
  int output_from = 0;            // level of the watched output before the event
  bool edge = false;              // output-edge rule, else steady-output rule
};

struct ConstraintArc {
  ConstraintKind kind;
  std::string constrained;
  std::string related;
  int related_to = 1;             // the related pin's edge that the constraint is against
  Output output;                  // the output that shows the outcome
  std::string timing_type;        // setup_rising, hold_falling, ...
  std::vector<ConstraintCase> cases;
  // the related pin makes one edge, and a data-first trial's output edge follows the constrained
  // pin: a latch's closing edge, or the release of clear against preset
  bool single_related_edge = false;
  std::string label() const;
  std::string kind_name() const;  // setup, hold, recovery, removal, non_seq_setup, non_seq_hold
};

struct PulseCase {
  State initial;                  // pin at its idle level; the worst of the states is written
  int output_to = 1;              // the output edge the pulse must cause from this state
};

struct PulseArc {
  std::string pin;
  int level = 1;                  // 1: a high pulse (rise_constraint), 0: a low pulse (fall_constraint)
  Output output;
  bool event_on_return = false;   // the output edge follows the pulse's second ramp (flip-flop clock low)
  std::vector<PulseCase> cases;
  std::string label() const;
};

struct Arcs {
  std::vector<DelayArc> delays;
  std::vector<ConstraintArc> constraints;
  std::vector<PulseArc> pulses;
};

Arcs infer_arcs(const CellModel& cell);

// A scan flop's select pin must be constrained for storing either level: each direction's setup
// cases must capture a 0 and a 1, and its hold cases must keep a 0 and a 1. Throws otherwise.
void check_select_cases(const CellModel& cell, const ConstraintArc& arc);

}  // namespace fl::charz
