#include "aging/lut_study.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "aging/engine.hpp"
#include "aging/tables.hpp"

namespace fl::aging {

namespace {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start) {
  return std::chrono::duration<double>(Clock::now() - start).count();
}

// sample offsets within one phase, log-spaced from first_sample_s to the phase's end
std::vector<double> offsets(double first_s, double length_s, int per_decade) {
  std::vector<double> times;
  for (int k = 0;; ++k) {
    double t = first_s * std::pow(10.0, static_cast<double>(k) / per_decade);
    if (t >= length_s * (1 - 1e-12)) break;
    times.push_back(t);
  }
  times.push_back(length_s);
  return times;
}

std::vector<double> trace(const TimeTable& table, const LutStudyOptions& options) {
  const auto& defects = table.defects();
  Occupancy occupancy(defects.size());
  std::vector<double> shifts;
  for (const auto& [bias, length] : {std::pair{options.stress_v, options.stress_s},
                                     std::pair{options.recovery_v, options.recovery_s}}) {
    double now = 0;
    for (double t : offsets(options.first_sample_s, length, options.samples_per_decade)) {
      occupancy.apply(table, {t - now, bias});
      now = t;
      shifts.push_back(occupancy.shift_v(defects));
    }
  }
  return shifts;
}

struct Built {
  TimeTable table;
  double median_s;
};

Built build(const std::vector<Defect>& defects, double tox_nm, double tau0_s, int size,
            const LutStudyOptions& options) {
  std::vector<double> durations;
  for (int i = 0; i < std::max(options.builds, 1); ++i) {
    auto start = Clock::now();
    TimeTable table(defects, tox_nm, tau0_s, options.temp_c, options.u_min_v, options.u_max_v, size);
    durations.push_back(seconds_since(start));
  }
  std::sort(durations.begin(), durations.end());
  return {TimeTable(defects, tox_nm, tau0_s, options.temp_c, options.u_min_v, options.u_max_v, size),
          durations[durations.size() / 2]};
}

}  // namespace

std::vector<LutPoint> lut_study(const Ensemble& ensemble, double tox_nm, const LutStudyOptions& options) {
  const auto defects = ensemble.of(options.kind);
  if (defects.empty()) throw Error(ensemble.file.string() + ": no " + kind_name(options.kind) + " defects to study");
  if (!(options.first_sample_s > 0) || options.samples_per_decade < 1)
    throw Error("lookup-table study needs a positive first sample time and at least one sample per decade");

  const Built reference = build(defects, tox_nm, ensemble.tau0_s, options.reference_size, options);
  const auto expected = trace(reference.table, options);
  double reference_square = 0;
  for (double shift : expected) reference_square += shift * shift;

  std::vector<LutPoint> points;
  for (int size : options.sizes) {
    const Built candidate = build(defects, tox_nm, ensemble.tau0_s, size, options);
    const auto got = trace(candidate.table, options);
    double error_square = 0;
    for (std::size_t k = 0; k < got.size(); ++k) error_square += (got[k] - expected[k]) * (got[k] - expected[k]);
    points.push_back({size, std::sqrt(error_square / reference_square), candidate.median_s});
  }
  points.push_back({options.reference_size, 0.0, reference.median_s});
  return points;
}

std::string lut_report(const std::vector<LutPoint>& points, const LutStudyOptions& options) {
  std::ostringstream out;
  out << "lookup-table size study: " << kind_name(options.kind) << ", " << options.temp_c << " C, table "
      << options.u_min_v << " to " << options.u_max_v << " V, " << options.stress_s << " s at " << options.stress_v
      << " V then " << options.recovery_s << " s at " << options.recovery_v << " V, reference "
      << options.reference_size << " entries, build time median of " << options.builds << "\n";
  out << "  entries   rel. RMS error   build time (ms)\n";
  char row[96];
  for (const auto& point : points) {
    if (point.size == options.reference_size && point.rel_rms == 0)
      std::snprintf(row, sizeof row, "  %7d   %14s   %15.3f\n", point.size, "reference", point.build_s * 1e3);
    else
      std::snprintf(row, sizeof row, "  %7d   %14.3e   %15.3f\n", point.size, point.rel_rms, point.build_s * 1e3);
    out << row;
  }
  return out.str();
}

UpdateSpeed update_speed(const Ensemble& ensemble, double tox_nm, const SpeedOptions& options) {
  const auto defects = ensemble.of(options.kind);
  if (defects.empty()) throw Error(ensemble.file.string() + ": no " + kind_name(options.kind) + " defects to time");
  TimeTable table(defects, tox_nm, ensemble.tau0_s, options.temp_c, options.u_min_v, options.u_max_v,
                  options.table_size);

  // biases walk the range in 97 positions, so most look-ups land between entries
  std::vector<Step> steps;
  steps.reserve(options.steps);
  for (int k = 0; k < options.steps; ++k)
    steps.push_back({options.step_s, options.u_min_v + (options.u_max_v - options.u_min_v) * (k % 97) / 96.0});

  Occupancy occupancy(defects.size());
  auto start = Clock::now();
  for (const auto& step : steps) occupancy.apply(table, step);
  UpdateSpeed speed;
  speed.seconds = seconds_since(start);
  speed.defects = static_cast<int>(defects.size());
  speed.steps = options.steps;
  speed.updates = occupancy.updates();
  return speed;
}

std::string speed_report(const UpdateSpeed& speed) {
  char text[160];
  std::snprintf(text, sizeof text, "Occupancy::apply: %lld defect updates (%d defects, %d steps) in %.3f s, ",
                speed.updates, speed.defects, speed.steps, speed.seconds);
  std::string report = text;
  std::snprintf(text, sizeof text, "%.3g per second\n", speed.per_second());
  return report + text;
}

}  // namespace fl::aging
