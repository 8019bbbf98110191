#include "spice/progress.hpp"

#include <unistd.h>

namespace fl::spice {

namespace {
constexpr auto kRedrawInterval = std::chrono::milliseconds(100);
}

Progress::Progress(std::ostream& stream, bool terminal) : stream_(stream), terminal_(terminal) {}

void Progress::set_summary(std::function<std::string()> summary) {
  std::lock_guard<std::mutex> lock(mutex_);
  summary_ = std::move(summary);
}

bool Progress::stderr_is_terminal() { return ::isatty(STDERR_FILENO) == 1; }

void Progress::status(const std::string& text) {
  std::lock_guard<std::mutex> lock(mutex_);
  status_ = text;
  if (terminal_) draw();
}

void Progress::finished(const std::string& kind, bool valid) {
  std::lock_guard<std::mutex> lock(mutex_);
  ++runs_[kind];
  if (!valid) ++failed_[kind];
  ++total_;
  if (terminal_) {
    draw();
  } else if (total_ - total_at_last_line_ >= kRunsPerLine) {
    total_at_last_line_ = total_;
    stream_ << line() << '\n' << std::flush;
  }
}

void Progress::end() {
  std::lock_guard<std::mutex> lock(mutex_);
  if (!terminal_ || !drawn_) return;
  stream_ << '\r' << line() << "\x1b[K\n" << std::flush;
  drawn_ = false;
}

std::string Progress::line() const {
  if (summary_) {
    long failed = 0;
    for (const auto& [kind, count] : failed_) failed += count;
    long seconds = static_cast<long>(
        std::chrono::duration<double>(std::chrono::steady_clock::now() - started_).count());
    std::string text = summary_() + "; " + std::to_string(total_) + " runs";
    if (failed) text += " (" + std::to_string(failed) + " failed)";
    text += "; " + std::to_string(seconds / 60) + " min " + std::to_string(seconds % 60) + " s";
    if (terminal_ && !status_.empty()) text += " | " + status_;
    return text;
  }
  std::string text = "spice:";
  for (const auto& [kind, count] : runs_) {
    text += " " + kind + " " + std::to_string(count);
    auto failed = failed_.find(kind);
    if (failed != failed_.end()) text += " (" + std::to_string(failed->second) + " failed)";
  }
  if (terminal_ && !status_.empty()) text += " | " + status_;
  return text;
}

void Progress::draw() {
  auto now = std::chrono::steady_clock::now();
  if (drawn_ && now - last_draw_ < kRedrawInterval) return;
  last_draw_ = now;
  drawn_ = true;
  stream_ << '\r' << line() << "\x1b[K" << std::flush;
}

}  // namespace fl::spice
