#include "spice/point.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace fl::spice {

const std::vector<double>& Waveform::at(const std::string& name) const {
  auto found = vectors.find(name);
  if (found != vectors.end()) return found->second;

  std::string present;
  for (const auto& [key, values] : vectors) present += (present.empty() ? "" : ", ") + key;
  throw std::out_of_range("no vector '" + name + "' in the waveform; present: " +
                          (present.empty() ? "none" : present));
}

std::string format_number(double value) {
  char text[40];
  for (int digits = 15; digits <= 17; ++digits) {
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    if (std::strtod(text, nullptr) == value) break;
  }
  return text;
}

nlohmann::json to_json(const Point& point) {
  nlohmann::json value;
  value["params"] = nlohmann::json::object();
  for (const auto& [name, number] : point.params) value["params"][name] = number;
  if (!point.alters.empty()) value["alters"] = point.alters;
  if (point.analysis == Point::Analysis::Op) {
    value["analysis"] = "op";
  } else {
    value["analysis"] = "tran";
    value["tstep"] = point.tstep;
    value["tstop"] = point.tstop;
    value["tmax"] = point.tmax;
  }
  // a point without stops keeps the form, and so the cache key, it had before stops existed
  if (!point.stops.empty()) {
    value["stops"] = nlohmann::json::array();
    for (const auto& stop : point.stops) value["stops"].push_back(to_json(stop));
  }
  return value;
}

nlohmann::json to_json(const Stop& stop) {
  return {{"vector", stop.vector}, {"after", stop.after}, {"before", stop.before}, {"low", stop.low}, {"high", stop.high}};
}

Stop stop_from_json(const nlohmann::json& value) {
  Stop stop;
  stop.vector = value.at("vector").get<std::string>();
  stop.after = value.at("after").get<double>();
  stop.before = value.at("before").get<double>();
  stop.low = value.at("low").get<double>();
  stop.high = value.at("high").get<double>();
  return stop;
}

Point point_from_json(const nlohmann::json& value) {
  Point point;
  for (const auto& [name, number] : value.at("params").items()) point.params[name] = number.get<double>();
  if (value.contains("alters")) point.alters = value.at("alters").get<std::vector<std::string>>();
  if (value.at("analysis") == "op") {
    point.analysis = Point::Analysis::Op;
  } else {
    point.tstep = value.at("tstep").get<double>();
    point.tstop = value.at("tstop").get<double>();
    point.tmax = value.at("tmax").get<double>();
  }
  if (value.contains("stops"))
    for (const auto& stop : value.at("stops")) point.stops.push_back(stop_from_json(stop));
  return point;
}

std::string analysis_command(const Point& point, double max_step) {
  if (point.analysis == Point::Analysis::Op) return "op";

  auto positive = [](double number) { return std::isfinite(number) && number > 0; };
  if (!positive(point.tstep) || !positive(point.tstop) || !positive(max_step))
    throw std::invalid_argument("tran needs positive tstep, tstop and tmax, got " + format_number(point.tstep) +
                                ", " + format_number(point.tstop) + ", " + format_number(max_step));
  return "tran " + format_number(point.tstep) + " " + format_number(point.tstop) + " 0 " +
         format_number(max_step);
}

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::string trimmed(const std::string& text) {
  auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

std::vector<std::string> deck_lines(const std::string& deck_text, const std::vector<std::string>& extra) {
  std::vector<std::string> lines;
  std::istringstream stream(deck_text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  while (!lines.empty() && trimmed(lines.back()).empty()) lines.pop_back();
  if (!lines.empty() && lower(trimmed(lines.back())) == ".end") lines.pop_back();

  lines.insert(lines.end(), extra.begin(), extra.end());
  lines.push_back(".end");
  return lines;
}

std::vector<std::string> parameter_lines(const std::map<std::string, double>& params) {
  std::vector<std::string> lines;
  for (const auto& [name, value] : params) lines.push_back(".param " + name + "=" + format_number(value));
  return lines;
}

bool defines_parameter(const std::string& deck_text, const std::string& name) {
  std::string wanted = lower(name);
  std::istringstream stream(deck_text);
  std::string line;
  while (std::getline(stream, line)) {
    std::string text = lower(trimmed(line));
    if (text.rfind(".param", 0) != 0 || text.size() < 7 || !std::isspace(static_cast<unsigned char>(text[6])))
      continue;
    for (std::size_t at = text.find(wanted, 6); at != std::string::npos; at = text.find(wanted, at + 1)) {
      char before = text[at - 1];
      if (!std::isspace(static_cast<unsigned char>(before)) && before != ',') continue;
      std::size_t after = text.find_first_not_of(" \t", at + wanted.size());
      if (after != std::string::npos && text[after] == '=') return true;
    }
  }
  return false;
}

bool valid_parameter_name(const std::string& name) {
  if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
  return std::all_of(name.begin(), name.end(),
                     [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

}  // namespace fl::spice
