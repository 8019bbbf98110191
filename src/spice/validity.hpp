#pragma once

#include <optional>
#include <string>
#include <vector>

namespace fl::spice {

inline constexpr int kMaxRetries = 2;
inline constexpr double kRetryStepDivisor = 4;
inline constexpr double kStopTimeTolerance = 1e-6;

// lower-case fragments that mark an ngspice output line as an error or an abort
const std::vector<std::string>& error_patterns();

// the first line of the log that matches a pattern, case-insensitively; the lines that echo the
// deck's title are passed over
std::optional<std::string> find_error_line(const std::vector<std::string>& log);

bool reached_stop_time(double last_time, double stop_time);

}  // namespace fl::spice
