#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "aging/dvth.hpp"
#include "aging/profile.hpp"
#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"

namespace fl::aging {

// a cell held in one state for a time
struct Phase {
  charz::State state;
  double duration_s = 0;
};

// One segment of the profile for one cell: the first periods one at a time, then a cycle of periods
// repeated as one map, then what is left. A constant segment has one lead phase and no cycle.
struct SegmentPlan {
  double temp_c = 0, vdd = 0;
  std::vector<Phase> lead;
  std::vector<Phase> cycle;
  double cycles = 0;
  std::vector<Phase> tail;
};

// the pin vector of a profile step for this cell; every input pin needs its role's level
charz::Vector pin_vector(const charz::CellModel& cell, const PatternStep& step, const Segment& segment,
                         const std::filesystem::path& profile);

// the stored value carried into a new vector: other pins move first, then the clock
charz::State advance(const charz::CellModel& cell, const charz::State& from, const charz::Vector& to);

// the cell's states through the profile from a stored level at the start; the repeated map is used
// only once the state at a period's start repeats
std::vector<SegmentPlan> plan_cell(const charz::CellModel& cell, const Profile& profile, int stored);

// stress bias of each transistor in one state: V_GS for an nMOS, -V_GS for a pMOS, with the source
// taken as the terminal that makes the stress larger (the lower of drain and source for an nMOS)
using Biases = std::map<std::string, double>;

struct AgeOptions {
  std::filesystem::path root = ".";
  int table_size = 256;
  std::string aged_suffix = "_aged";
};

struct AgeResult {
  Dvth dvth;
  nlohmann::json report;   // operating points, seconds, defect updates
};

AgeResult age(const kit::Kit& kit, const std::filesystem::path& ensemble_file, const std::filesystem::path& profile_file,
              spice::Pool& pool, const AgeOptions& options);

}  // namespace fl::aging
