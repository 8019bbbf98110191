#include "spice/validity.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace fl::spice {

const std::vector<std::string>& error_patterns() {
  // "unknown model type" and "unable to find" cover a kit whose OSDI models were not loaded, and
  // "non-existent" an .ic or .nodeset on a misspelt node, which ngspice ignores with a warning
  static const std::vector<std::string> patterns = {
      "error",     "abort",         "timestep too small", "singular matrix",    "no such",
      "can't find", "could not find", "not found",          "unknown model type", "unable to find",
      "non-existent",
  };
  return patterns;
}

std::optional<std::string> find_error_line(const std::vector<std::string>& log) {
  for (const auto& line : log) {
    // ngspice echoes the deck's title on these, and a title may contain any word
    if (line.rfind("Circuit: ", 0) == 0 || line.rfind("Reset re-loads circuit ", 0) == 0) continue;

    std::string lower = line;
    std::transform(lower.begin(), lower.end(), lower.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    for (const auto& pattern : error_patterns())
      if (lower.find(pattern) != std::string::npos) return line;
  }
  return std::nullopt;
}

bool reached_stop_time(double last_time, double stop_time) {
  if (!std::isfinite(last_time) || !std::isfinite(stop_time) || stop_time <= 0) return false;
  return last_time >= stop_time * (1 - kStopTimeTolerance);
}

}  // namespace fl::spice
