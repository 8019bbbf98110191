#include "spice/stop.hpp"

#include <algorithm>
#include <stdexcept>

namespace fl::spice {

StopWatch::StopWatch(std::vector<Stop> stops) : stops_(std::move(stops)), columns_(stops_.size()) {}

void StopWatch::bind(const std::vector<std::string>& names) {
  for (size_t k = 0; k < stops_.size(); ++k) {
    auto found = std::find(names.begin(), names.end(), stops_[k].vector);
    if (found == names.end()) throw std::invalid_argument("a stop watches '" + stops_[k].vector + "', which the run does not save");
    columns_[k] = static_cast<size_t>(found - names.begin());
  }
  bound_ = true;
}

bool StopWatch::feed(double time, const std::vector<double>& values) {
  if (!bound_) throw std::logic_error("StopWatch::feed before bind");
  if (fired()) return true;
  for (size_t k = 0; k < stops_.size(); ++k) {
    const Stop& stop = stops_[k];
    double value = values.at(columns_[k]);
    if (time > stop.after && time <= stop.before && (value < stop.low || value > stop.high)) {
      fired_ = static_cast<long>(k);
      fired_at_ = time;
      return true;
    }
  }
  return false;
}

}  // namespace fl::spice
