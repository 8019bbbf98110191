#pragma once

#include <string>

#include "kit/kit.hpp"

namespace fl::charz {

// the header comment of a written library: what made it and from which inputs
std::string provenance(const kit::Kit& kit, const kit::Corner& corner, const std::string& ngspice_version);

}  // namespace fl::charz
