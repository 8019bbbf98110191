#pragma once

#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "spice/progress.hpp"
#include "spice/session.hpp"

namespace fl::spice {

class Pool {
 public:
  Pool(int jobs, WorkerOptions options);  // jobs <= 0: the number of cores
  ~Pool();

  // Runs each task on a free Session, `jobs` at a time; waits for all; if any threw, rethrows the
  // exception of the lowest-numbered failed task after the others finished. A task that leaves its
  // deck loaded has it unloaded.
  void run_all(const std::vector<std::function<void(Session&)>>& tasks, const std::string& progress_label);

  Session::Counts totals() const;
  Progress& progress();
  int jobs() const;

 private:
  std::unique_ptr<Progress> progress_;
  std::vector<std::unique_ptr<Session>> sessions_;
};

}  // namespace fl::spice
