#include "spice/stop.hpp"

#include <algorithm>
#include <stdexcept>

namespace fl::spice {

namespace {

bool crosses(double from, double to, double level, bool rising) {
  return rising ? from < level && to >= level : from > level && to <= level;
}

}  // namespace

StopWatch::StopWatch(std::vector<Stop> stops) : stops_(std::move(stops)), tracks_(stops_.size()) {}

void StopWatch::bind(const std::vector<std::string>& names) {
  for (size_t k = 0; k < stops_.size(); ++k) {
    auto found = std::find(names.begin(), names.end(), stops_[k].vector);
    if (found == names.end()) throw std::invalid_argument("a stop watches '" + stops_[k].vector + "', which the run does not save");
    tracks_[k].column = static_cast<size_t>(found - names.begin());
  }
  bound_ = true;
}

bool StopWatch::feed(double time, const std::vector<double>& values) {
  if (!bound_) throw std::logic_error("StopWatch::feed before bind");
  if (fired()) return true;
  for (size_t k = 0; k < stops_.size(); ++k) {
    const Stop& stop = stops_[k];
    Track& track = tracks_[k];
    double value = values.at(track.column);
    bool late = time > stop.after;
    bool fire = false;
    switch (stop.kind) {
      case Stop::Kind::Leaves:
        fire = late && time <= stop.before && (value < stop.low || value > stop.high);
        break;
      case Stop::Kind::LeavesAfterCrossing:
        if (!track.crossed && late && track.seen && crosses(track.previous, value, stop.level, stop.rising))
          track.crossed = true;
        fire = track.crossed && time <= stop.before && (value < stop.low || value > stop.high);
        break;
      case Stop::Kind::NoCrossingBy:
        if (late && track.seen && crosses(track.previous, value, stop.level, stop.rising)) track.crossed = true;
        fire = time >= stop.by && !track.crossed;
        break;
    }
    track.previous = value;
    track.seen = true;
    if (fire && !fired()) {
      fired_ = static_cast<long>(k);
      fired_at_ = time;
    }
  }
  return fired();
}

}  // namespace fl::spice
