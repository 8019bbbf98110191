#pragma once

#include "liberty/tree.hpp"

#include <filesystem>
#include <ostream>
#include <string_view>

namespace fl::liberty {

// Fixed layout: two spaces per level, `name : value;`, complex attributes on one line and
// values tables one quoted row per line with backslash continuations. A value is quoted when
// it was quoted or cannot stand bare. Text that no quoting can carry (a newline, an unescaped
// quote) throws std::invalid_argument, as does a header comment holding "*/".
void write(const Group& root, std::ostream& out, std::string_view header_comment = {});

// Writes PATH.tmp and renames it over PATH, so a failure leaves an earlier PATH as it was.
void write_file_atomic(const Group& root, const std::filesystem::path& path, std::string_view header_comment = {});

}  // namespace fl::liberty
