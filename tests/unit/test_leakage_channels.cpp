#include <cctype>
#include <cmath>
#include <cstdio>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/writer.hpp"
#include "measure/measure.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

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

// element lines of the cell's own subcircuit, lower case
std::vector<std::vector<std::string>> own_elements(const netlist::PreparedCell& cell) {
  std::vector<std::vector<std::string>> body;
  for (const auto& line : cell.lines) {
    auto tokens = tokens_of(line);
    if (tokens.empty()) continue;
    if (tokens[0] == ".ends") break;
    if (tokens[0] != ".subckt") body.push_back(tokens);
  }
  return body;
}

// The source probes that make_setup puts on the output stage sit between a finger and VSS, so their
// inner nets count as VSS too.
std::set<std::string> vss_nets(const std::vector<std::vector<std::string>>& body) {
  std::set<std::string> rail = {"vss"};
  for (const auto& tokens : body)
    if (tokens[0][0] == 'v' && tokens.size() >= 4 && std::stod(tokens[3]) == 0 && (rail.count(tokens[1]) || rail.count(tokens[2])))
      rail.insert({tokens[1], tokens[2]});
  return rail;
}

// Every nmos of the cell's own subcircuit with its drain or source on VSS, as ngspice names it.
std::vector<std::string> nmos_on_vss(const netlist::PreparedCell& cell) {
  const auto body = own_elements(cell);
  const auto rail = vss_nets(body);

  std::vector<std::string> devices;
  for (const auto& tokens : body)
    if (tokens[0][0] == 'n' && tokens.size() >= 6 && tokens[5].rfind("nmos", 0) == 0 &&
        (rail.count(tokens[1]) || rail.count(tokens[3])))
      devices.push_back("n.xdut." + tokens[0]);
  return devices;
}

struct Transistor {
  std::string device;   // as ngspice names it, e.g. n.xdut.nm0
  bool pmos = false;
  std::string drain, gate, source, body;
};

// every transistor of the cell's own subcircuit with any terminal on VSS
std::vector<Transistor> transistors_on_vss(const netlist::PreparedCell& cell, const std::set<std::string>& rail) {
  std::vector<Transistor> found;
  for (const auto& tokens : own_elements(cell)) {
    if (tokens[0][0] != 'n' || tokens.size() < 6) continue;
    const bool pmos = tokens[5].rfind("pmos", 0) == 0;
    if (!pmos && tokens[5].rfind("nmos", 0) != 0) continue;
    Transistor transistor{"n.xdut." + tokens[0], pmos, tokens[1], tokens[2], tokens[3], tokens[4]};
    if (rail.count(transistor.drain) || rail.count(transistor.gate) || rail.count(transistor.source) ||
        rail.count(transistor.body))
      found.push_back(transistor);
  }
  return found;
}

// BSIM-CMG's operating-point outputs for the currents it stamps between terminals. idsgen, iii,
// ijsb and ijdb read exactly zero here (iimod = 0 and no junction area), so they are not saved.
const std::vector<std::string> model_currents = {"ids", "igidl", "igisl", "igs",   "igcs",
                                                 "igd", "igcd",  "igbinv", "igbacc"};

// DFFHQNx1 at tt held with CLK and D low and QN high, as the leakage job holds it. A rerun with the
// same sources, load and step finds the conditioned nets still in the session.
struct HeldFlop {
  static constexpr double hold_time = 20e-6;

  explicit HeldFlop(const std::string& folder)
      : setup(make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DFFHQNx1")),
        cell(read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)))),
        bench(std::make_unique<Bench>(setup, "leakage", cell.inputs, std::vector<std::string>{cell.output},
                                      cases::run_folder(folder))) {
    const Levels state = {{"CLK", false}, {"D", false}, {"QN", true}};
    hold = bench->hold(state_sequence(cell, state), hold_time);
  }

  std::vector<std::string> source_commands() const {
    std::vector<std::string> commands;
    for (const auto& pin : cell.inputs) commands.push_back("alter @vin_" + lower(pin) + "[pwl] = [ 0 0 1 0 ]");
    commands.push_back("alter cload = " + deck_number(Bench::hold_load));
    return commands;
  }

  std::string tran() const {
    const std::string step = deck_number(hold_time / Bench::hold_steps * setup.config.max_step_scale);
    return "tran " + step + " " + deck_number(hold_time) + " 0 " + step;
  }

  Setup setup;
  SequentialCell cell;
  std::unique_ptr<Bench> bench;
  LeakageResult hold;
};

}  // namespace

// One held state of DFFHQNx1 at tt, run again with the channel current of every nmos on VSS saved.
// Over the second half of the hold their sum must carry what the VSS probe reads.
TEST(LeakageChannels, FlipFlopVssProbeMatchesChannelSum) {
  HeldFlop held("leakage-channels");
  const auto& setup = held.setup;
  const auto& cell = held.cell;
  auto& bench = *held.bench;
  const auto& hold = held.hold;
  ASSERT_TRUE(hold.ok) << hold.message;

  // M0, M1, M2, M5, M6, M9, M10 and M11 of the kit's netlist
  const auto devices = nmos_on_vss(setup.cell);
  ASSERT_EQ(devices.size(), 8u);

  // the same sources, load and step as the hold, which left the conditioned nets in the session
  auto commands = held.source_commands();
  std::string save = "save all";
  std::vector<std::string> vectors = {"time", "i(vprobe_vss)"};
  for (const auto& device : devices) {
    save += " @" + device + "[ids]";
    vectors.push_back("@" + device + "[ids]");
  }
  commands.push_back(save);
  auto run = bench.session().run(commands, held.tran(), vectors);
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

// The same held state, with the VSS probe against every current that BSIM-CMG sends into VSS: the
// channel, GIDL and GISL out through the body, and gate tunnelling.
TEST(LeakageChannels, FlipFlopVssProbeMatchesDeviceCurrents) {
  HeldFlop held("leakage-devices");
  const auto& setup = held.setup;
  const auto& cell = held.cell;
  auto& bench = *held.bench;
  ASSERT_TRUE(held.hold.ok) << held.hold.message;

  // the twelve nmos, whose bodies are all on VSS
  const auto rail = vss_nets(own_elements(setup.cell));
  const auto transistors = transistors_on_vss(setup.cell, rail);
  ASSERT_EQ(transistors.size(), 12u);

  // rerun with the model's currents and the drain and source nets saved
  auto commands = held.source_commands();
  commands.push_back("save all");
  std::vector<std::string> vectors = {"time", "i(vprobe_vss)"};
  std::set<std::string> nets;
  for (const auto& transistor : transistors) {
    // One save line holding every device lost vectors without a message, so each device gets its own.
    std::string save = "save";
    for (const auto& name : model_currents) {
      save += " @" + transistor.device + "[" + name + "]";
      vectors.push_back("@" + transistor.device + "[" + name + "]");
    }
    commands.push_back(save);
    for (const auto& net : {transistor.drain, transistor.source})
      if (!rail.count(net) && nets.insert(net).second) vectors.push_back("v(xdut." + net + ")");
  }
  auto run = bench.session().run(commands, held.tran(), vectors);
  ASSERT_TRUE(run.ok) << run.message;

  const auto& time = run.vectors.at("time");
  measure::Samples probe = run.vectors.at("i(vprobe_vss)");
  for (auto& value : probe) value = -value;

  auto voltage = [&](const std::string& net, std::size_t k) {
    return rail.count(net) ? 0.0 : run.vectors.at("v(xdut." + net + ")")[k];
  };
  auto into_vss = [&](const std::string& from, const std::string& to, double current) {
    return current * (static_cast<double>(rail.count(to)) - static_cast<double>(rail.count(from)));
  };

  // Each current is a branch from one terminal to another, and only a branch with one end on VSS
  // moves current into it. ids and the gate currents igs, igcs, igd and igcd are given in the
  // model's own frame, whose drain is the higher terminal of an nmos and the lower of a pmos, while
  // igidl and igisl belong to the drain and source as drawn. Every value carries the device's sign,
  // so a positive one runs from the first terminal of its branch to the second.
  measure::Samples channel(time.size(), 0.0), body(time.size(), 0.0), gate(time.size(), 0.0);
  for (const auto& transistor : transistors) {
    auto model = [&](const std::string& name) -> const measure::Samples& {
      return run.vectors.at("@" + transistor.device + "[" + name + "]");
    };
    const auto &ids = model("ids"), &igidl = model("igidl"), &igisl = model("igisl");
    const auto &igs = model("igs"), &igcs = model("igcs"), &igd = model("igd"), &igcd = model("igcd");
    const auto &igbinv = model("igbinv"), &igbacc = model("igbacc");
    for (std::size_t k = 0; k < time.size(); ++k) {
      const double drawn = voltage(transistor.drain, k) - voltage(transistor.source, k);
      const bool forward = transistor.pmos ? drawn <= 0 : drawn >= 0;
      const std::string& drain = forward ? transistor.drain : transistor.source;
      const std::string& source = forward ? transistor.source : transistor.drain;

      channel[k] += into_vss(drain, source, ids[k]);
      body[k] += into_vss(transistor.drain, transistor.body, igidl[k]) +
                 into_vss(transistor.source, transistor.body, igisl[k]);
      gate[k] += into_vss(transistor.gate, source, igs[k] + igcs[k]) +
                 into_vss(transistor.gate, drain, igd[k] + igcd[k]) +
                 into_vss(transistor.gate, transistor.body, igbinv[k] + igbacc[k]);
    }
  }

  const double probe_mean = measure::hold_reading(time, probe).mean;
  const double channel_mean = measure::hold_reading(time, channel).mean;
  const double body_mean = measure::hold_reading(time, body).mean;
  const double gate_mean = measure::hold_reading(time, gate).mean;
  const double sum = channel_mean + body_mean + gate_mean;
  std::printf("VSS probe %.3f pA, device currents %.3f pA (channel %.3f pA, body %.3f pA, gate %.3f pA), "
              "gap %+.4f %%\n",
              probe_mean * 1e12, sum * 1e12, channel_mean * 1e12, body_mean * 1e12, gate_mean * 1e12,
              100 * (sum - probe_mean) / probe_mean);
  EXPECT_NEAR(sum, probe_mean, 0.01 * probe_mean);
}
