// helpers shared by the characteriser's tests that run ngspice
#pragma once

#include <stdexcept>
#include <string>

#include "characterize/arcs.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"

namespace fl::charz::test_support {

// the kit's .spiceinit and folders, no cache, run folders under build/test-run/FOLDER
inline spice::WorkerOptions worker(const kit::Kit& kit, const std::string& folder) {
  spice::WorkerOptions options;
  options.run_root = std::string(FL_BINARY_DIR) + "/test-run/" + folder;
  options.spiceinit = kit.spiceinit;
  options.sourcepath = kit.sourcepath;
  options.pdk = kit.pdk;
  options.cache_dir = "";
  options.worker_executable = std::string(FL_BINARY_DIR) + "/forecastlib-worker";
  return options;
}

// the constraint arc of `type` on `pin`
inline const ConstraintArc& constraint_on(const Arcs& arcs, const std::string& pin, const std::string& type) {
  for (const auto& arc : arcs.constraints)
    if (arc.constrained == pin && arc.timing_type == type) return arc;
  throw std::runtime_error("no constraint arc " + type + " on " + pin);
}

}  // namespace fl::charz::test_support
