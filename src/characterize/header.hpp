#pragma once

#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/tree.hpp"

namespace fl::charz {

struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;
  double output_rise = 0.5, output_fall = 0.5;
  double lower_rise = 0.2, upper_rise = 0.8;
  double lower_fall = 0.2, upper_fall = 0.8;
  double derate = 1.0;
};

// what the written libraries take from the kit's Liberty of a corner
struct KitHeader {
  std::filesystem::path file;
  liberty::Group library;          // units, thresholds, derate, nominal conditions, operating_conditions
  Thresholds thresholds;
  std::vector<double> slews;       // the delay template's index_1 (ns)
  std::vector<double> loads;       // its index_2 (pF)
  std::vector<double> constraint_slews;
  double time_unit = 1e-9;
  double capacitance_unit = 1e-12;
  double leakage_unit = 1e-12;
  double energy_unit = 1e-12;      // voltage_unit times capacitive_load_unit
};

KitHeader read_kit_header(const kit::Kit& kit, const kit::Corner& corner);

// a library group holding the header, named `name`, with voltage_map for the corner
liberty::Group library_header(const KitHeader& header, const kit::Kit& kit, const kit::Corner& corner,
                              const std::string& name);

}  // namespace fl::charz
