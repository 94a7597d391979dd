#include "characterise/config.hpp"

#include "liberty/liberty.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace crossrun::characterise {

namespace fs = std::filesystem;

namespace {

std::string required(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
  return value;
}

}  // namespace

std::string source_folder() {
  const char* source = std::getenv("CROSSRUN_SOURCE_DIR");
  return source && *source ? source : CROSSRUN_SOURCE_DIR;
}

Environment environment() {
  Environment env;
  env.pdk_root = required("PDK_ROOT");
  env.flow_home = required("FLOW_HOME");
  env.source_dir = source_folder();
  return env;
}

bool Config::same_options(const Config& other) const {
  return reltol == other.reltol && abstol == other.abstol && method == other.method &&
         step_divisor == other.step_divisor && max_step_scale == other.max_step_scale && hold_scale == other.hold_scale;
}

std::string corner_models(const Environment& env, const std::string& kit, const std::string& corner) {
  if (kit != "asap7") throw std::runtime_error("unknown kit " + kit);
  if (corner != "tt" && corner != "ss" && corner != "ff") throw std::runtime_error("unknown corner " + corner + " of " + kit);
  std::string upper = corner == "tt" ? "TT" : corner == "ss" ? "SS" : "FF";
  return env.pdk_root + "/asap7/models/ngspice/7nm_" + upper + ".pm";
}

Config reference_config(const Environment& env, const std::string& kit, const std::string& corner) {
  Config config;
  config.name = corner;
  config.kit = kit;
  config.corner = corner;
  config.models = corner_models(env, kit, corner);
  config.osdi = env.pdk_root + "/asap7/models/osdi/bsimcmg.osdi";
  return config;
}

std::string describe(const Config& config, const liberty::Header& header) {
  char options[192];
  std::snprintf(options, sizeof options, "temperature=%g vdd=%g reltol=%g abstol=%g method=%s max_step=%g/%g hold=%g",
                config.temperature.value_or(header.temperature), header.voltage, config.reltol, config.abstol,
                config.method.c_str(), config.max_step_scale, config.step_divisor, config.hold_scale);
  return "kit=" + config.kit + " corner=" + config.corner + " " + options + " models=" +
         fs::path(config.models).filename().string() + ":" + cache::file_sha256(config.models).substr(0, 16) +
         " osdi=" + cache::file_sha256(config.osdi).substr(0, 16);
}

std::string short_cell_name(const std::string& kit_name) {
  auto cut = kit_name.find("_ASAP7_");
  return cut == std::string::npos ? kit_name : kit_name.substr(0, cut);
}

std::string kit_cell_name(const std::string& kit, const std::string& short_name) {
  if (kit != "asap7") throw std::runtime_error("unknown kit " + kit);
  if (short_name.find("_ASAP7_") != std::string::npos) return short_name;
  return short_name + "_ASAP7_75t_R";
}

// A cell of stronger drive declares its max_capacitance in its skeleton, as ICGx2 does (92.16 fF),
// and its output arcs run on the kit's load grid scaled to end there, as the kit's own tables do.
std::vector<double> drive_loads(const liberty::Header& header, const std::string& max_capacitance) {
  if (header.delay_loads.empty()) throw std::runtime_error("the kit header has no loads");
  char* end = nullptr;
  const double largest = std::strtod(max_capacitance.c_str(), &end);
  if (end == max_capacitance.c_str() || *end || !(largest > 0))
    throw std::runtime_error("max_capacitance \"" + max_capacitance + "\" is not a positive number");
  std::vector<double> loads;
  for (double load : header.delay_loads) loads.push_back(load * largest / header.delay_loads.back());
  return loads;
}

Setup make_setup(const Environment& env, const Config& config, const std::string& cell) {
  Setup setup;
  setup.env = env;
  setup.config = config;
  for (const auto& path : {config.models, config.osdi}) {
    if (!fs::exists(path)) throw std::runtime_error("missing file " + path);
  }
  setup.header = liberty::read_kit_header(liberty::kit_header_path(env.flow_home, config.kit, config.corner));
  setup.cell = netlist::prepare_cell(netlist::kit_netlist_path(env.pdk_root, config.kit), kit_cell_name(config.kit, cell));
  setup.skeleton_path = env.source_dir + "/cells/" + short_cell_name(setup.cell.name) + ".lib";
  if (!fs::exists(setup.skeleton_path)) throw std::runtime_error("no cell skeleton " + setup.skeleton_path);

  // the output-stage fingers of the skeleton's output, each with its source probe
  std::vector<std::string> outputs;
  auto skeleton = liberty::parse_file(setup.skeleton_path);
  for (const auto* library_cell : skeleton.children("cell"))
    for (const auto* pin : library_cell->children("pin"))
      if (pin->get_or("direction", "") == "output" && !pin->names.empty()) {
        outputs.push_back(pin->names.front());
        if (pin->find("max_capacitance")) setup.output_loads = drive_loads(setup.header, pin->get("max_capacitance"));
      }
  if (outputs.size() != 1) throw std::runtime_error(setup.skeleton_path + " must have exactly one output pin");
  setup.fingers = netlist::output_stage(setup.cell, "xdut", outputs.front());
  setup.cell = netlist::with_source_probes(setup.cell, setup.fingers, "xdut");
  setup.added_slews = read_added_slews(env.source_dir + "/cells/added_slews.tsv", config.corner, setup.cell.name);
  return setup;
}

std::map<std::string, std::vector<double>> read_added_slews(const std::string& path, const std::string& corner,
                                                            const std::string& kit_cell) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::map<std::string, std::vector<double>> added;
  std::map<std::pair<std::string, std::string>, int> named;
  int number = 0;
  for (std::string line; std::getline(file, line);) {
    ++number;
    const std::string where = path + ":" + std::to_string(number);
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> fields;
    std::stringstream stream(line);
    for (std::string field; std::getline(stream, field, '\t');) fields.push_back(field);
    if (fields.size() != 4) throw std::runtime_error(where + ": expected a corner, an arc, slews and a reason, tab-separated");
    const std::string& line_corner = fields[0];
    const std::string& arc = fields[1];
    if (line_corner != "tt" && line_corner != "ss" && line_corner != "ff") throw std::runtime_error(where + ": unknown corner " + line_corner);
    if (arc.find('/') == std::string::npos) throw std::runtime_error(where + ": " + arc + " is no arc name");
    if (fields[3].find_first_not_of(" ") == std::string::npos) throw std::runtime_error(where + ": no reason");
    std::vector<double> slews;
    const std::string& list = fields[2];
    for (std::size_t begin = 0, comma = 0; comma != std::string::npos && !list.empty(); begin = comma + 1) {
      comma = list.find(',', begin);
      const std::string item = list.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
      char* end = nullptr;
      const double slew = std::strtod(item.c_str(), &end);
      if (item.empty() || end == item.c_str() || *end != '\0' || !std::isfinite(slew) || !(slew > 0))
        throw std::runtime_error(where + ": slew '" + item + "' is not a positive number of ps");
      slews.push_back(slew);
    }
    if (slews.empty()) throw std::runtime_error(where + ": no slew");
    if (named[{line_corner, arc}]++) throw std::runtime_error(where + ": " + arc + " is named twice at " + line_corner);
    if (line_corner == corner && arc.compare(0, kit_cell.size() + 1, kit_cell + "/") == 0) added[arc] = slews;
  }
  return added;
}

std::vector<double> with_added_slews(const std::vector<double>& grid, const std::vector<double>& added) {
  if (added.empty()) return grid;
  if (grid.size() < 2) throw std::runtime_error("slews are added between the points of a grid, and this grid has fewer than two");
  std::vector<double> slews = grid;
  for (double slew : added) {
    if (!(slew > grid.front() && slew < grid.back())) {
      char message[120];
      std::snprintf(message, sizeof message, "added slew %g ps lies outside the grid's %g to %g ps", slew, grid.front(), grid.back());
      throw std::runtime_error(message);
    }
    if (std::find(slews.begin(), slews.end(), slew) != slews.end()) {
      char message[100];
      std::snprintf(message, sizeof message, "added slew %g ps is on the grid already", slew);
      throw std::runtime_error(message);
    }
    slews.push_back(slew);
  }
  std::sort(slews.begin(), slews.end());
  return slews;
}

}  // namespace crossrun::characterise
