#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "spice/session.hpp"

namespace fl::charz {

// fills ${name} fields; a field without a value or a value without a field is an error naming the template line
std::string render_template(const std::string& text, const std::map<std::string, std::string>& fields,
                            const std::string& template_name);
std::string load_template(const std::filesystem::path& decks_dir, const std::string& name);

// one ramp: 50 % crossing at `at`, 20-80 % time `slew` (s), so it lasts slew / 0.6
struct Ramp {
  double at = 0;
  double slew = 0;
};

// an input waveform: a level, then ramps that each toggle it, or one pulse whose 50 % width is
// `width`; a pulse shorter than its ramps becomes a clipped triangle
struct Drive {
  int initial = 0;
  std::vector<Ramp> edges;
  std::optional<Ramp> pulse;
  double width = 0;
  bool switching() const { return !edges.empty() || pulse.has_value(); }
};

// PWL corner points of a drive, starting at t = 0
std::vector<std::pair<double, double>> pwl_points(const Drive& drive, double vdd);

// A deck is rendered once with its first point's drives and loads; every point then sets the
// switching sources and the loads with `alter`, which needs no reset of the circuit.
struct Deck {
  std::string purpose;
  std::map<std::string, Drive> drives;               // every input pin
  std::map<std::string, double> loads;               // every output pin, F
  std::vector<std::string> saves;                    // empty: every vector
  std::map<std::string, double> initial;             // .ic node -> volts
};

struct Context {
  const kit::Kit* kit = nullptr;
  const kit::Corner* corner = nullptr;
  const CellModel* cell = nullptr;
  std::string subckt;                                // the cell's .subckt text
  std::filesystem::path decks_dir;
  std::string options = "method=gear";
  spice::External external;                          // aged runs: the gate sources' values
};

// the drives and loads of a run that leaves the cell in `state` (settle_sequence, 50 ps edges),
// and the time it stops
struct Settling {
  Deck deck;
  double stop = 0;
};
Settling settling_deck(const CellModel& cell, const State& state, double load, const std::string& purpose);

std::string source_line(const std::string& pin, const Drive& drive, double vdd);
std::string render_transient(const Context&, const Deck&);

// alter commands (without the word alter) that move a loaded deck to these drives and loads;
// static pins are left alone
std::vector<std::string> alter_commands(const std::map<std::string, Drive>& drives,
                                        const std::map<std::string, double>& loads, double vdd);
std::string render_operating_point(const Context&, const std::string& purpose, const Vector& inputs,
                                   const std::map<std::string, double>& nodeset, const std::string& options);

std::string number(double value);   // full precision, for deck text

// instance node names as ngspice reports them
std::string node(const std::string& pin);                 // q
std::string source_current(const std::string& pin);       // v_clk#branch
inline const char* kPowerCurrent = "vpower#branch";

}  // namespace fl::charz
