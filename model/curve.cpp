#include "curve.hpp"

#include <algorithm>
#include <cmath>

namespace comring {

namespace {

std::size_t lower_index(const std::vector<double>& x, double at)
{
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t index = upper == x.begin() ? 0 : static_cast<std::size_t>(upper - x.begin()) - 1;
    return std::min(index, x.size() - 2);
}

double straight(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t i = lower_index(x, at);
    double share = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + share * (y[i + 1] - y[i]);
}

std::vector<double> logarithms(const std::vector<double>& values)
{
    std::vector<double> result;
    for (double value : values)
        result.push_back(std::log(value));
    return result;
}

}

Curve::Curve(std::vector<double> x, std::vector<double> y) : x(std::move(x)), y(std::move(y))
{
    std::size_t count = this->x.size();
    std::vector<double> secant(count - 1);
    for (std::size_t i = 0; i + 1 < count; ++i)
        secant[i] = (this->y[i + 1] - this->y[i]) / (this->x[i + 1] - this->x[i]);

    tangent.assign(count, 0.0);
    tangent.front() = secant.front();
    tangent.back() = secant.back();
    for (std::size_t i = 1; i + 1 < count; ++i)
        tangent[i] = secant[i - 1] * secant[i] <= 0 ? 0.0 : (secant[i - 1] + secant[i]) / 2;

    // limit the tangents so that no segment overshoots
    for (std::size_t i = 0; i + 1 < count; ++i) {
        if (secant[i] == 0) {
            tangent[i] = tangent[i + 1] = 0;
            continue;
        }
        double a = tangent[i] / secant[i];
        double b = tangent[i + 1] / secant[i];
        double length = std::hypot(a, b);
        if (length > 3) {
            tangent[i] = 3 * a / length * secant[i];
            tangent[i + 1] = 3 * b / length * secant[i];
        }
    }
}

std::size_t Curve::segment(double at) const { return lower_index(x, at); }

double Curve::value(double at) const
{
    if (at <= x.front())
        return y.front() + tangent.front() * (at - x.front());
    if (at >= x.back())
        return y.back() + tangent.back() * (at - x.back());
    std::size_t i = segment(at);
    double h = x[i + 1] - x[i];
    double t = (at - x[i]) / h;
    double t2 = t * t;
    double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * h * tangent[i] + (-2 * t3 + 3 * t2) * y[i + 1] +
           (t3 - t2) * h * tangent[i + 1];
}

double Curve::slope(double at) const
{
    if (at <= x.front())
        return tangent.front();
    if (at >= x.back())
        return tangent.back();
    std::size_t i = segment(at);
    double h = x[i + 1] - x[i];
    double t = (at - x[i]) / h;
    double t2 = t * t;
    return ((6 * t2 - 6 * t) * y[i] + (3 * t2 - 4 * t + 1) * h * tangent[i] + (-6 * t2 + 6 * t) * y[i + 1] +
            (3 * t2 - 2 * t) * h * tangent[i + 1]) /
           h;
}

PowerCurve::PowerCurve(const std::vector<double>& x, const std::vector<double>& y)
    : log_x(logarithms(x)), log_y(logarithms(y))
{
}

double PowerCurve::value(double at) const { return std::exp(straight(log_x, log_y, std::log(at))); }

LogCurve::LogCurve(const std::vector<double>& x, std::vector<double> y) : log_x(logarithms(x)), y(std::move(y)) {}

double LogCurve::value(double at) const
{
    double position = std::clamp(std::log(at), log_x.front(), log_x.back());
    return straight(log_x, y, position);
}

}
