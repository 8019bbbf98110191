#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "aging/dvth.hpp"
#include "kit/kit.hpp"

namespace fl::charz {

// the header comment of a written library: what made it and from which inputs, and, given the
// other outputs' loads (F), the rule its tables without `when` follow
std::string provenance(const kit::Kit& kit, const kit::Corner& corner, const std::string& ngspice_version,
                       const aging::Dvth* dvth = nullptr, const std::vector<double>& other_loads = {},
                       double nominal_load = 0);

// what a written library's header comment says it was aged with: "fresh", "dvth.json sha256 HEX",
// or empty when the file has no such line
std::string ageing_of(const std::filesystem::path& library);

}  // namespace fl::charz
