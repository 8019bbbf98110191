#include "spice/measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace fl::spice {

namespace {

void check(const Samples& time, const Samples& v) {
  if (time.size() != v.size()) throw std::invalid_argument("time and value vectors differ in length");
  if (time.size() < 2) throw std::invalid_argument("a waveform needs at least two points");
}

double lerp_time(double t0, double t1, double v0, double v1, double level) {
  if (v1 == v0) return t0;
  return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

bool crosses(double v0, double v1, double level, Edge edge) {
  bool up = v0 < level && v1 >= level;
  bool down = v0 > level && v1 <= level;
  if (edge == Edge::Rise) return up;
  if (edge == Edge::Fall) return down;
  return up || down;
}

}  // namespace

std::optional<double> crossing(const Samples& time, const Samples& v, double level, Edge edge,
                               double t_from, int nth) {
  check(time, v);
  int seen = 0;
  for (size_t i = 1; i < time.size(); ++i) {
    if (time[i] < t_from) continue;
    double t0 = time[i - 1], v0 = v[i - 1];
    if (t0 < t_from) {
      v0 = value_at(time, v, t_from);
      t0 = t_from;
    }
    if (crosses(v0, v[i], level, edge)) {
      if (++seen == nth) return lerp_time(t0, time[i], v0, v[i], level);
    }
  }
  return std::nullopt;
}

std::optional<double> last_crossing(const Samples& time, const Samples& v, double level, Edge edge,
                                    double t_to) {
  check(time, v);
  std::optional<double> found;
  for (size_t i = 1; i < time.size() && time[i - 1] < t_to; ++i) {
    double t1 = time[i], v1 = v[i];
    if (t1 > t_to) {
      v1 = value_at(time, v, t_to);
      t1 = t_to;
    }
    if (crosses(v[i - 1], v1, level, edge)) found = lerp_time(time[i - 1], t1, v[i - 1], v1, level);
  }
  return found;
}

double value_at(const Samples& time, const Samples& v, double t) {
  check(time, v);
  if (t <= time.front()) return v.front();
  if (t >= time.back()) return v.back();
  auto upper = std::upper_bound(time.begin(), time.end(), t);
  size_t i = static_cast<size_t>(upper - time.begin());
  double t0 = time[i - 1], t1 = time[i];
  if (t1 == t0) return v[i];
  return v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0);
}

double integrate(const Samples& time, const Samples& y, double t0, double t1) {
  check(time, y);
  if (t1 < t0) throw std::invalid_argument("integration window ends before it starts");
  // a run counts as complete within 1e-6 of its stop time, so the window may end that close past it
  double slack = 1e-6 * (time.back() - time.front());
  if (t0 < time.front() - slack || t1 > time.back() + slack)
    throw std::invalid_argument("integration window lies outside the simulated time");
  t0 = std::max(t0, time.front());
  t1 = std::min(t1, time.back());
  double sum = 0;
  double previous_t = t0, previous_y = value_at(time, y, t0);
  for (size_t i = 0; i < time.size(); ++i) {
    if (time[i] <= t0) continue;
    if (time[i] >= t1) break;
    sum += 0.5 * (previous_y + y[i]) * (time[i] - previous_t);
    previous_t = time[i];
    previous_y = y[i];
  }
  sum += 0.5 * (previous_y + value_at(time, y, t1)) * (t1 - previous_t);
  return sum;
}

std::optional<double> transition(const Samples& time, const Samples& v, double v_low, double v_high,
                                 double lower, double upper, Edge edge, double t_from) {
  double swing = v_high - v_low;
  double level_low = v_low + lower * swing, level_high = v_low + upper * swing;
  if (edge == Edge::Rise) {
    auto end = crossing(time, v, level_high, Edge::Rise, t_from);
    if (!end) return std::nullopt;
    auto start = last_crossing(time, v, level_low, Edge::Rise, *end);
    if (!start) return std::nullopt;
    return *end - *start;
  }
  if (edge == Edge::Fall) {
    auto end = crossing(time, v, level_low, Edge::Fall, t_from);
    if (!end) return std::nullopt;
    auto start = last_crossing(time, v, level_high, Edge::Fall, *end);
    if (!start) return std::nullopt;
    return *end - *start;
  }
  throw std::invalid_argument("a transition needs a rising or a falling edge");
}

double max_deviation(const Samples& time, const Samples& v, double level, double t0, double t1) {
  check(time, v);
  double worst = std::max(std::abs(value_at(time, v, t0) - level), std::abs(value_at(time, v, t1) - level));
  for (size_t i = 0; i < time.size(); ++i)
    if (time[i] > t0 && time[i] < t1) worst = std::max(worst, std::abs(v[i] - level));
  return worst;
}

std::optional<double> settle_time(const Samples& time, const Samples& v, double level, double band,
                                  double t_from) {
  check(time, v);
  if (std::abs(v.back() - level) > band) return std::nullopt;
  size_t i = time.size() - 1;
  while (i > 0 && std::abs(v[i - 1] - level) <= band && time[i - 1] >= t_from) --i;
  if (i == 0) return std::max(time.front(), t_from);
  double t = lerp_time(time[i - 1], time[i], v[i - 1], v[i], v[i - 1] > level ? level + band : level - band);
  return std::max(t, t_from);
}

}  // namespace fl::spice
