#include "characterise/progress.hpp"

#include <sys/ioctl.h>
#include <unistd.h>

#include <stdexcept>
#include <utility>

namespace crossrun::characterise {

namespace {

// a line break or carriage return inside a text would break the line rewritten in place
std::string one_line(std::string text) {
  for (char& c : text)
    if (static_cast<unsigned char>(c) < 0x20) c = ' ';
  return text;
}

}  // namespace

bool stderr_is_terminal() { return ::isatty(STDERR_FILENO) == 1; }

std::size_t stderr_columns() {
  winsize size{};
  if (::ioctl(STDERR_FILENO, TIOCGWINSZ, &size) != 0) return 0;
  return size.ws_col;
}

Progress::Progress(std::string job, std::size_t total_points, std::ostream& out, bool terminal,
                   std::size_t columns)
    : job_(std::move(job)), total_(total_points), out_(out), terminal_(terminal), columns_(columns) {}

Progress::~Progress() {
  try {
    finish();
  } catch (...) {
  }
}

void Progress::begin(const std::string& point) {
  std::lock_guard<std::mutex> lock(mutex_);
  point_ = one_line(point);
  status_.clear();
  if (terminal_ && !closed_) rewrite();
}

void Progress::status(const std::string& ngspice_text) {
  std::lock_guard<std::mutex> lock(mutex_);
  status_ = one_line(ngspice_text);
  if (terminal_ && !closed_) rewrite();
}

void Progress::end(bool ok) {
  std::lock_guard<std::mutex> lock(mutex_);
  if (done_ >= total_)
    throw std::logic_error(job_ + ": point " + std::to_string(done_ + 1) + " ended, but the job has " +
                           std::to_string(total_));
  ++done_;
  if (!ok) ++failed_;
  status_.clear();
  written_ = false;
  if (closed_) return;

  if (terminal_) {
    rewrite();
    if (done_ == total_) {
      out_ << '\n' << std::flush;
      closed_ = true;
    }
    return;
  }
  const std::size_t tenths = done_ * 10 / total_;
  if (tenths > tenths_written_) {
    out_ << line(false) << '\n' << std::flush;
    tenths_written_ = tenths;
    written_ = true;
  }
}

void Progress::finish() {
  std::lock_guard<std::mutex> lock(mutex_);
  if (closed_) return;
  closed_ = true;
  if (terminal_) {
    rewrite();
    out_ << '\n' << std::flush;
  } else if (!written_) {
    out_ << line(false) << '\n' << std::flush;
  }
}

std::size_t Progress::done() const {
  std::lock_guard<std::mutex> lock(mutex_);
  return done_;
}

std::size_t Progress::failed() const {
  std::lock_guard<std::mutex> lock(mutex_);
  return failed_;
}

// called with mutex_ held
std::string Progress::line(bool with_status) const {
  std::string text = job_ + ": " + std::to_string(done_) + "/" + std::to_string(total_) + " points";
  if (total_ > 0) text += " (" + std::to_string(done_ * 100 / total_) + "%)";
  text += ", " + std::to_string(failed_) + " failed";
  if (!point_.empty()) text += ", at " + point_;
  if (with_status && !status_.empty()) text += ", " + status_;
  if (done_ < total_ && closed_) text += ", stopped";
  return text;
}

// called with mutex_ held
void Progress::rewrite() {
  std::string text = line(true);
  if (columns_ > 0 && text.size() >= columns_) text.resize(columns_ - 1);
  out_ << '\r' << text << "\x1b[K" << std::flush;
}

}  // namespace crossrun::characterise
