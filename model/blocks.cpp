#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <stdexcept>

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
      charge_offset(fit.pump_charge_offset),
      charge_trim(fit.pump_charge_trim),
      idle_current(fit.pump_idle_vctrl, fit.pump_idle),
      step(fit.pump_offset_step),
      standing(fit.pump_standing),
      pole_frequency(fit.pump_pole),
      noise_on(fit.pump_noise_frequency, fit.pump_noise),
      noise_idle(fit.pump_noise_frequency, fit.pump_noise_idle)
{
    for (const auto& charges : fit.pump_charge)
        charge_curve.emplace_back(charge_offset, charges);
}

double Pump::up(int trim) const { return up_current.at(trim); }

double Pump::down(int trim) const { return down_current.at(trim); }

// The measured charge at one code, as the time its DC current would need beyond the offset itself. Beyond
// the measured offsets the pump is taken to run at its DC current, so the stretch stays where it ends.
double Pump::stretch(std::size_t measured, double offset) const
{
    double within = std::clamp(offset, charge_offset.front(), charge_offset.back());
    if (within == 0)
        return 0;
    const Curve& curve = charge_curve[measured];
    int trim = charge_trim[measured];
    double current = within > 0 ? up(trim) : down(trim);
    return (curve.value(within) - curve.value(0)) / current - within;
}

// the stretch of the codes between the measured ones is interpolated against log(8 + trim), as the
// unit currents add
double Pump::charge(int trim, double offset) const
{
    double current = offset >= 0 ? up(trim) : down(trim);
    std::size_t upper = std::upper_bound(charge_trim.begin(), charge_trim.end(), trim) - charge_trim.begin();
    double extra;
    if (upper == 0)
        extra = stretch(0, offset);
    else if (upper == charge_trim.size())
        extra = stretch(upper - 1, offset);
    else {
        double low = std::log(8.0 + charge_trim[upper - 1]);
        double high = std::log(8.0 + charge_trim[upper]);
        double share = (std::log(8.0 + trim) - low) / (high - low);
        extra = (1 - share) * stretch(upper - 1, offset) + share * stretch(upper, offset);
    }
    return net_charge.at(trim) + current * (offset + extra);
}

double Pump::gain(int trim) const
{
    auto positive = std::upper_bound(charge_offset.begin(), charge_offset.end(), 0.0);
    double late = *positive;
    double early = *std::prev(std::lower_bound(charge_offset.begin(), charge_offset.end(), 0.0));
    return (charge(trim, late) - charge(trim, early)) / (late - early);
}

double Pump::idle(double vctrl) const { return idle_current.value(vctrl); }

double Pump::idle_slope(double vctrl) const { return idle_current.slope(vctrl); }

// sign and magnitude, bit 6 sources into vctrl
double Pump::standing_sigma() const
{
    if (standing.size() < 2)
        throw std::logic_error("a standing sigma needs two pumps or more");
    double mean = 0;
    for (double current : standing)
        mean += current;
    mean /= standing.size();
    double squares = 0;
    for (double current : standing)
        squares += (current - mean) * (current - mean);
    return std::sqrt(squares / (standing.size() - 1));
}

double Pump::offset(int code) const
{
    double magnitude = (code & 63) * step;
    return (code & 64) ? magnitude : -magnitude;
}

// the output noise scales with the number of unit currents switched in
double Pump::noise(int trim, double duty, double frequency) const
{
    return noise_on.value(frequency) * (8.0 + trim) / 8.0 * duty + noise_idle.value(frequency) * (1 - duty);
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
