#pragma once

#include <chrono>
#include <map>
#include <mutex>
#include <ostream>
#include <string>

namespace fl::spice {

// one progress line for all workers: redrawn in place on a terminal, else a line every 200 runs
class Progress {
 public:
  explicit Progress(std::ostream& stream, bool terminal);
  static bool stderr_is_terminal();

  void status(const std::string& text);
  void finished(const std::string& kind, bool valid);
  void end();

  static constexpr long kRunsPerLine = 200;

 private:
  std::string line() const;
  void draw();

  std::ostream& stream_;
  bool terminal_;
  std::mutex mutex_;
  std::map<std::string, long> runs_, failed_;
  long total_ = 0, total_at_last_line_ = 0;
  std::string status_;
  bool drawn_ = false;
  std::chrono::steady_clock::time_point last_draw_{};
};

}  // namespace fl::spice
