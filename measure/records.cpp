#include "records.hpp"

#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdarg>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace comring {

std::vector<double> numbers_from(const std::vector<std::string>& words, std::size_t first, const std::string& where)
{
    std::vector<double> values;
    for (std::size_t k = first; k < words.size(); ++k) {
        double value;
        if (!parse_number(words[k], value))
            throw MeasureError(where + "'" + words[k] + "' is not a number");
        values.push_back(value);
    }
    return values;
}

std::string format(const char* pattern, ...)
{
    char buffer[256];
    std::va_list arguments;
    va_start(arguments, pattern);
    int length = std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    if (length < 0 || length >= static_cast<int>(sizeof buffer))
        throw MeasureError("a formatted figure does not fit its buffer");
    return buffer;
}

namespace {

std::ifstream open(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    return file;
}

}

std::vector<Line> read_lines(const std::string& path)
{
    auto file = open(path);
    std::vector<Line> lines;
    std::string text;
    for (std::size_t number = 1; std::getline(file, text); ++number) {
        auto words = split_words(text);
        if (!words.empty())
            lines.push_back({words, path + ":" + std::to_string(number) + ": "});
    }
    return lines;
}

Rows read_rows(const std::string& path, std::size_t columns)
{
    Rows rows;
    for (const auto& line : read_lines(path)) {
        if (line.words.size() < columns)
            throw MeasureError(line.where + std::to_string(line.words.size()) + " columns, " +
                               std::to_string(columns) + " needed");
        rows.push_back(numbers_from(line.words, 0, line.where));
    }
    if (rows.empty())
        throw MeasureError(path + ": no rows");
    return rows;
}

Rows read_keyed(const std::string& path, const std::string& key, std::size_t numbers)
{
    Rows rows;
    for (const auto& line : read_lines(path)) {
        if (line.words[0] != key)
            continue;
        if (line.words.size() != numbers + 1)
            throw MeasureError(line.where + "'" + key + "' line with " + std::to_string(line.words.size() - 1) +
                               " values, expected " + std::to_string(numbers));
        rows.push_back(numbers_from(line.words, 1, line.where));
    }
    return rows;
}

bool RawPlot::has(const std::string& name) const
{
    for (const auto& each : names)
        if (each == name)
            return true;
    return false;
}

std::size_t RawPlot::index(const std::string& name) const
{
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name)
            return k;
    throw MeasureError(path + ": no vector '" + name + "'");
}

double RawPlot::at(std::size_t point, std::size_t slot) const
{
    double value = points.at(point).at(slot);
    if (!std::isfinite(value))
        throw MeasureError(path + ": " + names.at(slot) + " is not a number at point " + std::to_string(point));
    return value;
}

// ngspice writes nan for a noise part that the kit's model cannot give
bool not_a_number(const std::string& word)
{
    return word == "nan" || word == "-nan" || word == "NaN" || word == "-NaN";
}

RawPlot read_raw(const std::string& path)
{
    auto file = open(path);
    RawPlot plot;
    plot.path = path;
    std::string line;
    std::size_t count = 0;
    bool counted = false;
    while (std::getline(file, line)) {
        if (line.rfind("No. Variables:", 0) == 0) {
            double value;
            auto words = split_words(line.substr(14));
            if (words.size() != 1 || !parse_number(words[0], value) || value < 1)
                throw MeasureError(path + ": unreadable variable count");
            count = static_cast<std::size_t>(value);
            counted = true;
        }
        if (line.rfind("Variables:", 0) == 0)
            break;
    }
    if (!counted)
        throw MeasureError(path + ": no variable count, not an ascii raw file");

    for (std::size_t k = 0; k < count; ++k) {
        if (!std::getline(file, line))
            throw MeasureError(path + ": the variable list ends early");
        auto words = split_words(line);
        if (words.size() < 2 || words[0] != std::to_string(k))
            throw MeasureError(path + ": variable " + std::to_string(k) + " is unreadable");
        plot.names.push_back(words[1]);
    }
    if (!std::getline(file, line) || line.rfind("Values:", 0) != 0)
        throw MeasureError(path + ": no value section after the variables");

    // each point is its index followed by one value a variable
    std::vector<double> point;
    std::string word;
    bool indexed = false;
    while (file >> word) {
        double value;
        if (indexed && not_a_number(word))
            value = std::numeric_limits<double>::quiet_NaN();
        else if (!parse_number(word, value))
            throw MeasureError(path + ": '" + word + "' in the values is not a number");
        if (!indexed) {
            if (value != static_cast<double>(plot.points.size()))
                throw MeasureError(path + ": point " + std::to_string(plot.points.size()) + " is out of order");
            indexed = true;
            continue;
        }
        point.push_back(value);
        if (point.size() == count) {
            plot.points.push_back(point);
            point.clear();
            indexed = false;
        }
    }
    if (indexed || !point.empty())
        throw MeasureError(path + ": the last point is cut short");
    if (plot.points.empty())
        throw MeasureError(path + ": no points");
    return plot;
}

Report::Report(const std::string& path) : path(path), file(std::fopen(path.c_str(), "a"))
{
    if (!file)
        throw MeasureError("cannot append to " + path);
}

Report::~Report()
{
    std::fclose(file);
}

void Report::add(const std::string& line)
{
    if (std::fprintf(file, "%s\n", line.c_str()) < 0 || std::fflush(file) != 0)
        throw MeasureError("cannot write to " + path);
}

}
