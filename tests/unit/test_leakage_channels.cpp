#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "measure/measure.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> tokens_of(const std::string& line) {
  std::istringstream stream(lower(line));
  std::vector<std::string> tokens;
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
}

// Every nmos of the cell's own subcircuit with its drain or source on VSS, as ngspice names it.
// The source probes that make_setup puts on the output stage sit between a finger and VSS, so their
// inner nets count as VSS too.
std::vector<std::string> nmos_on_vss(const netlist::PreparedCell& cell) {
  std::vector<std::vector<std::string>> body;
  for (const auto& line : cell.lines) {
    auto tokens = tokens_of(line);
    if (tokens.empty()) continue;
    if (tokens[0] == ".ends") break;
    if (tokens[0] != ".subckt") body.push_back(tokens);
  }

  std::set<std::string> rail = {"vss"};
  for (const auto& tokens : body)
    if (tokens[0][0] == 'v' && tokens.size() >= 4 && std::stod(tokens[3]) == 0 && (rail.count(tokens[1]) || rail.count(tokens[2])))
      rail.insert({tokens[1], tokens[2]});

  std::vector<std::string> devices;
  for (const auto& tokens : body)
    if (tokens[0][0] == 'n' && tokens.size() >= 6 && tokens[5].rfind("nmos", 0) == 0 &&
        (rail.count(tokens[1]) || rail.count(tokens[3])))
      devices.push_back("n.xdut." + tokens[0]);
  return devices;
}

}  // namespace

// One held state of DFFHQNx1 at tt, run again with the channel current of every nmos on VSS saved.
// Over the second half of the hold their sum must carry what the VSS probe reads.
TEST(LeakageChannels, FlipFlopVssProbeMatchesChannelSum) {
  const auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "tt"), "DFFHQNx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  Bench bench(setup, "leakage", cell.inputs, {cell.output}, cases::run_folder("leakage-channels"));

  const double hold_time = 20e-6;
  const Levels state = {{"CLK", false}, {"D", false}, {"QN", true}};
  const auto hold = bench.hold(state_sequence(cell, state), hold_time);
  ASSERT_TRUE(hold.ok) << hold.message;

  // M0, M1, M2, M5, M6, M9, M10 and M11 of the kit's netlist
  const auto devices = nmos_on_vss(setup.cell);
  ASSERT_EQ(devices.size(), 8u);

  // the same sources, load and step as the hold, which left the conditioned nets in the session
  std::vector<std::string> commands;
  for (const auto& pin : cell.inputs) commands.push_back("alter @vin_" + lower(pin) + "[pwl] = [ 0 0 1 0 ]");
  commands.push_back("alter cload = " + number(Bench::hold_load));
  std::string save = "save all";
  std::vector<std::string> vectors = {"time", "i(vprobe_vss)"};
  for (const auto& device : devices) {
    save += " @" + device + "[ids]";
    vectors.push_back("@" + device + "[ids]");
  }
  commands.push_back(save);
  const std::string step = number(hold_time / Bench::hold_steps * setup.config.max_step_scale);
  auto run = bench.session().run(commands, "tran " + step + " " + number(hold_time) + " 0 " + step, vectors);
  ASSERT_TRUE(run.ok) << run.message;

  // BSIM-CMG gives ids from the higher of drain and source to the lower, which for an nmos on VSS
  // is into VSS whichever terminal sits there
  const auto& time = run.vectors.at("time");
  measure::Samples probe = run.vectors.at("i(vprobe_vss)");
  for (auto& value : probe) value = -value;
  measure::Samples channels(time.size(), 0.0);
  for (const auto& device : devices) {
    const auto& ids = run.vectors.at("@" + device + "[ids]");
    for (std::size_t k = 0; k < time.size(); ++k) channels[k] += ids[k];
  }

  const double probe_mean = measure::hold_reading(time, probe).mean;
  const double channel_mean = measure::hold_reading(time, channels).mean;
  std::printf("VSS probe %.3f pA, channel sum %.3f pA, hold's raw VSS side %.3f pA\n", probe_mean * 1e12,
              channel_mean * 1e12, (hold.supplies.vss.mean + hold.supplies.inputs) * 1e12);
  EXPECT_NEAR(channel_mean, probe_mean, 0.01 * probe_mean);
}
