#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>

#include <nlohmann/json.hpp>

namespace fl::spice {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// measured results by key, one small JSON file each under FOLDER/ab/cd/
class ResultCache {
 public:
  explicit ResultCache(std::filesystem::path folder);

  std::filesystem::path file_for(const std::string& key) const;

  // nullopt when absent; throws CacheError naming the file when it cannot be read back
  std::optional<nlohmann::json> find(const std::string& key) const;

  // written under a temporary name and renamed, so a reader never sees half a file
  void store(const std::string& key, const nlohmann::json& result) const;

 private:
  std::filesystem::path folder_;
};

}  // namespace fl::spice
