#pragma once

#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace fl::charz {

using GridPoint = std::pair<double, double>;
// every table that shares the grid, one value per table at a point (NaN where a table has none)
using PointValues = std::vector<double>;
using Evaluate = std::function<std::map<GridPoint, PointValues>(const std::vector<GridPoint>&)>;
// largest allowed interpolation miss at a true value, for table `table`
using Trigger = std::function<double(size_t table, double value)>;

struct GridMiss {
  GridPoint point;
  size_t table = 0;
  double value = 0;
  double interpolated = 0;
};

double bilinear(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                const std::function<double(size_t, size_t)>& at, double x1, double x2);

// The points at which a 2-D cell is checked. At its centre alone, bilinear interpolation can hit a
// surface that bends one way along one axis and the other way along the other (a setup table falls
// convexly with the clock's slew and rises concavely with the data's), since the two errors cancel
// there; the midpoints of the cell's edges see each axis's bend by itself.
enum class CellChecks {
  Centre,            // the centre
  CentreAndEdges,    // the centre and the midpoints of the four edges
};

// Midpoint refinement, driven from outside so that many grids can share one batch of runs:
// ask requests(), simulate them, give the values to provide(), until done().
// The grid is filled, then every cell not yet checked is simulated at its checks: a 2-D cell at
// those of `cell_checks`, a one-dimensional interval at its centre and two quarter points. Where
// interpolation misses a 2-D cell's check by more than the trigger, its edge midpoints decide the
// axis: each axis whose edge midpoint misses gains the cell's midpoint on it, and when neither
// misses alone, the axis whose edge misses more. With centre checks alone the two edge midpoints
// on the cell's lower sides are simulated for that decision. A 1-D interval that misses at any
// of its three points gains its midpoint. At most `rounds` insertions are made, and the cells made
// by the last are checked once more.
class Refiner {
 public:
  Refiner(std::vector<double> axis_1, std::vector<double> axis_2, Trigger trigger, int rounds = 3,
          CellChecks cell_checks = CellChecks::Centre);

  bool done() const { return stage_ == Stage::Done; }
  bool filled() const { return stage_ != Stage::Fill; }      // every grid point has its value
  std::vector<GridPoint> requests() const { return pending_; }
  void provide(const std::map<GridPoint, PointValues>& values);

  const std::vector<double>& axis_1() const { return axis_1_; }
  // the axes of the last grid whose every point has its value
  const std::vector<double>& complete_axis_1() const { return complete_1_; }
  const std::vector<double>& complete_axis_2() const { return complete_2_; }
  const std::vector<double>& axis_2() const { return axis_2_; }
  const std::map<GridPoint, PointValues>& values() const { return values_; }
  const std::vector<GridMiss>& misses() const { return misses_; }   // checks still missed at the end
  bool holds() const { return done() && misses_.empty(); }          // done, and no check missed
  int rounds() const { return inserted_; }
  int evaluations() const { return evaluations_; }
  double interpolate(size_t table, double x1, double x2) const;

 private:
  enum class Stage { Fill, Centres, Edges, Done };
  void plan_fill();
  void plan_centres();
  void advance();
  void settle();
  bool miss(const PointValues& truth, const GridPoint& point, std::vector<GridMiss>* record) const;
  double excess(const PointValues& truth, const GridPoint& point) const;   // worst miss less its trigger

  std::vector<double> axis_1_, axis_2_;
  std::vector<double> complete_1_, complete_2_;
  bool two_d_;
  bool edges_;        // a 2-D cell is checked at its edge midpoints too
  Trigger trigger_;
  int rounds_;
  int inserted_ = 0;
  int evaluations_ = 0;
  Stage stage_ = Stage::Fill;
  std::vector<GridPoint> wanted_;     // every point the stage needs
  std::vector<GridPoint> pending_;    // those not simulated yet
  std::map<GridPoint, PointValues> values_;
  std::map<GridPoint, PointValues> known_;    // every point simulated, grid or not
  std::set<std::pair<GridPoint, GridPoint>> checked_;
  std::vector<std::pair<GridPoint, GridPoint>> checking_;   // the cells whose checks the stage runs
  std::vector<std::pair<GridPoint, GridPoint>> missed_cells_;
  std::vector<GridMiss> misses_;
};

// A first guess at `point` from a series' values on a complete grid (`at` gives nothing where a
// value is missing, and then there is no guess): linear in the logarithm of each index, plus the
// correction of a quadratic through three neighbouring index values along the axis where that
// correction is larger, which is the axis that bends most. An axis of one value is not
// interpolated. Index values must be above zero.
struct Guess {
  double value = 0;
  double linear = 0;        // without the quadratic correction
  bool quadratic = false;   // an axis had three index values
};
std::optional<Guess> first_guess(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                                 const std::function<std::optional<double>(size_t, size_t)>& at, const GridPoint& point);

// index of the largest value, the first on a tie; the slowest side state or the worst miss
size_t worst_index(const std::vector<double>& values);

// convenience loop around one Refiner
Refiner refine(std::vector<double> axis_1, std::vector<double> axis_2, const Evaluate& evaluate,
               const Trigger& trigger, int rounds = 3, CellChecks cell_checks = CellChecks::Centre);

}  // namespace fl::charz
