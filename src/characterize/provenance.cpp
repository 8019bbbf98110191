#include "characterize/provenance.hpp"

#include <sstream>

#include "spice/digest.hpp"
#include "version.hpp"

namespace fl::charz {

std::string provenance(const kit::Kit& kit, const kit::Corner& corner, const std::string& ngspice_version) {
  std::ostringstream text;
  text << "Written by forecastlib char from its own ngspice runs of the kit's transistor netlist; not edited by hand.\n"
       << "kit " << kit.name << ", corner " << corner.name << " (" << corner.vdd << " V, " << corner.temp
       << " C), model section " << corner.section << "\n"
       << "kit netlist sha256 " << spice::file_digest(kit.netlist) << "\n"
       << "ageing: fresh\n"
       << "ngspice: " << ngspice_version << "\n"
       << "forecastlib: " << kVersion;
  return text.str();
}

}  // namespace fl::charz
