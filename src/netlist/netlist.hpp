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

// A zero-volt source in series with the source of every finger, named vsc_DEVICE and oriented in
// the channel's direction (from VDD into a pmos, out of an nmos toward VSS). Each finger's source
// net becomes the probe's net inside the device, sc_DEVICE. Fingers must sit in the cell's own
// subcircuit.
PreparedCell with_source_probes(const PreparedCell& cell, std::vector<OutputFinger>& fingers, const std::string& instance);

// ngspice's name of a finger's probe current, e.g. i(v.xdut.vsc_nm11)
std::string source_probe_current(const OutputFinger& finger, const std::string& instance);

}  // namespace crossrun::netlist
