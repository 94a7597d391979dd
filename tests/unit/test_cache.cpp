#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <set>
#include <thread>

#include <gtest/gtest.h>

#include "cache/cache.hpp"
#include "characterise/bench.hpp"
#include "characterise/simulate.hpp"
#include "test_support.hpp"

using namespace crossrun;
namespace fs = std::filesystem;

namespace {

const std::string some_key(char fill) { return std::string(64, fill); }

cache::Vectors sample(double offset, std::size_t length = 5) {
  cache::Vectors vectors;
  for (std::size_t k = 0; k < length; ++k) {
    vectors["time"].push_back(1e-12 * k);
    vectors["v(qn)"].push_back(offset + 0.1 * k);
  }
  return vectors;
}

std::size_t vec_files(const std::string& folder) {
  std::size_t count = 0;
  for (const auto& item : fs::recursive_directory_iterator(folder)) count += item.path().extension() == ".vec";
  return count;
}

}  // namespace

// digest

TEST(Cache, Sha256OfKnownText) {
  EXPECT_EQ(cache::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(cache::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(Cache, FileDigestFollowsTheBytes) {
  const std::string folder = cases::run_folder("cache-digest");
  fs::create_directories(folder);
  const std::string path = folder + "/card.pm";
  std::ofstream(path) << "abc";
  EXPECT_EQ(cache::file_sha256(path), cache::sha256_hex("abc"));
  std::this_thread::sleep_for(std::chrono::milliseconds(10));
  std::ofstream(path) << "abd";
  EXPECT_EQ(cache::file_sha256(path), cache::sha256_hex("abd"));
  EXPECT_THROW(cache::file_sha256(folder + "/missing.pm"), std::runtime_error);
  fs::remove_all(folder);
}

TEST(Cache, NamedFilesOfDeckAndCommands) {
  EXPECT_EQ(cache::named_files(".include \"/a/7nm_TT.pm\""), std::vector<std::string>{"/a/7nm_TT.pm"});
  EXPECT_EQ(cache::named_files(".INC /a/b.pm"), std::vector<std::string>{"/a/b.pm"});
  EXPECT_EQ(cache::named_files("osdi /a/bsimcmg.osdi"), std::vector<std::string>{"/a/bsimcmg.osdi"});
  EXPECT_TRUE(cache::named_files("alter cload = 1e-15").empty());
  EXPECT_TRUE(cache::named_files(".include").empty());
}

// stored form

TEST(Cache, EncodeDecodeRoundTrip) {
  auto vectors = sample(0.25, 1000);
  EXPECT_EQ(cache::decode(cache::encode(vectors)), vectors);
}

TEST(Cache, GarbledOrCutEntryFails) {
  std::string bytes = cache::encode(sample(0.5));
  EXPECT_THROW(cache::decode(bytes.substr(0, bytes.size() - 3)), std::runtime_error);
  std::string flipped = bytes;
  flipped[12] ^= 0x55;
  EXPECT_THROW(cache::decode(flipped), std::runtime_error);
  EXPECT_THROW(cache::decode(""), std::runtime_error);
}

TEST(Cache, PutGetAndMiss) {
  const std::string folder = cases::run_folder("cache-store");
  cache::Store store(folder, 10);
  EXPECT_FALSE(store.get(some_key('a')));
  store.put(some_key('a'), sample(1), "log line\n");
  auto found = store.get(some_key('a'));
  ASSERT_TRUE(found);
  EXPECT_EQ(*found, sample(1));
  EXPECT_EQ(store.entries(), 1u);
  EXPECT_TRUE(fs::exists(folder + "/aa/" + some_key('a') + ".log"));
  EXPECT_THROW(store.get("not-a-key"), std::runtime_error);
  fs::remove_all(folder);
}

TEST(Cache, GarbledStoredEntryFailsLoudly) {
  const std::string folder = cases::run_folder("cache-garbled");
  cache::Store store(folder, 10);
  store.put(some_key('b'), sample(1), "");
  std::ofstream(folder + "/bb/" + some_key('b') + ".vec", std::ios::binary | std::ios::trunc) << "garbage";
  EXPECT_THROW(store.get(some_key('b')), std::runtime_error);
  fs::remove_all(folder);
}

// The least recently used entry goes first: A is read after B was written, so B is the oldest.
TEST(Cache, CapEvictsTheLeastRecentlyUsed) {
  const std::string folder = cases::run_folder("cache-evict");
  cache::Store store(folder, 2);
  const auto now = fs::file_time_type::clock::now();
  store.put(some_key('a'), sample(1), "");
  fs::last_write_time(folder + "/aa/" + some_key('a') + ".vec", now - std::chrono::hours(3));
  store.put(some_key('b'), sample(2), "");
  fs::last_write_time(folder + "/bb/" + some_key('b') + ".vec", now - std::chrono::hours(2));
  ASSERT_TRUE(store.get(some_key('a')));
  store.put(some_key('c'), sample(3), "");

  EXPECT_EQ(store.evict(), 1u);
  EXPECT_TRUE(store.get(some_key('a')));
  EXPECT_FALSE(store.get(some_key('b')));
  EXPECT_FALSE(fs::exists(folder + "/bb/" + some_key('b') + ".log"));
  EXPECT_TRUE(store.get(some_key('c')));
  EXPECT_EQ(store.evict(), 0u);
  fs::remove_all(folder);
}

TEST(Cache, CapOfZeroFails) { EXPECT_THROW(cache::Store(cases::run_folder("cache-zero"), 0), std::runtime_error); }

// A writer killed at any moment leaves either the whole entry or none.
TEST(Cache, KilledWriterLeavesNoTornEntry) {
  const std::string folder = cases::run_folder("cache-killed");
  const auto big = sample(0.125, 2000000);
  for (int delay_us : {0, 2000, 20000, 60000, 150000}) {
    fs::remove_all(folder);
    cache::Store store(folder, 10);
    pid_t child = fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
      cache::Store writer(folder, 10);
      writer.put(some_key('d'), big, "");
      _exit(0);
    }
    std::this_thread::sleep_for(std::chrono::microseconds(delay_us));
    kill(child, SIGKILL);
    waitpid(child, nullptr, 0);
    std::optional<cache::Vectors> found;
    ASSERT_NO_THROW(found = store.get(some_key('d'))) << "after " << delay_us << " us";
    if (found) {
      EXPECT_EQ(*found, big);
    }
  }
  fs::remove_all(folder);
}

TEST(Cache, FolderFromTheEnvironment) {
  const char* saved_cache = std::getenv("CROSSRUN_CACHE");
  const char* saved_home = std::getenv("HOME");
  const std::string keep_cache = saved_cache ? saved_cache : "", keep_home = saved_home ? saved_home : "";
  const std::string folder = cases::run_folder("cache-env");

  setenv("CROSSRUN_CACHE", folder.c_str(), 1);
  EXPECT_EQ(cache::Store::from_environment().folder(), folder);
  unsetenv("CROSSRUN_CACHE");
  setenv("HOME", folder.c_str(), 1);
  EXPECT_EQ(cache::Store::from_environment().folder(), folder + "/.cache/crossrun");
  unsetenv("HOME");
  EXPECT_THROW(cache::Store::from_environment(), std::runtime_error);
  setenv("CROSSRUN_CACHE", folder.c_str(), 1);
  setenv("CROSSRUN_CACHE_ENTRIES", "ten", 1);
  EXPECT_THROW(cache::Store::from_environment(), std::runtime_error);
  unsetenv("CROSSRUN_CACHE_ENTRIES");

  if (saved_cache) {
    setenv("CROSSRUN_CACHE", keep_cache.c_str(), 1);
  } else {
    unsetenv("CROSSRUN_CACHE");
  }
  if (saved_home) setenv("HOME", keep_home.c_str(), 1);
  fs::remove_all(folder);
}

// keys of real runs

TEST(CacheKey, LoadAndModelBytesEnterTheKey) {
  auto setup = cases::case_setup("energy_inverter.sp", "ENERGY_INV");
  const std::string folder = cases::run_folder("cache-key");
  characterise::Bench bench(setup, "key", {"A"}, {"Y"}, folder);
  auto& session = bench.session();
  const std::string tran = "tran 1e-12 1e-10";
  auto small = session.key_inputs({"alter cload = 7.2e-16"}, tran, {"time"});
  auto large = session.key_inputs({"alter cload = 4.608e-14"}, tran, {"time"});
  EXPECT_NE(small.key(), large.key());
  EXPECT_NE(small.key(), session.key_inputs({"alter cload = 7.2e-16"}, "tran 1e-12 2e-10", {"time"}).key());
  EXPECT_EQ(small.key(), session.key_inputs({"alter cload = 7.2e-16"}, tran, {"time"}).key());
  EXPECT_TRUE(small.names_file(setup.config.models, cache::file_sha256(setup.config.models)));
  EXPECT_TRUE(small.names_file(setup.config.osdi, cache::file_sha256(setup.config.osdi)));
  EXPECT_FALSE(small.names_file(setup.config.models, cache::sha256_hex("")));
  fs::remove_all(folder);
}

// The initial conditions a run restarts from enter its key by their values, whatever the order or
// history of the alterparam commands that set them.
TEST(CacheKey, HeldValuesEnterTheKey) {
  auto setup = cases::case_setup("energy_inverter.sp", "ENERGY_INV");
  characterise::Bench bench(setup, "key", {"A"}, {"Y"}, cases::run_folder("cache-held"));
  auto& session = bench.session();
  auto key = [&] { return session.key_inputs({"alter cload = 7.2e-16"}, "tran 1e-12 1e-10", {"time"}).key(); };
  const std::string before = key();
  session.set_parameters({{"held0", "0.7"}, {"other", "1"}});
  const std::string high = key();
  EXPECT_NE(high, before);
  session.set_parameters({{"other", "1"}, {"held0", "0.7"}});
  EXPECT_EQ(key(), high);
  session.set_parameters({{"held0", "0"}});
  const std::string low = key();
  EXPECT_NE(low, high);
  session.set_parameters({{"held0", "0.7"}});
  EXPECT_EQ(key(), high);
}

// Every point of a 2x2 sweep has its own entries, and a warm sweep gives the same tables from them.
TEST(CacheKey, ColdAndWarmSweepsAgree) {
  const std::string store_folder = cases::run_folder("cache-sweep");
  auto env = characterise::environment();
  auto setup = characterise::make_setup(env, characterise::reference_config(env, "asap7", "tt"), "DFFHQNx1");
  setup.cache = std::make_shared<cache::Store>(store_folder, 1000);
  characterise::Sweep sweep{{5, 10}, {0.72, 1.44}};

  auto cold = characterise::simulate_cell(setup, "clk_q_rise", cases::run_folder("cache-sweep-cold"), sweep);
  const std::size_t stored = vec_files(store_folder);
  auto warm = characterise::simulate_cell(setup, "clk_q_rise", cases::run_folder("cache-sweep-warm"), sweep);

  ASSERT_TRUE(cold.failures.empty());
  EXPECT_EQ(cold.cache_hits, 0);
  EXPECT_GE(stored, 4u);
  EXPECT_EQ(static_cast<long>(stored), cold.runs);
  EXPECT_EQ(warm.runs, 0);
  EXPECT_EQ(warm.cache_hits, cold.runs);
  EXPECT_EQ(vec_files(store_folder), stored);
  ASSERT_EQ(cold.entries.size(), warm.entries.size());
  std::set<double> delays;
  for (std::size_t k = 0; k < cold.entries.size(); ++k) {
    EXPECT_EQ(cold.entries[k].values, warm.entries[k].values) << cold.entries[k].kind;
    if (cold.entries[k].kind == "cell_rise") delays.insert(cold.entries[k].values.begin(), cold.entries[k].values.end());
  }
  EXPECT_EQ(delays.size(), 4u);
  fs::remove_all(store_folder);
  fs::remove_all(cases::run_folder("cache-sweep-cold"));
  fs::remove_all(cases::run_folder("cache-sweep-warm"));
}
