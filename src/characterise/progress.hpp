#pragma once
#include <cstddef>
#include <mutex>
#include <ostream>
#include <string>

namespace crossrun::characterise {

// True when standard error is a terminal.
bool stderr_is_terminal();

// Columns of the terminal on standard error, or 0 when it is no terminal or does not tell.
std::size_t stderr_columns();

// One progress line for a simulation job. On a terminal it is rewritten in place with ngspice's
// status text, otherwise a whole line is written at every tenth of the points. status() comes from
// ngspice's background thread, so every member takes the lock.
class Progress {
 public:
  Progress(std::string job, std::size_t total_points, std::ostream& out, bool terminal,
           std::size_t columns = 0);
  ~Progress();
  Progress(const Progress&) = delete;
  Progress& operator=(const Progress&) = delete;

  void begin(const std::string& point);
  void status(const std::string& ngspice_text);
  void end(bool ok);   // throws std::logic_error past the last point
  void finish();

  std::size_t done() const;     // failed points included
  std::size_t failed() const;

 private:
  std::string line(bool with_status) const;
  void rewrite();

  mutable std::mutex mutex_;
  const std::string job_;
  const std::size_t total_;
  std::ostream& out_;
  const bool terminal_;
  const std::size_t columns_;
  std::size_t done_ = 0;
  std::size_t failed_ = 0;
  std::string point_;
  std::string status_;
  std::size_t tenths_written_ = 0;   // tenths of the total reached by the last whole line
  bool written_ = false;             // a whole line shows the current count
  bool closed_ = false;
};

}  // namespace crossrun::characterise
