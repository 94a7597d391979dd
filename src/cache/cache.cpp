#include "cache/cache.hpp"

#include <openssl/evp.h>
#include <sys/stat.h>
#include <unistd.h>
#include <zlib.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <random>
#include <sstream>
#include <stdexcept>

namespace crossrun::cache {

namespace fs = std::filesystem;

namespace {

constexpr char magic[4] = {'C', 'R', 'V', '1'};

std::string read_bytes(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string unquote(std::string word) {
  if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
    return word.substr(1, word.size() - 2);
  return word;
}

template <typename T>
void append(std::string& out, T value) {
  out.append(reinterpret_cast<const char*>(&value), sizeof value);
}

template <typename T>
T take(const std::string& in, std::size_t& at) {
  if (at + sizeof(T) > in.size()) throw std::runtime_error("cache entry is cut short");
  T value;
  std::memcpy(&value, in.data() + at, sizeof value);
  at += sizeof value;
  return value;
}

std::string unique_suffix() {
  static std::atomic<unsigned> counter{0};
  static const unsigned salt = std::random_device{}();
  return ".tmp." + std::to_string(::getpid()) + "." + std::to_string(salt) + "." + std::to_string(counter++);
}

void write_atomically(const std::string& path, const std::string& bytes) {
  const std::string temporary = path + unique_suffix();
  {
    std::ofstream out(temporary, std::ios::binary);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    if (!out) {
      std::error_code ignored;
      fs::remove(temporary, ignored);
      throw std::runtime_error("cannot write " + temporary);
    }
  }
  fs::rename(temporary, path);
}

}  // namespace

std::string sha256_hex(const std::string& bytes) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_Digest(bytes.data(), bytes.size(), digest, &length, EVP_sha256(), nullptr) != 1)
    throw std::runtime_error("SHA-256 failed");
  static const char hex[] = "0123456789abcdef";
  std::string text;
  for (unsigned int k = 0; k < length; ++k) {
    text += hex[digest[k] >> 4];
    text += hex[digest[k] & 15];
  }
  return text;
}

// A job hashes the same model card for every point, so digests are kept per path, size and time.
std::string file_sha256(const std::string& path) {
  struct stat info {};
  if (stat(path.c_str(), &info) != 0) throw std::runtime_error("cannot read " + path);
  static std::mutex mutex;
  static std::map<std::string, std::pair<std::string, std::string>> known;
  const std::string stamp = std::to_string(info.st_size) + ":" + std::to_string(info.st_mtim.tv_sec) + "." +
                            std::to_string(info.st_mtim.tv_nsec);
  {
    std::lock_guard<std::mutex> lock(mutex);
    auto found = known.find(path);
    if (found != known.end() && found->second.first == stamp) return found->second.second;
  }
  std::string digest = sha256_hex(read_bytes(path));
  std::lock_guard<std::mutex> lock(mutex);
  known[path] = {stamp, digest};
  return digest;
}

std::vector<std::string> named_files(const std::string& line) {
  std::istringstream words(line);
  std::string first, second;
  words >> first >> second;
  first = lower(first);
  if (second.empty()) return {};
  if (first == ".include" || first == ".inc" || first == ".lib" || first == "osdi") return {unquote(second)};
  return {};
}

std::string KeyInputs::key() const {
  std::string all = text;
  for (const auto& [path, digest] : files) all += "file " + path + " " + digest + "\n";
  return sha256_hex(all);
}

bool KeyInputs::names_file(const std::string& path, const std::string& digest) const {
  return std::any_of(files.begin(), files.end(),
                     [&](const auto& file) { return file.first == path && file.second == digest; });
}

KeyInputs key_inputs(const std::string& version, const std::vector<std::string>& loaded,
                     const std::vector<std::string>& setup, const std::string& analysis,
                     const std::vector<std::string>& vectors) {
  KeyInputs inputs;
  inputs.text = "version " + version + "\n";
  auto take_line = [&](const std::string& tag, const std::string& line) {
    inputs.text += tag + line + "\n";
    for (const auto& path : named_files(line)) inputs.files.emplace_back(path, file_sha256(path));
  };
  for (const auto& line : loaded) take_line("load ", line);
  for (const auto& line : setup) take_line("setup ", line);
  take_line("analysis ", analysis);
  for (const auto& name : vectors) inputs.text += "vector " + name + "\n";
  return inputs;
}

std::string encode(const Vectors& vectors) {
  std::string raw(magic, sizeof magic);
  append<std::uint32_t>(raw, static_cast<std::uint32_t>(vectors.size()));
  for (const auto& [name, values] : vectors) {
    append<std::uint32_t>(raw, static_cast<std::uint32_t>(name.size()));
    raw += name;
    append<std::uint64_t>(raw, values.size());
    raw.append(reinterpret_cast<const char*>(values.data()), values.size() * sizeof(double));
  }

  uLongf packed_size = compressBound(raw.size());
  std::string packed(packed_size, '\0');
  if (compress2(reinterpret_cast<Bytef*>(packed.data()), &packed_size, reinterpret_cast<const Bytef*>(raw.data()),
                raw.size(), 6) != Z_OK)
    throw std::runtime_error("zlib could not compress a vector set");
  packed.resize(packed_size);
  std::string out;
  append<std::uint64_t>(out, raw.size());
  return out + packed;
}

Vectors decode(const std::string& bytes) {
  std::size_t at = 0;
  const auto raw_size = take<std::uint64_t>(bytes, at);
  if (raw_size > (std::uint64_t(1) << 34)) throw std::runtime_error("cache entry claims an implausible size");
  std::string raw(raw_size, '\0');
  uLongf unpacked = raw_size;
  if (uncompress(reinterpret_cast<Bytef*>(raw.data()), &unpacked, reinterpret_cast<const Bytef*>(bytes.data() + at),
                 bytes.size() - at) != Z_OK ||
      unpacked != raw_size)
    throw std::runtime_error("cache entry does not decompress");

  at = 0;
  if (raw.compare(0, sizeof magic, magic, sizeof magic) != 0) throw std::runtime_error("cache entry has no vector header");
  at = sizeof magic;
  Vectors vectors;
  const auto count = take<std::uint32_t>(raw, at);
  for (std::uint32_t k = 0; k < count; ++k) {
    const auto name_size = take<std::uint32_t>(raw, at);
    if (at + name_size > raw.size()) throw std::runtime_error("cache entry is cut short");
    std::string name = raw.substr(at, name_size);
    at += name_size;
    const auto length = take<std::uint64_t>(raw, at);
    if (length > (raw.size() - at) / sizeof(double)) throw std::runtime_error("cache entry is cut short");
    std::vector<double> values(length);
    std::memcpy(values.data(), raw.data() + at, length * sizeof(double));
    at += length * sizeof(double);
    vectors[name] = std::move(values);
  }
  if (at != raw.size()) throw std::runtime_error("cache entry has trailing bytes");
  return vectors;
}

Store::Store(std::string folder, std::size_t max_entries) : folder_(std::move(folder)), max_entries_(max_entries) {
  if (folder_.empty()) throw std::runtime_error("the cache needs a folder");
  if (max_entries_ == 0) throw std::runtime_error("the cache needs room for at least one entry");
  fs::create_directories(folder_);
}

Store Store::from_environment() {
  std::size_t cap = default_entries;
  if (const char* text = std::getenv("CROSSRUN_CACHE_ENTRIES"); text && *text) {
    char* end = nullptr;
    long long value = std::strtoll(text, &end, 10);
    if (*end || value < 1) throw std::runtime_error(std::string("CROSSRUN_CACHE_ENTRIES is not a positive count: ") + text);
    cap = static_cast<std::size_t>(value);
  }
  if (const char* folder = std::getenv("CROSSRUN_CACHE"); folder && *folder) return Store(folder, cap);
  const char* home = std::getenv("HOME");
  if (!home || !*home) throw std::runtime_error("set CROSSRUN_CACHE or HOME for the run cache");
  return Store(std::string(home) + "/.cache/crossrun", cap);
}

std::string Store::path(const std::string& key, const std::string& suffix) const {
  if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
    throw std::runtime_error("not a cache key: " + key);
  return folder_ + "/" + key.substr(0, 2) + "/" + key + suffix;
}

std::optional<Vectors> Store::get(const std::string& key) {
  const std::string file = path(key, ".vec");
  std::ifstream in(file, std::ios::binary);
  if (!in) return std::nullopt;
  std::ostringstream buffer;
  buffer << in.rdbuf();
  Vectors vectors;
  try {
    vectors = decode(buffer.str());
  } catch (const std::exception& error) {
    throw std::runtime_error(file + ": " + error.what());
  }
  // mark as recently used; another job may have evicted it meanwhile
  std::error_code ignored;
  fs::last_write_time(file, fs::file_time_type::clock::now(), ignored);
  return vectors;
}

void Store::put(const std::string& key, const Vectors& vectors, const std::string& log) {
  const std::string file = path(key, ".vec");
  fs::create_directories(fs::path(file).parent_path());
  write_atomically(path(key, ".log"), log);
  write_atomically(file, encode(vectors));
  if (++puts_ % 500 == 0) evict();
}

std::size_t Store::entries() const {
  std::size_t count = 0;
  for (const auto& item : fs::recursive_directory_iterator(folder_)) {
    if (item.is_regular_file() && item.path().extension() == ".vec") ++count;
  }
  return count;
}

// least recently used first, by the time that get() and put() leave on the file
std::size_t Store::evict() {
  std::vector<std::pair<fs::file_time_type, fs::path>> found;
  std::error_code error;
  for (fs::recursive_directory_iterator item(folder_, error), end; !error && item != end; item.increment(error)) {
    if (!item->is_regular_file() || item->path().extension() != ".vec") continue;
    std::error_code gone;
    auto time = fs::last_write_time(item->path(), gone);
    if (!gone) found.emplace_back(time, item->path());
  }
  if (found.size() <= max_entries_) return 0;
  std::sort(found.begin(), found.end());
  const std::size_t excess = found.size() - max_entries_;
  for (std::size_t k = 0; k < excess; ++k) {
    std::error_code ignored;
    fs::remove(found[k].second, ignored);
    auto log = found[k].second;
    fs::remove(log.replace_extension(".log"), ignored);
  }
  return excess;
}

}  // namespace crossrun::cache
