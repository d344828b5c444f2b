#include "blocks.hpp"

#include <algorithm>
#include <cmath>

namespace comring {

Ring::Ring(const Fit& fit) : phase_noise(fit.ring_noise_frequency, fit.ring_noise)
{
    for (const auto& table : fit.ring_frequency)
        bands.emplace_back(fit.ring_vddr, table);
}

double Ring::frequency(int band, double vddr) const { return std::max(0.0, bands.at(band).value(vddr)); }

double Ring::gain(int band, double vddr) const
{
    return frequency(band, vddr) > 0 ? bands.at(band).slope(vddr) : 0.0;
}

double Ring::noise(double offset) const { return phase_noise.value(offset); }

Pump::Pump(const Fit& fit)
    : up_current(fit.pump_up),
      down_current(fit.pump_down),
      net_charge(fit.pump_net_charge),
      idle_current(fit.pump_idle_vctrl, fit.pump_idle),
      step(fit.pump_offset_step),
      pole_frequency(fit.pump_pole),
      reset(fit.pfd_reset),
      noise_on(fit.pump_noise),
      noise_idle(fit.pump_noise_idle)
{
}

double Pump::up(int trim) const { return up_current.at(trim); }

double Pump::down(int trim) const { return down_current.at(trim); }

// both switched on for the reset pulse, set so that coincident edges give the fitted net charge
double Pump::overlap(int trim) const { return net_charge.at(trim) / reset; }

double Pump::idle(double vctrl) const { return idle_current.value(vctrl); }

double Pump::idle_slope(double vctrl) const { return idle_current.slope(vctrl); }

// sign and magnitude, bit 6 sources into vctrl
double Pump::offset(int code) const
{
    double magnitude = (code & 63) * step;
    return (code & 64) ? magnitude : -magnitude;
}

// the output noise scales with the number of unit currents switched in
double Pump::noise(int trim, double duty) const
{
    return noise_on * (8.0 + trim) / 8.0 * duty + noise_idle * (1 - duty);
}

Filter::Filter(const Fit& fit) : r(fit.filter_r), c1(fit.filter_c1), c2(fit.filter_c2), temp(fit.temp) {}

// (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
Complex Filter::impedance(Complex s) const
{
    double series = c1 * c2 / (c1 + c2);
    return (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * series));
}

// a noise voltage in series with R drives vctrl through the divider of R + 1/sC1 against 1/sC2
Complex Filter::resistor_to_vctrl(Complex s) const
{
    Complex zc1 = 1.0 / (s * c1);
    Complex zc2 = 1.0 / (s * c2);
    return zc2 / (r + zc1 + zc2);
}

namespace {

// the -3 dB frequency of a second-order low pass is w sqrt(1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1))
double natural_frequency(double bandwidth, double damping)
{
    double a = 1 - 2 * damping * damping;
    return 2 * pi * bandwidth / std::sqrt(a + std::sqrt(a * a + 1));
}

}

Regulator::Regulator(const Fit& fit)
    : gain(fit.regulator_gain),
      omega(natural_frequency(fit.regulator_bandwidth, fit.regulator_damping)),
      damping(fit.regulator_damping),
      vmid(fit.tap_vmid),
      offset(fit.regulator_offset),
      psrr_magnitude(fit.regulator_psrr_frequency, fit.regulator_psrr_magnitude),
      psrr_phase(fit.regulator_psrr_frequency, fit.regulator_psrr_phase),
      output_noise(fit.regulator_noise_frequency, fit.regulator_noise)
{
}

double Regulator::target(double vctrl) const { return vmid + offset + gain * (vctrl - vmid); }

Complex Regulator::transfer(Complex s) const { return omega * omega / (s * s + 2 * damping * omega * s + omega * omega); }

Complex Regulator::psrr(double frequency) const
{
    return std::polar(psrr_magnitude.value(frequency), psrr_phase.value(frequency));
}

double Regulator::noise(double frequency) const { return output_noise.value(frequency); }

}
