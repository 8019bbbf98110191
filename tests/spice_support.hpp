// helpers shared by the simulation layer's tests
#pragma once

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "spice/point.hpp"
#include "spice/session.hpp"

namespace fl::spice::test_support {

inline std::filesystem::path kit() { return std::filesystem::path(pdk_root()) / "ihp-sg13g2"; }

// a deck of tests/cases/spice, with $PDK_ROOT filled in
inline std::string case_deck(const std::string& name) {
  std::filesystem::path file = std::filesystem::path(FL_SOURCE_DIR) / "tests/cases/spice" / name;
  std::ifstream stream(file);
  if (!stream) throw std::runtime_error("missing test deck " + file.string());
  std::stringstream text;
  text << stream.rdbuf();
  std::string deck = text.str();
  for (auto at = deck.find("$PDK_ROOT"); at != std::string::npos; at = deck.find("$PDK_ROOT", at))
    deck.replace(at, 9, pdk_root());
  return deck;
}

// the kit's .spiceinit and folders, no cache, run folders under build/test-run/FOLDER
inline WorkerOptions worker_options(const std::string& folder) {
  WorkerOptions options;
  options.run_root = std::filesystem::path(FL_BINARY_DIR) / "test-run" / folder;
  options.spiceinit = kit() / "libs.tech/ngspice/.spiceinit";
  options.sourcepath = {kit() / "libs.tech/ngspice/models", kit() / "libs.ref/sg13g2_stdcell/spice"};
  options.cache_dir.clear();
  return options;
}

inline Point tran(double tstop, double tmax, std::map<std::string, double> params = {}) {
  Point point;
  point.params = std::move(params);
  point.tstep = 1e-12;
  point.tstop = tstop;
  point.tmax = tmax;
  return point;
}

}  // namespace fl::spice::test_support
