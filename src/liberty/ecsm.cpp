#include "liberty/ecsm.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <stdexcept>
#include <string>

#include "liberty/table.hpp"

namespace fl::liberty {

namespace {

// A voltage may sit this share of the swing away from its fraction of nom_voltage, or from the
// same entry of the table's first waveform, which leaves room for six significant digits.
constexpr double kVoltageTolerance = 1e-4;

bool is_separator(char c) { return c == ',' || c == ' ' || c == '\t' || c == '\r' || c == '\n'; }

std::vector<double> numbers(const Attribute& attribute, const Group& owner)
{
  std::vector<double> found;
  for (const auto& value : attribute.values) {
    const std::string& text = value.text;
    std::size_t position = 0;
    while (position < text.size()) {
      if (is_separator(text[position])) {
        ++position;
        continue;
      }
      std::size_t end = position;
      while (end < text.size() && !is_separator(text[end]))
        ++end;
      std::string item = text.substr(position, end - position);
      double number = 0;
      if (!parse_number(item, number))
        throw Error(owner.file, attribute.line,
                    attribute.name + " of " + owner.label() + " holds '" + item + "', which is not a number");
      found.push_back(number);
      position = end;
    }
  }
  return found;
}

const Attribute& list(const Group& group, const char* name)
{
  const Attribute* attribute = group.attribute(name);
  if (!attribute)
    throw Error(group.file, group.line, group.label() + " has no " + name);
  if (!attribute->complex)
    throw Error(group.file, attribute->line, name + std::string(" of ") + group.label() + " must be a list in parentheses");
  return *attribute;
}

std::optional<std::size_t> grid_index(const Group& group)
{
  if (group.names.size() != 1)
    return std::nullopt;
  const std::string& text = group.names.front();
  if (text.empty() || text.size() > 9 || !std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; }))
    return std::nullopt;
  return std::stoul(text);
}

std::string show(double value)
{
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

EcsmWaveform read_waveform(const Group& group, bool rising, std::optional<double> vdd)
{
  const std::string owner = group.label();
  const Attribute& volts_list = list(group, "index_1");
  const Attribute& times_list = list(group, "values");
  EcsmWaveform wave;
  wave.volts = numbers(volts_list, group);
  wave.times = numbers(times_list, group);

  if (wave.volts.size() != wave.times.size())
    throw Error(group.file, times_list.line,
                owner + " holds " + std::to_string(wave.volts.size()) + " voltages in index_1 and " +
                    std::to_string(wave.times.size()) + " times in values");
  if (wave.volts.size() != kEcsmFractions.size())
    throw Error(group.file, volts_list.line,
                owner + " holds " + std::to_string(wave.volts.size()) + " points, and a waveform takes " +
                    std::to_string(kEcsmFractions.size()));

  for (std::size_t m = 1; m < wave.times.size(); ++m)
    if (!(wave.times[m] > wave.times[m - 1]))
      throw Error(group.file, times_list.line,
                  "values of " + owner + " do not increase at entry " + std::to_string(m + 1) + " (" +
                      show(wave.times[m - 1]) + " then " + show(wave.times[m]) + ")");

  for (std::size_t m = 1; m < wave.volts.size(); ++m) {
    bool onward = rising ? wave.volts[m] > wave.volts[m - 1] : wave.volts[m] < wave.volts[m - 1];
    if (!onward)
      throw Error(group.file, volts_list.line,
                  "index_1 of " + owner + " does not " + (rising ? "rise" : "fall") + " at entry " + std::to_string(m + 1) +
                      " (" + show(wave.volts[m - 1]) + " then " + show(wave.volts[m]) + "), as a " +
                      (rising ? "rise_transition" : "fall_transition") + " needs");
  }

  if (vdd) {
    for (std::size_t m = 0; m < wave.volts.size(); ++m) {
      double fraction = rising ? kEcsmFractions[m] : 1 - kEcsmFractions[m];
      double expected = fraction * *vdd;
      if (std::abs(wave.volts[m] - expected) > kVoltageTolerance * *vdd)
        throw Error(group.file, volts_list.line,
                    "index_1 entry " + std::to_string(m + 1) + " of " + owner + " is " + show(wave.volts[m]) +
                        ", not " + show(expected) + " (" + show(fraction) + " of nom_voltage " + show(*vdd) + ")");
    }
  }
  return wave;
}

}  // namespace

EcsmSet read_ecsm(const Group& transition, const Group* library)
{
  const std::string owner = transition.label();
  bool rising = transition.type == "rise_transition";
  if (!rising && transition.type != "fall_transition")
    throw Error(transition.file, transition.line, owner + " is not a rise_transition or fall_transition group");

  Table table = read_table(transition, library);
  if (table.index_1.empty())
    throw Error(transition.file, transition.line, owner + " is scalar and has no grid for ECSM waveforms");
  EcsmSet set;
  set.index_1 = table.index_1;
  set.index_2 = table.index_2;
  std::size_t columns = std::max<std::size_t>(1, set.index_2.size());
  std::size_t count = set.index_1.size() * columns;
  std::string grid = std::to_string(set.index_1.size()) + " x " + std::to_string(columns);

  auto groups = transition.groups("ecsm_waveform");
  if (groups.empty())
    throw Error(transition.file, transition.line, owner + " has no ecsm_waveform groups");

  std::optional<double> vdd;
  if (library && library->attribute("nom_voltage"))
    vdd = library->number("nom_voltage");

  std::vector<const Group*> placed(count, nullptr);
  set.waveforms.resize(count);
  for (const Group* group : groups) {
    auto index = grid_index(*group);
    if (!index)
      throw Error(group->file, group->line, group->label() + " needs one grid index, a whole number from 0");
    if (*index >= count)
      throw Error(group->file, group->line,
                  group->label() + " lies outside the " + grid + " grid of " + owner + ", whose indices run from 0 to " +
                      std::to_string(count - 1));
    if (placed[*index])
      throw Error(group->file, group->line,
                  group->label() + " repeats the one at line " + std::to_string(placed[*index]->line));
    placed[*index] = group;
    set.waveforms[*index] = read_waveform(*group, rising, vdd);
  }

  auto missing = std::find(placed.begin(), placed.end(), nullptr);
  if (missing != placed.end()) {
    auto others = std::count(missing + 1, placed.end(), nullptr);
    throw Error(transition.file, transition.line,
                owner + " lacks ecsm_waveform (" + std::to_string(missing - placed.begin()) + ")" +
                    (others ? " and " + std::to_string(others) + " more" : std::string()) + " of its " + grid + " grid");
  }

  // interpolation pairs the m-th voltages of neighbouring points, so they must be the same
  const auto& first = set.waveforms.front().volts;
  double swing = 0;
  for (double volts : first)
    swing = std::max(swing, std::abs(volts));
  for (std::size_t k = 1; k < count; ++k) {
    const auto& volts = set.waveforms[k].volts;
    for (std::size_t m = 0; m < volts.size(); ++m)
      if (std::abs(volts[m] - first[m]) > kVoltageTolerance * swing)
        throw Error(placed[k]->file, placed[k]->attribute("index_1")->line,
                    "index_1 entry " + std::to_string(m + 1) + " of " + placed[k]->label() + " is " + show(volts[m]) +
                        ", where " + placed[0]->label() + " at line " + std::to_string(placed[0]->line) + " has " +
                        show(first[m]));
  }
  return set;
}

EcsmWaveform interpolate(const EcsmSet& set, double slew, double load)
{
  std::size_t columns = std::max<std::size_t>(1, set.index_2.size());
  if (set.index_1.empty() || set.waveforms.size() != set.index_1.size() * columns)
    throw std::invalid_argument("an ECSM set whose waveforms do not fill its grid");
  std::size_t points = set.waveforms.front().volts.size();
  for (const auto& wave : set.waveforms)
    if (wave.volts.size() != points || wave.times.size() != points)
      throw std::invalid_argument("an ECSM set whose waveforms differ in length");

  Table table;
  table.template_name = "ecsm_waveform";
  table.index_1 = set.index_1;
  table.index_2 = set.index_2;
  table.values.assign(set.index_1.size(), std::vector<double>(columns));

  EcsmWaveform result;
  result.volts = set.waveforms.front().volts;
  for (std::size_t m = 0; m < points; ++m) {
    for (std::size_t i = 0; i < set.index_1.size(); ++i)
      for (std::size_t j = 0; j < columns; ++j)
        table.values[i][j] = set.waveforms[i * columns + j].times[m];
    result.times.push_back(table.interpolate(slew, load));
  }
  return result;
}

}  // namespace fl::liberty
