#pragma once

#include "blocks.hpp"

#include <string>
#include <vector>

namespace comring {

// a locked operating point after calibration
struct LockPoint {
    int n = 8;
    int band = 0;
    int trim = 0;
    double vctrl = 0;
    double static_error = 0;
};

struct NoiseSource {
    std::string name;
    std::vector<double> density;
};

// G(s) = Icp Z(s) Hpump(s) gain Hreg(s) Kv / (s N) exp(-s tau), phase in radians at the divider
class OpenLoop {
public:
    OpenLoop(const Fit& fit, const LockPoint& point);

    Complex gain(double frequency) const;
    double phase_degrees(double frequency) const;
    Complex closed(double frequency) const;

    double crossover() const;
    double phase_margin() const;
    double closed_loop_bandwidth() const;

    // one-sided output phase noise density (rad^2/Hz at the ring) of each source
    std::vector<NoiseSource> noise(const std::vector<double>& frequencies) const;
    double divider_floor() const;
    // k = gain Kv / (N fref), per volt of vctrl
    double ring_gain() const { return regulator.gain * kv / (point.n * fit.fref); }

    double icp;
    double kv;
    double latency;

private:
    Fit fit;
    LockPoint point;
    Ring ring;
    Pump pump;
    Filter filter;
    Regulator regulator;
};

std::vector<double> log_grid(double start, double stop, int points);
double integrate(const std::vector<double>& x, const std::vector<double>& y);

}
