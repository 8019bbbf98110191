#include "spice/cache.hpp"

#include <atomic>
#include <fstream>
#include <sstream>

#include <unistd.h>

namespace fl::spice {

namespace fs = std::filesystem;

ResultCache::ResultCache(fs::path folder) : folder_(std::move(folder)) {}

fs::path ResultCache::file_for(const std::string& key) const {
  if (key.size() < 8 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
    throw std::invalid_argument("cache key '" + key + "' is not a lower-case hex digest");
  return folder_ / key.substr(0, 2) / key.substr(2, 2) / (key + ".json");
}

std::optional<nlohmann::json> ResultCache::find(const std::string& key) const {
  fs::path file = file_for(key);
  std::ifstream stream(file, std::ios::binary);
  if (!stream) {
    std::error_code error;
    if (!fs::exists(file, error)) return std::nullopt;
    throw CacheError("cache file " + file.string() + " exists but cannot be read");
  }
  std::ostringstream text;
  text << stream.rdbuf();

  nlohmann::json stored;
  try {
    stored = nlohmann::json::parse(text.str());
  } catch (const nlohmann::json::exception& error) {
    throw CacheError("cache file " + file.string() + " is not valid JSON: " + error.what());
  }
  if (!stored.is_object() || !stored.contains("result") || stored.value("key", "") != key)
    throw CacheError("cache file " + file.string() + " does not hold a result for key " + key);
  return stored["result"];
}

void ResultCache::store(const std::string& key, const nlohmann::json& result) const {
  static std::atomic<long> sequence{0};
  fs::path file = file_for(key);
  fs::create_directories(file.parent_path());

  fs::path temporary = file;
  temporary += ".tmp." + std::to_string(::getpid()) + "." + std::to_string(sequence++);
  {
    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    stream << nlohmann::json{{"key", key}, {"result", result}}.dump() << '\n';
    stream.close();
    if (!stream) {
      std::error_code ignored;
      fs::remove(temporary, ignored);
      throw CacheError("cannot write cache file " + temporary.string());
    }
  }
  std::error_code error;
  fs::rename(temporary, file, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw CacheError("cannot rename " + temporary.string() + " to " + file.string() + ": " + error.message());
  }
}

}  // namespace fl::spice
