#include "netlist/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace crossrun::netlist {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> tokens;
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
}

std::string join(const std::vector<std::string>& tokens) {
  std::string line;
  for (const auto& token : tokens) line += (line.empty() ? "" : " ") + token;
  return line;
}

struct Logical {
  std::string text;
  int line;
};

struct Definition {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Logical> body;
  int line = 0;
};

// Reads the kit netlist into logical lines, with comments removed and continuations joined.
std::vector<Logical> read_lines(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open netlist " + path);

  std::vector<Logical> lines;
  std::string raw;
  for (int number = 1; std::getline(file, raw); ++number) {
    // strip $ comments before joining, because a continuation may follow a comment
    if (auto dollar = raw.find('$'); dollar != std::string::npos) raw.erase(dollar);
    auto first = raw.find_first_not_of(" \t\r");
    if (first == std::string::npos || raw[first] == '*') continue;
    raw.erase(0, first);
    while (!raw.empty() && std::isspace(static_cast<unsigned char>(raw.back()))) raw.pop_back();
    if (raw.empty()) continue;

    if (raw[0] == '+') {
      if (lines.empty()) throw std::runtime_error(path + ":" + std::to_string(number) + ": continuation without a line");
      lines.back().text += " " + raw.substr(1);
    } else {
      lines.push_back({raw, number});
    }
  }
  return lines;
}

std::map<std::string, Definition> read_definitions(const std::string& path) {
  std::map<std::string, Definition> definitions;
  Definition* open = nullptr;
  for (const auto& line : read_lines(path)) {
    auto tokens = split(line.text);
    auto keyword = lower(tokens[0]);
    if (keyword == ".subckt") {
      if (open) throw std::runtime_error(path + ":" + std::to_string(open->line) + ": .subckt " + open->name + " has no .ends");
      if (tokens.size() < 2) throw std::runtime_error(path + ":" + std::to_string(line.line) + ": .subckt without a name");
      if (definitions.count(lower(tokens[1])))
        throw std::runtime_error(path + ":" + std::to_string(line.line) + ": .subckt " + tokens[1] + " defined twice");
      auto& definition = definitions[lower(tokens[1])];
      definition = {tokens[1], {tokens.begin() + 2, tokens.end()}, {}, line.line};
      open = &definition;
    } else if (keyword == ".ends") {
      if (!open) throw std::runtime_error(path + ":" + std::to_string(line.line) + ": .ends without .subckt");
      open = nullptr;
    } else if (open) {
      open->body.push_back(line);
    }
  }
  if (open) throw std::runtime_error(path + ":" + std::to_string(open->line) + ": .subckt " + open->name + " has no .ends");
  return definitions;
}

std::string spice_name(std::string name) {
  std::replace(name.begin(), name.end(), '%', '_');
  return name;
}

}  // namespace

std::string kit_netlist_path(const std::string& pdk_root, const std::string& kit) {
  if (kit != "asap7") throw std::invalid_argument("no netlist known for kit " + kit);
  return pdk_root + "/asap7/netlist/asap7sc7p5t_28_R.sp";
}

PreparedCell prepare_cell(const std::string& kit_netlist, const std::string& cell) {
  auto definitions = read_definitions(kit_netlist);
  auto top = definitions.find(lower(cell));
  if (top == definitions.end()) throw std::runtime_error("cell " + cell + " not found in " + kit_netlist);

  PreparedCell prepared;
  prepared.name = top->second.name;
  prepared.ports = top->second.ports;

  // walk the cell and every subcircuit below it, each written once
  std::vector<const Definition*> pending{&top->second};
  std::set<std::string> written{lower(cell)};
  while (!pending.empty()) {
    const Definition& definition = *pending.back();
    pending.pop_back();
    auto where = [&](const Logical& line) { return kit_netlist + ":" + std::to_string(line.line) + ": "; };

    std::vector<std::string> header{".subckt", spice_name(definition.name)};
    for (const auto& port : definition.ports) header.push_back(spice_name(port));
    prepared.lines.push_back(join(header));

    for (const auto& line : definition.body) {
      auto tokens = split(line.text);
      char kind = std::tolower(static_cast<unsigned char>(tokens[0][0]));

      if (kind == 'm') {
        if (tokens.size() < 6) throw std::runtime_error(where(line) + "device " + tokens[0] + " has too few fields");
        // ngspice binds OSDI devices to the N letter, and BSIM-CMG sizes by nfin rather than w
        tokens[0] = "N" + tokens[0];
        tokens.erase(std::remove_if(tokens.begin(), tokens.end(),
                                    [](const std::string& token) { return lower(token).rfind("w=", 0) == 0; }),
                     tokens.end());
        ++prepared.devices;
      } else if (kind == 'x') {
        auto called = definitions.find(lower(tokens.back()));
        if (tokens.size() < 2 || called == definitions.end())
          throw std::runtime_error(where(line) + "subcircuit " + tokens.back() + " called by " + tokens[0] + " not found");
        if (tokens.size() - 2 != called->second.ports.size())
          throw std::runtime_error(where(line) + tokens[0] + " connects " + std::to_string(tokens.size() - 2) +
                                   " nets but " + called->second.name + " has " +
                                   std::to_string(called->second.ports.size()) + " ports");
        if (written.insert(called->first).second) pending.push_back(&called->second);
      }

      for (auto& token : tokens) token = spice_name(token);
      prepared.lines.push_back(join(tokens));
    }
    prepared.lines.push_back(".ends");
  }
  return prepared;
}

std::vector<std::string> probed_instance(const PreparedCell& cell, const std::string& instance,
                                         const std::vector<std::string>& probed) {
  if (instance.empty() || std::tolower(static_cast<unsigned char>(instance[0])) != 'x')
    throw std::invalid_argument("instance " + instance + " must start with x");

  std::vector<std::string> lines;
  std::set<std::string> seen;
  for (const auto& port : probed) {
    if (std::find(cell.ports.begin(), cell.ports.end(), port) == cell.ports.end())
      throw std::invalid_argument(port + " is not a port of " + cell.name);
    if (!seen.insert(port).second) throw std::invalid_argument(port + " is probed twice");
    lines.push_back("vprobe_" + port + " " + port + " " + port + "_dut 0");
  }

  std::vector<std::string> call{instance};
  for (const auto& port : cell.ports) call.push_back(seen.count(port) ? port + "_dut" : port);
  call.push_back(spice_name(cell.name));
  lines.push_back(join(call));
  return lines;
}

std::string probe_current(const std::string& port) { return "i(vprobe_" + port + ")"; }

namespace {

// the device's name inside the cell, from its flattened name n.INSTANCE.NAME
std::string local_device(const OutputFinger& finger, const std::string& instance) {
  const std::string prefix = "n." + lower(instance) + ".";
  if (finger.device.rfind(prefix, 0) != 0 || finger.device.find('.', prefix.size()) != std::string::npos)
    throw std::runtime_error("finger " + finger.device + " does not sit in the cell's own subcircuit");
  return finger.device.substr(prefix.size());
}

}  // namespace

std::string source_probe_current(const OutputFinger& finger, const std::string& instance) {
  return "i(v." + lower(instance) + ".vsc_" + local_device(finger, instance) + ")";
}

PreparedCell with_source_probes(const PreparedCell& cell, std::vector<OutputFinger>& fingers, const std::string& instance) {
  PreparedCell probed = cell;
  if (probed.lines.empty() || lower(split(probed.lines.front()).at(0)) != ".subckt")
    throw std::runtime_error("prepared cell " + cell.name + " does not start with its subcircuit");
  const auto ends = std::find_if(probed.lines.begin(), probed.lines.end(),
                                 [](const std::string& line) { return lower(line).rfind(".ends", 0) == 0; });
  if (ends == probed.lines.end()) throw std::runtime_error("prepared cell " + cell.name + " has no .ends");
  const std::string prefix = lower(instance) + ".";

  std::vector<std::string> probes;
  for (auto& finger : fingers) {
    const std::string device = local_device(finger, instance);
    auto line = std::find_if(probed.lines.begin(), ends, [&](const std::string& text) {
      auto tokens = split(text);
      return !tokens.empty() && lower(tokens[0]) == device;
    });
    if (line == ends) throw std::runtime_error("device " + device + " not found in " + cell.name);
    auto tokens = split(*line);
    // the finger's source is drain or source of the line, named as the port or inside the instance
    const std::string source = finger.source.rfind(prefix, 0) == 0 ? finger.source.substr(prefix.size()) : finger.source;
    std::size_t terminal = 0;
    for (std::size_t k : {std::size_t{1}, std::size_t{3}})
      if (lower(tokens.at(k)) == source) terminal = k;
    if (terminal == 0) throw std::runtime_error("device " + device + " has no terminal on " + finger.source);
    const std::string net = "sc_" + device;
    const std::string rail = tokens[terminal];
    tokens[terminal] = net;
    *line = join(tokens);
    probes.push_back(finger.pmos ? "vsc_" + device + " " + rail + " " + net + " 0" : "vsc_" + device + " " + net + " " + rail + " 0");
    finger.source = prefix + net;
  }
  probed.lines.insert(ends, probes.begin(), probes.end());
  return probed;
}

namespace {

// definition name -> its ports and its element lines, lower case
using Bodies = std::map<std::string, std::pair<std::vector<std::string>, std::vector<std::vector<std::string>>>>;

Bodies read_bodies(const PreparedCell& cell) {
  Bodies bodies;
  std::string open;
  for (const auto& line : cell.lines) {
    auto tokens = split(lower(line));
    if (tokens.empty()) continue;
    if (tokens[0] == ".subckt") {
      open = tokens.at(1);
      bodies[open].first.assign(tokens.begin() + 2, tokens.end());
    } else if (tokens[0] == ".ends") {
      open.clear();
    } else if (!open.empty()) {
      bodies[open].second.push_back(tokens);
    }
  }
  return bodies;
}

std::size_t net_count(const std::vector<std::string>& tokens, const std::string& definition) {
  const char kind = tokens[0][0];
  std::size_t count = 0;
  if (kind == 'r' || kind == 'c' || kind == 'l' || kind == 'v' || kind == 'i') count = 2;
  else if (kind == 'n' || kind == 'm') count = 4;
  else if (kind == 'x') count = tokens.size() - 2;
  else throw std::runtime_error("element " + tokens[0] + " of " + definition + " has no known net count");
  if (tokens.size() < count + 1) throw std::runtime_error("element " + tokens[0] + " of " + definition + " has too few fields");
  return count;
}

}  // namespace

std::vector<std::string> internal_nets(const PreparedCell& cell, const std::string& instance) {
  const Bodies bodies = read_bodies(cell);

  std::vector<std::string> nets;
  std::set<std::string> seen;
  // ports map to the caller's nets, so only a definition's own nets are new
  auto walk = [&](auto&& self, const std::string& definition, const std::string& path) -> void {
    auto found = bodies.find(definition);
    if (found == bodies.end()) throw std::runtime_error("subcircuit " + definition + " is not in the prepared cell");
    const auto& [ports, elements] = found->second;
    auto add = [&](const std::string& net) {
      if (net == "0" || std::find(ports.begin(), ports.end(), net) != ports.end()) return;
      if (seen.insert(path + "." + net).second) nets.push_back(path + "." + net);
    };
    for (const auto& tokens : elements) {
      const std::size_t count = net_count(tokens, definition);
      for (std::size_t k = 1; k <= count; ++k) add(tokens[k]);
      if (tokens[0][0] == 'x') self(self, tokens.back(), path + "." + tokens[0]);
    }
  };
  walk(walk, lower(spice_name(cell.name)), lower(instance));
  return nets;
}

std::vector<OutputFinger> output_stage(const PreparedCell& cell, const std::string& instance, const std::string& output) {
  const Bodies bodies = read_bodies(cell);
  const std::string top = lower(spice_name(cell.name));
  const std::string port = lower(output);
  const std::string prefix = lower(instance);
  const auto& top_ports = bodies.at(top).first;
  if (std::find(top_ports.begin(), top_ports.end(), port) == top_ports.end())
    throw std::runtime_error(output + " is not a port of " + cell.name);

  // flattened nets joined by resistors
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& net) {
    auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return found->second = root(found->second);
  };
  struct Device {
    std::string name, model, drain, gate, source;
    double fins = 0;
  };
  std::vector<Device> devices;

  // nets are named in the top cell's own scope; a port of a called definition maps to the caller's net
  auto walk = [&](auto&& self, const std::string& definition, const std::string& path,
                  const std::map<std::string, std::string>& outer) -> void {
    const auto& [ports, elements] = bodies.at(definition);
    auto net = [&](const std::string& local) -> std::string {
      if (local == "0") return "0";
      auto mapped = outer.find(local);
      if (mapped != outer.end()) return mapped->second;
      return path.empty() ? local : path + "." + local;
    };
    for (const auto& tokens : elements) {
      const std::size_t count = net_count(tokens, definition);
      const char kind = tokens[0][0];
      if (kind == 'r') {
        parent.emplace(net(tokens[1]), net(tokens[1]));
        parent.emplace(net(tokens[2]), net(tokens[2]));
        parent[root(net(tokens[1]))] = root(net(tokens[2]));
      } else if (kind == 'n' || kind == 'm') {
        Device device{(path.empty() ? "" : path + ".") + tokens[0], tokens.size() > 5 ? tokens[5] : "",
                      net(tokens[1]), net(tokens[2]), net(tokens[3])};
        for (std::size_t k = 6; k < tokens.size(); ++k)
          if (tokens[k].rfind("nfin=", 0) == 0) device.fins = std::stod(tokens[k].substr(5));
        devices.push_back(device);
      } else if (kind == 'x') {
        const auto& called = bodies.find(tokens.back());
        if (called == bodies.end()) throw std::runtime_error("subcircuit " + tokens.back() + " is not in the prepared cell");
        std::map<std::string, std::string> inner;
        for (std::size_t k = 0; k < called->second.first.size() && k < count; ++k) inner[called->second.first[k]] = net(tokens[k + 1]);
        self(self, tokens.back(), (path.empty() ? "" : path + ".") + tokens[0], inner);
      }
    }
  };
  walk(walk, top, "", {});

  const std::string reached = root(port);
  auto flat = [&](const std::string& net) {
    return std::find(top_ports.begin(), top_ports.end(), net) != top_ports.end() ? net : prefix + "." + net;
  };
  std::vector<OutputFinger> fingers;
  for (const auto& device : devices) {
    const bool drain = root(device.drain) == reached, source = root(device.source) == reached;
    if (!drain && !source) continue;
    if (drain && source) throw std::runtime_error("device " + device.name + " has both ends on " + output);
    OutputFinger finger;
    finger.device = "n." + prefix + "." + device.name;
    if (device.model.rfind("pmos", 0) == 0) finger.pmos = true;
    else if (device.model.rfind("nmos", 0) != 0) throw std::runtime_error("device " + device.name + " has model " + device.model + ", neither nmos nor pmos");
    if (!(device.fins > 0)) throw std::runtime_error("device " + device.name + " has no nfin");
    finger.gate = flat(device.gate);
    finger.source = flat(drain ? device.source : device.drain);
    finger.fins = device.fins;
    fingers.push_back(finger);
  }
  if (fingers.empty()) throw std::runtime_error("output " + output + " of " + cell.name + " reaches no device drain");
  return fingers;
}

}  // namespace crossrun::netlist
