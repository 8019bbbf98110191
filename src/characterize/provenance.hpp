#pragma once

#include <filesystem>
#include <string>

#include "aging/dvth.hpp"
#include "kit/kit.hpp"

namespace fl::charz {

// the header comment of a written library: what made it and from which inputs
std::string provenance(const kit::Kit& kit, const kit::Corner& corner, const std::string& ngspice_version,
                       const aging::Dvth* dvth = nullptr);

// what a written library's header comment says it was aged with: "fresh", "dvth.json sha256 HEX",
// or empty when the file has no such line
std::string ageing_of(const std::filesystem::path& library);

}  // namespace fl::charz
