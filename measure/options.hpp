#pragma once

#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace comring {

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

// options come as --name value pairs; words without a leading -- are kept in order as operands when
// the command takes them. An empty fallback leaves the option unset.
class Options {
public:
    Options(int count, char** arguments, const std::set<std::string>& required,
            const std::map<std::string, std::string>& optional, bool takes_operands = false)
    {
        for (int i = 0; i < count; ++i) {
            std::string key = arguments[i];
            if (key.rfind("--", 0) != 0) {
                if (!takes_operands)
                    throw UsageError("expected --option value, got '" + key + "'");
                operand_list.push_back(key);
                continue;
            }
            if (i + 1 >= count)
                throw UsageError("option " + key + " has no value");
            key = key.substr(2);
            if (!required.count(key) && !optional.count(key))
                throw UsageError("unknown option --" + key);
            if (!values.emplace(key, arguments[++i]).second)
                throw UsageError("option --" + key + " given twice");
        }
        for (const auto& key : required)
            if (!values.count(key))
                throw UsageError("missing option --" + key);
        for (const auto& [key, fallback] : optional)
            if (!fallback.empty())
                values.emplace(key, fallback);
    }

    bool has(const std::string& key) const { return values.count(key) > 0; }

    std::string text(const std::string& key) const { return values.at(key); }

    const std::vector<std::string>& operands() const { return operand_list; }

    double number(const std::string& key) const
    {
        const std::string& word = values.at(key);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw UsageError("--" + key + " needs a number, got '" + word + "'");
        return value;
    }

    double positive(const std::string& key) const
    {
        double value = number(key);
        if (!(value > 0))
            throw UsageError("--" + key + " must be positive");
        return value;
    }

    long whole(const std::string& key) const
    {
        double value = number(key);
        if (value < 1 || value > 1e6 || value != std::floor(value))
            throw UsageError("--" + key + " needs a whole number from 1 to 1e6");
        return static_cast<long>(value);
    }

    // a list of numbers in one word, separated by spaces
    std::vector<double> numbers(const std::string& key) const
    {
        std::vector<double> list;
        std::string word;
        for (std::size_t at = 0; at <= values.at(key).size(); ++at) {
            char letter = at < values.at(key).size() ? values.at(key)[at] : ' ';
            if (letter != ' ' && letter != '\t') {
                word += letter;
                continue;
            }
            if (word.empty())
                continue;
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
                throw UsageError("--" + key + " holds '" + word + "', which is not a number");
            list.push_back(value);
            word.clear();
        }
        if (list.empty())
            throw UsageError("--" + key + " holds no numbers");
        return list;
    }

private:
    std::map<std::string, std::string> values;
    std::vector<std::string> operand_list;
};

}
