#include "spice/session.hpp"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <ctime>
#include <cmath>
#include <condition_variable>
#include <deque>
#include <fstream>
#include <mutex>
#include <sys/stat.h>

namespace crossrun::spice {

namespace {

constexpr std::size_t tail_capacity = 2000;

// libngspice keeps its state in globals, so only one Session may be alive per process
std::mutex instance_mutex;
bool instance_alive = false;
bool library_started = false;
bool library_quit = false;

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// v(node) is stored as node, i(source) as source#branch
std::string stored_name(const std::string& asked) {
  std::string name = lower(asked);
  bool wrapped = name.size() > 3 && name[1] == '(' && name.back() == ')';
  if (wrapped && name[0] == 'v') return name.substr(2, name.size() - 3);
  if (wrapped && name[0] == 'i') return name.substr(2, name.size() - 3) + "#branch";
  return name;
}

double process_cpu_seconds() {
  timespec now{};
  clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
  return now.tv_sec + 1e-9 * now.tv_nsec;
}

int send_command(const std::string& line) {
  std::vector<char> text(line.begin(), line.end());
  text.push_back('\0');
  return ngSpice_Command(text.data());
}

}  // namespace

std::optional<std::string> check_vector(const std::string& name, const std::vector<double>& values) {
  if (values.empty()) return "vector " + name + " is empty";
  for (std::size_t index = 0; index < values.size(); ++index)
    if (!std::isfinite(values[index]))
      return "vector " + name + " holds " + std::to_string(values[index]) + " at point " +
             std::to_string(index);
  return std::nullopt;
}

struct Session::State {
  // the state that callbacks go to, guarded by instance_mutex
  static inline State* current = nullptr;

  std::mutex mutex;
  std::condition_variable changed;
  std::ofstream log;
  std::deque<std::string> tail;
  std::vector<std::string> captured;
  std::optional<std::string> failure;
  bool exit_pending = false;
  bool exited = false;
  bool background_done = true;
  long run_points = 0;       // accepted time points of the run in progress
  long tiny_steps = 0;       // of them, the latest in a row shorter than tiny_step
  double last_time = 0;
  bool over_limit = false;
  std::string limit_reason;
  bool circuit_loaded = false;
  SessionStats stats;
  std::vector<std::string> loaded;   // every command and circuit line sent outside runs
  std::map<std::string, std::string> parameters;   // alterparam values the circuit holds or will hold
  bool parameters_pending = false;
  cache::Store* cache = nullptr;
  std::string version;
  std::function<void(const std::string&)> status;

  // start collecting the lines of one command, load or run
  void arm() {
    std::lock_guard<std::mutex> lock(mutex);
    captured.clear();
    failure.reset();
    exit_pending = false;
    run_points = 0;
    tiny_steps = 0;
    last_time = 0;
    over_limit = false;
    limit_reason.clear();
  }

  // commands go to the log beside ngspice's own lines
  void note(const std::string& line) {
    std::lock_guard<std::mutex> lock(mutex);
    if (log.is_open()) log << line << '\n';
  }

  void ensure_alive() {
    std::lock_guard<std::mutex> lock(mutex);
    if (exited) throw SpiceError("ngspice has exited, the session must be recreated");
  }

  // ngspice callbacks, called from the caller's thread or ngspice's background thread
  static int on_char(char* text, int, void*) {
    std::string line = text ? text : "";
    std::optional<std::string> reason = classify(line);
    std::lock_guard<std::mutex> owner(instance_mutex);
    State* state = current;
    if (!state) return 0;
    std::lock_guard<std::mutex> lock(state->mutex);
    if (state->log.is_open()) state->log << line << '\n' << std::flush;
    state->tail.push_back(line);
    if (state->tail.size() > tail_capacity) state->tail.pop_front();
    state->captured.push_back(line);
    if (reason && !state->failure) state->failure = reason;
    if (reason && reason->rfind("ngspice exited", 0) == 0) state->exit_pending = true;
    return 0;
  }

  // the handler is copied under the locks and called outside them, so it may take locks of its own
  static int on_stat(char* text, int, void*) {
    std::function<void(const std::string&)> handler;
    {
      std::lock_guard<std::mutex> owner(instance_mutex);
      State* state = current;
      if (!state) return 0;
      std::lock_guard<std::mutex> lock(state->mutex);
      handler = state->status;
    }
    if (handler && text) handler(text);
    return 0;
  }

  // every accepted time point; a run past the limit wakes the caller, which halts it
  static int on_data(pvecvaluesall values, int, int, void*) {
    double time = -1;
    for (int k = 0; values && k < values->veccount; ++k)
      if (values->vecsa[k]->is_scale) time = values->vecsa[k]->creal;
    std::lock_guard<std::mutex> owner(instance_mutex);
    State* state = current;
    if (!state) return 0;
    std::lock_guard<std::mutex> lock(state->mutex);
    ++state->run_points;
    state->tiny_steps = state->run_points > 1 && time - state->last_time < Session::tiny_step ? state->tiny_steps + 1 : 0;
    state->last_time = time;
    if (state->over_limit) return 0;
    if (state->run_points > Session::max_run_points)
      state->limit_reason = "stopped after " + std::to_string(Session::max_run_points) + " time points";
    else if (state->tiny_steps > Session::max_tiny_steps)
      state->limit_reason = "stopped after " + std::to_string(Session::max_tiny_steps) + " time points in a row of under " +
                            std::to_string(static_cast<int>(Session::tiny_step * 1e15 + 0.5)) + " fs";
    else
      return 0;
    state->over_limit = true;
    state->changed.notify_all();
    return 0;
  }

  // ngspice sends data points only once it has sent their vectors' names
  static int on_init_data(pvecinfoall, int, void*) { return 0; }

  static int on_exit(int, NG_BOOL, NG_BOOL quit, int, void*) {
    std::lock_guard<std::mutex> owner(instance_mutex);
    if (quit) library_quit = true;
    State* state = current;
    if (!state) return 0;
    std::lock_guard<std::mutex> lock(state->mutex);
    state->exited = true;
    state->changed.notify_all();
    return 0;
  }

  static int on_background(NG_BOOL not_running, int, void*) {
    std::lock_guard<std::mutex> owner(instance_mutex);
    State* state = current;
    if (!state) return 0;
    std::lock_guard<std::mutex> lock(state->mutex);
    if (not_running) {
      state->background_done = true;
      state->changed.notify_all();
    }
    return 0;
  }
};

// ngSpice_Init runs once per process. Calling it again after a quit corrupts the heap in
// ngspice-45, so a quit ends ngspice for the rest of the process.
Session::Session(const std::string& log_path) : state_(std::make_unique<State>()) {
  if (!log_path.empty()) {
    state_->log.open(log_path, std::ios::out | std::ios::trunc);
    if (!state_->log) throw SpiceError("cannot write the ngspice log " + log_path);
  }

  bool first = false;
  {
    std::lock_guard<std::mutex> lock(instance_mutex);
    if (instance_alive) throw SpiceError("a libngspice session is already alive in this process");
    if (library_quit) throw SpiceError("ngspice quit earlier in this process and cannot restart");
    instance_alive = true;
    first = !library_started;
    library_started = true;
    State::current = state_.get();
  }

  try {
    if (first && ngSpice_Init(State::on_char, State::on_stat, State::on_exit, State::on_data, State::on_init_data,
                              State::on_background, nullptr) != 0)
      throw SpiceError("ngSpice_Init failed");
    command("set num_threads=1");
  } catch (...) {
    release();
    throw;
  }
}

Session::~Session() {
  bool usable = false;
  {
    std::lock_guard<std::mutex> lock(instance_mutex);
    usable = !library_quit;
  }
  if (usable && state_->circuit_loaded) send_command("remcirc");
  if (usable) send_command("destroy all");
  release();
}

void Session::release() {
  std::lock_guard<std::mutex> lock(instance_mutex);
  State::current = nullptr;
  instance_alive = false;
}

void Session::command(const std::string& line) {
  state_->loaded.push_back(line);
  send(line);
}

void Session::send(const std::string& line) {
  state_->ensure_alive();
  state_->note("> " + line);
  state_->arm();
  int status = send_command(line);

  std::lock_guard<std::mutex> lock(state_->mutex);
  if (state_->failure) throw SpiceError("'" + line + "' failed, " + *state_->failure);
  if (state_->exited) throw SpiceError("ngspice exited during '" + line + "'");
  if (status != 0) throw SpiceError("ngspice rejected '" + line + "'");
}

void Session::load_osdi(const std::string& path) {
  struct stat info {};
  if (path.empty() || stat(path.c_str(), &info) != 0 || !S_ISREG(info.st_mode))
    throw SpiceError("OSDI library not found: " + path);
  command("osdi " + path);
}

void Session::load_circuit(const std::vector<std::string>& deck) {
  state_->ensure_alive();

  // drop the previous circuit first so repeated loads keep memory flat
  if (state_->circuit_loaded) {
    send_command("remcirc");
    state_->circuit_loaded = false;
  }

  std::vector<std::vector<char>> copies;
  std::vector<char*> lines;
  for (const std::string& line : deck) copies.emplace_back(line.begin(), line.end());
  for (auto& copy : copies) {
    copy.push_back('\0');
    lines.push_back(copy.data());
  }
  lines.push_back(nullptr);

  state_->loaded.push_back("circuit of " + std::to_string(deck.size()) + " lines");
  state_->loaded.insert(state_->loaded.end(), deck.begin(), deck.end());
  state_->note("> circuit of " + std::to_string(deck.size()) + " lines: " + (deck.empty() ? "" : deck.front()));
  state_->arm();
  int status = ngSpice_Circ(lines.data());

  std::lock_guard<std::mutex> lock(state_->mutex);
  if (state_->failure) throw SpiceError("circuit load failed, " + *state_->failure);
  if (state_->exited) throw SpiceError("ngspice exited while loading the circuit");
  if (status != 0) throw SpiceError("ngspice rejected the circuit");
  state_->circuit_loaded = true;
}

void Session::set_parameters(const std::vector<std::pair<std::string, std::string>>& values) {
  bool changed = false;
  for (const auto& [name, value] : values) {
    auto& held = state_->parameters[lower(name)];
    if (held != value) {
      held = value;
      changed = true;
    }
  }
  state_->parameters_pending = state_->parameters_pending || changed;
}

void Session::use_cache(cache::Store* store) { state_->cache = store; }

cache::KeyInputs Session::key_inputs(const std::vector<std::string>& setup, const std::string& analysis,
                                     const std::vector<std::string>& vectors) {
  if (state_->version.empty()) state_->version = version();
  // the circuit a run sees is the deck with the parameters it holds, whatever order they came in
  std::vector<std::string> sent = state_->loaded;
  for (const auto& [name, value] : state_->parameters) sent.push_back("alterparam " + name + "=" + value);
  if (!state_->parameters.empty()) sent.push_back("reset");
  return cache::key_inputs(state_->version, sent, setup, analysis, vectors);
}

Run Session::run(const std::vector<std::string>& setup, const std::string& analysis,
                 const std::vector<std::string>& vectors) {
  if (!state_->cache) return simulate(setup, analysis, vectors);
  const std::string key = key_inputs(setup, analysis, vectors).key();
  if (auto stored = state_->cache->get(key)) {
    Run result;
    for (const std::string& name : vectors) {
      auto found = stored->find(name);
      if (found == stored->end()) {
        result.message = "cache entry " + key + " has no vector " + name;
        return result;
      }
      result.vectors[name] = found->second;
    }
    result.ok = true;
    state_->note("> cached " + key + " " + analysis);
    std::lock_guard<std::mutex> lock(state_->mutex);
    state_->stats.cache_hits++;
    return result;
  }

  Run result = simulate(setup, analysis, vectors);
  if (result.ok) {
    std::string log;
    {
      std::lock_guard<std::mutex> lock(state_->mutex);
      for (const std::string& line : state_->captured) log += line + "\n";
    }
    state_->cache->put(key, result.vectors, log);
  }
  return result;
}

Run Session::simulate(const std::vector<std::string>& setup, const std::string& analysis,
                      const std::vector<std::string>& vectors) {
  if (state_->parameters_pending) {
    for (const auto& [name, value] : state_->parameters) send("alterparam " + name + "=" + value);
    send("reset");
    state_->parameters_pending = false;
  }
  for (const std::string& line : setup) send(line);
  state_->ensure_alive();

  // analysis in the background thread
  state_->arm();
  {
    std::lock_guard<std::mutex> lock(state_->mutex);
    state_->background_done = false;
  }
  state_->note("> bg_" + analysis);
  // the caller's thread only waits during the run, so the process's CPU time is ngspice's
  const double start = process_cpu_seconds();

  // ngspice's background thread reads the command after ngSpice_Command returns, so the text must
  // outlive the run
  std::vector<char> background(analysis.begin(), analysis.end());
  background.insert(background.begin(), {'b', 'g', '_'});
  background.push_back('\0');
  int status = ngSpice_Command(background.data());

  Run result;
  {
    std::unique_lock<std::mutex> lock(state_->mutex);
    if (status != 0) state_->background_done = true;
    // a quit in the background thread reports its exit only after the thread has ended
    state_->changed.wait(lock, [this] {
      return state_->exited || state_->over_limit || (state_->background_done && !state_->exit_pending);
    });
    if (state_->over_limit && !state_->exited && !state_->background_done) {
      lock.unlock();
      ngSpice_Command(const_cast<char*>("bg_halt"));
      lock.lock();
      state_->changed.wait(lock, [this] { return state_->exited || state_->background_done; });
      if (!state_->failure) state_->failure = state_->limit_reason;
    }
    state_->stats.runs++;
    state_->stats.spice_seconds += process_cpu_seconds() - start;
    if (state_->exited) {
      result.message = "ngspice exited during '" + analysis + "'";
      if (state_->failure) result.message += ", " + *state_->failure;
      return result;
    }
    if (state_->failure) result.message = *state_->failure;
    else if (status != 0) result.message = "ngspice rejected '" + analysis + "'";
  }

  // read back from the current plot
  if (result.message.empty()) {
    std::vector<std::string> in_plot;
    char** all = ngSpice_AllVecs(ngSpice_CurPlot());
    for (int index = 0; all && all[index]; ++index) in_plot.push_back(all[index]);

    std::vector<std::pair<std::string, std::string>> wanted;
    for (const std::string& name : vectors) {
      if (name != "*") wanted.emplace_back(name, stored_name(name));
      else for (const std::string& stored : in_plot) wanted.emplace_back(stored, stored);
    }

    long length = -1;
    for (const auto& [key, name] : wanted) {
      // ngGet_Vec_Info falls back to the constants plot, so a node named c would read 2.998e8
      bool present = std::any_of(in_plot.begin(), in_plot.end(), [&](const std::string& stored) {
        return lower(stored) == lower(name);
      });
      std::vector<char> text(name.begin(), name.end());
      text.push_back('\0');
      // ngGet_Vec_Info returns one static record, so copy the data before the next call
      pvector_info info = present ? ngGet_Vec_Info(text.data()) : nullptr;
      if (!info) {
        result.message = "vector " + key + " is missing";
        break;
      }
      if (!info->v_realdata && info->v_length > 0) {
        result.message = "vector " + key + " is complex";
        break;
      }
      std::vector<double> values;
      if (info->v_length > 0) values.assign(info->v_realdata, info->v_realdata + info->v_length);
      if (auto problem = check_vector(key, values)) {
        result.message = *problem;
        break;
      }
      if (length < 0) length = info->v_length;
      result.vectors[key] = std::move(values);
    }
    if (result.message.empty() && length > 0) state_->stats.points += length;
  }

  // free the plots so hundreds of runs keep memory flat
  send_command("destroy all");

  result.ok = result.message.empty();
  if (!result.ok) result.vectors.clear();
  return result;
}

bool Session::exited() const {
  std::lock_guard<std::mutex> lock(state_->mutex);
  return state_->exited;
}

std::string Session::version() {
  send("version -s");
  std::lock_guard<std::mutex> lock(state_->mutex);
  for (const std::string& line : state_->captured) {
    std::size_t at = line.find("ngspice-");
    if (at == std::string::npos) continue;
    std::size_t end = line.find_first_of(" \t\r\n", at);
    return line.substr(at, end == std::string::npos ? std::string::npos : end - at);
  }
  throw SpiceError("ngspice printed no version");
}

const SessionStats& Session::stats() const { return state_->stats; }

void Session::on_status(std::function<void(const std::string&)> handler) {
  std::lock_guard<std::mutex> lock(state_->mutex);
  state_->status = std::move(handler);
}

std::vector<std::string> Session::log_tail(std::size_t lines) const {
  std::lock_guard<std::mutex> lock(state_->mutex);
  std::size_t count = std::min(lines, state_->tail.size());
  return std::vector<std::string>(state_->tail.end() - static_cast<long>(count), state_->tail.end());
}

}  // namespace crossrun::spice
