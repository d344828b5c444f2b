#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace comring {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::vector<std::string> split_words(const std::string& line);
// a finite number and nothing after it
bool parse_number(const std::string& text, double& value);

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Waveforms {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const;
    const std::vector<double>& column(const std::string& name) const;
};

Waveforms read_wrdata(const std::string& path);

struct Window {
    double start;
    double stop;

    double length() const { return stop - start; }
    bool contains(double time) const { return time >= start && time < stop; }
};

struct Trace {
    std::vector<double> time;
    std::vector<double> values;
};

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                     double threshold);

Trace slice(const std::vector<double>& time, const std::vector<double>& values, Window window);

double integral(const Trace& trace);
double average(const std::vector<double>& time, const std::vector<double>& values, Window window);

// 2/T times the integral of (v - mean) exp(-j 2 pi f t) over the window, whose magnitude is the peak amplitude
std::complex<double> fourier_coefficient(const std::vector<double>& time, const std::vector<double>& values,
                                         double frequency, Window window);

std::size_t count_edges(const std::vector<double>& edges, Window window);
double nearest_edge(const std::vector<double>& edges, double time);

// t_div - t_ref for every reference edge, positive when the divider is late
std::vector<double> phase_errors(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                                 double limit);

double largest_magnitude(const std::vector<double>& values);
double mean(const std::vector<double>& values);

// phase error of each reference cycle, in seconds, from the trajectory command's output or the model's step output
std::vector<double> read_transistor_trajectory(const std::string& path);
std::vector<double> read_model_trajectory(const std::string& path);

struct Difference {
    double largest;
    std::size_t cycle;
};

// over the cycles of the first trajectory, which the second must cover
Difference largest_difference(const std::vector<double>& first, const std::vector<double>& second);

}
