#include "fit.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace comring {

namespace {

double to_number(const std::string& word, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw FitError(where + ": '" + word + "' is not a number");
    return value;
}

// every name is taken exactly once, so names left over at the end are unknown
class Entries {
public:
    Entries(std::istream& input, const std::string& source) : source(source)
    {
        std::string line;
        int number = 0;
        while (std::getline(input, line)) {
            ++number;
            auto comment = line.find('#');
            if (comment != std::string::npos)
                line.erase(comment);
            std::istringstream words(line);
            std::string name;
            if (!(words >> name))
                continue;
            Entry entry{number, {}};
            for (std::string word; words >> word;)
                entry.words.push_back(word);
            if (entry.words.empty())
                throw FitError(place(number) + ": " + name + " has no value");
            if (!entries.emplace(name, entry).second)
                throw FitError(place(number) + ": " + name + " given twice");
        }
    }

    bool has(const std::string& name) const { return entries.count(name) > 0; }

    std::string text(const std::string& name)
    {
        Entry entry = take(name);
        if (entry.words.size() != 1)
            throw FitError(place(entry.line) + ": " + name + " needs one word");
        return entry.words.front();
    }

    double scalar(const std::string& name)
    {
        auto values = list(name, 1);
        return values.front();
    }

    double positive(const std::string& name)
    {
        double value = scalar(name);
        if (!(value > 0))
            throw FitError(source + ": " + name + " must be positive");
        return value;
    }

    std::vector<double> list(const std::string& name, std::size_t length)
    {
        Entry entry = take(name);
        if (entry.words.size() != length)
            throw FitError(place(entry.line) + ": " + name + " has " + std::to_string(entry.words.size()) +
                           " values, " + std::to_string(length) + " expected");
        std::vector<double> values;
        for (const auto& word : entry.words)
            values.push_back(to_number(word, place(entry.line) + ": " + name));
        return values;
    }

    // a list of any length from the shortest up
    std::vector<double> samples(const std::string& name, std::size_t shortest)
    {
        std::size_t length = find(name).words.size();
        if (length < shortest)
            throw FitError(place(find(name).line) + ": " + name + " needs at least " + std::to_string(shortest) +
                           " values");
        return list(name, length);
    }

    // a grid that sets the length of the lists read after it
    std::vector<double> grid(const std::string& name, std::size_t shortest)
    {
        auto values = samples(name, shortest);
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
                throw FitError(source + ": " + name + " must ascend");
        return values;
    }

    void finish() const
    {
        if (!entries.empty()) {
            const auto& [name, entry] = *entries.begin();
            throw FitError(place(entry.line) + ": unknown name " + name);
        }
    }

private:
    struct Entry {
        int line;
        std::vector<std::string> words;
    };

    std::string source;
    std::map<std::string, Entry> entries;

    std::string place(int line) const { return source + ":" + std::to_string(line); }

    const Entry& find(const std::string& name) const
    {
        auto found = entries.find(name);
        if (found == entries.end())
            throw FitError(source + ": " + name + " is missing");
        return found->second;
    }

    Entry take(const std::string& name)
    {
        Entry entry = find(name);
        entries.erase(name);
        return entry;
    }
};

void require_positive(const std::vector<double>& values, const std::string& name, const std::string& source)
{
    for (double value : values)
        if (!(value > 0))
            throw FitError(source + ": every value of " + name + " must be positive");
}

void require_not_negative(const std::vector<double>& values, const std::string& name, const std::string& source)
{
    for (double value : values)
        if (value < 0)
            throw FitError(source + ": " + name + " must not be negative");
}

}

Fit parse_fit(std::istream& input, const std::string& source)
{
    Entries entries(input, source);
    Fit fit;

    if (entries.has("scope")) {
        std::string scope = entries.text("scope");
        if (scope == "loop")
            fit.scope = FitScope::loop;
        else if (scope != "whole")
            throw FitError(source + ": scope must be whole or loop, not " + scope);
    }
    bool whole = fit.scope == FitScope::whole;

    fit.corner = entries.text("corner");
    fit.vdd = entries.positive("vdd");
    fit.temp = entries.scalar("temp");
    fit.fref = entries.positive("fref");

    fit.window_low = entries.positive("window_low");
    fit.tap_vmid = entries.positive("tap_vmid");
    fit.tap_vhi = entries.positive("tap_vhi");
    fit.window_high = entries.positive("window_high");
    if (!(fit.window_low < fit.tap_vmid && fit.tap_vmid < fit.tap_vhi && fit.tap_vhi < fit.window_high &&
          fit.window_high < fit.vdd))
        throw FitError(source + ": window_low, tap_vmid, tap_vhi, window_high and vdd must ascend");

    fit.ring_vddr = entries.grid("ring_vddr", 2);
    std::size_t points = fit.ring_vddr.size();
    for (int band = 0; band < band_count; ++band) {
        fit.ring_frequency.push_back(entries.list("ring_frequency_" + std::to_string(band), points));
        fit.ring_current.push_back(entries.list("ring_current_" + std::to_string(band), points));
        require_not_negative(fit.ring_frequency.back(), "ring_frequency_" + std::to_string(band), source);
    }

    fit.pump_up = entries.list("pump_up", trim_count);
    fit.pump_down = entries.list("pump_down", trim_count);
    require_positive(fit.pump_up, "pump_up", source);
    require_positive(fit.pump_down, "pump_down", source);
    fit.pump_net_charge = entries.list("pump_net_charge", trim_count);
    fit.pump_charge_offset = entries.grid("pump_charge_offset", 2);
    if (!(fit.pump_charge_offset.front() < 0 && fit.pump_charge_offset.back() > 0))
        throw FitError(source + ": pump_charge_offset must reach both sides of zero");
    for (double code : entries.grid("pump_charge_trim", 1)) {
        if (code != std::floor(code) || code < 0 || code >= trim_count)
            throw FitError(source + ": pump_charge_trim holds a code that is not a trim code");
        fit.pump_charge_trim.push_back(static_cast<int>(code));
        std::string name = "pump_charge_" + std::to_string(fit.pump_charge_trim.back());
        fit.pump_charge.push_back(entries.list(name, fit.pump_charge_offset.size()));
        for (std::size_t i = 1; i < fit.pump_charge.back().size(); ++i)
            if (!(fit.pump_charge.back()[i] > fit.pump_charge.back()[i - 1]))
                throw FitError(source + ": " + name + " must rise with the offset");
    }
    fit.pump_idle_vctrl = entries.grid("pump_idle_vctrl", 2);
    fit.pump_idle = entries.list("pump_idle", fit.pump_idle_vctrl.size());
    fit.pump_offset_step = entries.positive("pump_offset_step");
    fit.pump_pole = entries.positive("pump_pole");
    if (whole) {
        fit.pump_noise_frequency = entries.grid("pump_noise_frequency", 2);
        fit.pump_noise = entries.list("pump_noise", fit.pump_noise_frequency.size());
        fit.pump_noise_idle = entries.list("pump_noise_idle", fit.pump_noise_frequency.size());
        require_positive(fit.pump_noise_frequency, "pump_noise_frequency", source);
        require_positive(fit.pump_noise, "pump_noise", source);
        require_positive(fit.pump_noise_idle, "pump_noise_idle", source);
        fit.pump_standing = entries.samples("pump_standing", 8);
    }

    fit.pfd_reset = entries.positive("pfd_reset");
    fit.pfd_delay = entries.positive("pfd_delay");
    if (whole) {
        fit.sampler_offset = entries.scalar("sampler_offset");
        fit.sampler_window = entries.scalar("sampler_window");
    }

    fit.filter_r = entries.positive("filter_r");
    fit.filter_c1 = entries.positive("filter_c1");
    fit.filter_c2 = entries.positive("filter_c2");

    fit.preset_ladder = entries.list("preset_ladder", 2);
    fit.preset_switch_vctrl = entries.list("preset_switch_vctrl", 2);
    fit.preset_switch_c1 = entries.list("preset_switch_c1", 2);
    require_positive(fit.preset_ladder, "preset_ladder", source);
    require_positive(fit.preset_switch_vctrl, "preset_switch_vctrl", source);
    require_positive(fit.preset_switch_c1, "preset_switch_c1", source);

    fit.regulator_gain = entries.positive("regulator_gain");
    fit.regulator_offset = entries.scalar("regulator_offset");
    fit.regulator_bandwidth = entries.positive("regulator_bandwidth");
    fit.regulator_damping = entries.positive("regulator_damping");
    fit.regulator_psrr_frequency = entries.grid("regulator_psrr_frequency", 2);
    fit.regulator_psrr_magnitude = entries.list("regulator_psrr_magnitude", fit.regulator_psrr_frequency.size());
    fit.regulator_psrr_phase = entries.list("regulator_psrr_phase", fit.regulator_psrr_frequency.size());
    require_positive(fit.regulator_psrr_frequency, "regulator_psrr_frequency", source);
    require_positive(fit.regulator_psrr_magnitude, "regulator_psrr_magnitude", source);
    if (whole) {
        fit.regulator_noise_frequency = entries.grid("regulator_noise_frequency", 2);
        fit.regulator_noise = entries.list("regulator_noise", fit.regulator_noise_frequency.size());
        require_positive(fit.regulator_noise_frequency, "regulator_noise_frequency", source);
        require_positive(fit.regulator_noise, "regulator_noise", source);

        fit.ring_noise_frequency = entries.grid("ring_noise_frequency", 2);
        fit.ring_noise = entries.list("ring_noise", fit.ring_noise_frequency.size());
        require_positive(fit.ring_noise_frequency, "ring_noise_frequency", source);
        require_positive(fit.ring_noise, "ring_noise", source);
    }

    fit.divider_delay = entries.positive("divider_delay");
    fit.delay_supply_sensitivity_ph0 = entries.scalar("delay_supply_sensitivity_ph0");
    fit.delay_supply_sensitivity_div = entries.scalar("delay_supply_sensitivity_div");

    if (entries.has("supply_point")) {
        SupplyRun run;
        auto point = entries.list("supply_point", 4);
        run.n = static_cast<int>(point[0]);
        run.band = static_cast<int>(point[1]);
        run.trim = static_cast<int>(point[2]);
        run.vctrl = point[3];
        if (run.n != point[0] || run.band != point[1] || run.trim != point[2] || run.n < 5 || run.n > 8 ||
            run.band < 0 || run.band >= band_count || run.trim < 0 || run.trim >= trim_count || !(run.vctrl > 0))
            throw FitError(source + ": supply_point must be N, band, trim and a positive vctrl");
        auto tone = entries.list("supply_tone", 2);
        require_positive(tone, "supply_tone", source);
        run.amplitude = tone[0];
        run.frequency = tone[1];
        run.band_sensitivity = entries.scalar("supply_band_sensitivity");
        auto ph0 = entries.list("supply_ph0", 2);
        auto div = entries.list("supply_div", 2);
        run.ph0 = {ph0[0], ph0[1]};
        run.div = {div[0], div[1]};
        fit.supply = run;
    }

    entries.finish();
    return fit;
}

Fit read_fit(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw FitError(path + ": cannot be read");
    return parse_fit(input, path);
}

}
