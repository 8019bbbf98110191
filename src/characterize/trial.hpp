#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterize/cell.hpp"

#include "spice/measure.hpp"

namespace fl::charz {

// `margin` is dimensionless, at least 0 on a pass and below 0 on every fail, and clamped to
// [-1, 1]: each limit's slack over the limit (the allowed delay, the rail band), the smallest
// of them. A search may place its next trial by it, but keeps its bracket by `pass`.
struct Verdict {
  bool pass = false;
  std::string reason;
  double delay = 0;          // edge rule: output 50 % time less the event time
  double margin = -1;
};

// The output must switch from `from` to the other rail: steady at the old rail up to the event,
// a 50 % crossing at most `pushout` later than the reference delay, then within `band` of the
// new rail from the time it gets there up to t_end, never back across 50 %. The margin is the
// smallest of the old-rail, pushout and new-rail slacks, so a clipped or reverting output whose
// delay looks normal still has a negative margin.
struct EdgeRule {
  int from = 0;
  double t_event = 0;
  double reference_delay = 0;
  double t_end = 0;
  double pushout = 0.10;
  double band = 0.10;
};

// The output must stay within `band` of the rail `level` over [t_start, t_end]; a runt that returns
// fails. The margin is the band less the largest excursion, over the band.
struct SteadyRule {
  int level = 0;
  double t_start = 0;
  double t_end = 0;
  double band = 0.10;
};

// A trial judges the arc's own output first and then every other output of the cell, each from
// its level in the initial state. Q_N of sg13g2_dfrbp_2 hangs one inverter off the slave's storage
// node and Q two, so a runt that Q's extra stage filters can still reach Q_N, and the same
// lateness is a larger share of Q_N's shorter delay.
struct Watched {
  std::string pin;
  int from = 0;
};
std::vector<Watched> watched_outputs(const CellModel& cell, const Output& own, int own_from, const State& initial);

// {"pass", "reason", "delay", "margin"} over the outputs' verdicts in watched order: every one must
// pass, the reason is the first fail's, the margin the smallest and the delay the first output's;
// with more than one output also "delays", each output's
nlohmann::json combined(const std::vector<Watched>& watched, const std::vector<Verdict>& verdicts);

Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const EdgeRule&);
Verdict judge(const spice::Samples& time, const spice::Samples& output, double vdd, const SteadyRule&);

}  // namespace fl::charz
