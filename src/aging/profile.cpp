#include "aging/profile.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace fl::aging {

namespace {

const std::vector<std::pair<std::string, double>> kUnits{{"s", 1.0},      {"ms", 1e-3},      {"us", 1e-6},
                                                         {"ns", 1e-9},    {"h", 3600.0},     {"d", 86400.0},
                                                         {"y", 365 * 86400.0}};

constexpr double kFractionTolerance = 1e-9;

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream in(line.substr(0, line.find('#')));
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

std::string text_of(double value) {
  std::ostringstream text;
  text.precision(12);
  text << value;
  return text.str();
}

bool parse_number(const std::string& text, double& value) {
  auto end = text.data() + text.size();
  auto [stop, status] = std::from_chars(text.data(), end, value);
  return !text.empty() && status == std::errc() && stop == end && std::isfinite(value);
}

double number(const std::string& text, const std::string& what, const std::string& where) {
  double value = 0;
  if (!parse_number(text, value)) throw Error(where + ": " + what + " '" + text + "' is not a number");
  return value;
}

// a positive time with its unit, as in 9.9y or 10ns
double duration(const std::string& text, const std::string& what, const std::string& where) {
  auto split = text.find_first_not_of("0123456789.eE+-");
  if (split == std::string::npos)
    throw Error(where + ": " + what + " '" + text + "' has no unit (s, ms, us, ns, h, d or y)");
  auto unit = std::find_if(kUnits.begin(), kUnits.end(),
                           [&](const auto& known) { return known.first == text.substr(split); });
  if (unit == kUnits.end())
    throw Error(where + ": " + what + " '" + text + "' has an unknown unit (s, ms, us, ns, h, d or y)");
  double value = 0;
  if (!parse_number(text.substr(0, split), value))
    throw Error(where + ": " + what + " '" + text + "' is not a number with a unit");
  if (value <= 0) throw Error(where + ": " + what + " '" + text + "' is not positive");
  return value * unit->second;
}

Stored stored_level(const std::string& text, const std::string& where) {
  if (text == "0") return Stored::Zero;
  if (text == "1") return Stored::One;
  if (text == "either") return Stored::Either;
  throw Error(where + ": stored state '" + text + "' is not 0, 1 or either");
}

class Reader {
 public:
  explicit Reader(const std::filesystem::path& file) : name_(file.string()) { profile_.file = file; }

  void line(const std::string& text, int line_number) {
    where_ = name_ + ":" + std::to_string(line_number);
    auto words = words_of(text);
    if (words.empty()) return;
    const auto& keyword = words[0];
    if (keyword == "kit")
      single(words, profile_.kit);
    else if (keyword == "corner")
      single(words, profile_.corner);
    else if (keyword == "cells")
      cells(words);
    else if (keyword == "stored")
      stored(words, line_number);
    else if (keyword == "segment")
      segment(words, line_number);
    else if (keyword == "step")
      step(words);
    else
      throw Error(where_ + ": unknown keyword '" + keyword + "' (kit, corner, cells, stored, segment or step)");
  }

  Profile finish(int last_line) {
    close_segment();
    where_ = name_ + ":" + std::to_string(std::max(last_line, 1));
    if (profile_.kit.empty()) throw Error(where_ + ": no kit line");
    if (profile_.corner.empty()) throw Error(where_ + ": no corner line");
    if (profile_.cells.empty()) throw Error(where_ + ": no cells line");
    if (profile_.segments.empty()) throw Error(where_ + ": no segments");
    for (const auto& [cell, line] : stored_lines_)
      if (cell != "*" && std::find(profile_.cells.begin(), profile_.cells.end(), cell) == profile_.cells.end())
        throw Error(name_ + ":" + std::to_string(line) + ": stored state for '" + cell + "', which is not in cells");
    if (!profile_.initial.count("*"))
      for (const auto& cell : profile_.cells)
        if (!profile_.initial.count(cell)) throw Error(where_ + ": no stored state for cell " + cell);
    return profile_;
  }

 private:
  void single(const std::vector<std::string>& words, std::string& value) {
    if (!value.empty()) throw Error(where_ + ": " + words[0] + " given twice");
    if (words.size() != 2) throw Error(where_ + ": " + words[0] + " takes one name");
    value = words[1];
  }

  void cells(const std::vector<std::string>& words) {
    if (!profile_.cells.empty()) throw Error(where_ + ": cells given twice");
    if (words.size() < 2) throw Error(where_ + ": cells names no cell");
    for (std::size_t i = 1; i < words.size(); ++i) {
      if (std::find(profile_.cells.begin(), profile_.cells.end(), words[i]) != profile_.cells.end())
        throw Error(where_ + ": cell " + words[i] + " listed twice");
      profile_.cells.push_back(words[i]);
    }
  }

  void stored(const std::vector<std::string>& words, int line_number) {
    if (words.size() != 3) throw Error(where_ + ": stored takes a cell name (or *) and 0, 1 or either");
    auto level = stored_level(words[2], where_);
    if (!profile_.initial.emplace(words[1], level).second)
      throw Error(where_ + ": stored state for '" + words[1] + "' given twice");
    stored_lines_.emplace_back(words[1], line_number);
  }

  void segment(const std::vector<std::string>& words, int line_number) {
    close_segment();
    if (words.size() < 2 || words[1].find('=') != std::string::npos)
      throw Error(where_ + ": segment needs a name");
    if (!segment_names_.insert(words[1]).second) throw Error(where_ + ": segment " + words[1] + " given twice");

    Segment segment;
    segment.name = words[1];
    segment.line = line_number;
    std::set<std::string> given;
    if (words.size() % 2 != 0) throw Error(where_ + ": segment settings come in pairs (duration 9.9y temp 25 vdd 1.2)");
    for (std::size_t i = 2; i + 1 < words.size(); i += 2) {
      const auto& key = words[i];
      const auto& value = words[i + 1];
      if (!given.insert(key).second) throw Error(where_ + ": " + key + " given twice");
      if (key == "duration") {
        segment.duration_s = duration(value, "duration", where_);
      } else if (key == "period") {
        segment.period_s = duration(value, "period", where_);
      } else if (key == "temp") {
        segment.temp_c = number(value, "temp", where_);
        if (segment.temp_c <= -273.15) throw Error(where_ + ": temp " + value + " C is not above absolute zero");
      } else if (key == "vdd") {
        segment.vdd = number(value, "vdd", where_);
        if (segment.vdd <= 0) throw Error(where_ + ": vdd " + value + " V is not positive");
      } else {
        throw Error(where_ + ": unknown segment setting '" + key + "' (duration, temp, vdd or period)");
      }
    }
    for (const char* key : {"duration", "temp", "vdd"})
      if (!given.count(key)) throw Error(where_ + ": segment " + segment.name + " has no " + key);
    if (segment.period_s > segment.duration_s)
      throw Error(where_ + ": period of segment " + segment.name + " is longer than the segment");
    open_ = true;
    profile_.segments.push_back(segment);
  }

  void step(const std::vector<std::string>& words) {
    if (!open_) throw Error(where_ + ": step before any segment");
    auto& segment = profile_.segments.back();
    const bool pattern = segment.period_s > 0;
    if (!pattern && !segment.steps.empty())
      throw Error(where_ + ": segment " + segment.name + " has no period, so it takes one step");

    PatternStep step;
    std::size_t first = 1;
    if (words.size() > 1 && words[1].find('=') == std::string::npos) {
      step.fraction = number(words[1], "fraction", where_);
      if (step.fraction <= 0) throw Error(where_ + ": fraction " + words[1] + " is not positive");
      first = 2;
    } else if (pattern) {
      throw Error(where_ + ": a step of a pattern begins with its fraction of the period");
    }
    if (first >= words.size()) throw Error(where_ + ": step gives no pin levels");

    for (std::size_t i = first; i < words.size(); ++i) {
      auto equals = words[i].find('=');
      if (equals == std::string::npos) throw Error(where_ + ": '" + words[i] + "' is not ROLE=LEVEL");
      auto role = words[i].substr(0, equals);
      auto level = words[i].substr(equals + 1);
      if (std::find(roles().begin(), roles().end(), role) == roles().end())
        throw Error(where_ + ": unknown role '" + role + "'");
      if (level != "0" && level != "1") throw Error(where_ + ": level '" + level + "' of " + role + " is not 0 or 1");
      if (!step.levels.emplace(role, level == "1" ? 1 : 0).second)
        throw Error(where_ + ": role " + role + " given twice");
    }

    if (!segment.steps.empty()) {
      const auto& earlier = segment.steps.front().levels;
      bool same = earlier.size() == step.levels.size() &&
                  std::equal(earlier.begin(), earlier.end(), step.levels.begin(),
                             [](const auto& a, const auto& b) { return a.first == b.first; });
      if (!same) throw Error(where_ + ": the steps of segment " + segment.name + " must name the same roles");
    }
    segment.steps.push_back(step);
  }

  void close_segment() {
    if (!open_) return;
    open_ = false;
    const auto& segment = profile_.segments.back();
    const std::string where = name_ + ":" + std::to_string(segment.line);
    if (segment.steps.empty()) throw Error(where + ": segment " + segment.name + " has no step");
    double sum = 0;
    for (const auto& step : segment.steps) sum += step.fraction;
    if (std::abs(sum - 1) > kFractionTolerance)
      throw Error(where + ": the fractions of segment " + segment.name + " sum to " + text_of(sum) + ", not 1");
  }

  std::string name_;
  std::string where_;
  Profile profile_;
  bool open_ = false;
  std::set<std::string> segment_names_;
  std::vector<std::pair<std::string, int>> stored_lines_;
};

}  // namespace

const std::vector<std::string>& roles() {
  static const std::vector<std::string> names{"clock", "data", "reset", "set", "scan_enable", "scan_data", "enable"};
  return names;
}

Profile read_profile(const std::filesystem::path& file) {
  std::ifstream in(file);
  if (!in) throw Error(file.string() + ": cannot open the mission profile");
  Reader reader(file);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) reader.line(line, ++number);
  if (in.bad()) throw Error(file.string() + ":" + std::to_string(number + 1) + ": read error");
  return reader.finish(number);
}

}  // namespace fl::aging
