#pragma once

#include <array>
#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

namespace fl::charz {

// one compared table entry of the sign-off tool's reference CSV
struct KitEntry {
  std::string cell, arc, timing_type, table, index;
  double own_ps = 0, kit_ps = 0;
  int line = 0;
};

// 5 % bins of the absolute percent error, the last one for 100 % and above
constexpr int kErrorBins = 21;
constexpr double kErrorBinPercent = 5;

struct KitErrorClass {
  std::string cell;
  std::string name;   // "delay CLK-Q rising_edge", "slew ...", or setup, hold, recovery, removal, min_pulse_width
  int count = 0;
  double median_percent = 0, p90_percent = 0;   // of the absolute percent error
  double worst_percent = 0;                     // largest absolute percent error, with its sign
  double median_ps = 0;                         // of the absolute difference
  std::array<int, kErrorBins> bins{};
};

std::vector<KitEntry> parse_kit_errors(std::istream& in, const std::string& name);
std::vector<KitEntry> read_kit_errors(const std::filesystem::path& csv);

// signed, 100 * (own - kit) / |kit|
double error_percent(const KitEntry& entry);

// ordered by cell, then delay and slew per arc, then the constraint kinds
std::vector<KitErrorClass> summarize_kit_errors(const std::vector<KitEntry>& entries);

void print_kit_errors(std::ostream& out, const std::string& source, const std::vector<KitErrorClass>& classes);

// prints the report of `csv` to `out` and returns 0; judges nothing
int run_kit_errors(const std::filesystem::path& csv, std::ostream& out);

}  // namespace fl::charz
