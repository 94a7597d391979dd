#pragma once
#include <string>
#include <vector>

namespace crossrun::netlist {

struct PreparedCell {
  std::string name;
  std::vector<std::string> ports;   // the kit's order
  std::vector<std::string> lines;   // subcircuit definitions rewritten for ngspice
  std::size_t devices = 0;
};

std::string kit_netlist_path(const std::string& pdk_root, const std::string& kit);
PreparedCell prepare_cell(const std::string& kit_netlist, const std::string& cell);

// Each probed port is reached from net PORT through a zero-volt source vprobe_PORT into net PORT_dut,
// so i(vprobe_PORT) is the current flowing into the cell at that port.
std::vector<std::string> probed_instance(const PreparedCell& cell, const std::string& instance,
                                         const std::vector<std::string>& probed);
std::string probe_current(const std::string& port);

// Every net inside the instance as ngspice names it after flattening (instance.net and
// instance.sub.net, lower case), without the cell's ports.
std::vector<std::string> internal_nets(const PreparedCell& cell, const std::string& instance);

// A transistor of the output stage: its drain or source reaches the output port through resistors
// of the parasitic network. That terminal is taken as the drain, the other as the source. Nets are
// named as in internal_nets, or as the port itself.
struct OutputFinger {
  std::string device;   // as ngspice names it after flattening, e.g. n.xdut.nm11
  bool pmos = false;
  std::string gate;
  std::string source;
  double fins = 0;
};

std::vector<OutputFinger> output_stage(const PreparedCell& cell, const std::string& instance, const std::string& output);

}  // namespace crossrun::netlist
