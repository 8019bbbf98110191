#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace fl::spice {

// A band on one saved vector that ends a transient before its stop time once the vector leaves
// it, because what follows can no longer change the measurement. Only samples later than
// `after` and not later than `before` count.
struct Stop {
  std::string vector;
  double after = 0;
  double before = 1e30;
  double low = -1e30, high = 1e30;
};

struct Point {
  std::map<std::string, double> params;          // alterparam NAME=VALUE, then reset
  std::vector<std::string> alters;               // `alter TEXT` on the loaded circuit, with no reset
  enum class Analysis { Tran, Op } analysis = Analysis::Tran;
  double tstep = 1e-12, tstop = 0, tmax = 5e-12;  // seconds
  std::vector<Stop> stops;                       // a transient ends at the first that fires
};

struct Waveform {
  std::vector<double> time;
  std::map<std::string, std::vector<double>> vectors;
  // the run was ended by one of the point's stops at this time, and the data end a little after it
  bool stopped = false;
  double stopped_at = 0;

  // throws std::out_of_range naming the vector and the ones present
  const std::vector<double>& at(const std::string& name) const;
};

struct SimulationError : std::runtime_error {
  SimulationError(const std::string& message, std::filesystem::path deck = {})
      : std::runtime_error(message), deck_path(deck.string()) {}
  std::string deck_path;
};

// canonical form, used on the pipe and in cache keys
nlohmann::json to_json(const Point& point);
Point point_from_json(const nlohmann::json& value);
nlohmann::json to_json(const Stop& stop);
Stop stop_from_json(const nlohmann::json& value);

// the analysis line as sent to ngspice, with max_step for tran
std::string analysis_command(const Point& point, double max_step);

// shortest text that reads back as the same double
std::string format_number(double value);

// the deck's lines, with `extra` just before a closing .end that is added when missing
std::vector<std::string> deck_lines(const std::string& deck_text, const std::vector<std::string>& extra = {});

// `.param NAME=VALUE` per parameter, which override earlier definitions when placed at the end of a deck
std::vector<std::string> parameter_lines(const std::map<std::string, double>& params);

// whether a top-level .param line of the deck text defines the name, ignoring case
bool defines_parameter(const std::string& deck_text, const std::string& name);

// letters, digits and underscores, not starting with a digit
bool valid_parameter_name(const std::string& name);

}  // namespace fl::spice
