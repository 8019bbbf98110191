#include "characterize/playback.hpp"

#include <algorithm>
#include <array>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <thread>

#include <nlohmann/json.hpp>

#include "characterize/characterizer.hpp"
#include "characterize/deck.hpp"
#include "characterize/logic.hpp"
#include "characterize/offgrid.hpp"
#include "characterize/power_check.hpp"
#include "liberty/parser.hpp"

namespace fl::charz {

namespace fs = std::filesystem;

namespace {

const char* kReceiver = "sg13g2_inv_1";
constexpr double kReceiverLoad = 10e-15;
constexpr double kSettleSlew = 50e-12;      // the settling edges, as char settles its states
constexpr double kReplayLead = 20e-12;      // the replayed sources' first corner comes no earlier
constexpr int kProcesses = 2;

double half(double slew) { return slew / 1.2; }

// the step ceiling of char's delay runs; with reltol 1e-4 it keeps crossings within 0.1 ps
double delay_step(double load) {
  double transition = 15e-12 + 4.2e3 * load;
  return std::clamp(0.35 * std::sqrt(transition * 1e12), 1.0, 12.5) * 1e-12;
}

// The receiver's output is never faster than an edge into its 10 fF, so the smaller ceiling
// serves the cell's output and the receiver's alike.
double step_for(double load) { return std::min(delay_step(load), delay_step(kReceiverLoad)); }

std::string where(const liberty::Group& group) { return group.file + ":" + std::to_string(group.line); }

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g ps", seconds * 1e12);
  return text;
}

std::string point_text(const GridPoint& point) {
  char text[64];
  std::snprintf(text, sizeof text, "(%.4g ps, %.4g fF)", point.first * 1e12, point.second * 1e15);
  return text;
}

std::string file_name(std::string text) {
  for (char& c : text)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return text;
}

// the slope of the end interval carried to the rail
double to_rail(double t_near, double t_far, double v_near, double v_far, double rail) {
  return t_near + (t_near - t_far) * (rail - v_near) / (v_near - v_far);
}

// corners relative to the input's 50 % crossing, without the t = 0 corner
std::vector<std::pair<double, double>> ramp_corners(const liberty::EcsmWaveform& wave, double vdd) {
  const auto& t = wave.times;
  const auto& v = wave.volts;
  if (t.size() != v.size() || t.size() < 2) throw Error("an ECSM waveform needs two or more crossings, each with a time");
  for (size_t m = 1; m < t.size(); ++m)
    if (!(t[m] > t[m - 1]))
      throw Error("the ECSM waveform's times do not increase at crossing " + std::to_string(m + 1) + " (" +
                  picoseconds(t[m - 1]) + " then " + picoseconds(t[m]) + ")");
  bool rising = v.back() > v.front();
  double old_rail = rising ? 0 : vdd, new_rail = rising ? vdd : 0;
  size_t last = t.size() - 1;
  // the 2 % and 98 % ends are joined to the rails by straight lines
  std::vector<std::pair<double, double>> corners;
  corners.push_back({to_rail(t[0], t[1], v[0], v[1], old_rail), old_rail});
  for (size_t m = 0; m <= last; ++m) corners.push_back({t[m], v[m]});
  corners.push_back({to_rail(t[last], t[last - 1], v[last], v[last - 1], new_rail), new_rail});
  return corners;
}

// the receiver's ports by name: A in, Y out, and the kit's supplies
std::string receiver_ports(const kit::Subcircuit& receiver, const kit::Kit& kit, const std::string& input,
                           const std::string& output) {
  std::string text;
  for (const auto& port : receiver.ports) {
    std::string node_name;
    if (port == "A") node_name = input;
    else if (port == "Y") node_name = output;
    else if (port == kit.power_pin) node_name = node(kit.power_pin);
    else if (port == kit.ground_pin) node_name = node(kit.ground_pin);
    else throw Error(kit.netlist.string() + ": the receiver " + receiver.name + " has a port " + port + " besides A, Y and the supplies");
    text += " " + node_name;
  }
  return text;
}

std::string run_ngspice(const fs::path& folder, const std::string& name, const std::string& deck, const kit::Kit& kit) {
  std::ofstream(folder / (name + ".sp")) << deck;
  std::string command = "cd '" + folder.string() + "' && PDK=" + kit.pdk +
                        " OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b " + name + ".sp 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw Error("cannot start ngspice for " + (folder / name).string() + ".sp");
  std::string output;
  std::array<char, 4096> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  int status = pclose(pipe);
  fs::path log = folder / (name + ".log");
  std::ofstream(log) << output;
  if (status != 0) throw Error("ngspice exited with status " + std::to_string(status) + " on " + name + ".sp; see " + log.string());
  // ngspice exits 0 after a failed measurement or an aborted transient, so its words decide
  static const std::regex bad("(error|abort|failed|timestep too small|singular matrix)", std::regex::icase);
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);)
    if (std::regex_search(line, bad)) throw Error("ngspice reported on " + name + ".sp: " + line + " (" + log.string() + ")");
  return output;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// pieces

std::string ArcName::text() const { return cell + ":" + related + "->" + output; }

ArcName parse_arc(const std::string& text) {
  auto colon = text.find(':');
  auto arrow = text.find("->");
  bool shaped = colon != std::string::npos && arrow != std::string::npos && colon < arrow &&
                text.find(':', colon + 1) == std::string::npos && text.find("->", arrow + 2) == std::string::npos;
  ArcName name;
  if (shaped) {
    name.cell = text.substr(0, colon);
    name.related = text.substr(colon + 1, arrow - colon - 1);
    name.output = text.substr(arrow + 2);
  }
  auto word = [](const std::string& part) {
    return !part.empty() && std::all_of(part.begin(), part.end(), [](char c) {
      return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
  };
  if (!shaped || !word(name.cell) || !word(name.related) || !word(name.output))
    throw Error("arc \"" + text + "\" is not of the form CELL:PIN->PIN");
  return name;
}

std::vector<std::pair<double, double>> replay_points(const liberty::EcsmWaveform& wave, double t0, double vdd) {
  auto corners = ramp_corners(wave, vdd);
  std::vector<std::pair<double, double>> points{{0.0, corners.front().second}};
  for (const auto& [time, volts] : corners) points.push_back({t0 + time, volts});
  if (!(points[1].first > 0))
    throw Error("the replayed waveform would reach its old rail at " + picoseconds(points[1].first) +
                ", before the source starts");
  return points;
}

Bounds bounding(const std::vector<SideRun>& runs) {
  if (runs.empty()) throw Error("no side state was run");
  Bounds found;
  for (std::size_t s = 0; s < runs.size(); ++s) {
    const auto& edge = runs[s].receiver;
    if (std::isnan(edge.delay) || std::isnan(edge.slew))
      throw Error("side state " + runs[s].state + " has no receiver delay or slew");
    if (edge.delay > runs[found.delay].receiver.delay) found.delay = s;
    if (edge.slew > runs[found.slew].receiver.slew) found.slew = s;
  }
  return found;
}

double PlaybackRow::delay_allowed() const { return allowed_error(real.delay); }
double PlaybackRow::slew_allowed() const { return allowed_error(real.slew); }

bool PlaybackRow::pass() const {
  return std::abs(replay.delay - real.delay) <= delay_allowed() && std::abs(replay.slew - real.slew) <= slew_allowed();
}

// ---------------------------------------------------------------------------------------------
// the arc's tables

Playback::Playback(const fs::path& root, const kit::Kit& kit, const kit::Corner& corner, const std::string& arc,
                   const std::vector<fs::path>& libraries, const fs::path& netlist_dir)
    : kit_(kit), corner_(corner), name_(parse_arc(arc)), header_(read_kit_header(kit, corner)) {
  library_file_ = library_for(name_.cell, libraries);
  auto library = liberty::parse_file(library_file_);
  std::string file = library_file_.string();

  // the waveforms are read in the kit's units
  for (const char* unit : {"time_unit", "capacitive_load_unit"}) {
    const auto* mine = library.attribute(unit);
    const auto* kits = header_.library.attribute(unit);
    if (!mine) throw Error(where(library) + ": the library has no " + unit);
    if (!kits || *mine != *kits) throw Error(file + ":" + std::to_string(mine->line) + ": " + unit + " differs from the kit's");
  }
  auto volts = library.simple("voltage_unit");
  if (volts != std::optional<std::string>("1V"))
    throw Error(where(library) + ": voltage_unit must be \"1V\", the unit the waveforms are replayed in");
  if (std::abs(library.number("nom_voltage") - corner.vdd) > 1e-6)
    throw Error(where(library) + ": nom_voltage is not the supply of corner " + corner.name);

  const auto* cell_group = library.group("cell", name_.cell);
  if (!cell_group) throw Error(file + ": no cell " + name_.cell);
  const auto* pin = cell_group->group("pin", name_.output);
  if (!pin) throw Error(where(*cell_group) + ": cell " + name_.cell + " has no pin " + name_.output);

  subckt_ = kit::find_subcircuit(kit.netlist, name_.cell);
  if (!netlist_dir.empty()) {
    fs::path replaced_file = netlist_dir / (name_.cell + ".sp");
    auto replaced = kit::find_subcircuit(replaced_file, name_.cell);
    if (replaced.ports != subckt_.ports) throw Error(replaced_file.string() + ": ports differ from the kit netlist's");
    subckt_ = replaced;
  }
  cell_ = load_cell(kit.cells / (name_.cell + ".lib"), subckt_.ports, kit.power_pin, kit.ground_pin);
  auto arcs = infer_arcs(cell_);

  // the receiver under its own name, so that it cannot meet a cell netlist's subcircuit
  receiver_ = kit::find_subcircuit(kit.netlist, kReceiver);
  std::regex title("^(\\s*\\.subckt\\s+)" + std::string(kReceiver) + "\\b", std::regex::icase);
  std::string renamed = std::regex_replace(receiver_.text, title, "$1playback_receiver",
                                           std::regex_constants::format_first_only);
  if (renamed == receiver_.text) throw Error(kit.netlist.string() + ": cannot rename the .subckt line of " + kReceiver);
  receiver_.text = renamed;
  receiver_.name = "playback_receiver";

  std::vector<double> index_loads;
  for (double value : header_.loads) index_loads.push_back(value * header_.capacitance_unit);
  bool related_found = false;
  for (const auto* timing : pin->groups("timing")) {
    if (timing->simple("related_pin") != name_.related) continue;
    related_found = true;
    std::string type = timing->simple("timing_type").value_or("combinational");
    std::string when = timing->simple("when").value_or("");
    for (const char* kind : {"rise_transition", "fall_transition"}) {
      for (const auto* group : timing->groups(kind)) {
        PlaybackTable table;
        table.label = type + (when.empty() ? "" : " when " + when) + (kind[0] == 'r' ? " rise" : " fall");
        table.set = liberty::read_ecsm(*group, &library);

        const DelayArc* match = nullptr;
        for (const auto& each : arcs.delays)
          if (each.related == name_.related && each.output.pin == name_.output && each.timing_type == type &&
              (each.when == when || (each.when.empty() && !match)))
            match = &each;
        if (!match)
          throw Error(where(*timing) + ": the skeleton of " + name_.cell + " has no " + type + " arc " + name_.related +
                      "->" + name_.output + (when.empty() ? "" : " when " + when));
        int output_to = kind[0] == 'r' ? 1 : 0;
        auto found = std::find_if(match->cases.begin(), match->cases.end(),
                                  [&](const DelayCase& c) { return c.output_to == output_to; });
        if (found == match->cases.end())
          throw Error(where(*group) + ": the arc " + match->label() + " of the skeleton has no " +
                      (output_to ? "rising" : "falling") + " output");
        table.arc = *match;
        table.delay_case = *found;
        table.other = other_output_loads(cell_.outputs.size(), index_loads, Options{}.constraint_load);

        // a when the skeleton's arc does not carry names one side state
        if (match->when != when) {
          auto levels = when_levels(when);
          std::vector<State> kept;
          for (const auto& state : table.delay_case.states) {
            bool fits = true;
            for (const auto& [input, level] : levels) {
              if (!state.inputs.count(input))
                throw Error(where(*timing) + ": when \"" + when + "\" names " + input + ", which is not an input");
              fits = fits && state.inputs.at(input) == level;
            }
            if (fits) kept.push_back(state);
          }
          if (kept.empty()) throw Error(where(*timing) + ": no side state of " + match->label() + " fits when \"" + when + "\"");
          table.delay_case.states = kept;
        }
        tables_.push_back(std::move(table));
      }
    }
  }
  if (!related_found) throw Error(where(*pin) + ": pin " + name_.output + " has no timing group from " + name_.related);
  if (tables_.empty())
    throw Error(where(*pin) + ": pin " + name_.output + " has no rise_transition or fall_transition from " + name_.related);
  folder_ = root / "build" / "playback" / file_name(name_.cell + "_" + name_.related + "_" + name_.output);
}

std::vector<GridPoint> Playback::points(const PlaybackTable& table) const {
  const auto& axis_1 = table.set.index_1;
  const auto& axis_2 = table.set.index_2;
  auto found = offgrid_points(axis_1, axis_2);
  // the fastest corner, where the 2 ps floor rules and the waveform's shape matters most
  found.push_back({axis_1[0] + 0.61 * (axis_1[1] - axis_1[0]), axis_2[0] + 0.61 * (axis_2[1] - axis_2[0])});
  for (auto& [slew, load] : found) {
    slew *= header_.time_unit;
    load *= header_.capacitance_unit;
  }
  return found;
}

liberty::EcsmWaveform Playback::waveform(const PlaybackTable& table, double slew, double load) const {
  auto wave = liberty::interpolate(table.set, slew / header_.time_unit, load / header_.capacitance_unit);
  for (double& time : wave.times) time *= header_.time_unit;
  return wave;
}

// ---------------------------------------------------------------------------------------------
// decks

std::string Playback::replay_deck(const std::string& purpose, const std::vector<Replay>& replays,
                                  std::vector<double>& t0s, double& tstop) const {
  double vdd = corner_.vdd;
  const auto& levels = header_.thresholds;
  double earliest = 0, last = 0;
  for (const auto& replay : replays) {
    auto corners = ramp_corners(replay.wave, vdd);
    earliest = std::min(earliest, corners.front().first);
    last = std::max(last, corners.back().first);
  }
  double t0 = kReplayLead - earliest;
  tstop = t0 + last + 1e-9;
  t0s.assign(replays.size(), t0);

  std::ostringstream deck;
  deck << "* forecastlib playback: " << purpose << "\n"
       << ".lib \"" << kit_.model_lib.string() << "\" " << corner_.section << "\n"
       << receiver_.text << "\n.temp " << number(corner_.temp) << "\n.option " << Options{}.delay_options << "\n"
       << "vpower " << node(kit_.power_pin) << " 0 " << number(vdd) << "\n"
       << "vground " << node(kit_.ground_pin) << " 0 0\n";
  for (size_t r = 0; r < replays.size(); ++r) {
    std::string index = std::to_string(r);
    deck << "v_r" << index << " in_r" << index << " 0 pwl(";
    bool first = true;
    for (const auto& [time, volts] : replay_points(replays[r].wave, t0, vdd)) {
      deck << (first ? "" : " ") << number(time) << " " << number(volts);
      first = false;
    }
    deck << ")\n"
         << "xrx_r" << index << receiver_ports(receiver_, kit_, "in_r" + index, "out_r" + index) << " " << receiver_.name << "\n"
         << "c_r" << index << " out_r" << index << " 0 " << number(kReceiverLoad) << "\n";
  }
  deck << ".control\ntran 1p " << number(tstop) << " 0 " << number(step_for(kReceiverLoad)) << "\n";
  for (size_t r = 0; r < replays.size(); ++r) {
    std::string p = "r" + std::to_string(r), out = "v(out_" + p + ")";
    bool rx_rising = replays[r].output_to == 0;
    std::string edge = rx_rising ? "rise=1" : "fall=1";
    double middle = (rx_rising ? levels.output_rise : levels.output_fall) * vdd;
    double lower = (rx_rising ? levels.lower_rise : levels.lower_fall) * vdd;
    double upper = (rx_rising ? levels.upper_rise : levels.upper_fall) * vdd;
    deck << "meas tran " << p << "_receiver when " << out << "=" << number(middle) << " " << edge << "\n"
         << "meas tran " << p << "_lower when " << out << "=" << number(lower) << " " << edge << "\n"
         << "meas tran " << p << "_upper when " << out << "=" << number(upper) << " " << edge << "\n"
         << "meas tran " << p << "_charge integ i(v_" << p << ") from=0 to=" << number(tstop - 1e-12) << "\n"
         << "meas tran " << p << "_end find " << out << " at=" << number(tstop - 1e-12) << "\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

std::string Playback::real_deck(const PlaybackTable& table, const State& state, double other_load,
                                const std::vector<GridPoint>& points, std::vector<double>& t_inputs) const {
  const auto& arc = table.arc;
  const auto& the_case = table.delay_case;
  double vdd = corner_.vdd;
  const auto& levels = header_.thresholds;
  std::string title = arc.label() + " " + table.label + " in " + describe(state);
  if (cell_.outputs.size() > 1) title += " with " + number(other_load * 1e15) + " fF on the other outputs";

  // settle as char does, then the related pin's ramp
  auto sequence = settle_sequence(cell_, state);
  std::map<std::string, Drive> drives;
  for (const auto& pin : cell_.inputs) drives[pin].initial = sequence.start.at(pin);
  for (const auto& [pin, at] : sequence.edges) drives[pin].edges.push_back({at, kSettleSlew});
  for (const auto& pin : cell_.inputs) {
    int settled = (drives[pin].initial + static_cast<int>(drives[pin].edges.size())) % 2;
    if (settled != state.inputs.at(pin)) throw Error(cell_.name + ": the settling sequence leaves " + pin + " off " + describe(state));
  }
  if (state.inputs.at(arc.related) != 1 - the_case.related_to)
    throw Error(cell_.name + ": " + arc.label() + " starts with " + arc.related + " already at its final level in " +
                describe(state));
  const Drive settled = drives.at(arc.related);
  auto related_at = [&](double slew, double t_input) {
    Drive drive = settled;
    drive.edges.push_back({t_input, slew});
    return drive;
  };
  auto loads_at = [&](double load) {
    std::map<std::string, double> loads;
    for (const auto& output : cell_.outputs)
      loads[output.pin] = output.pin == arc.output.pin ? load : other_load;
    return loads;
  };

  t_inputs.clear();
  for (const auto& point : points) t_inputs.push_back(sequence.stop + half(point.first));
  drives[arc.related] = related_at(points.front().first, t_inputs.front());

  std::ostringstream deck;
  deck << "* forecastlib playback: " << title << "\n"
       << ".lib \"" << kit_.model_lib.string() << "\" " << corner_.section << "\n"
       << subckt_.text << "\n" << receiver_.text << "\n.temp " << number(corner_.temp) << "\n.option "
       << Options{}.delay_options << "\n"
       << "vpower " << node(kit_.power_pin) << " 0 " << number(vdd) << "\n"
       << "vground " << node(kit_.ground_pin) << " 0 0\n";
  for (const auto& pin : cell_.inputs) deck << source_line(pin, drives.at(pin), vdd) << "\n";
  for (const auto& [pin, load] : loads_at(points.front().second))
    deck << "c_" << node(pin) << " " << node(pin) << " 0 " << number(load) << "\n";
  deck << "xdut";
  for (const auto& port : subckt_.ports) deck << " " << node(port);
  deck << " " << cell_.name << "\n"
       << "xrx" << receiver_ports(receiver_, kit_, node(arc.output.pin), "rx_out") << " " << receiver_.name << "\n"
       << "c_rx rx_out 0 " << number(kReceiverLoad) << "\n";

  int output_to = the_case.output_to;
  bool rx_rising = output_to == 0;
  std::string out = "v(" + node(arc.output.pin) + ")";
  std::string output_edge = output_to ? "rise=1" : "fall=1", rx_edge = rx_rising ? "rise=1" : "fall=1";
  double output_middle = (output_to ? levels.output_rise : levels.output_fall) * vdd;
  double middle = (rx_rising ? levels.output_rise : levels.output_fall) * vdd;
  double lower = (rx_rising ? levels.lower_rise : levels.lower_fall) * vdd;
  double upper = (rx_rising ? levels.upper_rise : levels.upper_fall) * vdd;

  deck << ".control\n";
  for (size_t p = 0; p < points.size(); ++p) {
    auto [slew, load] = points[p];
    double start = t_inputs[p] - half(slew);
    double tstop = t_inputs[p] + half(slew) + 1e-9 + 10e3 * (load + receiver_capacitance_);
    std::string name = "p" + std::to_string(p), td = " td=" + number(start);
    for (const auto& command : alter_commands({{arc.related, related_at(slew, t_inputs[p])}}, loads_at(load), vdd))
      deck << "alter " << command << "\n";
    deck << "tran 1p " << number(tstop) << " 0 " << number(step_for(load)) << "\n"
         << "meas tran " << name << "_before find " << out << " at=" << number(start) << "\n"
         << "meas tran " << name << "_output when " << out << "=" << number(output_middle) << " " << output_edge << td << "\n"
         << "meas tran " << name << "_receiver when v(rx_out)=" << number(middle) << " " << rx_edge << td << "\n"
         << "meas tran " << name << "_lower when v(rx_out)=" << number(lower) << " " << rx_edge << td << "\n"
         << "meas tran " << name << "_upper when v(rx_out)=" << number(upper) << " " << rx_edge << td << "\n"
         << "meas tran " << name << "_output_end find " << out << " at=" << number(tstop - 1e-12) << "\n"
         << "meas tran " << name << "_receiver_end find v(rx_out) at=" << number(tstop - 1e-12) << "\n"
         << "destroy all\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

std::vector<std::string> Playback::run(const std::vector<std::pair<std::string, std::string>>& decks) const {
  fs::create_directories(folder_);
  fs::copy_file(kit_.spiceinit, folder_ / ".spiceinit", fs::copy_options::overwrite_existing);
  std::vector<std::string> outputs(decks.size());
  std::vector<std::exception_ptr> failures(decks.size());
  std::atomic<size_t> next{0};
  auto work = [&]() {
    for (size_t d = next++; d < decks.size(); d = next++) {
      try {
        outputs[d] = run_ngspice(folder_, decks[d].first, decks[d].second, kit_);
      } catch (...) {
        failures[d] = std::current_exception();
      }
    }
  };
  std::vector<std::thread> threads;
  for (int t = 0; t < std::min<int>(kProcesses, decks.size()); ++t) threads.emplace_back(work);
  for (auto& thread : threads) thread.join();
  for (const auto& failure : failures)
    if (failure) std::rethrow_exception(failure);
  return outputs;
}

// ---------------------------------------------------------------------------------------------
// runs

double Playback::receiver_capacitance() {
  if (!std::isnan(receiver_capacitance_)) return receiver_capacitance_;
  std::vector<Replay> replays;
  for (const auto& table : tables_) {
    auto first = points(table).front();
    replays.push_back({waveform(table, first.first, first.second), table.delay_case.output_to});
  }
  std::vector<double> t0s;
  double tstop = 0;
  std::string deck = replay_deck("receiver input charge of " + name_.text(), replays, t0s, tstop);
  std::vector<std::string> names;
  for (size_t r = 0; r < replays.size(); ++r) names.push_back("r" + std::to_string(r) + "_charge");
  auto values = read_values(run({{"receiver", deck}}).front(), names);
  double sum = 0;
  for (const auto& name : names) sum += std::abs(values.at(name)) / corner_.vdd;
  receiver_capacitance_ = sum / names.size();
  return receiver_capacitance_;
}

std::vector<PlaybackRow> Playback::play(const std::vector<Plan>& plans) {
  double c_rx = receiver_capacitance();
  double vdd = corner_.vdd;

  struct Job {
    size_t plan = 0;
    std::optional<size_t> state;     // none: the replay
    size_t load = 0;                 // of the other outputs, in the table's list
    std::vector<double> times;       // t0 or the input's 50 % crossing, per point
    double tstop = 0;
  };
  std::vector<Job> jobs;
  std::vector<std::pair<std::string, std::string>> decks;
  for (size_t k = 0; k < plans.size(); ++k) {
    const auto& plan = plans[k];
    if (!plan.table || plan.points.empty()) throw Error("a playback plan needs a table and points");
    std::string base = std::to_string(k) + "_" + file_name(plan.table->label);
    std::vector<Replay> replays;
    for (const auto& [slew, load] : plan.points)
      replays.push_back({waveform(*plan.table, slew, load + c_rx), plan.table->delay_case.output_to});
    Job replay{k, std::nullopt, 0, {}, 0};
    decks.push_back({base + "_replay", replay_deck("replay of " + name_.text() + " " + plan.table->label, replays,
                                                   replay.times, replay.tstop)});
    jobs.push_back(replay);
    const auto& other = plan.table->other.loads;
    for (size_t s = 0; s < plan.table->delay_case.states.size(); ++s)
      for (size_t l = 0; l < other.size(); ++l) {
        Job real{k, s, l, {}, 0};
        decks.push_back({base + "_state" + std::to_string(s) + (other.size() > 1 ? "_load" + std::to_string(l) : ""),
                         real_deck(*plan.table, plan.table->delay_case.states[s], other[l], plan.points, real.times)});
        jobs.push_back(real);
      }
  }
  auto outputs = run(decks);

  std::vector<PlaybackRow> rows;
  std::vector<size_t> first_row;
  for (const auto& plan : plans) {
    first_row.push_back(rows.size());
    for (const auto& [slew, load] : plan.points) {
      PlaybackRow row;
      row.table = plan.table->label;
      row.slew = slew;
      row.load = load;
      row.ecsm_load = load + c_rx;
      rows.push_back(row);
    }
  }
  auto within = [&](double volts, int level) { return std::abs(volts - level * vdd) <= 0.1 * vdd; };
  for (size_t j = 0; j < jobs.size(); ++j) {
    const auto& job = jobs[j];
    const auto& plan = plans[job.plan];
    int output_to = plan.table->delay_case.output_to;
    std::vector<std::string> names;
    std::vector<std::string> prefixes;
    for (size_t p = 0; p < plan.points.size(); ++p) {
      std::string prefix = (job.state ? "p" : "r") + std::to_string(p);
      prefixes.push_back(prefix);
      for (const char* suffix : {"_receiver", "_lower", "_upper"}) names.push_back(prefix + suffix);
      if (job.state)
        for (const char* suffix : {"_before", "_output", "_output_end", "_receiver_end"}) names.push_back(prefix + suffix);
      else
        for (const char* suffix : {"_charge", "_end"}) names.push_back(prefix + suffix);
    }
    auto values = read_values(outputs[j], names);
    for (size_t p = 0; p < plan.points.size(); ++p) {
      const std::string& prefix = prefixes[p];
      auto& row = rows[first_row[job.plan] + p];
      std::string place = name_.text() + " " + plan.table->label + " at " + point_text(plan.points[p]);
      ReceiverEdge edge;
      edge.delay = values.at(prefix + "_receiver") - job.times[p];
      edge.slew = std::abs(values.at(prefix + "_upper") - values.at(prefix + "_lower"));
      if (!job.state) {
        if (!within(values.at(prefix + "_end"), 1 - output_to))
          throw Error(place + ": the replayed receiver did not settle at its rail (" + decks[j].first + ".sp)");
        row.replay = edge;
        row.replay_charge_capacitance = std::abs(values.at(prefix + "_charge")) / vdd;
        continue;
      }
      const auto& state = plan.table->delay_case.states[*job.state];
      if (!within(values.at(prefix + "_before"), 1 - output_to))
        throw Error(place + ": " + name_.output + " was not at its old level before the edge in " + describe(state) +
                    " (" + decks[j].first + ".sp)");
      if (!within(values.at(prefix + "_output_end"), output_to) || !within(values.at(prefix + "_receiver_end"), 1 - output_to))
        throw Error(place + ": the edge did not finish in the run in " + describe(state) + " (" + decks[j].first + ".sp)");
      SideRun run;
      run.state = describe(state);
      run.other_load = plan.table->other.loads[job.load];
      run.output_delay = values.at(prefix + "_output") - job.times[p];
      run.receiver = edge;
      row.states.push_back(run);
    }
  }
  for (auto& row : rows) {
    row.compared = bounding(row.states);
    row.real = {row.states[row.compared.delay].receiver.delay, row.states[row.compared.slew].receiver.slew};
  }
  return rows;
}

// ---------------------------------------------------------------------------------------------
// the command

int run_playback(const fs::path& root, const kit::Kit& kit, const kit::Corner& corner, const std::string& arc,
                 const std::vector<fs::path>& libraries, const fs::path& report_path, const fs::path& netlist_dir) {
  auto started = std::chrono::steady_clock::now();
  Playback playback(root, kit, corner, arc, libraries, netlist_dir);
  double c_rx = playback.receiver_capacitance();
  std::printf("%s from %s\n", arc.c_str(), playback.library().string().c_str());
  std::printf("receiver %s with %.3g fF, input capacitance %.4g fF (its charge over the swing in the replay, over VDD)\n",
              kReceiver, kReceiverLoad * 1e15, c_rx * 1e15);

  std::vector<Playback::Plan> plans;
  for (const auto& table : playback.tables()) plans.push_back({&table, playback.points(table)});
  auto rows = playback.play(plans);

  bool pass = !rows.empty();
  nlohmann::json entries = nlohmann::json::array();
  std::printf("%-36s %9s %9s %11s %11s %9s %9s %11s %11s %9s %9s  %s\n", "table", "slew_ps", "load_fF", "replay_ps",
              "real_ps", "error_ps", "bound_ps", "replay_slew", "real_slew", "error_ps", "bound_ps", "verdict");
  for (const auto& row : rows) {
    pass = pass && row.pass();
    double delay_error = std::abs(row.replay.delay - row.real.delay), slew_error = std::abs(row.replay.slew - row.real.slew);
    std::printf("%-36s %9.2f %9.2f %11.3f %11.3f %9.3f %9.3f %11.3f %11.3f %9.3f %9.3f  %s\n", row.table.c_str(),
                row.slew * 1e12, row.load * 1e15, row.replay.delay * 1e12, row.real.delay * 1e12, delay_error * 1e12,
                row.delay_allowed() * 1e12, row.replay.slew * 1e12, row.real.slew * 1e12, slew_error * 1e12,
                row.slew_allowed() * 1e12, row.pass() ? "pass" : "FAIL");
    nlohmann::json states = nlohmann::json::array();
    for (const auto& state : row.states)
      states.push_back({{"state", state.state}, {"other_load_fF", state.other_load * 1e15},
                        {"output_delay_ps", state.output_delay * 1e12},
                        {"receiver_delay_ps", state.receiver.delay * 1e12}, {"receiver_slew_ps", state.receiver.slew * 1e12}});
    entries.push_back({{"table", row.table}, {"slew_ps", row.slew * 1e12}, {"load_fF", row.load * 1e15},
                       {"ecsm_load_fF", row.ecsm_load * 1e15},
                       {"replay_receiver_capacitance_fF", row.replay_charge_capacitance * 1e15},
                       {"replay_delay_ps", row.replay.delay * 1e12}, {"real_delay_ps", row.real.delay * 1e12},
                       {"delay_error_ps", delay_error * 1e12}, {"delay_bound_ps", row.delay_allowed() * 1e12},
                       {"replay_slew_ps", row.replay.slew * 1e12}, {"real_slew_ps", row.real.slew * 1e12},
                       {"slew_error_ps", slew_error * 1e12}, {"slew_bound_ps", row.slew_allowed() * 1e12},
                       {"delay_from", row.states[row.compared.delay].state},
                       {"delay_from_other_load_fF", row.states[row.compared.delay].other_load * 1e15},
                       {"slew_from", row.states[row.compared.slew].state},
                       {"slew_from_other_load_fF", row.states[row.compared.slew].other_load * 1e15},
                       {"states", states}, {"pass", row.pass()}});
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::printf("playback: %s\n", pass ? "PASS" : "FAIL");
  std::printf("%s took %.1f s\n", arc.c_str(), seconds);

  nlohmann::json report{{"arc", arc},
                        {"library", playback.library().string()},
                        {"netlists", netlist_dir.string()},
                        {"receiver", kReceiver},
                        {"receiver_load_fF", kReceiverLoad * 1e15},
                        {"receiver_capacitance_fF", c_rx * 1e15},
                        {"rows", entries},
                        {"seconds", seconds},
                        {"pass", pass}};
  if (report_path.has_parent_path()) fs::create_directories(report_path.parent_path());
  fs::path partial = report_path;
  partial += ".partial";
  std::ofstream(partial) << report.dump(2) << "\n";
  fs::rename(partial, report_path);
  return pass ? 0 : 1;
}

}  // namespace fl::charz
