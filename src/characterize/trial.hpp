#pragma once

#include <string>

#include "spice/measure.hpp"

namespace fl::charz {

struct Verdict {
  bool pass = false;
  std::string reason;
  double delay = 0;          // edge rule: output 50 % time less the event time
};

// The output must switch from `from` to the other rail: steady at the old rail up to the event,
// a 50 % crossing at most `pushout` later than the reference delay, then within `band` of the
// new rail from the time it gets there up to t_end, never back across 50 %.
struct EdgeRule {
  int from = 0;
  double t_event = 0;
  double reference_delay = 0;
  double t_end = 0;
  double pushout = 0.10;
  double band = 0.10;
};

// The output must stay within `band` of the rail `level` over [t_start, t_end]; a runt that returns fails.
struct SteadyRule {
  int level = 0;
  double t_start = 0;
  double t_end = 0;
  double band = 0.10;
};

Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const EdgeRule&);
Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const SteadyRule&);

}  // namespace fl::charz
