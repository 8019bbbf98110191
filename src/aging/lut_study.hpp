#pragma once

#include <string>
#include <vector>

#include "aging/ensemble.hpp"

namespace fl::aging {

// ΔVth(t) of one kind under stress then recovery, from tables of each size against a reference table
struct LutStudyOptions {
  Kind kind = Kind::Pmos;
  double temp_c = 25;
  double u_min_v = -1.5, u_max_v = 1.5;
  double stress_v = 1.2, stress_s = 1e3;
  double recovery_v = 0, recovery_s = 1e3;
  double first_sample_s = 1e-6;
  int samples_per_decade = 10;
  std::vector<int> sizes{8, 16, 32, 64, 128, 256, 512, 1024, 2048, 4096};
  int reference_size = 16384;
  int builds = 5;   // the build time is the median of these
};

struct LutPoint {
  int size = 0;
  double rel_rms = 0;   // RMS of the difference over RMS of the reference trace; 0 for the reference row
  double build_s = 0;
};

// one row per size, then the reference row
std::vector<LutPoint> lut_study(const Ensemble& ensemble, double tox_nm, const LutStudyOptions& options = {});
std::string lut_report(const std::vector<LutPoint>& points, const LutStudyOptions& options = {});

// Occupancy::apply over a long list of steps whose biases walk across a table
struct SpeedOptions {
  Kind kind = Kind::Pmos;
  double temp_c = 25;
  double u_min_v = -1.5, u_max_v = 1.5;
  int table_size = 256;
  int steps = 100000;
  double step_s = 5e-9;
};

struct UpdateSpeed {
  int defects = 0;
  int steps = 0;
  long long updates = 0;
  double seconds = 0;
  double per_second() const { return seconds > 0 ? updates / seconds : 0; }
};

UpdateSpeed update_speed(const Ensemble& ensemble, double tox_nm, const SpeedOptions& options = {});
std::string speed_report(const UpdateSpeed& speed);

}  // namespace fl::aging
