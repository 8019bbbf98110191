#pragma once

#include <chrono>
#include <functional>
#include <map>
#include <mutex>
#include <ostream>
#include <string>

namespace fl::spice {

// One progress line for all workers: redrawn in place on a terminal, else a line every 200 runs.
// Without a summary it counts runs by kind; with one (what a command has finished, say tables per
// cell) it gives that, the runs so far and the time since the progress began.
class Progress {
 public:
  explicit Progress(std::ostream& stream, bool terminal);
  // called under the progress line's lock, from any worker thread
  void set_summary(std::function<std::string()> summary);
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
  std::chrono::steady_clock::time_point started_ = std::chrono::steady_clock::now();
  std::function<std::string()> summary_;
};

}  // namespace fl::spice
