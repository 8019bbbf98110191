#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace fl::spice {

std::string sha256_hex(std::string_view data);

// SHA-256 of a file's content; hashed once per process while its size, times and inode stay the same
std::string file_digest(const std::filesystem::path& file);

struct IncludeContext {
  std::vector<std::filesystem::path> sourcepath;  // folders tried for relative names after the including file's folder
  std::filesystem::path spiceinit;                // empty: none
  std::string pdk_root;                           // for $PDK_ROOT in osdi lines
  std::string pdk;                                // for $PDK in osdi lines
};

// every file the deck reads, in the order found: .include and .lib files (only the named section is
// followed), then the .spiceinit and the files its osdi lines load; throws SimulationError naming a
// missing file and the line that asked for it
std::vector<std::filesystem::path> included_files(const std::string& deck_text, const IncludeContext& context);

// digest over the content of included_files; memoised per deck text and context
std::string include_digest(const std::string& deck_text, const IncludeContext& context);

// $NAME and ${NAME} from the given PDK_ROOT and PDK, then from the environment
std::string expand_variables(const std::string& text, const IncludeContext& context);

}  // namespace fl::spice
