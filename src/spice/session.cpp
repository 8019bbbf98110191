#include "spice/session.hpp"

#include <cerrno>
#include <chrono>
#include <cmath>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <mutex>
#include <optional>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include "spice/cache.hpp"
#include "spice/digest.hpp"
#include "spice/progress.hpp"
#include "spice/protocol.hpp"
#include "spice/validity.hpp"

extern char** environ;

namespace fl::spice {

namespace fs = std::filesystem;

std::string pdk_root() {
  const char* value = std::getenv("PDK_ROOT");
  return value && *value ? value : "/opt/pdk";
}

namespace {

constexpr const char* kWorkerName = "forecastlib-worker";

struct WorkerLost {
  std::string message;
};

// a write to a worker that has just died would otherwise end the whole program with SIGPIPE
void ignore_broken_pipes() {
  static std::once_flag once;
  std::call_once(once, [] {
    struct sigaction current {};
    if (::sigaction(SIGPIPE, nullptr, &current) == 0 && current.sa_handler == SIG_DFL) ::signal(SIGPIPE, SIG_IGN);
  });
}

// the descriptor moved above 2 so that the child's stdio redirection cannot close it
int above_stdio(int fd) {
  if (fd > 2) return fd;
  int moved = ::fcntl(fd, F_DUPFD_CLOEXEC, 3);
  ::close(fd);
  if (moved < 0) throw std::runtime_error(std::string("fcntl failed: ") + std::strerror(errno));
  return moved;
}

void make_pipe(int ends[2]) {
  if (::pipe2(ends, O_CLOEXEC) != 0) throw std::runtime_error(std::string("pipe2 failed: ") + std::strerror(errno));
  ends[0] = above_stdio(ends[0]);
  ends[1] = above_stdio(ends[1]);
}

std::string describe_status(int status) {
  if (WIFEXITED(status)) return "exited with status " + std::to_string(WEXITSTATUS(status));
  if (WIFSIGNALED(status)) {
    const char* name = ::strsignal(WTERMSIG(status));
    return "was killed by signal " + std::to_string(WTERMSIG(status)) + (name ? std::string(" (") + name + ")" : "");
  }
  return "ended with wait status " + std::to_string(status);
}

fs::path find_worker(const WorkerOptions& options) {
  if (!options.worker_executable.empty()) {
    if (::access(options.worker_executable.c_str(), X_OK) != 0)
      throw std::runtime_error("worker executable " + options.worker_executable.string() + " not found or not executable");
    return options.worker_executable;
  }
  std::error_code error;
  fs::path self = fs::read_symlink("/proc/self/exe", error);
  if (error) throw std::runtime_error("cannot read /proc/self/exe: " + error.message());
  fs::path beside = self.parent_path() / kWorkerName;
  if (::access(beside.c_str(), X_OK) != 0)
    throw std::runtime_error(std::string(kWorkerName) + " not found next to " + self.string() + " (looked for " +
                             beside.string() + ")");
  return beside;
}

}  // namespace

struct Session::Impl {
  WorkerOptions options;
  int index;
  fs::path folder;
  Progress* progress = nullptr;
  std::string kind = "spice";
  std::optional<ResultCache> cache;

  // worker process
  pid_t pid = 0;
  int to_worker = -1, from_worker = -1;
  std::string version, library;
  int decks_on_worker = 0;

  // deck
  std::optional<std::string> deck;
  External external;
  bool deck_on_worker = false;

  Counts counts;
  int failed_decks = 0;

  Impl(WorkerOptions given, int position) : options(std::move(given)), index(position) {
    ignore_broken_pipes();
    folder = options.run_root / ("worker-" + std::to_string(index));
    std::error_code error;
    fs::remove_all(folder, error);
    if (error) throw std::runtime_error("cannot empty run folder " + folder.string() + ": " + error.message());
    fs::create_directories(folder);
    folder = fs::absolute(folder);
    if (!options.cache_dir.empty()) cache.emplace(fs::absolute(options.cache_dir));
  }

  ~Impl() { stop(); }

  void start() {
    fs::path executable = find_worker(options);
    bool with_spiceinit = !options.spiceinit.empty();
    if (with_spiceinit) {
      if (!fs::is_regular_file(options.spiceinit))
        throw std::runtime_error(".spiceinit " + options.spiceinit.string() + " not found");
      fs::copy_file(options.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
    } else {
      // an empty file keeps ngspice from reading $HOME/.spiceinit; ngSpice_nospiceinit would do the same
      // but crashes this libngspice when called before ngSpice_Init
      std::ofstream(folder / ".spiceinit", std::ios::trunc);
    }

    int down[2], up[2];
    make_pipe(down);
    try {
      make_pipe(up);
    } catch (...) {
      ::close(down[0]);
      ::close(down[1]);
      throw;
    }

    // everything the child needs is built before fork, which leaves the child only async-signal-safe calls
    std::vector<std::string> arguments = {executable.string(), "--in", std::to_string(down[0]), "--out",
                                          std::to_string(up[1])};
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
      std::string text = *entry;
      if (text.rfind("PDK_ROOT=", 0) == 0 || text.rfind("PDK=", 0) == 0 || text.rfind("OMP_NUM_THREADS=", 0) == 0 ||
          text.rfind("OMP_WAIT_POLICY=", 0) == 0)
        continue;
      environment.push_back(text);
    }
    environment.push_back("PDK_ROOT=" + pdk_root());
    environment.push_back("PDK=" + options.pdk);
    environment.push_back("OMP_NUM_THREADS=1");
    environment.push_back("OMP_WAIT_POLICY=passive");
    std::vector<char*> argv, envp;
    for (auto& text : arguments) argv.push_back(text.data());
    argv.push_back(nullptr);
    for (auto& text : environment) envp.push_back(text.data());
    envp.push_back(nullptr);
    std::string log = (folder / "worker.log").string();
    std::string where = folder.string();

    pid_t child = ::fork();
    if (child < 0) {
      int saved = errno;
      for (int fd : {down[0], down[1], up[0], up[1]}) ::close(fd);
      throw std::runtime_error(std::string("fork failed: ") + std::strerror(saved));
    }
    if (child == 0) {
      int null_input = ::open("/dev/null", O_RDONLY);
      int output = ::open(log.c_str(), O_WRONLY | O_CREAT | O_APPEND, 0644);
      if (::chdir(where.c_str()) != 0 || null_input < 0 || output < 0) ::_exit(126);
      ::dup2(null_input, 0);
      ::dup2(output, 1);
      ::dup2(output, 2);
      if (null_input > 2) ::close(null_input);
      if (output > 2) ::close(output);
      ::fcntl(down[0], F_SETFD, 0);
      ::fcntl(up[1], F_SETFD, 0);
      ::execve(argv[0], argv.data(), envp.data());
      static const char failed[] = "execve of the worker failed\n";
      [[maybe_unused]] ssize_t ignored = ::write(2, failed, sizeof failed - 1);
      ::_exit(127);
    }

    ::close(down[0]);
    ::close(up[1]);
    pid = child;
    to_worker = down[1];
    from_worker = up[0];
    decks_on_worker = 0;
    deck_on_worker = false;

    std::optional<nlohmann::json> hello;
    std::string problem;
    try {
      hello = read_message(from_worker);
    } catch (const std::exception& error) {
      problem = error.what();
    }
    if (!hello || hello->value("type", "") != "hello") {
      std::string ended = reap();
      throw std::runtime_error("worker " + executable.string() + " in " + where + " did not start: " +
                               (problem.empty() ? "it " + ended : problem) + "; see " + log);
    }
    if (hello->contains("init_error")) {
      std::string line = hello->at("init_error").get<std::string>();
      stop();
      throw SimulationError("ngspice start-up in " + where + " printed: " + line);
    }
    version = hello->at("version").get<std::string>();
    library = hello->at("library").get<std::string>();
  }

  // waits for the worker after its pipe closed, killing it when it does not end by itself
  std::string reap() {
    if (pid <= 0) return "was not running";
    if (to_worker >= 0) ::close(to_worker);
    if (from_worker >= 0) ::close(from_worker);
    to_worker = from_worker = -1;

    int status = 0;
    pid_t done = 0;
    for (int attempt = 0; attempt < 250 && done == 0; ++attempt) {
      done = ::waitpid(pid, &status, WNOHANG);
      if (done == 0) std::this_thread::sleep_for(std::chrono::milliseconds(20));
    }
    if (done == 0) {
      ::kill(pid, SIGKILL);
      done = ::waitpid(pid, &status, 0);
    }
    std::string ended = done == pid ? describe_status(status) : "could not be waited for";
    pid = 0;
    deck_on_worker = false;
    return ended;
  }

  void stop() {
    if (pid <= 0) return;
    try {
      write_message(to_worker, {{"op", "quit"}});
    } catch (const std::exception&) {
    }
    reap();
  }

  nlohmann::json request(const nlohmann::json& message, const std::string& doing) {
    int worker = pid;
    try {
      write_message(to_worker, message);
    } catch (const std::exception&) {
      std::string ended = reap();
      throw WorkerLost{"worker " + std::to_string(worker) + " " + ended + " before " + doing};
    }
    for (;;) {
      std::optional<nlohmann::json> reply;
      std::string problem;
      try {
        reply = read_message(from_worker);
      } catch (const std::exception& error) {
        problem = error.what();
      }
      if (!reply) {
        std::string ended = reap();
        throw WorkerLost{"worker " + std::to_string(worker) + " " + ended + " while " + doing +
                         (problem.empty() ? "" : " (" + problem + ")") + "; see " + (folder / "worker.log").string()};
      }
      if (reply->value("type", "") == "status") {
        if (progress) progress->status(reply->value("text", ""));
        continue;
      }
      if (reply->value("exiting", false)) reap();
      return *reply;
    }
  }

  fs::path write_failed_deck(const Point* point, double max_step, const std::string& message) {
    fs::path file = folder / ("failed-" + std::to_string(++failed_decks) + ".sp");
    std::vector<std::string> extra;
    if (point) {
      extra = parameter_lines(point->params);
      extra.push_back(".control");
      try {
        extra.push_back(analysis_command(*point, max_step));
      } catch (const std::invalid_argument&) {
        extra.push_back("* no valid analysis: tstep " + format_number(point->tstep) + ", tstop " +
                        format_number(point->tstop) + ", tmax " + format_number(max_step));
      }
      extra.push_back(".endc");
    }
    auto lines = deck_lines(deck.value_or(""), extra);

    std::ofstream stream(file);
    bool title_written = false;
    for (const auto& line : lines) {
      stream << line << '\n';
      if (!title_written) {
        std::istringstream reasons(message);
        for (std::string reason; std::getline(reasons, reason);) stream << "* failed: " << reason << '\n';
        title_written = true;
      }
    }
    return file;
  }

  void ensure_loaded() {
    if (!deck) throw std::logic_error("Session::run called with no deck loaded");
    if (pid > 0 && !deck_on_worker && decks_on_worker >= options.decks_per_worker) stop();
    if (pid <= 0) start();
    if (deck_on_worker) return;

    nlohmann::json reply;
    try {
      nlohmann::json message = {{"op", "load"}, {"deck", *deck}, {"reload_per_point", options.reload_per_point},
                                 {"reset_per_point", options.reset_per_point}};
      if (!external.empty()) message["external"] = external.values;
      reply = request(message, "loading the deck");
    } catch (const WorkerLost& lost) {
      fs::path file = write_failed_deck(nullptr, 0, lost.message);
      throw SimulationError(lost.message + "; deck in " + file.string(), file);
    }
    if (!reply.value("ok", false)) {
      if (pid > 0) ++decks_on_worker;
      std::string message = "deck failed to load: " + reply.value("message", std::string("no message"));
      fs::path file = write_failed_deck(nullptr, 0, message);
      throw SimulationError(message + "; deck in " + file.string(), file);
    }
    deck_on_worker = true;
  }

  Waveform run(const Point& point) {
    for (const auto& [name, value] : point.params) {
      if (!valid_parameter_name(name)) throw std::invalid_argument("parameter name '" + name + "' is not a plain name");
      if (!std::isfinite(value)) throw std::invalid_argument("parameter " + name + " is not finite");
    }
    analysis_command(point, point.tmax);

    try {
      ensure_loaded();
    } catch (const SimulationError&) {
      ++counts.runs;
      if (progress) progress->finished(kind, false);
      throw;
    }
    nlohmann::json reply;
    try {
      reply = request({{"op", "run"}, {"point", to_json(point)}}, "running " + analysis_command(point, point.tmax));
    } catch (const WorkerLost& lost) {
      ++counts.runs;
      if (progress) progress->finished(kind, false);
      fs::path file = write_failed_deck(&point, point.tmax, lost.message);
      throw SimulationError(lost.message + "; deck in " + file.string(), file);
    }

    ++counts.runs;
    counts.retries += reply.value("retries", 0);
    bool valid = reply.value("ok", false);
    Waveform waveform;
    std::string message;
    if (valid) {
      waveform.time = reply.at("time").get<std::vector<double>>();
      for (const auto& [name, values] : reply.at("vectors").items())
        waveform.vectors[name] = values.get<std::vector<double>>();
      waveform.stopped = reply.value("stopped", false);
      waveform.stopped_at = reply.value("stopped_at", 0.0);
      if (waveform.vectors.empty()) {
        valid = false;
        message = "the worker returned an empty plot";
      } else if (waveform.stopped && (point.stops.empty() || waveform.time.empty() ||
                                      waveform.time.back() < waveform.stopped_at)) {
        valid = false;
        message = "the worker returned a run stopped at " + format_number(waveform.stopped_at) +
                  " s that no stop of the point explains";
      } else if (point.analysis == Point::Analysis::Tran && !waveform.stopped &&
                 (waveform.time.empty() || !reached_stop_time(waveform.time.back(), point.tstop))) {
        valid = false;
        message = "the worker returned a run that stops short of " + format_number(point.tstop) + " s";
      }
    } else {
      message = reply.value("message", std::string("no message"));
    }
    if (valid && waveform.stopped) ++counts.stopped;
    if (progress) progress->finished(kind, valid);
    if (!valid) {
      fs::path file = write_failed_deck(&point, reply.value("max_step", point.tmax), message);
      throw SimulationError(message + "; deck in " + file.string(), file);
    }
    return waveform;
  }

  void unload() {
    if (!deck) return;
    deck.reset();
    if (pid <= 0 || !deck_on_worker) return;
    deck_on_worker = false;
    ++decks_on_worker;
    try {
      auto reply = request({{"op", "unload"}}, "unloading the deck");
      if (!reply.value("ok", false)) stop();
    } catch (const WorkerLost&) {
      // the next load starts a new worker
    }
  }

  std::string key(const Point& point, const nlohmann::json& description) {
    if (!deck) throw std::logic_error("cache key asked with no deck loaded");
    if (pid <= 0) start();
    IncludeContext context{options.sourcepath, options.spiceinit, pdk_root(), options.pdk};
    nlohmann::json source = {
        {"deck", *deck},
        {"point", to_json(point)},
        {"description", description},
        {"includes", include_digest(*deck, context)},
        {"ngspice", version},
        {"library", file_digest(library)},
        {"measurement_version", options.measurement_version},
    };
    if (!external.empty()) source["external"] = external.digest;
    return sha256_hex(source.dump());
  }
};

Session::Session(WorkerOptions options, int index) : impl_(std::make_unique<Impl>(std::move(options), index)) {}

Session::~Session() = default;

void Session::load(const std::string& deck_text, const External& external) {
  if (deck_text.find_first_not_of(" \t\r\n") == std::string::npos) throw std::invalid_argument("empty deck");
  if (!external.empty() && external.digest.empty()) throw std::invalid_argument("external values without a digest");
  if (impl_->deck) unload();
  impl_->deck = deck_text;
  impl_->external = external;
}

Waveform Session::run(const Point& point) { return impl_->run(point); }

nlohmann::json Session::measure(const Point& point, const nlohmann::json& description,
                                const std::function<nlohmann::json(const Waveform&)>& measure) {
  if (!impl_->cache) return measure(run(point));

  std::string key = impl_->key(point, description);
  if (auto stored = impl_->cache->find(key)) {
    ++impl_->counts.cache_hits;
    return *stored;
  }
  nlohmann::json result = measure(run(point));
  impl_->cache->store(key, result);
  return result;
}

void Session::unload() { impl_->unload(); }

bool Session::loaded() const { return impl_->deck.has_value(); }

std::string Session::ngspice_version() const {
  if (impl_->pid <= 0) impl_->start();
  return impl_->version;
}

std::string Session::cache_key(const Point& point, const nlohmann::json& description) const {
  return impl_->key(point, description);
}

long Session::resident_kib() const {
  if (impl_->pid <= 0) return 0;
  std::ifstream status("/proc/" + std::to_string(impl_->pid) + "/status");
  for (std::string line; std::getline(status, line);) {
    if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
  }
  throw std::runtime_error("no VmRSS for worker " + std::to_string(impl_->pid));
}

int Session::pid() const { return impl_->pid; }

const fs::path& Session::run_folder() const { return impl_->folder; }

const Session::Counts& Session::counts() const { return impl_->counts; }

void Session::set_progress(Progress* progress, std::string kind) {
  impl_->progress = progress;
  impl_->kind = std::move(kind);
}

}  // namespace fl::spice
