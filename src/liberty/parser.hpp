#pragma once

#include "liberty/tree.hpp"

#include <filesystem>
#include <string>
#include <string_view>

namespace fl::liberty {

// A file holds exactly one top group. Every failure throws Error with the file and line.
Group parse_file(const std::filesystem::path& path);
Group parse_string(std::string_view text, std::string file_name);

// parse_file that also gives the header comment of the file, as header_comment() reads it
Group parse_file(const std::filesystem::path& path, std::string& header_comment);

// The block comment that opens the text, blanks before it allowed, in the form write() takes it:
// the lines between the delimiters with their common indent and trailing blanks removed and empty
// lines at either end dropped. Empty when the text does not open with a comment.
std::string header_comment(std::string_view text);

}  // namespace fl::liberty
