#pragma once

#include "measure/nth_power.hpp"

namespace crossrun::measure {

// Short-circuit energy of one input edge by equation 17 of the paper on CMOS gates driving lossless
// transmission lines (section IV), for the device that turns off. The input ramps over tau (0 to
// 100 %). The window opens when the input passes the other device's threshold and closes when the
// device turning off is cut off, its peak lies theta into the window, and the peak current is the
// law's at the boundary of saturation there. I_GS takes cgs in each region times VDD / tau.
struct ClosedForm {
  double energy = 0;                     // joules
  double open = 0, peak = 0, close = 0;  // seconds from the start of the ramp
  double peak_current = 0;               // amperes
  double gs_linear = 0, gs_saturation = 0;
};

ClosedForm closed_form_energy(const NthPower& turning_off, double other_threshold, double vdd, double tau,
                              double cgs_linear, double cgs_saturation, double theta = 0.65, double kap = 1);

}  // namespace crossrun::measure
