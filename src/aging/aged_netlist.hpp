#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "aging/dvth.hpp"
#include "kit/kit.hpp"

namespace fl::aging {

struct AgedNetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The cell's .subckt as in the kit netlist, with a fixed DC source between every transistor's gate
// net and its gate, so that an nMOS sees V(gate net) - shift and a pMOS V(gate net) + shift. Same
// name and port order. Written apart from the callback path of char --dvth on purpose.
std::string fixed_source_subcircuit(const kit::Subcircuit& subckt, const CellShifts& shifts,
                                    const std::string& nmos_device, const std::string& pmos_device);

// DIR/CELL.sp for each cell, each written to a temporary name and renamed when complete
void write_aged_netlists(const kit::Kit& kit, const Dvth& dvth, const std::vector<std::string>& cells,
                         const std::filesystem::path& dir);

}  // namespace fl::aging
