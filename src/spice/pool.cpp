#include "spice/pool.hpp"

#include <algorithm>
#include <atomic>
#include <exception>
#include <iostream>
#include <thread>

namespace fl::spice {

Pool::Pool(int jobs, WorkerOptions options)
    : progress_(std::make_unique<Progress>(std::cerr, Progress::stderr_is_terminal())) {
  if (jobs <= 0) jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  for (int index = 0; index < jobs; ++index) sessions_.push_back(std::make_unique<Session>(options, index));
}

Pool::~Pool() = default;

Progress& Pool::progress() { return *progress_; }

int Pool::jobs() const { return static_cast<int>(sessions_.size()); }

void Pool::run_all(const std::vector<std::function<void(Session&)>>& tasks, const std::string& progress_label) {
  std::vector<std::exception_ptr> errors(tasks.size());
  std::atomic<std::size_t> next{0};

  auto work = [&](Session& session) {
    session.set_progress(progress_.get(), progress_label);
    for (std::size_t task = next++; task < tasks.size(); task = next++) {
      try {
        tasks[task](session);
      } catch (...) {
        errors[task] = std::current_exception();
      }
      try {
        session.unload();
      } catch (...) {
        if (!errors[task]) errors[task] = std::current_exception();
      }
    }
  };

  std::size_t count = std::min(sessions_.size(), tasks.size());
  std::vector<std::thread> threads;
  for (std::size_t index = 0; index < count; ++index) threads.emplace_back(work, std::ref(*sessions_[index]));
  for (auto& thread : threads) thread.join();
  progress_->end();

  for (const auto& error : errors)
    if (error) std::rethrow_exception(error);
}

Session::Counts Pool::totals() const {
  Session::Counts sum;
  for (const auto& session : sessions_) {
    sum.runs += session->counts().runs;
    sum.cache_hits += session->counts().cache_hits;
    sum.retries += session->counts().retries;
    sum.stopped += session->counts().stopped;
  }
  return sum;
}

}  // namespace fl::spice
