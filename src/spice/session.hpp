#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/point.hpp"

namespace fl::spice {

class Progress;

struct WorkerOptions {
  std::filesystem::path run_root = "build/run";
  std::filesystem::path spiceinit;                 // kit's .spiceinit to copy
  std::vector<std::filesystem::path> sourcepath;   // folders for .lib/.include lookups, as the kit's .spiceinit sets them
  std::string pdk = "ihp-sg13g2";
  int decks_per_worker = 40;
  bool reload_per_point = false;                   // the benchmark: a new circuit for every point
  bool reset_per_point = false;                    // the benchmark: reset before every point, as alterparam needs
  std::filesystem::path worker_executable;         // empty: next to the running binary
  std::filesystem::path cache_dir = "build/cache"; // empty: no cache
  int measurement_version = 1;
};

// PDK_ROOT from the environment, /opt/pdk when unset
std::string pdk_root();

// values the worker gives the deck's `external` voltage sources (full ngspice names, v.xdut.vage_xn8),
// and the digest of the file they came from, which the cache key carries because the deck text
// does not hold the values
struct External {
  std::map<std::string, double> values;
  std::string digest;
  bool empty() const { return values.empty(); }
};

// one worker process, handed to one task at a time; started on first need and restarted after a
// crash, a controlled exit or decks_per_worker decks, always in RUN_ROOT/worker-INDEX
class Session {
 public:
  explicit Session(WorkerOptions options, int index = 0);
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // the deck goes to ngspice with the first run that needs it
  void load(const std::string& deck_text, const External& external = {});
  // alterparam/reset/analysis, validity, retries; throws SimulationError
  Waveform run(const Point& point);
  // what `measure` returned for this deck, point and description, from the cache when present
  nlohmann::json measure(const Point& point, const nlohmann::json& description,
                         const std::function<nlohmann::json(const Waveform&)>& measure);
  // destroy all, remcirc
  void unload();
  bool loaded() const;

  std::string ngspice_version() const;
  // the key measure() uses for this point and description with the loaded deck
  std::string cache_key(const Point& point, const nlohmann::json& description) const;

  long resident_kib() const;  // VmRSS of the worker process, 0 when none runs
  int pid() const;            // worker process id, 0 when none runs
  const std::filesystem::path& run_folder() const;

  struct Counts {
    long runs = 0, cache_hits = 0, retries = 0;
    long stopped = 0;   // transients a stop of their point ended early
  };
  const Counts& counts() const;

  void set_progress(Progress* progress, std::string kind);

 private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

}  // namespace fl::spice
