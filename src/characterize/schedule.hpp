// The characteriser's batches: a list of tasks that the worker pool runs together, and the steps
// that join their results once every task is done.
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "characterize/characterizer.hpp"
#include "spice/session.hpp"

namespace fl::charz {

struct Characterizer::Batch {
  std::vector<std::function<void(spice::Session&)>> tasks;
  std::vector<std::function<void()>> finish;     // run in order once every task is done
  std::string label;
};

}  // namespace fl::charz
