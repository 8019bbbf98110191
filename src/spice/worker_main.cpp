// forecastlib-worker: one libngspice per process, driven over two pipes by fl::spice::Session
#include <algorithm>
#include <cctype>
#include <chrono>
#include <condition_variable>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <map>
#include <mutex>
#include <optional>
#include <set>
#include <string>
#include <unordered_map>
#include <vector>

#include <dlfcn.h>
#include <ngspice/sharedspice.h>
#include <unistd.h>

#include "spice/point.hpp"
#include "spice/protocol.hpp"
#include "spice/stop.hpp"
#include "spice/validity.hpp"

using namespace fl::spice;
using nlohmann::json;

namespace {

constexpr auto kStatusInterval = std::chrono::milliseconds(250);

struct State {
  int out = -1;
  std::vector<std::string> log;  // ngspice output since the last clear
  bool exit_requested = false;
  int exit_status = 0;

  // vectors of the running analysis, in SendData order
  bool layout_known = false;
  int scale = -1;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  std::chrono::steady_clock::time_point last_status{};

  std::string deck_text;
  bool reload_per_point = false;
  bool reset_per_point = false;      // the benchmark's alterparam-and-reset mode
  bool circuit = false;
  std::set<std::string> altered;     // parameters changed by alterparam since the load

  // values of the deck's `external` voltage sources, by ngspice's full name (v.xdut.vage_xn8)
  std::map<std::string, double> external;
  std::set<std::string> unanswered;  // external sources asked for that have no value
  std::unordered_map<const char*, double> external_by_name;   // the same values by ngspice's name pointer

  // a transient with stops runs in ngspice's background thread, which the data callback asks
  // to halt; the main thread waits on `changed`
  std::mutex run_mutex;
  std::condition_variable changed;
  bool background = false;           // the background thread runs
  bool halt_wanted = false;
  std::optional<StopWatch> watch;
  std::string watch_error;
  std::vector<double> row;
};

State state;

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// callbacks

int on_char(char* text, int, void*) {
  std::string line = text ? text : "";
  for (const char* prefix : {"stdout ", "stderr "})
    if (line.rfind(prefix, 0) == 0) line.erase(0, std::strlen(prefix));
  std::size_t start = 0;
  while (start <= line.size()) {
    std::size_t end = line.find('\n', start);
    if (end == std::string::npos) end = line.size();
    if (end > start) state.log.push_back(line.substr(start, end - start));
    start = end + 1;
  }
  return 0;
}

int on_stat(char* text, int, void*) {
  if (!text || std::strcmp(text, "--ready--") == 0) return 0;
  auto now = std::chrono::steady_clock::now();
  if (now - state.last_status < kStatusInterval) return 0;
  state.last_status = now;
  try {
    write_message(state.out, {{"type", "status"}, {"text", text}});
  } catch (const std::exception&) {
    std::_Exit(2);
  }
  return 0;
}

int on_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  state.exit_requested = true;
  state.exit_status = status;
  state.changed.notify_all();
  return 0;
}

void want_halt() {
  {
    std::lock_guard<std::mutex> lock(state.run_mutex);
    state.halt_wanted = true;
  }
  state.changed.notify_all();
}

int on_data(pvecvaluesall values, int, int, void*) {
  if (!state.layout_known) {
    state.layout_known = true;
    state.scale = -1;
    state.names.clear();
    state.columns.assign(values->veccount, {});
    for (int i = 0; i < values->veccount; ++i) {
      state.names.push_back(lower(values->vecsa[i]->name));
      if (values->vecsa[i]->is_scale) state.scale = i;
    }
  }
  int count = std::min<int>(values->veccount, static_cast<int>(state.columns.size()));
  for (int i = 0; i < count; ++i) state.columns[i].push_back(values->vecsa[i]->creal);
  if (state.watch && !state.halt_wanted && state.scale >= 0) {
    try {
      if (state.columns[state.scale].size() == 1) state.watch->bind(state.names);
      state.row.resize(static_cast<size_t>(count));
      for (int i = 0; i < count; ++i) state.row[i] = values->vecsa[i]->creal;
      if (state.watch->feed(values->vecsa[state.scale]->creal, state.row)) want_halt();
    } catch (const std::exception& error) {
      state.watch_error = error.what();
      want_halt();
    }
  }
  return 0;
}

int on_init_data(pvecinfoall, int, void*) {
  state.layout_known = false;
  state.columns.clear();
  state.names.clear();
  return 0;
}

int on_background(NG_BOOL exited, int, void*) {
  {
    std::lock_guard<std::mutex> lock(state.run_mutex);
    state.background = !exited;
  }
  state.changed.notify_all();
  return 0;
}

int on_external_voltage(double* value, double, char* name, int, void*) {
  // ngspice asks for every source at every iteration, with the same name string while the
  // circuit is loaded, so the answer is kept by that pointer rather than looked up by text
  auto known = state.external_by_name.find(name);
  if (known != state.external_by_name.end()) {
    *value = known->second;
    return 0;
  }
  auto found = state.external.find(lower(name ? name : ""));
  if (found == state.external.end()) {
    state.unanswered.insert(name ? name : "");
    *value = 0;
    return 0;
  }
  state.external_by_name[name] = found->second;
  *value = found->second;
  return 0;
}

// ngspice calls

int command(const std::string& text) { return ngSpice_Command(const_cast<char*>(text.c_str())); }

int send_circuit(const std::vector<std::string>& lines) {
  std::vector<std::string> copies = lines;
  std::vector<char*> pointers;
  for (auto& line : copies) pointers.push_back(line.data());
  pointers.push_back(nullptr);
  return ngSpice_Circ(pointers.data());
}

// remcirc also goes when a load failed, which can leave a half-parsed circuit behind
void remove_circuit() {
  command("destroy all");
  command("remcirc");
  state.external_by_name.clear();
  state.circuit = false;
  state.altered.clear();
  state.log.clear();
}

void reply(const json& message) {
  try {
    write_message(state.out, message);
  } catch (const std::exception& error) {
    std::cerr << "reply failed: " << error.what() << std::endl;
    std::_Exit(2);
  }
}

// the worker cannot go on after ngspice asked to exit, so it answers and leaves
[[noreturn]] void answer_and_exit(json answer) {
  std::string line = find_error_line(state.log).value_or("no error line");
  answer["ok"] = false;
  answer["exiting"] = true;
  answer["message"] = "ngspice asked to exit (status " + std::to_string(state.exit_status) + ") after: " + line;
  std::cerr << answer["message"].get<std::string>() << std::endl;
  reply(answer);
  std::_Exit(3);
}

void log_failure(const std::string& message) {
  std::cerr << "failed: " << message << '\n';
  for (const auto& line : state.log) std::cerr << "  " << line << '\n';
  std::cerr.flush();
}

// empty when the circuit is in place; otherwise why not
std::optional<std::string> load_circuit(const std::vector<std::string>& lines) {
  state.log.clear();
  state.external_by_name.clear();
  int status = send_circuit(lines);
  if (state.exit_requested) return "ngspice asked to exit";
  if (auto line = find_error_line(state.log)) return "while loading: " + *line;
  if (status != 0) return "ngSpice_Circ returned " + std::to_string(status);
  state.circuit = true;
  state.altered.clear();
  return std::nullopt;
}

struct Attempt {
  bool ok = false;
  bool retry = true;  // a smaller step can help the analysis, not a deck or parameter that failed to load
  std::string message;
  json time = json::array();
  json vectors = json::object();
  bool stopped = false;
  double stopped_at = 0;
};

// Runs a transient in ngspice's background thread and halts it once a stop fires. The thread
// and the halt, which waits a fixed 10 ms for it, cost some 10 ms a run on two cores, so stops
// suit the long runs only.
int run_watched(const std::string& analysis, const std::vector<Stop>& stops) {
  state.watch.emplace(stops);
  state.watch_error.clear();
  {
    std::lock_guard<std::mutex> lock(state.run_mutex);
    state.background = true;
    state.halt_wanted = false;
  }
  int status = command("bg_" + analysis);
  if (status != 0) return status;
  std::unique_lock<std::mutex> lock(state.run_mutex);
  state.changed.wait(lock, [] { return !state.background || state.halt_wanted || state.exit_requested; });
  if (state.background && state.halt_wanted) {
    lock.unlock();
    status = command("bg_halt");
    lock.lock();
    state.changed.wait(lock, [] { return !state.background || state.exit_requested; });
  }
  return status;
}

Attempt ready() {
  Attempt attempt;
  attempt.ok = true;
  return attempt;
}

Attempt failure(std::string message) {
  Attempt attempt;
  attempt.message = std::move(message);
  log_failure(attempt.message);
  return attempt;
}

Attempt apply_alters(const Point& point) {
  state.log.clear();
  for (const auto& text : point.alters) {
    int status = command("alter " + text);
    if (state.exit_requested) return failure("ngspice asked to exit");
    if (auto line = find_error_line(state.log)) return failure("alter " + text + ": " + *line);
    if (status != 0) return failure("alter " + text + " returned " + std::to_string(status));
  }
  return ready();
}

Attempt prepare(const Point& point) {
  if (state.reload_per_point) {
    for (const auto& [name, value] : point.params)
      if (!defines_parameter(state.deck_text, name))
        return failure("parameter '" + name + "' has no .param line in the deck");
    if (state.circuit) remove_circuit();
    if (auto problem = load_circuit(deck_lines(state.deck_text, parameter_lines(point.params)))) return failure(*problem);
    return apply_alters(point);
  }

  if (!state.circuit) return failure("no circuit loaded");

  // a parameter set by an earlier point and not by this one would keep the earlier value
  bool stale = std::any_of(state.altered.begin(), state.altered.end(),
                           [&](const std::string& name) { return point.params.count(name) == 0; });
  if (stale) {
    remove_circuit();
    if (auto problem = load_circuit(deck_lines(state.deck_text))) return failure(*problem);
  }

  state.log.clear();
  for (const auto& [name, value] : point.params) {
    int status = command("alterparam " + name + "=" + format_number(value));
    if (state.exit_requested) return failure("ngspice asked to exit");
    if (auto line = find_error_line(state.log)) return failure("alterparam " + name + ": " + *line);
    if (status != 0) return failure("alterparam " + name + " returned " + std::to_string(status));
    state.altered.insert(name);
  }
  // reset re-reads the whole deck, so it is paid only when a parameter changed; each analysis
  // starts from its own operating point either way
  if (!point.params.empty() || state.reset_per_point) {
    state.external_by_name.clear();
    int status = command("reset");
    if (state.exit_requested) return failure("ngspice asked to exit");
    if (auto line = find_error_line(state.log)) return failure("reset: " + *line);
    if (status != 0) return failure("reset returned " + std::to_string(status));
  }
  return apply_alters(point);
}

Attempt simulate(const Point& point, double max_step) {
  Attempt prepared = prepare(point);
  if (!prepared.ok) {
    prepared.retry = false;
    return prepared;
  }

  // ngspice's .op takes an external source at its dc value without asking, while a transient's
  // operating point asks the callback, so an aged deck's operating point is the first point of a
  // transient of one step
  bool op_by_transient = point.analysis == Point::Analysis::Op && !state.external.empty();
  std::string analysis = op_by_transient ? "tran 1e-12 1e-12" : analysis_command(point, max_step);
  state.unanswered.clear();
  state.log.clear();
  state.layout_known = false;
  state.columns.clear();
  state.names.clear();
  std::string plot_before = ngSpice_CurPlot() ? ngSpice_CurPlot() : "";
  bool watched = point.analysis == Point::Analysis::Tran && !point.stops.empty();
  if (!watched) {
    state.watch.reset();
    state.watch_error.clear();
  }
  int status = watched ? run_watched(analysis, point.stops) : command(analysis);
  if (state.exit_requested) return failure("ngspice asked to exit");
  if (!state.watch_error.empty()) {
    Attempt failed = failure(state.watch_error);
    failed.retry = false;
    return failed;
  }
  if (status != 0) return failure("ngspice returned " + std::to_string(status) + " for '" + analysis + "'");
  if (auto line = find_error_line(state.log)) return failure("'" + analysis + "': " + *line);
  if (!state.unanswered.empty()) {
    Attempt failed = failure("external source " + *state.unanswered.begin() + " has no value");
    failed.retry = false;
    return failed;
  }

  Attempt result;
  if (op_by_transient) {
    if (state.scale < 0 || state.columns.empty() || state.columns[state.scale].empty())
      return failure("'" + analysis + "' left an empty plot");
    for (std::size_t i = 0; i < state.columns.size(); ++i)
      if (static_cast<int>(i) != state.scale) result.vectors[state.names[i]] = json::array({state.columns[i].front()});
  } else if (point.analysis == Point::Analysis::Tran) {
    if (state.scale < 0 || state.columns.empty() || state.columns[state.scale].empty())
      return failure("'" + analysis + "' left an empty plot");
    double last = state.columns[state.scale].back();
    if (state.watch && state.watch->fired()) {
      result.stopped = true;
      result.stopped_at = state.watch->fired_at();
    } else if (!reached_stop_time(last, point.tstop))
      return failure("'" + analysis + "' stopped at " + format_number(last) + " s of " + format_number(point.tstop) +
                     " s");
    result.time = state.columns[state.scale];
    for (std::size_t i = 0; i < state.columns.size(); ++i)
      if (static_cast<int>(i) != state.scale) result.vectors[state.names[i]] = state.columns[i];
  } else {
    const char* plot = ngSpice_CurPlot();
    std::string name = plot ? plot : "";
    if (name.empty() || name == plot_before || name.rfind("op", 0) != 0)
      return failure("'op' made no operating-point plot (current plot '" + name + "')");
    char** vectors = ngSpice_AllVecs(const_cast<char*>(name.c_str()));
    for (int i = 0; vectors && vectors[i]; ++i) {
      std::string full = name + "." + vectors[i];
      pvector_info info = ngGet_Vec_Info(const_cast<char*>(full.c_str()));
      if (!info || info->v_length < 1 || !info->v_realdata) continue;
      result.vectors[lower(vectors[i])] = json::array({info->v_realdata[0]});
    }
    if (result.vectors.empty()) return failure("'op' left an empty plot");
  }

  // the plot is copied out, so it goes now rather than at the end of the deck
  command("destroy all");
  result.ok = true;
  return result;
}

void handle_load(const json& message) {
  if (state.circuit) remove_circuit();
  state.deck_text = message.at("deck").get<std::string>();
  state.reload_per_point = message.value("reload_per_point", false);
  state.reset_per_point = message.value("reset_per_point", false);
  state.external.clear();
  if (message.contains("external"))
    for (const auto& [name, value] : message.at("external").items()) state.external[lower(name)] = value.get<double>();
  if (state.reload_per_point) {
    reply({{"ok", true}});
    return;
  }
  if (auto problem = load_circuit(deck_lines(state.deck_text))) {
    if (state.exit_requested) answer_and_exit(json::object());
    log_failure(*problem);
    remove_circuit();
    reply({{"ok", false}, {"message", *problem}});
    return;
  }
  reply({{"ok", true}});
}

void handle_run(const json& message) {
  Point point = point_from_json(message.at("point"));
  int attempts = point.analysis == Point::Analysis::Tran ? 1 + kMaxRetries : 1;
  double max_step = point.tmax;
  int retries = 0;
  int made = 0;
  std::string reason;
  for (int attempt = 0; attempt < attempts; ++attempt) {
    if (attempt > 0) {
      max_step /= kRetryStepDivisor;
      ++retries;
    }
    Attempt result = simulate(point, max_step);
    ++made;
    if (state.exit_requested) answer_and_exit({{"retries", retries}, {"max_step", max_step}});
    if (result.ok) {
      json answer{{"ok", true}, {"retries", retries}, {"time", result.time}, {"vectors", result.vectors}};
      if (result.stopped) {
        answer["stopped"] = true;
        answer["stopped_at"] = result.stopped_at;
      }
      reply(answer);
      return;
    }
    reason = result.message;
    command("destroy all");
    if (!result.retry) break;
  }
  std::string tried = std::to_string(made) + (made == 1 ? " attempt" : " attempts");
  reply({{"ok", false},
         {"retries", retries},
         {"max_step", max_step},
         {"message", "ngspice run failed after " + tried + ": " + reason}});
}

void handle_unload() {
  remove_circuit();
  state.deck_text.clear();
  state.external.clear();
  reply({{"ok", true}});
}

// e.g. "ngspice-45" from the start-up banner, or from `version -s`
std::string ngspice_version() {
  auto find = [] {
    for (const auto& line : state.log) {
      auto at = line.find("ngspice-");
      if (at == std::string::npos) continue;
      auto end = line.find_first_of(" \t", at);
      return line.substr(at, end == std::string::npos ? std::string::npos : end - at);
    }
    return std::string();
  };
  std::string found = find();
  if (!found.empty()) return found;
  state.log.clear();
  command("version -s");
  found = find();
  return found.empty() ? "unknown" : found;
}

std::string library_path() {
  Dl_info info{};
  if (::dladdr(reinterpret_cast<void*>(&ngSpice_Init), &info) == 0 || !info.dli_fname) return "";
  char resolved[4096];
  return ::realpath(info.dli_fname, resolved) ? resolved : info.dli_fname;
}

}  // namespace

int main(int argc, char** argv) {
  int in = -1;
  for (int i = 1; i < argc; ++i) {
    std::string argument = argv[i];
    if (argument == "--in" && i + 1 < argc) {
      in = std::atoi(argv[++i]);
    } else if (argument == "--out" && i + 1 < argc) {
      state.out = std::atoi(argv[++i]);
    } else {
      std::cerr << "usage: forecastlib-worker --in FD --out FD" << std::endl;
      return 64;
    }
  }
  if (in < 0 || state.out < 0) {
    std::cerr << "forecastlib-worker needs --in and --out descriptors" << std::endl;
    return 64;
  }

  // start-up
  ngSpice_Init(on_char, on_stat, on_exit, on_data, on_init_data, on_background, nullptr);
  int ident = 0;
  ngSpice_Init_Sync(on_external_voltage, nullptr, nullptr, &ident, nullptr);
  json hello = {{"type", "hello"}, {"pid", static_cast<int>(::getpid())}};
  hello["version"] = ngspice_version();
  hello["library"] = library_path();
  if (auto line = find_error_line(state.log)) hello["init_error"] = *line;
  if (state.exit_requested) hello["init_error"] = "ngspice asked to exit during start-up";
  for (const auto& line : state.log) std::cerr << line << '\n';
  std::cerr.flush();
  state.log.clear();

  // the initial transient solution table would fill the log with node names
  command("set noinit");
  // ngspice evaluates devices on two OpenMP threads unless told otherwise; a run keeps to one
  command("set num_threads=1");
  reply(hello);

  // jobs
  for (;;) {
    std::optional<json> message;
    try {
      message = read_message(in);
    } catch (const std::exception& error) {
      std::cerr << error.what() << std::endl;
      std::_Exit(2);
    }
    if (!message) break;
    std::string op = message->value("op", "");
    if (op == "quit") break;
    try {
      if (op == "load") {
        handle_load(*message);
      } else if (op == "run") {
        handle_run(*message);
      } else if (op == "unload") {
        handle_unload();
      } else {
        reply({{"ok", false}, {"message", "unknown request '" + op + "'"}});
      }
    } catch (const std::exception& error) {
      if (state.exit_requested) answer_and_exit(json::object());
      log_failure(error.what());
      reply({{"ok", false}, {"message", error.what()}});
    }
  }

  // ngspice's own teardown is skipped; the process is about to end anyway
  std::fflush(nullptr);
  std::_Exit(0);
}
