#pragma once

#include <filesystem>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>

#include <nlohmann/json.hpp>

namespace fl::spice {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Measured results by key. They are kept in append-only files FOLDER/results-*.jsonl, one line
// {"key", "result"} per result, and every process appends to a file of its own, so that a copy
// of the folder (signoff's fault runs copy the project) is a handful of files rather than one
// per result. A process reads the files once, when it first opens the folder, and shares what
// it holds among its sessions.
class ResultCache {
 public:
  explicit ResultCache(std::filesystem::path folder);

  // nullopt when absent
  std::optional<nlohmann::json> find(const std::string& key) const;
  void store(const std::string& key, const nlohmann::json& result) const;

  struct Store;

 private:
  std::shared_ptr<Store> store_;
};

}  // namespace fl::spice
