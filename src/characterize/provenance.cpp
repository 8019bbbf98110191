#include "characterize/provenance.hpp"

#include <fstream>
#include <sstream>

#include "spice/digest.hpp"
#include "version.hpp"

namespace fl::charz {

std::string provenance(const kit::Kit& kit, const kit::Corner& corner, const std::string& ngspice_version,
                       const aging::Dvth* dvth, const std::vector<double>& other_loads, double nominal_load) {
  std::ostringstream text;
  text << "Written by forecastlib char from its own ngspice runs of the kit's transistor netlist; not edited by hand.\n"
       << "kit " << kit.name << ", corner " << corner.name << " (" << corner.vdd << " V, " << corner.temp
       << " C), model section " << corner.section << "\n"
       << "kit netlist sha256 " << spice::file_digest(kit.netlist) << "\n"
       << "ageing: " << (dvth ? "dvth.json sha256 " + dvth->sha256 : std::string("fresh")) << "\n";
  if (dvth) {
    text << "dvth.json " << dvth->file.string() << ", profile " << dvth->profile_file << " (sha256 "
         << dvth->profile_sha256 << "), ensemble " << dvth->ensemble_file << " (sha256 " << dvth->ensemble_sha256
         << ")\n";
    bool either = false;
    for (const auto& [name, cell] : dvth->cells) either = either || cell.stored == "either";
    if (either)
      text << "cells that idle at either level carry, per transistor, the larger of the two levels' shifts\n";
  }
  text << "ngspice: " << ngspice_version << "\n"
       << "forecastlib: " << kVersion;
  if (!other_loads.empty()) {
    auto femtofarads = [](double load) {
      std::ostringstream value;
      value << load * 1e15 << " fF";
      return value.str();
    };
    std::string loads;
    for (size_t k = 0; k < other_loads.size(); ++k)
      loads += (k == 0 ? "" : k + 1 == other_loads.size() ? " and " : ", ") + femtofarads(other_loads[k]);
    text << "\ndelay and transition tables without when: the slowest delay and, apart from it, the largest "
            "transition over the arc's side states and, in a cell with more than one output, over the other "
            "outputs' loads of "
         << loads << "; the ECSM waveform is that of the largest transition, moved to cross 50 % at the delay\n"
         << "internal power with the other outputs at " << femtofarads(nominal_load)
         << "; constraint and pulse-width trials with the arc's own output at " << femtofarads(nominal_load)
         << ", constraint trials with the other outputs at " << femtofarads(other_loads.front())
         << " and pulse-width trials with them at each of " << loads << ", the widest pulse written";
  }
  text << "\ninternal energy of an output event: supply energy over the event window less leakage and, for a "
          "rising output, less VDD times the charge its load took in the window";
  return text.str();
}

std::string ageing_of(const std::filesystem::path& library) {
  std::ifstream in(library);
  int line_number = 0;
  for (std::string line; std::getline(in, line) && ++line_number <= 20;) {
    auto at = line.find("ageing: ");
    if (at != std::string::npos) return line.substr(at + 8);
  }
  return "";
}

}  // namespace fl::charz
