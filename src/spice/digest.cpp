#include "spice/digest.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>

#include <openssl/evp.h>
#include <sys/stat.h>

#include "spice/point.hpp"

namespace fl::spice {

namespace fs = std::filesystem;

namespace {

std::string hex(const unsigned char* data, unsigned size) {
  static const char digits[] = "0123456789abcdef";
  std::string text;
  text.reserve(2 * size);
  for (unsigned i = 0; i < size; ++i) {
    text += digits[data[i] >> 4];
    text += digits[data[i] & 15];
  }
  return text;
}

class Sha256 {
 public:
  Sha256() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
    if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
      throw std::runtime_error("OpenSSL SHA-256 initialisation failed");
  }
  void update(const void* data, std::size_t size) {
    if (EVP_DigestUpdate(context_.get(), data, size) != 1) throw std::runtime_error("OpenSSL SHA-256 update failed");
  }
  std::string finish() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned size = 0;
    if (EVP_DigestFinal_ex(context_.get(), digest, &size) != 1) throw std::runtime_error("OpenSSL SHA-256 final failed");
    return hex(digest, size);
  }

 private:
  std::unique_ptr<EVP_MD_CTX, void (*)(EVP_MD_CTX*)> context_;
};

struct Stamp {
  dev_t device = 0;
  ino_t inode = 0;
  off_t size = 0;
  long long modified = 0, changed = 0;  // nanoseconds
  bool operator==(const Stamp& other) const {
    return device == other.device && inode == other.inode && size == other.size && modified == other.modified &&
           changed == other.changed;
  }
};

bool stamp_of(const fs::path& file, Stamp& stamp) {
  struct stat info {};
  if (::stat(file.c_str(), &info) != 0 || !S_ISREG(info.st_mode)) return false;
  stamp.device = info.st_dev;
  stamp.inode = info.st_ino;
  stamp.size = info.st_size;
  stamp.modified = info.st_mtim.tv_sec * 1000000000LL + info.st_mtim.tv_nsec;
  stamp.changed = info.st_ctim.tv_sec * 1000000000LL + info.st_ctim.tv_nsec;
  return true;
}

std::string read_file(const fs::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw std::runtime_error("cannot read " + file.string());
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad()) throw std::runtime_error("error reading " + file.string());
  return text.str();
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// whitespace-separated words; a quoted word keeps its spaces and loses its quotes
std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> result;
  std::size_t at = 0;
  while (at < line.size()) {
    while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at]))) ++at;
    if (at >= line.size()) break;
    char quote = line[at];
    if (quote == '"' || quote == '\'') {
      std::size_t end = line.find(quote, at + 1);
      if (end == std::string::npos) end = line.size();
      result.push_back(line.substr(at + 1, end - at - 1));
      at = end + 1;
    } else {
      std::size_t end = at;
      while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
      result.push_back(line.substr(at, end - at));
      at = end;
    }
  }
  return result;
}

class Scanner {
 public:
  explicit Scanner(const IncludeContext& context) : context_(context) {}

  // a deck's first line is its title, never a statement; an included file has none
  void scan(const std::string& text, const fs::path& folder, const std::string& section, const std::string& origin,
            bool titled = false) {
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool in_section = false;  // inside a .lib block: the wanted one when section is set, any other otherwise
    bool in_control = false;
    while (std::getline(lines, line)) {
      ++number;
      if (titled && number == 1) continue;
      if (!line.empty() && line.back() == '\r') line.pop_back();
      auto tokens = words(line);
      if (tokens.empty() || tokens[0][0] == '*') continue;
      std::string keyword = lower(tokens[0]);

      if (keyword == ".control") in_control = true;
      if (keyword == ".endc") in_control = false;
      if (in_control) continue;

      if (keyword == ".lib" && tokens.size() == 2) {
        in_section = section.empty() || lower(tokens[1]) == lower(section);
        continue;
      }
      if (keyword == ".endl") {
        in_section = false;
        continue;
      }
      bool wanted = section.empty() ? !in_section : in_section;
      if (!wanted) continue;

      std::string where = origin + ":" + std::to_string(number);
      if (keyword.rfind(".inc", 0) == 0 && tokens.size() >= 2) {
        fs::path file = resolve(tokens[1], folder, where);
        if (visited_.insert(file.string() + "\n").second) {
          add(file);
          scan(read_file(file), file.parent_path(), "", file.string());
        }
      } else if (keyword == ".lib" && tokens.size() >= 3) {
        fs::path file = resolve(tokens[1], folder, where);
        add(file);
        if (visited_.insert(file.string() + "\n" + lower(tokens[2])).second)
          scan(read_file(file), file.parent_path(), tokens[2], file.string());
      }
    }
  }

  void scan_spiceinit() {
    if (context_.spiceinit.empty()) return;
    if (!fs::is_regular_file(context_.spiceinit))
      throw SimulationError(".spiceinit " + context_.spiceinit.string() + " not found");
    add(context_.spiceinit);

    std::istringstream lines(read_file(context_.spiceinit));
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
      ++number;
      auto tokens = words(line);
      if (tokens.size() < 2 || lower(tokens[0]) != "osdi") continue;
      fs::path file = expand_variables(tokens[1], context_);
      if (!fs::is_regular_file(file))
        throw SimulationError("OSDI file " + file.string() + " not found (from " + context_.spiceinit.string() + ":" +
                              std::to_string(number) + ")");
      add(file);
    }
  }

  std::vector<fs::path> files;

 private:
  fs::path resolve(const std::string& name, const fs::path& folder, const std::string& where) const {
    fs::path wanted(name);
    std::vector<fs::path> tried;
    if (wanted.is_absolute()) {
      tried.push_back(wanted);
    } else {
      if (!folder.empty()) tried.push_back(folder / wanted);
      for (const auto& entry : context_.sourcepath) tried.push_back(entry / wanted);
    }
    for (const auto& candidate : tried)
      if (fs::is_regular_file(candidate)) return candidate.lexically_normal();

    std::string looked;
    for (const auto& candidate : tried) looked += (looked.empty() ? "" : ", ") + candidate.string();
    throw SimulationError("include file '" + name + "' not found (from " + where + "); looked for " +
                          (looked.empty() ? "nothing" : looked));
  }

  void add(const fs::path& file) {
    if (std::find(files.begin(), files.end(), file) == files.end()) files.push_back(file);
  }

  const IncludeContext& context_;
  std::set<std::string> visited_;
};

std::string context_text(const IncludeContext& context) {
  std::string text = context.spiceinit.string() + "\n" + context.pdk_root + "\n" + context.pdk + "\n";
  for (const auto& entry : context.sourcepath) text += entry.string() + "\n";
  return text;
}

}  // namespace

std::string sha256_hex(std::string_view data) {
  Sha256 hash;
  hash.update(data.data(), data.size());
  return hash.finish();
}

std::string file_digest(const fs::path& file) {
  struct Entry {
    Stamp stamp;
    std::string digest;
  };
  static std::mutex mutex;
  static std::map<std::string, Entry> memo;

  Stamp before;
  if (!stamp_of(file, before)) throw std::runtime_error("cannot read " + file.string());
  {
    std::lock_guard<std::mutex> lock(mutex);
    auto found = memo.find(file.string());
    if (found != memo.end() && found->second.stamp == before) return found->second.digest;
  }

  std::string digest = sha256_hex(read_file(file));

  // a file rewritten while it was read is hashed again next time rather than remembered
  Stamp after;
  if (stamp_of(file, after) && after == before) {
    std::lock_guard<std::mutex> lock(mutex);
    memo[file.string()] = Entry{before, digest};
  }
  return digest;
}

std::vector<fs::path> included_files(const std::string& deck_text, const IncludeContext& context) {
  Scanner scanner(context);
  scanner.scan(deck_text, {}, "", "deck line", true);
  scanner.scan_spiceinit();
  return scanner.files;
}

std::string include_digest(const std::string& deck_text, const IncludeContext& context) {
  struct Entry {
    std::vector<fs::path> files;
    std::vector<std::string> digests;
    std::string digest;
  };
  static std::mutex mutex;
  static std::map<std::string, Entry> memo;

  std::string key = sha256_hex(context_text(context) + deck_text);
  Entry entry;
  bool known = false;
  {
    std::lock_guard<std::mutex> lock(mutex);
    auto found = memo.find(key);
    if (found != memo.end()) {
      entry = found->second;
      known = true;
    }
  }

  // a changed file may change the list of files, so any change means a new scan
  if (known) {
    bool same = true;
    for (std::size_t i = 0; i < entry.files.size() && same; ++i) {
      try {
        same = file_digest(entry.files[i]) == entry.digests[i];
      } catch (const std::runtime_error&) {
        same = false;
      }
    }
    if (same) return entry.digest;
  }

  entry = Entry{};
  entry.files = included_files(deck_text, context);
  Sha256 hash;
  for (const auto& file : entry.files) {
    entry.digests.push_back(file_digest(file));
    hash.update(entry.digests.back().data(), entry.digests.back().size());
    hash.update("\n", 1);
  }
  entry.digest = hash.finish();

  std::lock_guard<std::mutex> lock(mutex);
  memo[key] = entry;
  return entry.digest;
}

std::string expand_variables(const std::string& text, const IncludeContext& context) {
  std::string result;
  std::size_t at = 0;
  while (at < text.size()) {
    if (text[at] != '$') {
      result += text[at++];
      continue;
    }
    std::size_t start = at + 1;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) ++start;
    std::size_t end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    std::string name = text.substr(start, end - start);
    if (name.empty() || (braced && (end >= text.size() || text[end] != '}'))) {
      result += text[at++];
      continue;
    }

    const char* from_environment = std::getenv(name.c_str());
    if (name == "PDK_ROOT") {
      result += context.pdk_root;
    } else if (name == "PDK") {
      result += context.pdk;
    } else if (from_environment) {
      result += from_environment;
    } else {
      result += text.substr(at, end + (braced ? 1 : 0) - at);
    }
    at = end + (braced ? 1 : 0);
  }
  return result;
}

}  // namespace fl::spice
