#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fl::kit {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Corner {
  std::string name;
  std::string process;
  std::string section;
  double vdd = 0;
  double temp = 0;
  std::filesystem::path liberty;
};

struct Device {
  std::string name;
  double tox_nm = 0;
};

struct Kit {
  std::string name;
  std::string pdk;
  std::filesystem::path description;   // the kits/NAME.toml it came from
  std::filesystem::path root;
  std::filesystem::path spiceinit;
  std::vector<std::filesystem::path> sourcepath;
  std::filesystem::path model_lib;
  std::filesystem::path netlist;
  std::filesystem::path verilog;
  std::filesystem::path lef;
  std::filesystem::path cells;         // folder of cell skeletons
  std::string power_pin;
  std::string ground_pin;
  std::string delay_template;
  std::string constraint_template;
  Device nmos;
  Device pmos;
  std::vector<Corner> corners;

  const Corner& corner(const std::string& name) const;
};

// kits_dir holds one NAME.toml per kit; an unknown name is refused with the known list
Kit load(const std::string& name, const std::filesystem::path& kits_dir);
Kit load_file(const std::filesystem::path& description);
std::vector<std::string> known_kits(const std::filesystem::path& kits_dir);

// $NAME and ${NAME} from the environment; an unset variable is an error
std::string expand_env(const std::string& text);

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::string text;                    // .subckt ... .ends, as in the kit netlist
  int line = 0;
};

Subcircuit find_subcircuit(const std::filesystem::path& netlist, const std::string& cell);

// SIZE width BY height of a LEF macro, in um
std::pair<double, double> lef_size(const std::filesystem::path& lef, const std::string& macro);

}  // namespace fl::kit
