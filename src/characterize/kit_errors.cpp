#include "characterize/kit_errors.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <ostream>
#include <set>
#include <sstream>
#include <tuple>

#include "characterize/cell.hpp"

namespace fl::charz {

namespace {

const std::string kHeader = "cell,arc,timing_type,table,index,own_ps,kit_ps";
constexpr size_t kFields = 7;

enum class Kind { Delay, Slew, Setup, Hold, Recovery, Removal, MinPulseWidth, NonSeqSetup, NonSeqHold };

const std::map<std::string, Kind> kConstraintKinds{
    {"setup_rising", Kind::Setup},         {"setup_falling", Kind::Setup},
    {"hold_rising", Kind::Hold},           {"hold_falling", Kind::Hold},
    {"recovery_rising", Kind::Recovery},   {"recovery_falling", Kind::Recovery},
    {"removal_rising", Kind::Removal},     {"removal_falling", Kind::Removal},
    {"non_seq_setup_rising", Kind::NonSeqSetup},   {"non_seq_setup_falling", Kind::NonSeqSetup},
    {"non_seq_hold_rising", Kind::NonSeqHold},     {"non_seq_hold_falling", Kind::NonSeqHold},
    {"min_pulse_width", Kind::MinPulseWidth}};

const std::set<std::string> kDelayTypes{"rising_edge", "falling_edge", "combinational", "combinational_rise",
                                        "combinational_fall", "clear", "preset"};

const char* kind_name(Kind kind) {
  switch (kind) {
    case Kind::Delay: return "delay";
    case Kind::Slew: return "slew";
    case Kind::Setup: return "setup";
    case Kind::Hold: return "hold";
    case Kind::Recovery: return "recovery";
    case Kind::Removal: return "removal";
    case Kind::MinPulseWidth: return "min_pulse_width";
    case Kind::NonSeqSetup: return "non_seq_setup";
    case Kind::NonSeqHold: return "non_seq_hold";
  }
  return "";
}

Kind kind_of(const std::string& table, const std::string& timing_type, const std::string& where) {
  bool delay_type = kDelayTypes.count(timing_type) > 0;
  auto constraint = kConstraintKinds.find(timing_type);
  if (!delay_type && constraint == kConstraintKinds.end())
    throw Error(where + ": unknown timing_type '" + timing_type + "'");

  bool delay_table = table == "cell_rise" || table == "cell_fall";
  bool slew_table = table == "rise_transition" || table == "fall_transition";
  bool constraint_table = table == "rise_constraint" || table == "fall_constraint";
  if (!delay_table && !slew_table && !constraint_table) throw Error(where + ": unknown table '" + table + "'");

  if (delay_type == constraint_table)
    throw Error(where + ": table " + table + " does not belong to timing_type " + timing_type);
  if (delay_table) return Kind::Delay;
  if (slew_table) return Kind::Slew;
  return constraint->second;
}

std::vector<std::string> fields_of(const std::string& line) {
  std::vector<std::string> fields;
  std::stringstream stream(line);
  for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

double number(const std::string& text, const char* column, const std::string& where) {
  double value = 0;
  auto [end, problem] = std::from_chars(text.data(), text.data() + text.size(), value);
  bool whole = !text.empty() && end == text.data() + text.size();
  if (problem == std::errc::result_out_of_range && whole)
    throw Error(where + ": " + column + " '" + text + "' is not a finite number");
  if (problem != std::errc() || !whole) throw Error(where + ": " + column + " '" + text + "' is not a number");
  if (!std::isfinite(value)) throw Error(where + ": " + column + " '" + text + "' is not a finite number");
  return value;
}

// Percentiles by the nearest-rank method: the value at rank ceil(P/100 * N) of the N sorted
// values, so the median of an even count is the lower of the middle two.
double nearest_rank(const std::vector<double>& sorted, int percent) {
  size_t rank = (percent * sorted.size() + 99) / 100;
  return sorted.at(std::max<size_t>(rank, 1) - 1);
}

int bin_of(double absolute_percent) {
  if (absolute_percent >= kErrorBinPercent * (kErrorBins - 1)) return kErrorBins - 1;
  return static_cast<int>(absolute_percent / kErrorBinPercent);
}

std::string fixed(double value, bool sign = false) {
  char text[64];
  std::snprintf(text, sizeof text, sign ? "%+.2f" : "%.2f", value);
  return text;
}

std::string bin_label(int bin) {
  int low = static_cast<int>(bin * kErrorBinPercent);
  if (bin == kErrorBins - 1) return ">=" + std::to_string(low);
  return "[" + std::to_string(low) + "," + std::to_string(low + static_cast<int>(kErrorBinPercent)) + ")";
}

std::string padded(const std::string& text, size_t width, bool right) {
  std::string fill(width > text.size() ? width - text.size() : 0, ' ');
  return right ? fill + text : text + fill;
}

}  // namespace

std::vector<KitEntry> parse_kit_errors(std::istream& in, const std::string& name) {
  std::vector<KitEntry> entries;
  std::string line;
  int line_number = 0;

  // the sign-off tool ends its lines with CR LF
  auto next_line = [&]() {
    if (!std::getline(in, line)) return false;
    ++line_number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    return true;
  };

  // header
  if (!next_line()) {
    if (in.bad()) throw Error(name + ": read error");
    throw Error(name + ": empty file, no header");
  }
  if (line != kHeader) throw Error(name + ":1: header is not '" + kHeader + "'");

  // rows
  while (next_line()) {
    std::string where = name + ":" + std::to_string(line_number);
    auto fields = fields_of(line);
    if (fields.size() != kFields)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields, not " + std::to_string(kFields));

    KitEntry entry;
    entry.cell = fields[0];
    entry.arc = fields[1];
    entry.timing_type = fields[2];
    entry.table = fields[3];
    entry.index = fields[4];
    entry.line = line_number;
    if (entry.cell.empty() || entry.arc.empty()) throw Error(where + ": empty cell or arc");
    kind_of(entry.table, entry.timing_type, where);
    entry.own_ps = number(fields[5], "own_ps", where);
    entry.kit_ps = number(fields[6], "kit_ps", where);
    if (entry.kit_ps == 0) throw Error(where + ": kit_ps is 0, so the percent error is undefined");
    entries.push_back(entry);
  }
  if (in.bad()) throw Error(name + ":" + std::to_string(line_number + 1) + ": read error");
  if (entries.empty()) throw Error(name + ": no data rows");
  return entries;
}

std::vector<KitEntry> read_kit_errors(const std::filesystem::path& csv) {
  if (!std::filesystem::exists(csv)) throw Error(csv.string() + ": no such file");
  if (!std::filesystem::is_regular_file(csv)) throw Error(csv.string() + ": not a regular file");
  std::ifstream in(csv);
  if (!in) throw Error(csv.string() + ": cannot be read");
  return parse_kit_errors(in, csv.string());
}

double error_percent(const KitEntry& entry) { return 100 * (entry.own_ps - entry.kit_ps) / std::abs(entry.kit_ps); }

std::vector<KitErrorClass> summarize_kit_errors(const std::vector<KitEntry>& entries) {
  // cell, then delay and slew grouped per arc ahead of the constraint kinds
  using Key = std::tuple<std::string, int, std::string, int>;
  std::map<Key, std::vector<const KitEntry*>> groups;
  for (const auto& entry : entries) {
    Kind kind = kind_of(entry.table, entry.timing_type, entry.cell + " line " + std::to_string(entry.line));
    bool per_arc = kind == Kind::Delay || kind == Kind::Slew;
    Key key{entry.cell, per_arc ? 0 : static_cast<int>(kind), per_arc ? entry.arc + " " + entry.timing_type : "",
            static_cast<int>(kind)};
    groups[key].push_back(&entry);
  }

  std::vector<KitErrorClass> classes;
  for (const auto& [key, members] : groups) {
    KitErrorClass summary;
    summary.cell = std::get<0>(key);
    summary.name = kind_name(static_cast<Kind>(std::get<3>(key)));
    if (!std::get<2>(key).empty()) summary.name += " " + std::get<2>(key);
    summary.count = static_cast<int>(members.size());

    // worst in file order, the first of equal magnitudes kept
    std::vector<double> percents, differences;
    for (const auto* entry : members) {
      double percent = error_percent(*entry);
      if (percents.empty() || std::abs(percent) > std::abs(summary.worst_percent)) summary.worst_percent = percent;
      percents.push_back(std::abs(percent));
      differences.push_back(std::abs(entry->own_ps - entry->kit_ps));
      ++summary.bins[bin_of(std::abs(percent))];
    }

    std::sort(percents.begin(), percents.end());
    std::sort(differences.begin(), differences.end());
    summary.median_percent = nearest_rank(percents, 50);
    summary.p90_percent = nearest_rank(percents, 90);
    summary.median_ps = nearest_rank(differences, 50);
    classes.push_back(summary);
  }
  return classes;
}

void print_kit_errors(std::ostream& out, const std::string& source, const std::vector<KitErrorClass>& classes) {
  int entries = 0;
  std::set<std::string> cells;
  for (const auto& summary : classes) {
    entries += summary.count;
    cells.insert(summary.cell);
  }
  out << "Liberty tables against the kit's, " << entries << " entries of " << cells.size() << " cells from " << source
      << "\n";
  out << "error = 100 * (own - kit) / |kit|; median and p90 of |error| by nearest rank, worst with its sign, "
         "median ps of |own - kit|\n\n";

  // table
  std::vector<std::array<std::string, 7>> rows{{"cell", "class", "count", "median %", "p90 %", "worst %", "median ps"}};
  for (const auto& summary : classes)
    rows.push_back({summary.cell, summary.name, std::to_string(summary.count), fixed(summary.median_percent),
                    fixed(summary.p90_percent), fixed(summary.worst_percent, true), fixed(summary.median_ps)});
  std::array<size_t, 7> widths{};
  for (const auto& row : rows)
    for (size_t column = 0; column < row.size(); ++column) widths[column] = std::max(widths[column], row[column].size());
  for (const auto& row : rows) {
    std::string text;
    for (size_t column = 0; column < row.size(); ++column)
      text += (column ? "  " : "") + padded(row[column], widths[column], column >= 2);
    out << text << "\n";
  }

  // histograms
  out << "\n|error| in 5 % bins, non-empty bins only\n";
  for (const auto& summary : classes) {
    std::string text = padded(summary.cell, widths[0], false) + "  " + padded(summary.name, widths[1], false);
    for (int bin = 0; bin < kErrorBins; ++bin)
      if (summary.bins[bin]) text += "  " + bin_label(bin) + " " + std::to_string(summary.bins[bin]);
    out << text << "\n";
  }
}

int run_kit_errors(const std::filesystem::path& csv, std::ostream& out) {
  auto classes = summarize_kit_errors(read_kit_errors(csv));
  print_kit_errors(out, csv.string(), classes);
  return 0;
}

}  // namespace fl::charz
