#pragma once

#include "curve.hpp"
#include "fit.hpp"

#include <complex>
#include <vector>

namespace comring {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

// f = f(band, vddr) from the oscillator bench, linearised as f0 + kv (vddr - v0) between events
class Ring {
public:
    explicit Ring(const Fit& fit);

    double frequency(int band, double vddr) const;
    double gain(int band, double vddr) const;
    double noise(double offset) const;

private:
    std::vector<Curve> bands;
    PowerCurve phase_noise;
};

// i = Iup(trim) up - Idn(trim) dn through one pole, plus the idle current and the servo's DAC; each cycle
// delivers the net charge fitted against the offset between its ref and div edges
class Pump {
public:
    explicit Pump(const Fit& fit);

    double up(int trim) const;
    double down(int trim) const;
    // net charge of one cycle, idle current apart, for div minus ref = offset at the PFD
    double charge(int trim, double offset) const;
    // small-signal gain, the slope of charge() across the measured offsets next to zero
    double gain(int trim) const;
    double idle(double vctrl) const;
    double idle_slope(double vctrl) const;
    double offset(int code) const;
    // sample standard deviation of the standing currents of pumps with their own mismatch
    double standing_sigma() const;
    double pole() const { return 2 * pi * pole_frequency; }
    double noise(int trim, double duty, double frequency) const;

private:
    std::vector<double> up_current;
    std::vector<double> down_current;
    std::vector<double> net_charge;
    std::vector<double> charge_offset;
    std::vector<int> charge_trim;
    std::vector<Curve> charge_curve;
    Curve idle_current;
    double step;
    std::vector<double> standing;
    double pole_frequency;
    PowerCurve noise_on;
    PowerCurve noise_idle;

    double stretch(std::size_t measured, double offset) const;
};

// R in series with C1, both across C2
class Filter {
public:
    explicit Filter(const Fit& fit);

    Complex impedance(Complex s) const;
    Complex resistor_to_vctrl(Complex s) const;
    double resistor_noise() const { return 4 * boltzmann * (temp + 273.15) * r; }

    double r;
    double c1;
    double c2;

private:
    double temp;
};

// vddr = vmid + offset + gain (vctrl - vmid), through w^2 / (s^2 + 2 zeta w s + w^2)
class Regulator {
public:
    explicit Regulator(const Fit& fit);

    double target(double vctrl) const;
    Complex transfer(Complex s) const;
    Complex psrr(double frequency) const;
    double noise(double frequency) const;

    double gain;
    double omega;
    double damping;

private:
    double vmid;
    double offset;
    PowerCurve psrr_magnitude;
    LogCurve psrr_phase;
    PowerCurve output_noise;
};

}
