#include "spice/cache.hpp"

#include <algorithm>
#include <chrono>
#include <fstream>
#include <map>
#include <mutex>
#include <vector>

#include <unistd.h>

namespace fl::spice {

namespace fs = std::filesystem;

namespace {

bool hex_key(const std::string& key) {
  return key.size() >= 8 && key.find_first_not_of("0123456789abcdef") == std::string::npos;
}

}  // namespace

struct ResultCache::Store {
  fs::path folder;
  std::mutex mutex;
  std::map<std::string, nlohmann::json> results;
  std::ofstream log;   // this process's file, opened at the first store
  bool loaded = false;

  explicit Store(fs::path where) : folder(std::move(where)) {}

  // the files on disk, read at the first look-up; a file that cannot be read fails every one
  void load() {
    if (loaded) return;
    results.clear();
    std::error_code error;
    if (fs::exists(folder, error)) {
      std::vector<fs::path> files;
      for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".jsonl") files.push_back(entry.path());
      std::sort(files.begin(), files.end());
      for (const auto& file : files) read(file);
    }
    loaded = true;
  }

  void read(const fs::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw CacheError("cache file " + file.string() + " exists but cannot be read");
    std::string line;
    for (long number = 1; std::getline(stream, line); ++number) {
      std::string where = file.string() + ":" + std::to_string(number);
      nlohmann::json stored;
      try {
        stored = nlohmann::json::parse(line);
      } catch (const nlohmann::json::exception& error) {
        throw CacheError("cache file " + where + " is not valid JSON: " + error.what());
      }
      if (!stored.is_object() || !stored.contains("result") || !stored.contains("key") || !stored["key"].is_string() ||
          !hex_key(stored["key"].get<std::string>()))
        throw CacheError("cache file " + where + " does not hold a key and a result");
      results.emplace(stored["key"].get<std::string>(), stored["result"]);
    }
  }

  void append(const std::string& key, const nlohmann::json& result) {
    if (!log.is_open()) {
      fs::create_directories(folder);
      auto stamp = std::chrono::system_clock::now().time_since_epoch().count();
      fs::path file = folder / ("results-" + std::to_string(::getpid()) + "-" + std::to_string(stamp) + ".jsonl");
      log.open(file, std::ios::binary | std::ios::app);
      if (!log) throw CacheError("cannot open cache file " + file.string());
    }
    log << nlohmann::json{{"key", key}, {"result", result}}.dump() << '\n';
    log.flush();
    if (!log) throw CacheError("cannot write to the cache in " + folder.string());
  }
};

namespace {

// one store per folder and process, alive while a cache on it is
std::shared_ptr<ResultCache::Store> open_store(const fs::path& folder) {
  static std::mutex mutex;
  static std::map<std::string, std::weak_ptr<ResultCache::Store>> stores;
  std::string name = fs::weakly_canonical(fs::absolute(folder)).string();
  std::lock_guard<std::mutex> lock(mutex);
  if (auto alive = stores[name].lock()) return alive;
  auto store = std::make_shared<ResultCache::Store>(name);
  stores[name] = store;
  return store;
}

}  // namespace

ResultCache::ResultCache(fs::path folder) : store_(open_store(folder)) {}

std::optional<nlohmann::json> ResultCache::find(const std::string& key) const {
  if (!hex_key(key)) throw std::invalid_argument("cache key '" + key + "' is not a lower-case hex digest");
  std::lock_guard<std::mutex> lock(store_->mutex);
  store_->load();
  auto found = store_->results.find(key);
  if (found == store_->results.end()) return std::nullopt;
  return found->second;
}

void ResultCache::store(const std::string& key, const nlohmann::json& result) const {
  if (!hex_key(key)) throw std::invalid_argument("cache key '" + key + "' is not a lower-case hex digest");
  std::lock_guard<std::mutex> lock(store_->mutex);
  store_->load();
  if (!store_->results.emplace(key, result).second) return;
  store_->append(key, result);
}

}  // namespace fl::spice
