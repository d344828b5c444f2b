#pragma once

#include <cstdio>
#include <string>
#include <vector>

namespace comring {

// the words from `first` on as numbers, or an error that begins with `where`
std::vector<double> numbers_from(const std::vector<std::string>& words, std::size_t first, const std::string& where);

// printf into a string
std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

// a file's non-empty lines as words, each with the place that a message names
struct Line {
    std::vector<std::string> words;
    std::string where;
};
std::vector<Line> read_lines(const std::string& path);

// a file of numbers, one row a line, every row at least `columns` wide
using Rows = std::vector<std::vector<double>>;
Rows read_rows(const std::string& path, std::size_t columns);

// the lines of a log whose first word is `key`, each with exactly `numbers` numbers after it
Rows read_keyed(const std::string& path, const std::string& key, std::size_t numbers);

// an ngspice raw file written with filetype=ascii, one plot
struct RawPlot {
    std::string path;
    std::vector<std::string> names;
    Rows points;

    bool has(const std::string& name) const;
    std::size_t index(const std::string& name) const;
    // a value that a reduction uses, which must be a number
    double at(std::size_t point, std::size_t slot) const;
};

RawPlot read_raw(const std::string& path);

// figures appended to a part's report.txt
class Report {
public:
    explicit Report(const std::string& path);
    ~Report();
    Report(const Report&) = delete;
    Report& operator=(const Report&) = delete;

    void add(const std::string& line);

private:
    std::string path;
    std::FILE* file;
};

}
