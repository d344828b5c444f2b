#pragma once

#include <vector>

namespace comring {

// monotone cubic through the points (Fritsch and Carlson), straight beyond the ends
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double value(double at) const;
    double slope(double at) const;

private:
    std::vector<double> x;
    std::vector<double> y;
    std::vector<double> tangent;

    std::size_t segment(double at) const;
};

// straight on log-log axes between the points and beyond the ends
class PowerCurve {
public:
    PowerCurve() = default;
    PowerCurve(const std::vector<double>& x, const std::vector<double>& y);

    double value(double at) const;

private:
    std::vector<double> log_x;
    std::vector<double> log_y;
};

// straight against log x, flat beyond the ends
class LogCurve {
public:
    LogCurve() = default;
    LogCurve(const std::vector<double>& x, std::vector<double> y);

    double value(double at) const;

private:
    std::vector<double> log_x;
    std::vector<double> y;
};

}
