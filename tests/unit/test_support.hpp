#pragma once
#include <unistd.h>

#include <filesystem>
#include <string>

#include "characterise/config.hpp"
#include "liberty/header.hpp"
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

// one folder per process, because ctest runs the cases of one suite side by side
inline std::string run_folder(const std::string& name) {
  auto path = std::filesystem::temp_directory_path() / ("crossrun-test-" + name + "-" + std::to_string(::getpid()));
  std::filesystem::remove_all(path);
  return path.string();
}

}  // namespace crossrun::cases
