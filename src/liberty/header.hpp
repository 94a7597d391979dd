#pragma once
#include <string>
#include <vector>

#include "liberty/liberty.hpp"
#include "liberty/table.hpp"

namespace crossrun::liberty {

struct Header {
  std::string path;
  Group library;  // the kit's library group with every cell removed

  double voltage = 0;
  double temperature = 0;
  double input_threshold_rise = 0, input_threshold_fall = 0;    // percent
  double output_threshold_rise = 0, output_threshold_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 1;
  double time_unit = 0;          // seconds per Liberty time unit
  double capacitance_unit = 0;   // farads per Liberty capacitance unit
  double leakage_unit = 0;       // watts per Liberty leakage unit

  std::vector<double> delay_slews, delay_loads;   // delay_template_7x7
  std::vector<double> power_slews, power_loads;   // power_template_7x7
  std::vector<double> passive_slews;              // passive_power_template_7x1
  std::vector<double> constrained_slews, related_slews;   // constraint_template_7x7
  std::vector<double> pulse_slews;                // mpw_constraint_template_7x7
  Table driver_rise, driver_fall;                 // normalized_driver_waveform, times in Liberty units
};

std::string kit_header_path(const std::string& flow_home, const std::string& kit, const std::string& corner);
Header read_kit_header(const std::string& path);
std::vector<std::string> compare_headers(const Group& expected, const Group& actual);

}  // namespace crossrun::liberty
