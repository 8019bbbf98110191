#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "aging/ensemble.hpp"

namespace fl::aging {

enum class Stored { Zero, One, Either };

struct PatternStep {
  std::map<std::string, int> levels;   // role -> pin level 0 or 1
  double fraction = 1;                 // of the period
};

// a constant bias is one step of fraction 1 and period 0
struct Segment {
  std::string name;
  double duration_s = 0, temp_c = 0, vdd = 0;
  double period_s = 0;
  std::vector<PatternStep> steps;
  int line = 0;
};

struct Profile {
  std::string kit, corner;
  std::vector<std::string> cells;
  std::map<std::string, Stored> initial;   // cell name, or "*" for every cell, -> stored level at the start
  std::vector<Segment> segments;
  std::filesystem::path file;
};

const std::vector<std::string>& roles();   // clock data reset set scan_enable scan_data enable

Profile read_profile(const std::filesystem::path& file);

}  // namespace fl::aging
