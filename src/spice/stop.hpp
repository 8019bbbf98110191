#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "spice/point.hpp"

namespace fl::spice {

// Watches the accepted time points of a running transient for the first of a point's stops to
// fire.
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
  std::vector<Stop> stops_;
  std::vector<size_t> columns_;
  bool bound_ = false;
  long fired_ = -1;
  double fired_at_ = 0;
};

}  // namespace fl::spice
