#pragma once

#include <optional>
#include <vector>

namespace fl::spice {

enum class Edge { Rise, Fall, Either };

using Samples = std::vector<double>;

// time where v crosses level, by linear interpolation between accepted points;
// the nth crossing of the wanted sense at or after t_from
std::optional<double> crossing(const Samples& time, const Samples& v, double level, Edge edge,
                               double t_from = -1e30, int nth = 1);

// last crossing of the wanted sense before t_to
std::optional<double> last_crossing(const Samples& time, const Samples& v, double level, Edge edge,
                                    double t_to = 1e30);

double value_at(const Samples& time, const Samples& v, double t);

// trapezoidal integral of y over [t0, t1], with the ends interpolated
double integrate(const Samples& time, const Samples& y, double t0, double t1);

// lower-to-upper threshold time of the first edge of the wanted sense after t_from
// (for a fall, upper crossing first); thresholds are fractions of the swing from v_low to v_high
std::optional<double> transition(const Samples& time, const Samples& v, double v_low, double v_high,
                                 double lower, double upper, Edge edge, double t_from = -1e30);

// largest distance of v from level over [t0, t1], ends interpolated
double max_deviation(const Samples& time, const Samples& v, double level, double t0, double t1);

// first time after t_from from which v stays within band of level up to the last sample
std::optional<double> settle_time(const Samples& time, const Samples& v, double level, double band,
                                  double t_from = -1e30);

}  // namespace fl::spice
