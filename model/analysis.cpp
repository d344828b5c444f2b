#include "analysis.hpp"

#include <cmath>

namespace comring {

// the fit carries no divider or PFD noise, so a white floor of -150 dBc/Hz at the PFD is assumed
constexpr double divider_floor_dbc = -150;

OpenLoop::OpenLoop(const Fit& fit, const LockPoint& point)
    : fit(fit), point(point), ring(fit), pump(fit), filter(fit), regulator(fit)
{
    icp = pump.gain(point.trim);
    kv = ring.gain(point.band, regulator.target(point.vctrl));
    latency = 0.5 / fit.fref + fit.pfd_delay + fit.divider_delay;
}

Complex OpenLoop::gain(double frequency) const
{
    Complex s(0, 2 * pi * frequency);
    Complex pole = 1.0 / (1.0 + s / pump.pole());
    return icp * filter.impedance(s) * pole * regulator.gain * regulator.transfer(s) * kv / (s * double(point.n)) *
           std::exp(-s * latency);
}

// summed from the factors so that it does not wrap
double OpenLoop::phase_degrees(double frequency) const
{
    double w = 2 * pi * frequency;
    double series = filter.c1 * filter.c2 / (filter.c1 + filter.c2);
    double wn = regulator.omega;
    double radians = -pi + std::atan(w * filter.r * filter.c1) - std::atan(w * filter.r * series) -
                     std::atan(w / pump.pole()) - std::atan2(2 * regulator.damping * wn * w, wn * wn - w * w) -
                     w * latency;
    return radians * 180 / pi;
}

Complex OpenLoop::closed(double frequency) const
{
    Complex g = gain(frequency);
    return g / (1.0 + g);
}

namespace {

// the first frequency of the scan where above() turns false, refined on a log scale
template <typename Test>
double first_change(Test above, double start, double stop)
{
    auto grid = log_grid(start, stop, 2000);
    for (std::size_t i = 1; i < grid.size(); ++i) {
        if (above(grid[i]))
            continue;
        double lower = grid[i - 1];
        double upper = grid[i];
        for (int k = 0; k < 60; ++k) {
            double middle = std::sqrt(lower * upper);
            (above(middle) ? lower : upper) = middle;
        }
        return std::sqrt(lower * upper);
    }
    return stop;
}

}

double OpenLoop::crossover() const
{
    return first_change([this](double f) { return std::abs(gain(f)) > 1; }, 1e3, 1e10);
}

double OpenLoop::phase_margin() const { return 180 + phase_degrees(crossover()); }

// the highest frequency at which the closed loop is still within 3 dB, above any peaking
double OpenLoop::closed_loop_bandwidth() const
{
    auto grid = log_grid(1e3, 1e10, 2000);
    double limit = 1 / std::sqrt(2.0);
    for (std::size_t i = grid.size() - 1; i > 0; --i) {
        if (std::abs(closed(grid[i - 1])) < limit)
            continue;
        double lower = grid[i - 1];
        double upper = grid[i];
        for (int k = 0; k < 60; ++k) {
            double middle = std::sqrt(lower * upper);
            (std::abs(closed(middle)) >= limit ? lower : upper) = middle;
        }
        return std::sqrt(lower * upper);
    }
    return grid.front();
}

double OpenLoop::divider_floor() const { return 2 * std::pow(10.0, divider_floor_dbc / 10); }

// each source through its own closed-loop transfer (Chen et al., Section 3.1, Eqs. 10 to 12)
std::vector<NoiseSource> OpenLoop::noise(const std::vector<double>& frequencies) const
{
    std::vector<NoiseSource> sources = {{"ring", {}}, {"resistor", {}}, {"regulator", {}}, {"pump", {}},
                                        {"divider", {}}};
    double duty = std::min(1.0, (fit.pfd_reset + std::abs(point.static_error)) * fit.fref);
    for (double f : frequencies) {
        Complex s(0, 2 * pi * f);
        Complex loop = 1.0 + gain(f);
        Complex ring_phase = 2 * pi * kv / s / loop;
        Complex vctrl_phase = regulator.gain * regulator.transfer(s) * ring_phase;
        sources[0].density.push_back(ring.noise(f) / std::norm(loop));
        sources[1].density.push_back(filter.resistor_noise() * std::norm(filter.resistor_to_vctrl(s) * vctrl_phase));
        sources[2].density.push_back(std::pow(regulator.noise(f), 2) * std::norm(ring_phase));
        sources[3].density.push_back(pump.noise(point.trim, duty, f) * std::norm(filter.impedance(s) * vctrl_phase));
        sources[4].density.push_back(divider_floor() * std::norm(double(point.n) * gain(f) / loop));
    }
    return sources;
}

std::vector<double> log_grid(double start, double stop, int points)
{
    std::vector<double> grid;
    for (int i = 0; i < points; ++i)
        grid.push_back(start * std::pow(stop / start, double(i) / (points - 1)));
    return grid;
}

double integrate(const std::vector<double>& x, const std::vector<double>& y)
{
    double sum = 0;
    for (std::size_t i = 1; i < x.size(); ++i)
        sum += (x[i] - x[i - 1]) * (y[i] + y[i - 1]) / 2;
    return sum;
}

}
