#pragma once

#include <string>

#include "liberty/tree.hpp"

namespace fl::charz {

// the timing group of `pin` from `related` with this timing_type and when, or an error naming the file
const liberty::Group& find_timing(const liberty::Group& pin, const std::string& related, const std::string& type,
                                  const std::string& when, const std::string& file);
// the first `type` table of a timing group, or an error naming the file and line
const liberty::Group& find_table(const liberty::Group& timing, const std::string& type, const std::string& file);

// the library's time_unit in seconds ("1ns" is 1e-9); a missing or garbled unit is an error
double library_time_unit(const liberty::Group& library);

}  // namespace fl::charz
