#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace comring {

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool parse_number(const std::string& text, double& value)
{
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

namespace {

constexpr double pi = 3.14159265358979323846;

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double at)
{
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin())
        return values.front();
    if (upper == time.end())
        return values.back();
    std::size_t i = upper - time.begin();
    double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

}

const std::vector<double>& Waveforms::time() const
{
    return columns.front();
}

const std::vector<double>& Waveforms::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) {
        std::string available;
        for (const auto& each : names)
            available += " " + each;
        throw MeasureError("no column '" + name + "' (columns:" + available + ")");
    }
    return columns[found - names.begin()];
}

Waveforms read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    Waveforms waveforms;
    std::string line;
    if (!std::getline(file, line) || (waveforms.names = split_words(line)).empty())
        throw MeasureError(path + ": no column names on the first line");
    waveforms.columns.resize(waveforms.names.size());

    std::size_t number = 1;
    while (std::getline(file, line)) {
        ++number;
        auto fields = split_words(line);
        if (fields.empty())
            continue;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (fields.size() != waveforms.names.size())
            throw MeasureError(where + std::to_string(fields.size()) + " fields, expected " +
                               std::to_string(waveforms.names.size()));
        for (std::size_t column = 0; column < fields.size(); ++column) {
            double value;
            if (!parse_number(fields[column], value))
                throw MeasureError(where + "'" + fields[column] + "' is not a finite number");
            waveforms.columns[column].push_back(value);
        }
        const auto& time = waveforms.columns.front();
        if (time.size() > 1 && time.back() <= time[time.size() - 2])
            throw MeasureError(where + "time does not increase");
    }

    if (waveforms.time().size() < 2)
        throw MeasureError(path + ": fewer than two rows of data");
    return waveforms;
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                     double threshold)
{
    std::vector<double> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (values[i - 1] < threshold && values[i] >= threshold) {
            double fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1]);
            crossings.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return crossings;
}

Trace slice(const std::vector<double>& time, const std::vector<double>& values, Window window)
{
    if (!(window.start < window.stop) || window.start < time.front() || window.stop > time.back())
        throw MeasureError("window lies outside the record");

    Trace trace;
    trace.time.push_back(window.start);
    trace.values.push_back(interpolate(time, values, window.start));
    auto first = std::upper_bound(time.begin(), time.end(), window.start);
    auto last = std::lower_bound(time.begin(), time.end(), window.stop);
    for (auto at = first; at != last; ++at) {
        trace.time.push_back(*at);
        trace.values.push_back(values[at - time.begin()]);
    }
    trace.time.push_back(window.stop);
    trace.values.push_back(interpolate(time, values, window.stop));
    return trace;
}

double integral(const Trace& trace)
{
    double sum = 0.0;
    for (std::size_t i = 1; i < trace.time.size(); ++i)
        sum += 0.5 * (trace.values[i] + trace.values[i - 1]) * (trace.time[i] - trace.time[i - 1]);
    return sum;
}

double average(const std::vector<double>& time, const std::vector<double>& values, Window window)
{
    return integral(slice(time, values, window)) / window.length();
}

std::complex<double> fourier_coefficient(const std::vector<double>& time, const std::vector<double>& values,
                                         double frequency, Window window)
{
    Trace trace = slice(time, values, window);
    double offset = integral(trace) / window.length();
    double omega = 2.0 * pi * frequency;

    Trace in_phase = trace;
    Trace quadrature = trace;
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        double deviation = trace.values[i] - offset;
        double phase = omega * (trace.time[i] - window.start);
        in_phase.values[i] = deviation * std::cos(phase);
        quadrature.values[i] = -deviation * std::sin(phase);
    }
    double scale = 2.0 / window.length();
    return {scale * integral(in_phase), scale * integral(quadrature)};
}

std::size_t count_edges(const std::vector<double>& edges, Window window)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), window.start);
    auto last = std::lower_bound(edges.begin(), edges.end(), window.stop);
    return last - first;
}

double nearest_edge(const std::vector<double>& edges, double time)
{
    if (edges.empty())
        throw MeasureError("no edges to pair with");
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    if (after == edges.begin())
        return *after;
    if (after == edges.end())
        return edges.back();
    double before = *(after - 1);
    return (time - before <= *after - time) ? before : *after;
}

std::vector<double> phase_errors(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                                 double limit)
{
    if (divider_edges.empty())
        throw MeasureError("the divider has no rising edges");
    std::vector<double> errors;
    for (double reference : reference_edges) {
        double error = nearest_edge(divider_edges, reference) - reference;
        if (std::abs(error) > limit) {
            std::ostringstream message;
            message << "no divider edge within " << limit * 1e12 << " ps of the reference edge at "
                    << reference * 1e9 << " ns";
            throw MeasureError(message.str());
        }
        errors.push_back(error);
    }
    return errors;
}

double largest_magnitude(const std::vector<double>& values)
{
    double largest = 0.0;
    for (double value : values)
        largest = std::max(largest, std::abs(value));
    return largest;
}

double mean(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("mean of no values");
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / values.size();
}

std::vector<double> read_transistor_trajectory(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    std::vector<double> errors;
    std::string line;
    double previous = -1.0;
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        auto fields = split_words(line);
        double time, error;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (fields.size() != 3 || fields[0] != "edge" || !parse_number(fields[1], time) ||
            !parse_number(fields[2], error))
            throw MeasureError(where + "expected 'edge TIME ERROR_PS'");
        if (time <= previous)
            throw MeasureError(where + "edge time does not increase");
        previous = time;
        errors.push_back(error * 1e-12);
    }
    if (errors.empty())
        throw MeasureError(path + ": no edges");
    return errors;
}

std::vector<double> read_model_trajectory(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    std::vector<double> errors;
    std::string line;
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        auto fields = split_words(line);
        if (number == 1 && fields == std::vector<std::string>{"cycle", "error_s"})
            continue;
        double cycle, error;
        if (fields.size() != 2 || !parse_number(fields[0], cycle) || !parse_number(fields[1], error) ||
            cycle != static_cast<double>(errors.size()))
            throw MeasureError(path + ":" + std::to_string(number) + ": expected 'CYCLE ERROR_S' with cycle " +
                               std::to_string(errors.size()));
        errors.push_back(error);
    }
    if (errors.empty())
        throw MeasureError(path + ": no cycles");
    return errors;
}

Difference largest_difference(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.empty())
        throw MeasureError("no cycles to compare");
    if (second.size() < first.size())
        throw MeasureError(std::to_string(second.size()) + " cycles to compare with " + std::to_string(first.size()));
    Difference difference{0.0, 0};
    for (std::size_t cycle = 0; cycle < first.size(); ++cycle) {
        double gap = std::abs(first[cycle] - second[cycle]);
        if (gap > difference.largest)
            difference = {gap, cycle};
    }
    return difference;
}

}
