#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "spice/point.hpp"

namespace fl::spice {

// Watches the accepted time points of a running transient for the first of a point's stops to
// fire. A crossing is a pair of consecutive samples on either side of the level, counted when
// the later sample is past `after`, as in spice::crossing.
class StopWatch {
 public:
  explicit StopWatch(std::vector<Stop> stops);

  // finds each stop's vector among the run's vectors; a name that is not there throws
  void bind(const std::vector<std::string>& names);
  // one accepted point, its values in the order bind() was given; true once a stop has fired
  bool feed(double time, const std::vector<double>& values);

  bool fired() const { return fired_ >= 0; }
  double fired_at() const { return fired_at_; }
  const Stop& fired_stop() const { return stops_.at(static_cast<size_t>(fired_)); }

 private:
  struct Track {
    size_t column = 0;
    bool seen = false;      // a previous sample exists
    double previous = 0;
    bool crossed = false;   // armed, or the awaited crossing seen
  };
  std::vector<Stop> stops_;
  std::vector<Track> tracks_;
  bool bound_ = false;
  long fired_ = -1;
  double fired_at_ = 0;
};

}  // namespace fl::spice
