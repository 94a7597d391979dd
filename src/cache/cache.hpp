#pragma once
#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace crossrun::cache {

using Vectors = std::map<std::string, std::vector<double>>;

std::string sha256_hex(const std::string& bytes);
std::string file_sha256(const std::string& path);

// What a run's key is made of: the exact text handed to ngspice for the run, and the digest of every
// file that text names (the OSDI library, each .include and .lib).
struct KeyInputs {
  std::string text;
  std::vector<std::pair<std::string, std::string>> files;   // path, SHA-256 of its bytes

  std::string key() const;
  bool names_file(const std::string& path, const std::string& digest) const;
};

// `loaded` is every command and circuit line sent before the run, in order.
KeyInputs key_inputs(const std::string& version, const std::vector<std::string>& loaded,
                     const std::vector<std::string>& setup, const std::string& analysis,
                     const std::vector<std::string>& vectors);

// the paths that ngspice reads for a deck or command line, or nothing
std::vector<std::string> named_files(const std::string& line);

// Content-addressed vector sets with the run's log beside them, capped by entry count.
class Store {
 public:
  Store(std::string folder, std::size_t max_entries);

  // CROSSRUN_CACHE, or $HOME/.cache/crossrun; CROSSRUN_CACHE_ENTRIES sets the cap
  static Store from_environment();

  std::optional<Vectors> get(const std::string& key);
  void put(const std::string& key, const Vectors& vectors, const std::string& log);
  std::size_t evict();
  std::size_t entries() const;
  const std::string& folder() const { return folder_; }

  static constexpr std::size_t default_entries = 200000;

 private:
  std::string path(const std::string& key, const std::string& suffix) const;

  std::string folder_;
  std::size_t max_entries_;
  std::size_t puts_ = 0;
};

std::string encode(const Vectors& vectors);
Vectors decode(const std::string& bytes);

}  // namespace crossrun::cache
