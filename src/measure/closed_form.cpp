#include "measure/closed_form.hpp"

#include <cmath>
#include <stdexcept>

namespace crossrun::measure {

ClosedForm closed_form_energy(const NthPower& turning_off, double other_threshold, double vdd, double tau,
                              double cgs_linear, double cgs_saturation, double theta, double kap) {
  if (!(tau > 0) || !(vdd > 0)) throw std::invalid_argument("closed form needs a positive ramp and VDD");
  if (!(theta > 0 && theta < 1)) throw std::invalid_argument("theta must lie between 0 and 1");
  ClosedForm form;
  form.open = other_threshold / vdd * tau;
  form.close = (1 - turning_off.vt / vdd) * tau;
  if (!(form.close > form.open)) throw std::invalid_argument("thresholds leave no short-circuit window");
  form.peak = form.open + theta * (form.close - form.open);

  const double vgs = vdd * (1 - form.peak / tau);
  const double overdrive = vgs - turning_off.vt;
  form.peak_current = nth_power_current(turning_off, vgs, turning_off.k * std::pow(overdrive, turning_off.m));
  form.gs_linear = cgs_linear * vdd / tau;
  form.gs_saturation = cgs_saturation * vdd / tau;
  form.energy = kap * vdd / 2 *
                ((form.peak - form.open) * (form.peak_current - form.gs_linear) +
                 (form.close - form.peak) * (form.peak_current - form.gs_saturation));
  return form;
}

}  // namespace crossrun::measure
