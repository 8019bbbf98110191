#pragma once

#include <string>
#include <vector>

#include "aging/dvth.hpp"
#include "kit/kit.hpp"
#include "spice/session.hpp"

namespace fl::charz {

// one MOSFET instance of a cell's subcircuit (the kit's are subcircuit calls: XN8 d g s b sg13_lv_nmos ...)
struct Transistor {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string kind;   // nmos or pmos
};

std::vector<Transistor> transistors(const std::string& subckt_text, const kit::Kit& kit);

// the subcircuit with an external source in series with every gate, and the value each source
// takes for these shifts in the deck's instance xdut
struct CallbackCell {
  std::string subckt;
  spice::External external;
};
CallbackCell callback_subcircuit(const std::string& subckt_text, const kit::Kit& kit, const aging::CellShifts& shifts,
                                 const std::string& dvth_digest);

}  // namespace fl::charz
