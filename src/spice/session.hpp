#pragma once
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "cache/cache.hpp"

namespace crossrun::spice {

// Reason why an ngspice output line fails the point that is running, or nothing when it is harmless.
std::optional<std::string> classify(const std::string& line);

// Reason why a vector read back from ngspice cannot be used (empty, NaN or inf), or nothing.
std::optional<std::string> check_vector(const std::string& name, const std::vector<double>& values);

class SpiceError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Run {
  bool ok = false;
  std::string message;
  std::map<std::string, std::vector<double>> vectors;
};

struct SessionStats {
  long runs = 0;
  long points = 0;            // time points of every transient read back
  double spice_seconds = 0;   // process CPU time spent inside ngspice analyses
  long cache_hits = 0;        // runs answered by the cache instead of ngspice
};

class Session {
 public:
  // A run is halted and fails past this many accepted time points, or past this many in a row
  // shorter than tiny_step. One SDFHx1 hidden run at half the step crept forward by 4e-14 s in 30 s
  // for over an hour. The longest runs of the tables take about 20000 points, and a step shorter
  // than 1 fs comes only for a few points after a breakpoint.
  static constexpr long max_run_points = 200000;
  static constexpr long max_tiny_steps = 2000;
  static constexpr double tiny_step = 1e-15;

  explicit Session(const std::string& log_path = "");
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  void command(const std::string& line);
  void load_osdi(const std::string& path);
  void load_circuit(const std::vector<std::string>& deck);

  // setup commands (alter, alterparam, reset, save) go first; analysis runs in ngspice's background thread
  Run run(const std::vector<std::string>& setup, const std::string& analysis,
          const std::vector<std::string>& vectors);

  // Deck parameters changed with alterparam. The circuit is rebuilt from the deck by reset before
  // the next run that goes to ngspice, which drops every alter, so each run sets its own again.
  void set_parameters(const std::vector<std::pair<std::string, std::string>>& values);

  // Runs that succeed are stored, and a run whose key is stored is answered from it. The key covers
  // everything sent since the session started, so each run must set every source and load it uses.
  void use_cache(cache::Store* store);
  cache::KeyInputs key_inputs(const std::vector<std::string>& setup, const std::string& analysis,
                              const std::vector<std::string>& vectors);

  bool exited() const;
  std::string version();
  const SessionStats& stats() const;
  std::vector<std::string> log_tail(std::size_t lines) const;

  // Hands ngspice's status text ("tran: 34.2%", "--ready--") to the handler. It runs on ngspice's
  // background thread outside the session's locks and returns into ngspice, so it must not throw,
  // and it is set or cleared only between runs. An empty handler stops it.
  void on_status(std::function<void(const std::string&)> handler);

 private:
  struct State;
  std::unique_ptr<State> state_;

  void release();
  void send(const std::string& line);
  Run simulate(const std::vector<std::string>& setup, const std::string& analysis,
               const std::vector<std::string>& vectors);
};

}  // namespace crossrun::spice
