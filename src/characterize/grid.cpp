#include "characterize/grid.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace fl::charz {

namespace {

size_t interval(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) return 0;
  auto upper = std::upper_bound(axis.begin(), axis.end(), x);
  size_t i = static_cast<size_t>(upper - axis.begin());
  if (i == 0) return 0;
  return std::min(i - 1, axis.size() - 2);
}

void insert_sorted(std::vector<double>& axis, double x) {
  auto at = std::lower_bound(axis.begin(), axis.end(), x);
  if (at == axis.end() || *at != x) axis.insert(at, x);
}

GridPoint centre(const std::pair<GridPoint, GridPoint>& cell) {
  return {0.5 * (cell.first.first + cell.second.first), 0.5 * (cell.first.second + cell.second.second)};
}

// the midpoints of a 2-D cell's two edges along axis 1 (`along_1`) or axis 2; with `both` false,
// only the one on the cell's lower side
std::vector<GridPoint> edge_midpoints(const std::pair<GridPoint, GridPoint>& cell, bool along_1, bool both) {
  GridPoint middle = centre(cell);
  std::vector<GridPoint> points;
  if (along_1) {
    points.push_back({middle.first, cell.first.second});
    if (both) points.push_back({middle.first, cell.second.second});
  } else {
    points.push_back({cell.first.first, middle.second});
    if (both) points.push_back({cell.second.first, middle.second});
  }
  return points;
}

// The points at which a cell is checked: a 2-D cell's centre, and its edge midpoints where the
// grid asks for them (CellChecks); a one-dimensional interval's centre and two quarter points. The
// widest of several cases has a corner where the case that binds changes, and that corner need not
// lie near an interval's centre.
std::vector<GridPoint> checks(const std::pair<GridPoint, GridPoint>& cell, bool two_d, bool edges) {
  if (two_d) {
    std::vector<GridPoint> points{centre(cell)};
    if (edges)
      for (bool along_1 : {true, false})
        for (const auto& point : edge_midpoints(cell, along_1, true)) points.push_back(point);
    return points;
  }
  double low = cell.first.first, high = cell.second.first;
  return {{0.75 * low + 0.25 * high, cell.first.second}, centre(cell), {0.25 * low + 0.75 * high, cell.first.second}};
}

}  // namespace

double bilinear(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                const std::function<double(size_t, size_t)>& at, double x1, double x2) {
  size_t i = interval(axis_1, x1), j = interval(axis_2, x2);
  double u = axis_1.size() < 2 ? 0 : (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i]);
  double v = axis_2.size() < 2 ? 0 : (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j]);
  size_t i1 = axis_1.size() < 2 ? i : i + 1, j1 = axis_2.size() < 2 ? j : j + 1;
  return (1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i1, j) + (1 - u) * v * at(i, j1) + u * v * at(i1, j1);
}

Refiner::Refiner(std::vector<double> axis_1, std::vector<double> axis_2, Trigger trigger, int rounds,
                 CellChecks cell_checks)
    : axis_1_(std::move(axis_1)), axis_2_(std::move(axis_2)), trigger_(std::move(trigger)), rounds_(rounds) {
  if (axis_2_.empty()) axis_2_ = {0};
  if (axis_1_.empty()) throw std::invalid_argument("a grid needs at least one index value");
  two_d_ = axis_2_.size() > 1;
  edges_ = two_d_ && cell_checks == CellChecks::CentreAndEdges;
  plan_fill();
  settle();
}

double Refiner::interpolate(size_t table, double x1, double x2) const {
  return bilinear(axis_1_, axis_2_, [&](size_t i, size_t j) { return values_.at({axis_1_[i], axis_2_[j]})[table]; },
                  x1, x2);
}

bool Refiner::miss(const PointValues& truth, const GridPoint& point, std::vector<GridMiss>* record) const {
  bool any = false;
  for (size_t table = 0; table < truth.size(); ++table) {
    if (std::isnan(truth[table])) continue;
    double guess = interpolate(table, point.first, point.second);
    if (std::isnan(guess)) continue;
    if (std::abs(guess - truth[table]) > trigger_(table, truth[table])) {
      any = true;
      if (record) record->push_back({point, table, truth[table], guess});
    }
  }
  return any;
}

double Refiner::excess(const PointValues& truth, const GridPoint& point) const {
  double worst = -1e300;
  for (size_t table = 0; table < truth.size(); ++table) {
    if (std::isnan(truth[table])) continue;
    double guess = interpolate(table, point.first, point.second);
    if (std::isnan(guess)) continue;
    worst = std::max(worst, std::abs(guess - truth[table]) - trigger_(table, truth[table]));
  }
  return worst;
}

void Refiner::plan_fill() {
  wanted_.clear();
  for (double x1 : axis_1_)
    for (double x2 : axis_2_)
      if (!values_.count({x1, x2})) wanted_.push_back({x1, x2});
  stage_ = Stage::Fill;
}

void Refiner::plan_centres() {
  wanted_.clear();
  checking_.clear();
  std::set<GridPoint> asked;
  size_t j_count = two_d_ ? axis_2_.size() - 1 : 1;
  for (size_t i = 0; i + 1 < axis_1_.size(); ++i)
    for (size_t j = 0; j < j_count; ++j) {
      std::pair<GridPoint, GridPoint> cell{{axis_1_[i], axis_2_[j]}, {axis_1_[i + 1], axis_2_[two_d_ ? j + 1 : j]}};
      if (!checked_.insert(cell).second) continue;
      checking_.push_back(cell);
      // neighbouring cells share an edge midpoint, which is asked for once, where it first comes
      for (const auto& point : checks(cell, two_d_, edges_))
        if (asked.insert(point).second) wanted_.push_back(point);
    }
  stage_ = wanted_.empty() ? Stage::Done : Stage::Centres;
}

// asks only for what was never simulated, and moves on by itself while nothing is missing
void Refiner::settle() {
  while (stage_ != Stage::Done) {
    pending_.clear();
    for (const auto& point : wanted_)
      if (!known_.count(point)) pending_.push_back(point);
    if (!pending_.empty()) return;
    advance();
  }
  pending_.clear();
}

void Refiner::provide(const std::map<GridPoint, PointValues>& found) {
  if (stage_ == Stage::Done) throw std::logic_error("the refinement is already done");
  for (const auto& point : pending_) {
    auto value = found.find(point);
    if (value == found.end()) throw std::invalid_argument("a requested grid point has no value");
    known_[point] = value->second;
  }
  evaluations_ += static_cast<int>(pending_.size());
  advance();
  settle();
}

void Refiner::advance() {
  switch (stage_) {
    case Stage::Fill:
      for (const auto& point : wanted_) values_[point] = known_.at(point);
      complete_1_ = axis_1_;
      complete_2_ = axis_2_;
      plan_centres();
      return;

    case Stage::Centres: {
      // each check is judged once, though two cells may share it (wanted_ holds each once)
      misses_.clear();
      std::set<GridPoint> missed_points;
      for (const auto& point : wanted_)
        if (miss(known_.at(point), point, &misses_)) missed_points.insert(point);
      missed_cells_.clear();
      for (const auto& cell : checking_) {
        auto points = checks(cell, two_d_, edges_);
        if (std::any_of(points.begin(), points.end(), [&](const GridPoint& point) { return missed_points.count(point); }))
          missed_cells_.push_back(cell);
      }
      if (missed_cells_.empty() || inserted_ == rounds_) {
        stage_ = Stage::Done;
        wanted_.clear();
        return;
      }
      misses_.clear();
      if (!two_d_) {
        for (const auto& cell : missed_cells_) insert_sorted(axis_1_, centre(cell).first);
        ++inserted_;
        plan_fill();
        return;
      }
      // the edge midpoints that decide the axis; with edge checks they are simulated already
      wanted_.clear();
      for (const auto& cell : missed_cells_)
        for (bool along_1 : {true, false})
          for (const auto& point : edge_midpoints(cell, along_1, edges_)) wanted_.push_back(point);
      std::sort(wanted_.begin(), wanted_.end());
      wanted_.erase(std::unique(wanted_.begin(), wanted_.end()), wanted_.end());
      stage_ = Stage::Edges;
      return;
    }

    case Stage::Edges: {
      // decide every cell on the old grid before inserting anything
      std::vector<double> new_1, new_2;
      for (const auto& cell : missed_cells_) {
        auto worst_edge = [&](bool along_1) {
          double worst = -1e300;
          for (const auto& point : edge_midpoints(cell, along_1, edges_))
            worst = std::max(worst, excess(known_.at(point), point));
          return worst;
        };
        double excess_1 = worst_edge(true), excess_2 = worst_edge(false);
        bool miss_1 = excess_1 > 0, miss_2 = excess_2 > 0;
        if (miss_1 || (!miss_2 && excess_1 >= excess_2)) new_1.push_back(centre(cell).first);
        if (miss_2 || (!miss_1 && excess_2 > excess_1)) new_2.push_back(centre(cell).second);
      }
      for (double x : new_1) insert_sorted(axis_1_, x);
      for (double x : new_2) insert_sorted(axis_2_, x);
      ++inserted_;
      plan_fill();
      return;
    }

    case Stage::Done:
      return;
  }
}

namespace {

// where x lies on one axis, in the logarithm of its values
struct Place {
  bool used = false;            // two or more index values
  size_t low = 0;
  double share = 0;             // of the way from low to low + 1
  std::optional<size_t> third;  // the other neighbour for a quadratic
  std::vector<double> logs;
  double log_x = 0;
};

Place locate(const std::vector<double>& axis, double x) {
  Place place;
  place.used = axis.size() >= 2;
  if (!place.used) return place;
  for (double value : axis) {
    if (!(value > 0)) throw std::invalid_argument("a guess needs index values above zero");
    place.logs.push_back(std::log(value));
  }
  if (!(x > 0)) throw std::invalid_argument("a guess needs a point above zero");
  place.log_x = std::log(x);
  place.low = interval(place.logs, place.log_x);
  place.share = (place.log_x - place.logs[place.low]) / (place.logs[place.low + 1] - place.logs[place.low]);
  size_t n = axis.size();
  if (n >= 3) {
    if (place.low == 0)
      place.third = 2;
    else if (place.low + 2 >= n)
      place.third = place.low - 1;
    else
      place.third = place.share <= 0.5 ? place.low - 1 : place.low + 2;
  }
  return place;
}

double lagrange(const std::array<double, 3>& x, const std::array<double, 3>& y, double at) {
  double sum = 0;
  for (size_t i = 0; i < 3; ++i) {
    double term = y[i];
    for (size_t j = 0; j < 3; ++j)
      if (j != i) term *= (at - x[j]) / (x[i] - x[j]);
    sum += term;
  }
  return sum;
}

}  // namespace

std::optional<Guess> first_guess(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                                 const std::function<std::optional<double>(size_t, size_t)>& at, const GridPoint& point) {
  if (axis_1.empty() || axis_2.empty()) return std::nullopt;
  Place one = locate(axis_1, point.first), two = locate(axis_2, point.second);
  if (!one.used && !two.used) return std::nullopt;
  bool missing = false;
  auto value = [&](size_t i, size_t j) {
    auto found = at(i, j);
    if (!found) missing = true;
    return found.value_or(0.0);
  };
  // a line of one axis, interpolated along the other
  auto along_one = [&](size_t i) {
    return two.used ? (1 - two.share) * value(i, two.low) + two.share * value(i, two.low + 1) : value(i, 0);
  };
  auto along_two = [&](size_t j) {
    return one.used ? (1 - one.share) * value(one.low, j) + one.share * value(one.low + 1, j) : value(0, j);
  };

  Guess guess;
  guess.linear = one.used ? (1 - one.share) * along_one(one.low) + one.share * along_one(one.low + 1) : along_one(0);
  guess.value = guess.linear;
  double correction = 0;
  if (one.third) {
    double quadratic = lagrange({one.logs[one.low], one.logs[one.low + 1], one.logs[*one.third]},
                                {along_one(one.low), along_one(one.low + 1), along_one(*one.third)}, one.log_x);
    correction = quadratic - guess.linear;
    guess.quadratic = true;
  }
  if (two.third) {
    double quadratic = lagrange({two.logs[two.low], two.logs[two.low + 1], two.logs[*two.third]},
                                {along_two(two.low), along_two(two.low + 1), along_two(*two.third)}, two.log_x);
    if (!guess.quadratic || std::abs(quadratic - guess.linear) > std::abs(correction)) correction = quadratic - guess.linear;
    guess.quadratic = true;
  }
  if (missing) return std::nullopt;
  guess.value += correction;
  return guess;
}

size_t worst_index(const std::vector<double>& values) {
  if (values.empty()) throw std::invalid_argument("no values to pick the worst of");
  size_t worst = 0;
  for (size_t i = 1; i < values.size(); ++i) {
    if (std::isnan(values[i])) throw std::invalid_argument("a value to compare is not a number");
    if (values[i] > values[worst]) worst = i;
  }
  if (std::isnan(values[0])) throw std::invalid_argument("a value to compare is not a number");
  return worst;
}

Refiner refine(std::vector<double> axis_1, std::vector<double> axis_2, const Evaluate& evaluate,
               const Trigger& trigger, int rounds, CellChecks cell_checks) {
  Refiner refiner(std::move(axis_1), std::move(axis_2), trigger, rounds, cell_checks);
  while (!refiner.done()) refiner.provide(evaluate(refiner.requests()));
  return refiner;
}

}  // namespace fl::charz
