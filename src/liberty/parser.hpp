#pragma once

#include "liberty/tree.hpp"

#include <filesystem>
#include <string>
#include <string_view>

namespace fl::liberty {

// A file holds exactly one top group. Every failure throws Error with the file and line.
Group parse_file(const std::filesystem::path& path);
Group parse_string(std::string_view text, std::string file_name);

}  // namespace fl::liberty
