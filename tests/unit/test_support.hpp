#pragma once
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/config.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"

namespace crossrun::cases {

// A tt setup for a test cell written in tests/cases.
inline characterise::Setup case_setup(const std::string& netlist_file, const std::string& cell,
                                      const std::string& skeleton_file = "") {
  characterise::Setup setup;
  setup.env = characterise::environment();
  setup.config = characterise::reference_config(setup.env, "asap7", "tt");
  setup.header = liberty::read_kit_header(liberty::kit_header_path(setup.env.flow_home, "asap7", "tt"));
  setup.cell = netlist::prepare_cell(setup.env.source_dir + "/tests/cases/" + netlist_file, cell);
  if (!skeleton_file.empty()) setup.skeleton_path = setup.env.source_dir + "/tests/cases/" + skeleton_file;
  return setup;
}

// Folders handed out by run_folder are removed once the program's tests have run, and kept for a
// look when any of them failed.
class RunFolders : public ::testing::Environment {
 public:
  void add(const std::filesystem::path& path) {
    std::lock_guard<std::mutex> lock(mutex_);
    paths_.insert(path);
  }

  void TearDown() override {
    if (!::testing::UnitTest::GetInstance()->Passed()) return;
    std::lock_guard<std::mutex> lock(mutex_);
    std::error_code ignored;
    for (const auto& path : paths_) std::filesystem::remove_all(path, ignored);
    paths_.clear();
  }

 private:
  std::mutex mutex_;
  std::set<std::filesystem::path> paths_;
};

// gtest owns and deletes the environment, and registration must happen before RUN_ALL_TESTS
inline RunFolders* const run_folders = static_cast<RunFolders*>(::testing::AddGlobalTestEnvironment(new RunFolders));

// one folder per process, because ctest runs the cases of one suite side by side
inline std::string run_folder(const std::string& name) {
  auto path = std::filesystem::temp_directory_path() / ("crossrun-test-" + name + "-" + std::to_string(::getpid()));
  std::filesystem::remove_all(path);
  run_folders->add(path);
  return path.string();
}

// a deck from tests/cases with each placeholder replaced
inline std::vector<std::string> case_deck(const std::string& name, const std::map<std::string, std::string>& fills) {
  const std::string path = crossrun::characterise::source_folder() + "/tests/cases/" + name;
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::vector<std::string> deck;
  for (std::string line; std::getline(file, line);) {
    for (const auto& [placeholder, text] : fills) {
      for (auto at = line.find(placeholder); at != std::string::npos; at = line.find(placeholder, at + text.size()))
        line.replace(at, placeholder.size(), text);
    }
    deck.push_back(line);
  }
  return deck;
}

// The cell of the committed Liberty of `cell` (its short name) at `corner`.
inline liberty::Group committed_cell(const std::string& corner, const std::string& cell) {
  const auto library =
      liberty::parse_file(crossrun::characterise::source_folder() + "/liberty/asap7/" + corner + "/" + cell + ".lib");
  for (const auto* group : library.children("cell")) return *group;
  throw std::runtime_error("no cell in the committed " + corner + " " + cell);
}

}  // namespace crossrun::cases
