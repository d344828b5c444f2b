#include "options.hpp"
#include "records.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

using namespace comring;

namespace {

constexpr double pi = 3.14159265358979323846;

const char* usage =
    "usage:\n"
    "  comring_fit ring-probe --vdd V --codes \"C ...\" --fractions \"F ...\" --hold \"S ...\" --start S\n"
    "                         --schedule FILE\n"
    "  comring_fit ring-slow-hold --factor F SCHEDULE RECORD\n"
    "  comring_fit ring-periods --codes \"C ...\" --report FILE SCHEDULE RECORD [SCHEDULE RECORD ...]\n"
    "  comring_fit ring-stimulus --vdd V --periods FILE --share F --steps N --window-low F --first-settle N\n"
    "                            --settle N --check-fraction F --schedule FILE\n"
    "  comring_fit ring-table --vdd V --grid \"F ...\" --window-low F --schedule FILE --record FILE --report FILE\n"
    "  comring_fit lock-point --table FILE --target HZ --at V\n"
    "  comring_fit kicks --period S --kicks N --charge C --width S --times FILE\n"
    "  comring_fit isf --kicks FILE --record FILE --width S --charge C --report FILE\n"
    "  comring_fit bias-points --sensitivity FILE --record FILE --points N --rise N\n"
    "  comring_fit ring-noise --points FILE --report FILE RAW ...\n"
    "  comring_fit capacitance --log FILE --points N\n"
    "  comring_fit delay --record FILE --low S --high S --stop S --settle S --vdd V --target HZ --report FILE\n"
    "  comring_fit supply --record FILE --vdd V --step F --down S --up S --end S --settle S --tone-start S\n"
    "                     --tone-settle S --tone-frequency HZ --tone-amplitude V --target HZ --report FILE\n"
    "  comring_fit pump-table --idle FILE --idle-vctrl FILE --log FILE --report FILE\n"
    "  comring_fit pump-noise --on RAW --idle RAW --source RAW --sink RAW --report FILE\n"
    "  comring_fit spectrum --raw FILE --vector NAME --frequency-name NAME --value-name NAME\n"
    "  comring_fit regulator --admittance FILE --psrr FILE --fit-low HZ --fit-high HZ --psrr-list \"HZ ...\"\n"
    "                        --report FILE\n"
    "  comring_fit preset --fit FILE --log FILE --report FILE\n"
    "  comring_fit divider-stimulus --offsets \"S ...\" --period S --start S --warm N --vdd V --ramp S\n"
    "                               --schedule FILE --stop FILE\n"
    "  comring_fit charge --record FILE --code T --vdd V --period S --schedule FILE\n"
    "  comring_fit pulse-summary --charge FILE --log FILE --codes \"T ...\" --offsets \"S ...\" --sampler 0|1\n"
    "                            --report FILE\n"
    "  comring_fit cpu --times FILE\n"
    "  comring_fit cpu-total FILE ...\n";

double square(double value)
{
    return value * value;
}

std::string named_list(const std::string& name, const std::vector<double>& values)
{
    std::string line = name;
    for (double value : values)
        line += format(" %.6g", value);
    return line;
}

void print_line(const std::string& line)
{
    std::printf("%s\n", line.c_str());
}

std::ofstream create(const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw MeasureError("cannot write " + path);
    return file;
}

int whole_number(double value, const std::string& what)
{
    if (value != std::floor(value) || std::abs(value) > 1e6)
        throw MeasureError(what + " " + format("%.6g", value) + " is not a whole number");
    return static_cast<int>(value);
}

std::vector<int> codes_of(const Options& options, const std::string& key)
{
    std::vector<int> codes;
    for (double value : options.numbers(key))
        codes.push_back(whole_number(value, "code"));
    return codes;
}

// Gauss elimination with partial pivoting on a small dense system
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> vector)
{
    std::size_t size = vector.size();
    for (std::size_t k = 0; k < size; ++k) {
        std::size_t pivot = k;
        for (std::size_t m = k + 1; m < size; ++m)
            if (std::abs(matrix[m][k]) > std::abs(matrix[pivot][k]))
                pivot = m;
        std::swap(matrix[k], matrix[pivot]);
        std::swap(vector[k], vector[pivot]);
        if (matrix[k][k] == 0)
            throw MeasureError("a least-squares system is singular");
        for (std::size_t j = k + 1; j < size; ++j) {
            double factor = matrix[j][k] / matrix[k][k];
            for (std::size_t m = k; m < size; ++m)
                matrix[j][m] -= factor * matrix[k][m];
            vector[j] -= factor * vector[k];
        }
    }
    std::vector<double> result(size);
    for (std::size_t k = size; k-- > 0;) {
        result[k] = vector[k];
        for (std::size_t m = k + 1; m < size; ++m)
            result[k] -= matrix[k][m] * result[m];
        result[k] /= matrix[k][k];
    }
    return result;
}

// ring

struct Ramp {
    int code;
    double down;
    double low;
    double up;
};

struct Hold {
    int code;
    double start;
    double stop;
    double volts;
};

struct Schedule {
    std::vector<Ramp> ramps;
    std::vector<Hold> holds;
};

Schedule read_schedule(const std::string& path)
{
    Schedule schedule;
    for (const auto& [words, where] : read_lines(path)) {
        std::vector<double> values = numbers_from(words, 1, where);
        if (words[0] == "ramp" && values.size() == 4)
            schedule.ramps.push_back({whole_number(values[0], where + "code"), values[1], values[2], values[3]});
        else if ((words[0] == "level" || words[0] == "probe") && values.size() == 4)
            schedule.holds.push_back({whole_number(values[0], where + "code"), values[1], values[2], values[3]});
        else
            throw MeasureError(where + "expected 'ramp CODE DOWN LOW UP' or 'level CODE START STOP VOLTS'");
    }
    if (schedule.ramps.empty() && schedule.holds.empty())
        throw MeasureError(path + ": empty schedule");
    return schedule;
}

// one sample a whole period of p0 - n0, between like crossings, with vddr and its current averaged over it
struct Sample {
    double start;
    double stop;
    double volts;
    double frequency;
    double amps;
};

// the record is time, p0 - n0, vddr and the current into vddr
std::vector<Sample> ring_periods(const Rows& record)
{
    std::vector<Sample> samples;
    double voltage_sum = 0, current_sum = 0;
    double last[2] = {0, 0}, last_voltage[2] = {0, 0}, last_current[2] = {0, 0};
    bool seen[2] = {false, false};
    for (std::size_t k = 1; k < record.size(); ++k) {
        const auto& before = record[k - 1];
        const auto& row = record[k];
        double dt = row[0] - before[0];
        if (!(dt > 0))
            throw MeasureError("time does not increase in the ring record at row " + std::to_string(k + 1));
        if ((row[1] > 0) != (before[1] > 0)) {
            double crossing = before[0] + before[1] * dt / (before[1] - row[1]);
            double share = (crossing - before[0]) / dt;
            double voltage = before[2] + share * (row[2] - before[2]);
            double current = before[3] + share * (row[3] - before[3]);
            double voltage_at = voltage_sum + 0.5 * (before[2] + voltage) * (crossing - before[0]);
            double current_at = current_sum + 0.5 * (before[3] + current) * (crossing - before[0]);
            int edge = row[1] > 0 ? 0 : 1;
            if (seen[edge]) {
                double length = crossing - last[edge];
                samples.push_back({last[edge], crossing, (voltage_at - last_voltage[edge]) / length, 1 / length,
                                   (current_at - last_current[edge]) / length});
            }
            seen[edge] = true;
            last[edge] = crossing;
            last_voltage[edge] = voltage_at;
            last_current[edge] = current_at;
        }
        voltage_sum += 0.5 * (before[2] + row[2]) * dt;
        current_sum += 0.5 * (before[3] + row[3]) * dt;
    }
    return samples;
}

Rows read_ring_record(const std::string& path)
{
    Rows record = read_rows(path, 4);
    if (record.size() < 2)
        throw MeasureError(path + ": fewer than two rows");
    return record;
}

// The probe run starts the ring at the top of the ramps and holds each code at its level in turn, moving vddr in
// 1 ns. Only the last two thirds of each hold are measured, so that the ring has settled after the move and the
// band switch.
int ring_probe(const Options& options)
{
    double vdd = options.positive("vdd");
    auto codes = codes_of(options, "codes");
    auto fractions = options.numbers("fractions");
    auto holds = options.numbers("hold");
    double start = options.positive("start");
    if (holds.size() != codes.size() || fractions.size() != codes.size())
        throw UsageError("--fractions and --hold need one value a code");
    double top = 0.875 * vdd, edge = 50e-12, move = 1e-9;
    auto schedule = create(options.text("schedule"));

    std::string band[4];
    int level[4];
    for (int bit = 0; bit < 4; ++bit) {
        level[bit] = (codes[0] >> bit) & 1;
        band[bit] = format("0 %.6g", level[bit] * vdd);
    }
    std::string supply = format("0 %.6g %.6g %.6g", top, start, top);
    double time = start;
    for (std::size_t c = 0; c < codes.size(); ++c) {
        if (!(holds[c] > move))
            throw UsageError("--hold holds a length shorter than the 1 ns move");
        for (int bit = 0; bit < 4; ++bit) {
            int next = (codes[c] >> bit) & 1;
            if (next != level[bit])
                band[bit] += format(" %.6g %.6g %.6g %.6g", time, level[bit] * vdd, time + edge, next * vdd);
            level[bit] = next;
        }
        double volts = fractions[c] * vdd;
        supply += format(" %.6g %.6g %.6g %.6g", time + move, volts, time + holds[c], volts);
        schedule << format("probe %d %.6g %.6g %.6g\n", codes[c], time + holds[c] / 3, time + holds[c], volts);
        time += holds[c];
    }
    std::printf("vsupply supply 0 pwl(%s)\n", supply.c_str());
    for (int bit = 0; bit < 4; ++bit)
        std::printf("vband%d bandsource%d 0 pwl(%s)\n", bit, bit, band[bit].c_str());
    std::printf(".param tstop=%.6g\n", time);
    return 0;
}

// mean period of each probe hold, by level and code
std::map<double, std::map<int, double>> probed_periods(const std::vector<std::string>& files, Report* report)
{
    if (files.empty() || files.size() % 2 != 0)
        throw UsageError("the probe runs are given as pairs of schedule and record");
    std::map<double, std::map<int, double>> period;
    for (std::size_t f = 0; f < files.size(); f += 2) {
        Schedule schedule = read_schedule(files[f]);
        auto samples = ring_periods(read_ring_record(files[f + 1]));
        for (const auto& hold : schedule.holds) {
            double sum = 0;
            int count = 0;
            for (const auto& sample : samples)
                if (sample.start >= hold.start && sample.stop <= hold.stop) {
                    sum += sample.stop - sample.start;
                    ++count;
                }
            if (count < 2)
                throw MeasureError(format("band %d gives %d periods at %.4g V in the probe run, 2 needed",
                                          hold.code, count, hold.volts));
            period[hold.volts][hold.code] = sum / count;
            if (report)
                report->add(format("ring_probe_period_%d_%.0fmv_s = %.4g", hold.code, 1e3 * hold.volts, sum / count));
        }
    }
    return period;
}

// The slowest band at the low level gets a hold of its own, sized from the fastest band there and the ratio of
// the two at the high level, so that a fast corner does not simulate it for the length a slow corner needs.
int ring_slow_hold(const Options& options)
{
    double factor = options.positive("factor");
    auto period = probed_periods(options.operands(), nullptr);
    if (period.size() != 2)
        throw MeasureError("the first probe run needs two levels");
    const auto& low = period.begin()->second;
    const auto& high = period.rbegin()->second;
    if (high.size() != 2 || low.size() != 1 || low.begin()->first != high.begin()->first)
        throw MeasureError("the first probe run needs the fastest band at both levels and the slowest at the high one");
    double fast_low = low.begin()->second, fast_high = high.begin()->second, slow_high = high.rbegin()->second;
    std::printf("%.4g\n", factor * fast_low * slow_high / fast_high);
    return 0;
}

// the ring's period of every code at the probe's two levels, linear in the code as the band capacitance is
int ring_period_list(const Options& options)
{
    auto codes = codes_of(options, "codes");
    Report report(options.text("report"));
    auto period = probed_periods(options.operands(), &report);
    if (period.size() != 2 || period.begin()->second.size() != 2 || period.rbegin()->second.size() != 2 ||
        period.begin()->second.begin()->first != period.rbegin()->second.begin()->first ||
        period.begin()->second.rbegin()->first != period.rbegin()->second.rbegin()->first)
        throw MeasureError("the probe runs need the same two codes at two levels");

    auto at = [&](const std::map<int, double>& level, int code) {
        int first = level.begin()->first, last = level.rbegin()->first;
        double a = level.begin()->second, b = level.rbegin()->second;
        return a + (code - first) * (b - a) / (last - first);
    };
    double low = period.begin()->first, high = period.rbegin()->first;
    for (int code : codes)
        std::printf("%d %.6g %.6g %.6g %.6g\n", code, low, at(period.begin()->second, code), high,
                    at(period.rbegin()->second, code));
    return 0;
}

struct RampPeriods {
    int code;
    double low_volts;
    double low_period;
    double high_volts;
    double high_period;
};

std::vector<RampPeriods> read_ramp_periods(const std::string& path)
{
    std::vector<RampPeriods> list;
    for (const auto& row : read_rows(path, 5)) {
        if (row.size() != 5 || !(row[2] > 0) || !(row[4] > 0) || !(row[3] > row[1]))
            throw MeasureError(path + ": expected 'CODE LOW_V LOW_PERIOD HIGH_V HIGH_PERIOD', the high level above");
        list.push_back({whole_number(row[0], "code"), row[1], row[2], row[3], row[4]});
    }
    return list;
}

// The ramps run in equal steps of vddr, each lasting a share of the ring's period there, so that every part of
// the range gets a like number of periods. The period comes from a line through the probed frequencies, and below
// the control window the ring is taken at half its frequency at the window's edge, to see a stop. The codes go in
// Gray order, one bit a step, because a bit switched off leaves its capacitor's plate floating, and the plate takes
// some 50 ns to charge up.
int ring_stimulus(const Options& options)
{
    double vdd = options.positive("vdd");
    auto ramps = read_ramp_periods(options.text("periods"));
    double share = options.positive("share");
    long steps = options.whole("steps");
    double window_low = options.positive("window-low") * vdd;
    double first_settle = options.positive("first-settle");
    double settle = options.positive("settle");
    double check = options.positive("check-fraction");
    auto schedule = create(options.text("schedule"));

    double top = 0.875 * vdd, bottom = 0.51 * vdd, edge = 50e-12;
    std::string band[4];
    int level[4];
    for (int bit = 0; bit < 4; ++bit) {
        level[bit] = (ramps[0].code >> bit) & 1;
        band[bit] = format("0 %.6g", level[bit] * vdd);
    }
    std::string supply = format("0 %.6g", top);
    double time = 0;
    for (std::size_t c = 0; c < ramps.size(); ++c) {
        const RampPeriods& ramp = ramps[c];
        double low_frequency = 1 / ramp.low_period, high_frequency = 1 / ramp.high_period;
        auto frequency = [&](double volts) {
            if (volts < window_low)
                return 0.5 * low_frequency;
            return low_frequency + (volts - ramp.low_volts) * (high_frequency - low_frequency) /
                                       (ramp.high_volts - ramp.low_volts);
        };
        for (int bit = 0; bit < 4; ++bit) {
            int next = (ramp.code >> bit) & 1;
            if (next != level[bit])
                band[bit] += format(" %.6g %.6g %.6g %.6g", time, level[bit] * vdd, time + edge, next * vdd);
            level[bit] = next;
        }
        std::vector<double> lengths;
        for (long k = 0; k < steps; ++k) {
            double middle = top - (k + 0.5) * (top - bottom) / steps;
            if (!(frequency(middle) > 0))
                throw MeasureError(format("the probed frequencies of band %d give none at %.4g V", ramp.code, middle));
            lengths.push_back(share / frequency(middle));
        }
        double down = time + (c == 0 ? first_settle : settle) / frequency(top);
        supply += format(" %.6g %.6g", down, top);
        double at = down;
        for (long k = 0; k < steps; ++k) {
            at += lengths[k];
            supply += format(" %.6g %.6g", at, top - (k + 1) * (top - bottom) / steps);
        }
        double low = at;
        for (long k = steps; k-- > 0;) {
            at += lengths[k];
            supply += format(" %.6g %.6g", at, top - k * (top - bottom) / steps);
        }
        schedule << format("ramp %d %.6g %.6g %.6g\n", ramp.code, down, low, at);
        time = at;
    }

    // the last code held at the window's edge checks the ramps
    double volts = check * vdd;
    double period = ramps.back().low_period;
    supply += format(" %.6g %.6g", time + edge, volts);
    double start = time + 2 * period;
    time = start + 3 * period;
    schedule << format("level %d %.6g %.6g %.6g\n", ramps.back().code, start, time, volts);
    std::printf("vsupply supply 0 pwl(%s %.6g %.6g)\n", supply.c_str(), time, volts);
    for (int bit = 0; bit < 4; ++bit)
        std::printf("vband%d bandsource%d 0 pwl(%s)\n", bit, bit, band[bit].c_str());
    std::printf(".param tstop=%.6g\n", time);
    return 0;
}

// samples of one ramp, ordered along it
struct Way {
    std::vector<Sample> samples;
    double start;
    double stop;
};

// value at volts along one ramp, or none more than a sample spacing beyond it
std::optional<double> along(const Way& way, double volts, double Sample::*column)
{
    const auto& s = way.samples;
    std::size_t n = s.size();
    if (n < 4)
        return std::nullopt;
    std::size_t k = 0;
    while (k + 1 < n && (volts - s[k].volts) * (volts - s[k + 1].volts) > 0)
        ++k;
    if (k + 1 == n)
        k = std::abs(volts - s[0].volts) < std::abs(volts - s[n - 1].volts) ? 0 : n - 2;
    double a = s[k].volts, b = s[k + 1].volts;
    if ((volts - a) * (volts - b) > 0 && std::abs(volts - a) > 1.5 * std::abs(b - a) &&
        std::abs(volts - b) > 1.5 * std::abs(b - a))
        return std::nullopt;
    return s[k].*column + (volts - a) / (b - a) * (s[k + 1].*column - s[k].*column);
}

// time at which the ramp passes volts, and the current there
struct Passage {
    double time;
    double amps;
};

std::optional<Passage> passage(const Rows& record, const Way& way, double volts)
{
    for (std::size_t k = 1; k < record.size(); ++k) {
        const auto& before = record[k - 1];
        const auto& row = record[k];
        if (before[0] < way.start || row[0] > way.stop)
            continue;
        if ((before[2] - volts) * (row[2] - volts) <= 0 && before[2] != row[2]) {
            double share = (volts - before[2]) / (row[2] - before[2]);
            return Passage{before[0] + share * (row[0] - before[0]), before[3] + share * (row[3] - before[3])};
        }
    }
    return std::nullopt;
}

bool crosses_between(const Rows& record, double start, double stop)
{
    for (std::size_t k = 1; k < record.size(); ++k)
        if (record[k][0] > start && record[k - 1][0] < stop && (record[k][1] > 0) != (record[k - 1][1] > 0))
            return true;
    return false;
}

// The down and up ramps are averaged, so that the current into the capacitance on vddr cancels, and so does the
// lag of the ring behind its supply. Below the control window a band that gives no period is taken as stopped.
int ring_table(const Options& options)
{
    double vdd = options.positive("vdd");
    auto fractions = options.numbers("grid");
    double window_low = options.positive("window-low") * vdd;
    Schedule schedule = read_schedule(options.text("schedule"));
    Rows record = read_ring_record(options.text("record"));
    auto samples = ring_periods(record);
    Report report(options.text("report"));

    std::vector<double> grid;
    for (double fraction : fractions)
        grid.push_back(fraction * vdd);
    for (std::size_t j = 1; j < grid.size(); ++j)
        if (!(grid[j] > grid[j - 1]))
            throw UsageError("--grid must ascend");

    std::map<int, std::pair<Way, Way>> ramps;
    for (const auto& ramp : schedule.ramps) {
        if (ramp.code < 0 || ramp.code > 15 || ramps.count(ramp.code))
            throw MeasureError(format("band %d is scheduled twice or does not exist", ramp.code));
        ramps[ramp.code] = {Way{{}, ramp.down, ramp.low}, Way{{}, ramp.low, ramp.up}};
    }
    std::vector<int> hold_count(schedule.holds.size(), 0);
    std::vector<double> hold_frequency(schedule.holds.size(), 0), hold_current(schedule.holds.size(), 0);
    for (const auto& sample : samples) {
        for (std::size_t k = 0; k < schedule.holds.size(); ++k)
            if (sample.start >= schedule.holds[k].start && sample.stop <= schedule.holds[k].stop) {
                ++hold_count[k];
                hold_frequency[k] += sample.frequency;
                hold_current[k] += sample.amps;
            }
        for (auto& [code, ways] : ramps) {
            if (sample.start >= ways.first.start && sample.stop <= ways.first.stop)
                ways.first.samples.push_back(sample);
            if (sample.start >= ways.second.start && sample.stop <= ways.second.stop)
                ways.second.samples.push_back(sample);
        }
    }

    // samples sorted along each ramp, since the two edge streams interleave
    std::size_t fewest = std::numeric_limits<std::size_t>::max();
    for (auto& [code, ways] : ramps) {
        std::stable_sort(ways.first.samples.begin(), ways.first.samples.end(),
                         [](const Sample& a, const Sample& b) { return a.volts > b.volts; });
        std::stable_sort(ways.second.samples.begin(), ways.second.samples.end(),
                         [](const Sample& a, const Sample& b) { return a.volts < b.volts; });
        fewest = std::min({fewest, ways.first.samples.size(), ways.second.samples.size()});
    }

    std::map<int, std::vector<double>> frequency, current;
    std::map<int, std::vector<bool>> stopped;
    double direction = 0;
    int stops = 0;
    bool failed = false;
    for (auto& [code, ways] : ramps) {
        frequency[code].assign(grid.size(), 0);
        current[code].assign(grid.size(), 0);
        stopped[code].assign(grid.size(), false);
        for (std::size_t j = 0; j < grid.size(); ++j) {
            // Below the window a ring without a crossing while vddr lies below the grid point, or without a whole
            // period near it on either ramp, is taken as stopped there. So is one whose samples extrapolate to no
            // frequency, as they can where the ring slows to a stop.
            auto down = passage(record, ways.first, grid[j]);
            auto up = passage(record, ways.second, grid[j]);
            if (!down || !up)
                throw MeasureError(format("the ramps of band %d do not pass %.4g V", code, grid[j]));
            auto fd = along(ways.first, grid[j], &Sample::frequency);
            auto fu = along(ways.second, grid[j], &Sample::frequency);
            auto id = along(ways.first, grid[j], &Sample::amps);
            auto iu = along(ways.second, grid[j], &Sample::amps);
            bool runs = crosses_between(record, down->time, up->time) && fd && fu;
            if (runs && grid[j] < window_low)
                runs = *fd > 0 && *fu > 0;
            if (!runs && grid[j] < window_low) {
                current[code][j] = 0.5 * (down->amps + up->amps);
                stopped[code][j] = true;
                ++stops;
                continue;
            }
            if (!runs) {
                std::fprintf(stderr, "band %d has no samples near %.4g V, inside the control window\n", code,
                             grid[j]);
                failed = true;
                continue;
            }
            frequency[code][j] = 0.5 * (*fd + *fu);
            current[code][j] = 0.5 * (*id + *iu);
            direction = std::max(direction, std::abs(*fd - *fu) / frequency[code][j]);
        }
        // a band stops below the window only from the bottom of the grid up
        for (std::size_t j = 1; j < grid.size(); ++j)
            if (stopped[code][j] && !stopped[code][j - 1])
                throw MeasureError(format("band %d stops at %.4g V but runs below it", code, grid[j]));
    }
    if (failed)
        throw MeasureError("the ring table has gaps");
    for (int band = 0; band < 16; ++band)
        if (!ramps.count(band))
            throw MeasureError(format("band %d was not measured", band));

    // a code held at a grid voltage checks the ramps
    for (std::size_t k = 0; k < schedule.holds.size(); ++k) {
        const auto& hold = schedule.holds[k];
        std::size_t j = 0;
        while (j < grid.size() && std::abs(grid[j] - hold.volts) >= 1e-6)
            ++j;
        if (j == grid.size() || hold_count[k] == 0 || !ramps.count(hold.code) || stopped[hold.code][j])
            throw MeasureError("the held check is off the grid or has no whole period");
        report.add(format("ring_hold_check_frequency_pct = %.4g",
                          100 * (frequency[hold.code][j] * hold_count[k] / hold_frequency[k] - 1)));
        report.add(format("ring_hold_check_current_pct = %.4g",
                          100 * (current[hold.code][j] * hold_count[k] / hold_current[k] - 1)));
    }

    print_line(named_list("ring_vddr", grid));
    for (int band = 0; band < 16; ++band) {
        print_line(named_list("ring_frequency_" + std::to_string(band), frequency[band]));
        print_line(named_list("ring_current_" + std::to_string(band), current[band]));
    }

    // linear interpolation of the measured bands against every sample inside the grid, spans next to a stop
    // left out
    double interpolation = 0;
    for (const auto& [code, ways] : ramps)
        for (const Way* way : {&ways.first, &ways.second})
            for (const auto& sample : way->samples) {
                std::size_t j = 0;
                while (j + 1 < grid.size() && !(sample.volts >= grid[j] && sample.volts <= grid[j + 1]))
                    ++j;
                if (j + 1 == grid.size() || stopped.at(code)[j])
                    continue;
                const auto& f = frequency.at(code);
                double model = f[j] + (sample.volts - grid[j]) / (grid[j + 1] - grid[j]) * (f[j + 1] - f[j]);
                interpolation = std::max(interpolation, std::abs(model - sample.frequency) / sample.frequency);
            }
    report.add(format("ring_ramp_lag_pct = %.4g", 50 * direction));
    report.add(format("ring_interpolation_error_pct = %.4g", 100 * interpolation));
    report.add(format("ring_samples_fewest = %d", static_cast<int>(fewest)));
    report.add(format("ring_stopped_points = %d", stops));
    return 0;
}

// table lines of the ring fit, by name
std::map<std::string, std::vector<double>> read_named(const std::string& path)
{
    std::map<std::string, std::vector<double>> table;
    for (const auto& [words, where] : read_lines(path)) {
        if (words[0][0] == '#')
            continue;
        if (!table.emplace(words[0], numbers_from(words, 1, where)).second)
            throw MeasureError(path + ": " + words[0] + " given twice");
    }
    return table;
}

const std::vector<double>& named(const std::map<std::string, std::vector<double>>& table, const std::string& name,
                                 std::size_t length, const std::string& path)
{
    auto found = table.find(name);
    if (found == table.end())
        throw MeasureError(path + ": no " + name);
    if (found->second.size() != length)
        throw MeasureError(path + ": " + name + " holds " + std::to_string(found->second.size()) + " values, " +
                           std::to_string(length) + " expected");
    return found->second;
}

// the band nearest the target at vmid, and vddr, current and k where it meets it
int lock_point(const Options& options)
{
    std::string path = options.text("table");
    double target = options.positive("target");
    double at = options.positive("at");
    auto table = read_named(path);
    auto found = table.find("ring_vddr");
    if (found == table.end() || found->second.size() < 2)
        throw MeasureError(path + ": no ring_vddr grid");
    const auto& grid = found->second;
    std::size_t points = grid.size();

    int best = -1;
    double best_frequency = 0;
    for (int band = 0; band < 16; ++band) {
        const auto& f = named(table, "ring_frequency_" + std::to_string(band), points, path);
        named(table, "ring_current_" + std::to_string(band), points, path);
        std::size_t j = 1;
        while (j < points - 1 && grid[j] < at)
            ++j;
        double share = (at - grid[j - 1]) / (grid[j] - grid[j - 1]);
        double value = f[j - 1] + share * (f[j] - f[j - 1]);
        if (best < 0 || square(value - target) < square(best_frequency - target)) {
            best = band;
            best_frequency = value;
        }
    }
    const auto& f = table.at("ring_frequency_" + std::to_string(best));
    const auto& i = table.at("ring_current_" + std::to_string(best));
    std::size_t j = 0;
    while (j + 1 < points && (f[j] - target) * (f[j + 1] - target) > 0)
        ++j;
    if (j + 1 == points)
        throw MeasureError(format("no grid span of band %d holds the target", best));
    double share = (target - f[j]) / (f[j + 1] - f[j]);
    double volts = grid[j] + share * (grid[j + 1] - grid[j]);
    double amps = i[j] + share * (i[j + 1] - i[j]);
    double gain = (f[j + 1] - f[j]) / (grid[j + 1] - grid[j]) / target;
    std::printf("%d %.6g %.6g %.6g\n", best, volts, amps, gain);
    return 0;
}

// impulse sensitivity

// kicks 3.618 periods apart, so that their phases spread over the period whatever the exact frequency
int kicks(const Options& options)
{
    double period = options.positive("period");
    double count = options.number("kicks");
    double charge = options.positive("charge");
    double width = options.positive("width");
    int kicks = whole_number(count, "kick count");
    if (kicks < 0)
        throw UsageError("--kicks must not be negative");
    auto times = create(options.text("times"));

    double time = 14 * period;
    std::string line = "0 0";
    double peak = 2 * charge / width;
    for (int k = 0; k < kicks; ++k) {
        line += format(" %.6g 0 %.6g %.6g %.6g 0", time, time + width / 2, peak, time + width);
        times << format("%.6g\n", time);
        time += 3.618034 * period;
    }
    std::printf("ikick 0 p0 pwl(%s)\n.param tstop=%.6g tstep=%.6g\n", line.c_str(), time + 3 * period, period / 50);
    return 0;
}

struct Crossing {
    double time;
    bool falling;
};

// crossings of p0 - n0 from a cubic through the two samples on each side
std::vector<Crossing> cubic_crossings(const Rows& record)
{
    std::vector<Crossing> crossings;
    for (std::size_t k = 3; k < record.size(); ++k) {
        double ts[4], xs[4];
        for (int i = 0; i < 4; ++i) {
            ts[i] = record[k - 3 + i][0];
            xs[i] = record[k - 3 + i][1];
        }
        if ((xs[1] > 0) == (xs[2] > 0))
            continue;
        auto cubic = [&](double at) {
            double value = 0;
            for (int i = 0; i < 4; ++i) {
                double term = xs[i];
                for (int j = 0; j < 4; ++j)
                    if (j != i)
                        term *= (at - ts[j]) / (ts[i] - ts[j]);
                value += term;
            }
            return value;
        };
        double low = ts[1], high = ts[2];
        for (int step = 0; step < 40; ++step) {
            double middle = 0.5 * (low + high);
            if ((cubic(middle) > 0) == (xs[2] > 0))
                high = middle;
            else
                low = middle;
        }
        crossings.push_back({0.5 * (low + high), xs[2] < 0});
    }
    return crossings;
}

// The crossings around each kick, less the two periods after it while the amplitude recovers, are fitted with one
// half period, one offset between rising and falling crossings and a jump, so that the slow drift of the floating
// band plates does not read as a phase step.
int isf(const Options& options)
{
    Rows kick_rows = read_rows(options.text("kicks"), 1);
    Rows record = read_rows(options.text("record"), 2);
    double width = options.positive("width");
    double charge = options.positive("charge");
    Report report(options.text("report"));

    std::vector<double> kick{-1};
    for (const auto& row : kick_rows)
        kick.push_back(row[0]);
    kick.push_back(1);
    std::size_t kicks = kick.size() - 2;

    auto edge = cubic_crossings(record);
    if (edge.size() < 7)
        throw MeasureError(std::to_string(edge.size()) + " crossings in the kicked run, at least 7 needed");
    double period = 2 * (edge.back().time - edge[edge.size() - 7].time) / 6;

    double scatter = 0, first_period = 0;
    for (std::size_t k = 1; k <= kicks; ++k) {
        std::vector<std::vector<double>> matrix(4, std::vector<double>(4, 0));
        std::vector<double> vector(4, 0);
        std::vector<std::size_t> members;
        int sides = 0;
        for (std::size_t e = 0; e < edge.size(); ++e) {
            double time = edge[e].time;
            int side = -1;
            if (time > kick[k - 1] + 2 * period && time < kick[k] && time > kick[k] - 3 * period)
                side = 0;
            if (time > kick[k] + 2 * period && time < kick[k + 1])
                side = 1;
            if (side < 0)
                continue;
            double row[4] = {1, static_cast<double>(e + 1), edge[e].falling ? 1.0 : 0.0, static_cast<double>(side)};
            for (int i = 0; i < 4; ++i) {
                vector[i] += row[i] * time;
                for (int j = 0; j < 4; ++j)
                    matrix[i][j] += row[i] * row[j];
            }
            members.push_back(e);
            sides += side;
        }
        if (sides < 2 || static_cast<int>(members.size()) - sides < 2)
            throw MeasureError(format("kick %d has too few crossings on a side", static_cast<int>(k)));
        auto result = solve(matrix, vector);
        for (std::size_t e : members) {
            double fitted = result[0] + result[1] * (e + 1) + result[2] * (edge[e].falling ? 1 : 0) +
                            result[3] * (edge[e].time > kick[k] ? 1 : 0);
            scatter = std::max(scatter, std::abs(edge[e].time - fitted));
        }
        double local = 2 * result[1];
        double last_rise = -1;
        for (const auto& each : edge)
            if (!each.falling && each.time < kick[k])
                last_rise = each.time;
        double phase = (kick[k] + width / 2 - last_rise) / local;
        phase -= std::trunc(phase);
        std::printf("%.6f %.6g\n", phase, -2 * pi * result[3] / local / charge);
        if (k == 1)
            first_period = local;
    }
    report.add(format("isf_period_s = %.6g", period));
    report.add(format("isf_period_drift_s = %.4g", period - first_period));
    report.add(format("isf_fit_scatter_s = %.4g", scatter));
    return 0;
}

// compose would read a minus sign between two values as a subtraction
std::string compose_value(double value)
{
    return value < 0 ? format(" (%.6g)", value) : format(" %.6g", value);
}

// ring node voltages through one unkicked period, and the impulse sensitivity at each instant when the kicks were
// run, as vectors for the noise deck
int bias_points(const Options& options)
{
    std::string sensitivity_path = options.text("sensitivity");
    Rows record = read_rows(options.text("record"), 10);
    long points = options.whole("points");
    long rise = options.whole("rise");

    std::vector<double> phase, value;
    {
        std::ifstream probe(sensitivity_path);
        if (!probe)
            throw MeasureError("cannot open " + sensitivity_path);
        std::string text;
        bool any = false;
        for (std::string line; std::getline(probe, line);)
            any = any || !split_words(line).empty();
        if (any)
            for (const auto& row : read_rows(sensitivity_path, 2)) {
                if (row[0] < 0 || row[0] >= 1)
                    throw MeasureError(sensitivity_path + ": a phase lies outside 0 to 1");
                phase.push_back(row[0]);
                value.push_back(row[1]);
            }
    }

    long rises = 0;
    double start = 0, stop = 0;
    std::vector<const std::vector<double>*> lines;
    for (std::size_t k = 1; k < record.size(); ++k) {
        const auto& before = record[k - 1];
        const auto& row = record[k];
        if (row[1] > 0 && before[1] <= 0) {
            double crossing = before[0] + before[1] * (row[0] - before[0]) / (before[1] - row[1]);
            ++rises;
            if (rises == rise)
                start = crossing;
            if (rises == rise + 1)
                stop = crossing;
        }
        if (rises >= rise && rises < rise + 2)
            lines.push_back(&row);
    }
    if (!(stop > start) || lines.size() < 2)
        throw MeasureError("no clean period before the first kick");
    double period = stop - start;

    const char* names[8] = {"p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"};
    std::vector<std::string> lists(8);
    std::string sensitivity_list;
    std::size_t k = 0;
    for (long j = 0; j < points; ++j) {
        double at = start + j * period / points;
        while (k < lines.size() - 2 && (*lines[k + 1])[0] < at)
            ++k;
        const auto& a = *lines[k];
        const auto& b = *lines[k + 1];
        double share = (at - a[0]) / (b[0] - a[0]);
        for (int column = 2; column < 10; ++column)
            lists[column - 2] += compose_value(a[column] + share * (b[column] - a[column]));

        // impulse sensitivity at this phase, from its neighbours on the circle, where the kicks were run
        if (phase.empty())
            continue;
        double x = static_cast<double>(j) / points;
        long below = -1, above = -1;
        for (std::size_t s = 0; s < phase.size(); ++s) {
            if (phase[s] <= x && (below < 0 || phase[s] > phase[below]))
                below = s;
            if (phase[s] > x && (above < 0 || phase[s] < phase[above]))
                above = s;
        }
        if (below < 0)
            for (std::size_t s = 0; s < phase.size(); ++s)
                if (below < 0 || phase[s] > phase[below])
                    below = s;
        if (above < 0)
            for (std::size_t s = 0; s < phase.size(); ++s)
                if (above < 0 || phase[s] < phase[above])
                    above = s;
        double from = phase[below], to = phase[above];
        if (from > x)
            from -= 1;
        if (to < x)
            to += 1;
        double h = to > from ? value[below] + (x - from) / (to - from) * (value[above] - value[below]) : value[below];
        sensitivity_list += compose_value(h);
    }
    print_line(".control");
    print_line("setplot const");
    for (int n = 0; n < 8; ++n)
        print_line(std::string("compose bias_") + names[n] + " values" + lists[n]);
    if (!phase.empty())
        print_line("compose sensitivity values" + sensitivity_list);
    print_line(".endc");
    return 0;
}

// noise

// the parts of a device's noise that ngspice lists beside its total
bool noise_part(const std::string& name)
{
    static const char* parts[] = {".1overf", ".id",   ".rd",   ".rs",   ".rg",   ".igs",  ".igd",
                                  ".igb",    ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb"};
    for (const char* part : parts) {
        std::string ending = part;
        if (name.size() > ending.size() && name.compare(name.size() - ending.size(), ending.size(), ending) == 0)
            return true;
    }
    return false;
}

bool device_total(const std::string& name)
{
    return name.rfind("onoise.", 0) == 0 && !noise_part(name);
}

// White noise mixes down from every harmonic, so it enters as the mean of h^2 S over the period. Flicker mixes
// down only through the mean of h sqrt(S) of each device on its own. h is in rad/C, and the eight ring nodes are
// alike.
int ring_noise(const Options& options)
{
    std::string points_path = options.text("points");
    Report report(options.text("report"));

    std::vector<double> h;
    {
        std::ifstream file(points_path);
        if (!file)
            throw MeasureError("cannot open " + points_path);
        std::string line;
        bool found = false;
        while (std::getline(file, line)) {
            for (char& letter : line)
                if (letter == '(' || letter == ')')
                    letter = ' ';
            auto words = split_words(line);
            if (words.size() < 3 || words[0] != "compose" || words[1] != "sensitivity")
                continue;
            found = true;
            for (std::size_t k = 3; k < words.size(); ++k) {
                double value;
                if (!parse_number(words[k], value))
                    throw MeasureError(points_path + ": '" + words[k] + "' in the sensitivity is not a number");
                h.push_back(value);
            }
        }
        if (!found || h.empty())
            throw MeasureError(points_path + ": no sensitivity vector");
    }
    const auto& files = options.operands();
    if (files.size() != h.size())
        throw MeasureError(format("%d noise files for %d bias points", static_cast<int>(files.size()),
                                  static_cast<int>(h.size())));

    std::vector<double> frequency, white;
    std::map<std::string, std::vector<double>> coherent;
    std::set<std::size_t> seen;
    for (std::size_t n = 0; n < files.size(); ++n) {
        // the bias point is the number in the file name, noise_N.raw
        auto name_start = files[n].rfind("noise_");
        double number = -1;
        if (name_start == std::string::npos || files[n].size() < name_start + 11 ||
            files[n].compare(files[n].size() - 4, 4, ".raw") != 0 ||
            !parse_number(files[n].substr(name_start + 6, files[n].size() - name_start - 10), number) ||
            number < 0 || number >= h.size() || number != std::floor(number) || !seen.insert(number).second)
            throw MeasureError(files[n] + ": expected a name noise_N.raw, N a bias point given once");
        double weight = h[static_cast<std::size_t>(number)];
        RawPlot plot = read_raw(files[n]);
        std::size_t points = plot.points.size();
        std::size_t at_frequency = plot.index("frequency");
        std::size_t at_input = plot.index("inoise_spectrum");
        std::size_t at_output = plot.index("onoise_spectrum");
        if (n == 0) {
            for (std::size_t p = 0; p < points; ++p)
                frequency.push_back(plot.at(p, at_frequency));
            white.assign(points, 0);
        } else if (points != frequency.size()) {
            throw MeasureError(files[n] + ": " + std::to_string(points) + " frequencies, " +
                               std::to_string(frequency.size()) + " in the first noise file");
        }
        for (std::size_t p = 0; p < points; ++p) {
            if (plot.at(p, at_frequency) != frequency[p])
                throw MeasureError(files[n] + ": the frequencies differ from the first noise file");
            double z = plot.at(p, at_output) / plot.at(p, at_input);
            for (std::size_t slot = 0; slot < plot.names.size(); ++slot) {
                if (!device_total(plot.names[slot]))
                    continue;
                double total = square(plot.at(p, slot));
                std::string flicker_name = plot.names[slot] + ".1overf";
                double flicker = plot.has(flicker_name) ? square(plot.at(p, plot.index(flicker_name))) : 0;
                white[p] += square(weight) * (total - flicker) / square(z);
                auto& sum = coherent[plot.names[slot]];
                sum.resize(points, 0);
                sum[p] += weight * std::sqrt(flicker) / z;
            }
        }
    }

    double rms = 0, mean = 0;
    for (double value : h) {
        rms += square(value);
        mean += value;
    }
    double files_count = static_cast<double>(files.size());
    rms = std::sqrt(rms / files_count);
    mean /= files_count;

    std::vector<double> frequencies, densities;
    for (std::size_t p = 0; p < frequency.size(); ++p) {
        if (frequency[p] > 2e8)
            continue;
        double flicker = 0;
        for (const auto& [name, sum] : coherent)
            flicker += square(sum[p] / files_count);
        double omega = 2 * pi * frequency[p];
        double density = 8 * (white[p] / files_count + flicker) / square(omega);
        frequencies.push_back(frequency[p]);
        densities.push_back(density);
        if (frequency[p] == 1e6) {
            report.add(format("ring_phase_noise_1mhz_dbc = %.4g", 10 * std::log10(density / 2)));
            report.add(format("ring_white_phase_noise_1mhz_dbc = %.4g",
                              10 * std::log10(4 * white[p] / files_count / square(omega))));
        }
    }
    print_line(named_list("ring_noise_frequency", frequencies));
    print_line(named_list("ring_noise", densities));
    report.add(format("isf_rms = %.4g", rms));
    report.add(format("isf_mean = %.4g", mean));
    return 0;
}

// mean small-signal capacitance of the ring at vddr over the bias points
int capacitance(const Options& options)
{
    std::string path = options.text("log");
    long points = options.whole("points");
    Rows rows = read_keyed(path, "ring_capacitance", 2);
    if (static_cast<long>(rows.size()) != points)
        throw MeasureError(format("%d ring capacitance points in %s, %ld expected", static_cast<int>(rows.size()),
                                  path.c_str(), points));
    double sum = 0;
    for (const auto& row : rows)
        sum += row[1];
    std::printf("%.6g\n", sum / rows.size());
    return 0;
}

// The filter's devices are left out, since the model adds its resistor's noise by itself, and so are the
// regulator's, whose gates inject none into vctrl.
std::vector<std::pair<double, double>> pump_spectrum(const std::string& path)
{
    RawPlot plot = read_raw(path);
    std::size_t at_frequency = plot.index("frequency");
    std::size_t at_input = plot.index("inoise_spectrum");
    std::size_t at_output = plot.index("onoise_spectrum");
    std::vector<std::pair<double, double>> spectrum;
    for (std::size_t p = 0; p < plot.points.size(); ++p) {
        double z = plot.at(p, at_output) / plot.at(p, at_input);
        double sum = 0;
        for (std::size_t slot = 0; slot < plot.names.size(); ++slot) {
            const auto& name = plot.names[slot];
            if (!device_total(name) || name.find(".xfilter.") != std::string::npos ||
                name.find(".xreg.") != std::string::npos)
                continue;
            sum += square(plot.at(p, slot));
        }
        spectrum.emplace_back(plot.at(p, at_frequency), sum / square(z));
    }
    return spectrum;
}

int pump_noise(const Options& options)
{
    auto on = pump_spectrum(options.text("on"));
    auto idle = pump_spectrum(options.text("idle"));
    auto source = pump_spectrum(options.text("source"));
    auto sink = pump_spectrum(options.text("sink"));
    Report report(options.text("report"));
    for (const auto* other : {&idle, &source, &sink})
        for (std::size_t p = 0; p < on.size(); ++p)
            if (other->size() != on.size() || (*other)[p].first != on[p].first)
                throw MeasureError("the pump noise runs differ in their frequencies");

    std::vector<double> frequencies, on_values, idle_values;
    for (std::size_t p = 0; p < on.size(); ++p) {
        frequencies.push_back(on[p].first);
        on_values.push_back(on[p].second);
        double larger = std::max(sink[p].second, source[p].second);
        idle_values.push_back(larger);
        if (on[p].first == 1e6) {
            report.add(format("pump_noise_idle_1mhz_a2hz = %.4g", larger));
            report.add(format("pump_noise_idle_dac_off_1mhz_a2hz = %.4g", idle[p].second));
        }
    }
    print_line(named_list("pump_noise_frequency", frequencies));
    print_line(named_list("pump_noise", on_values));
    print_line(named_list("pump_noise_idle", idle_values));
    return 0;
}

int spectrum(const Options& options)
{
    RawPlot plot = read_raw(options.text("raw"));
    std::string vector = options.text("vector");
    if (!plot.has(vector))
        throw MeasureError("no " + vector + " in the noise output " + plot.path);
    std::size_t at_frequency = plot.index("frequency");
    std::size_t at_value = plot.index(vector);
    std::vector<double> frequencies, values;
    for (std::size_t p = 0; p < plot.points.size(); ++p) {
        frequencies.push_back(plot.at(p, at_frequency));
        values.push_back(plot.at(p, at_value));
    }
    print_line(named_list(options.text("frequency-name"), frequencies));
    print_line(named_list(options.text("value-name"), values));
    return 0;
}

// delays

// ph0 and div edges are taken at half of the instantaneous vdd, ring edges at the zero crossing of each stage's
// pair
int delay(const Options& options)
{
    Rows record = read_rows(options.text("record"), 7);
    double low = options.positive("low");
    double high = options.positive("high");
    double stop = options.positive("stop");
    double settle = options.positive("settle");
    double vdd = options.positive("vdd");
    double target = options.positive("target");
    Report report(options.text("report"));

    enum { ring0, ring1, clock, ph0, divider, signals };
    std::optional<double> last[signals];
    auto window = [&](double time) {
        if (time > low + settle && time < high)
            return 0;
        if (time > high + settle && time < stop)
            return 1;
        return -1;
    };

    double ph0_sum[2] = {0, 0}, div_sum[2] = {0, 0}, divider_part[2] = {0, 0};
    int ph0_count[2] = {0, 0}, div_count[2] = {0, 0}, ring_count[2] = {0, 0};
    std::optional<double> first_edge[2];
    double last_edge[2] = {0, 0};
    double clock_delay = 0;
    for (std::size_t k = 1; k < record.size(); ++k) {
        const auto& before = record[k - 1];
        const auto& row = record[k];
        if (!(row[0] > before[0]))
            throw MeasureError("time does not increase in the delay record at row " + std::to_string(k + 1));
        std::optional<double> crossing[signals];
        for (int s = 0; s < signals; ++s) {
            double level = s <= ring1 ? 0 : row[6] / 2;
            double previous_level = s <= ring1 ? 0 : before[6] / 2;
            double value = row[s + 1], previous = before[s + 1];
            if (value > level && previous <= previous_level) {
                crossing[s] = before[0] + (previous_level - previous) * (row[0] - before[0]) /
                                              ((value - level) - (previous - previous_level));
                last[s] = crossing[s];
            }
        }
        if (crossing[clock] && last[ring1])
            clock_delay = *crossing[clock] - *last[ring1];
        if (crossing[ph0] && last[ring0] && window(*crossing[ph0]) >= 0) {
            int w = window(*crossing[ph0]);
            ph0_sum[w] += *crossing[ph0] - *last[ring0];
            ++ph0_count[w];
        }
        if (crossing[divider] && last[clock] && clock_delay > 0 && window(*crossing[divider]) >= 0) {
            int w = window(*crossing[divider]);
            div_sum[w] += *crossing[divider] - *last[clock] + clock_delay;
            ++div_count[w];
            divider_part[w] = *crossing[divider] - *last[clock];
        }
        if (crossing[ring0] && window(*crossing[ring0]) >= 0) {
            int w = window(*crossing[ring0]);
            if (!first_edge[w])
                first_edge[w] = crossing[ring0];
            last_edge[w] = *crossing[ring0];
            ++ring_count[w];
        }
    }
    if (!ph0_count[0] || !ph0_count[1] || !div_count[0] || !div_count[1])
        throw MeasureError("an edge is missing in a vdd window");
    if (ring_count[0] < 2)
        throw MeasureError("the ring gives fewer than two edges in the low vdd window");

    double step = 0.04 * vdd;
    double ph0_low = ph0_sum[0] / ph0_count[0], ph0_high = ph0_sum[1] / ph0_count[1];
    double div_low = div_sum[0] / div_count[0], div_high = div_sum[1] / div_count[1];
    std::printf("divider_delay %.6g\n", 0.5 * (div_low + div_high));
    std::printf("delay_supply_sensitivity_ph0 %.6g\n", (ph0_high - ph0_low) / step);
    std::printf("delay_supply_sensitivity_div %.6g\n", (div_high - div_low) / step);
    report.add(format("restorer_delay_s = %.6g", 0.5 * (ph0_low + ph0_high)));
    report.add(format("divider_delay_from_clock_s = %.6g", 0.5 * (divider_part[0] + divider_part[1])));
    double frequency = (ring_count[0] - 1) / (last_edge[0] - *first_edge[0]);
    report.add(format("ring_table_check_pct = %.4g", 100 * (frequency / target - 1)));
    return 0;
}

// supply tone

// Edge times t_k fitted by c + T k + a sin(w (t_k - start)) + b cos(w (t_k - start)) over one period of the
// tone; a + jb is the edge time's phasor against the tone's sine.
std::complex<double> edge_phasor(const std::vector<double>& edges, double start, double frequency)
{
    if (edges.size() < 8)
        throw MeasureError("fewer than eight edges in the tone's period");
    double w = 2 * pi * frequency;
    double last = static_cast<double>(edges.size() - 1);
    std::vector<std::vector<double>> normal(4, std::vector<double>(4, 0));
    std::vector<double> right(4, 0);
    for (std::size_t k = 0; k < edges.size(); ++k) {
        double angle = w * (edges[k] - start);
        double basis[4] = {1, k / last, std::sin(angle), std::cos(angle)};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                normal[i][j] += basis[i] * basis[j];
            right[i] += basis[i] * (edges[k] - edges.front());
        }
    }
    auto solution = solve(normal, right);
    return {solution[2], solution[3]};
}

int supply(const Options& options)
{
    Rows record = read_rows(options.text("record"), 5);
    double vdd = options.positive("vdd");
    double step = options.positive("step");
    double down = options.positive("down");
    double up = options.positive("up");
    double end = options.positive("end");
    double settle = options.positive("settle");
    double tone_start = options.positive("tone-start");
    double tone_settle = options.positive("tone-settle");
    double frequency = options.positive("tone-frequency");
    double amplitude = options.positive("tone-amplitude");
    double target = options.positive("target");
    Report report(options.text("report"));
    if (!(down + settle < up && up + settle < end && end <= tone_start))
        throw MeasureError("the supply steps must be in order, each longer than the settling, before the tone");
    double first = tone_start + tone_settle;
    double stop = first + 1 / frequency;

    // the ring at zero differential, ph0 and div at half their instantaneous supply
    for (std::size_t k = 1; k < record.size(); ++k)
        if (!(record[k][0] > record[k - 1][0]))
            throw MeasureError("time does not increase in the supply record at row " + std::to_string(k + 1));
    if (record.empty() || record.back()[0] < stop)
        throw MeasureError("the supply record ends before the tone's period does");
    auto rising = [&](std::size_t column, bool at_half_supply) {
        std::vector<double> found;
        for (std::size_t k = 1; k < record.size(); ++k) {
            double value = record[k][column] - (at_half_supply ? record[k][4] / 2 : 0);
            double previous = record[k - 1][column] - (at_half_supply ? record[k - 1][4] / 2 : 0);
            if (value > 0 && previous <= 0)
                found.push_back(record[k - 1][0] - previous * (record[k][0] - record[k - 1][0]) / (value - previous));
        }
        return found;
    };
    enum { ring, ph0, divider, signals };
    std::vector<double> edges[signals] = {rising(1, false), rising(2, true), rising(3, true)};

    auto frequency_in = [&](double from, double to) {
        std::vector<double> inside;
        for (double edge : edges[ring])
            if (edge >= from && edge < to)
                inside.push_back(edge);
        if (inside.size() < 3)
            throw MeasureError("the ring gives fewer than three edges in a step of the bits' supply");
        return (inside.size() - 1) / (inside.back() - inside.front());
    };
    double low = frequency_in(down + settle, up);
    double high = frequency_in(up + settle, end);
    double mean_frequency = (low + high) / 2;
    double sensitivity = (high - low) / mean_frequency / (2 * step * vdd);

    auto in_tone = [&](int s) {
        std::vector<double> inside;
        for (double edge : edges[s])
            if (edge >= first && edge < stop)
                inside.push_back(edge);
        return inside;
    };
    auto ph0_phasor = edge_phasor(in_tone(ph0), tone_start, frequency);
    auto div_phasor = edge_phasor(in_tone(divider), tone_start, frequency);

    std::printf("supply_tone %.6g %.6g\n", amplitude, frequency);
    std::printf("supply_band_sensitivity %.6g\n", sensitivity);
    std::printf("supply_ph0 %.6g %.6g\n", ph0_phasor.real(), ph0_phasor.imag());
    std::printf("supply_div %.6g %.6g\n", div_phasor.real(), div_phasor.imag());
    report.add(format("supply_band_sensitivity_pct_per_v = %.4g", 100 * sensitivity));
    report.add(format("supply_ring_error_pct = %.4g", 100 * (mean_frequency / target - 1)));
    report.add(format("supply_open_loop_ph0_ps = %.4g", 2 * std::abs(ph0_phasor) * 1e12));
    report.add(format("supply_open_loop_divider_own_ps = %.4g", 2 * std::abs(div_phasor - ph0_phasor) * 1e12));
    return 0;
}

// pump, filter and regulator

// The legs add at the tail and one mirror copies the sum, so each code is the sum of its legs less a compression
// quadratic in that sum, fixed at code 31.
int pump_table(const Options& options)
{
    Rows idle_rows = read_rows(options.text("idle"), 2);
    Rows vctrl_rows = read_rows(options.text("idle-vctrl"), 2);
    std::string log = options.text("log");
    Report report(options.text("report"));

    std::map<int, double> idle;
    for (const auto& row : idle_rows)
        idle[static_cast<int>(row[0] + 0.5)] = row[1];
    std::map<int, double> measured[2];
    const char* states[2] = {"up", "down"};
    for (int state = 0; state < 2; ++state)
        for (const auto& row : read_keyed(log, states[state], 2)) {
            int code = whole_number(row[0], std::string(states[state]) + " code");
            if (!idle.count(code))
                throw MeasureError(format("no idle current for trim %d", code));
            measured[state][code] = state == 0 ? row[1] - idle[code] : idle[code] - row[1];
        }
    std::map<std::pair<int, int>, double> offset;
    for (const auto& row : read_keyed(log, "offset", 3))
        offset[{whole_number(row[0], "offset sign"), whole_number(row[1], "offset magnitude")}] = row[2];
    Rows regulator = read_keyed(log, "regulator_offset", 1);
    if (regulator.size() != 1)
        throw MeasureError(log + ": regulator_offset is missing or given twice");
    for (int magnitude : {0, 32, 63})
        for (int sign : {0, 1})
            if (!offset.count({sign, magnitude}))
                throw MeasureError(format("%s: no offset current for sign %d and magnitude %d", log.c_str(), sign,
                                          magnitude));

    for (int state = 0; state < 2; ++state) {
        auto& m = measured[state];
        for (int code : {0, 1, 2, 4, 8, 16, 21, 31})
            if (!m.count(code))
                throw MeasureError(format("%s: no %s current for trim %d", log.c_str(), states[state], code));
        double base = m[0];
        double leg[5], sum = 0, squares = 0;
        for (int bit = 0; bit < 5; ++bit) {
            leg[bit] = m[1 << bit] - base;
            sum += leg[bit];
            squares += square(leg[bit]);
        }
        double compression = (base + sum - m[31]) / (square(sum) - squares);
        auto current = [&](int code) {
            double total = 0, total_squares = 0;
            for (int bit = 0; bit < 5; ++bit)
                if ((code >> bit) & 1) {
                    total += leg[bit];
                    total_squares += square(leg[bit]);
                }
            return base + total - compression * (square(total) - total_squares);
        };
        std::vector<double> table;
        for (int code = 0; code < 32; ++code)
            table.push_back(current(code));
        print_line(named_list(std::string("pump_") + states[state], table));
        report.add(format("pump_%s_check_error_pct = %.4g", states[state], 100 * (current(21) / m[21] - 1)));
    }
    std::vector<double> grid, idle_line;
    for (const auto& row : vctrl_rows) {
        grid.push_back(row[0]);
        idle_line.push_back(row[1]);
    }
    print_line(named_list("pump_idle_vctrl", grid));
    print_line(named_list("pump_idle", idle_line));
    std::printf("pump_offset_step %.6g\n", (offset[{1, 63}] - offset[{0, 63}]) / 126);
    std::printf("regulator_offset %.6g\n", regulator[0][0]);
    report.add(format("pump_offset_step_half_scale_a = %.6g", (offset[{1, 32}] - offset[{0, 32}]) / 64));
    report.add(format("pump_offset_zero_a = %.6g", offset[{1, 0}] - offset[{0, 0}]));
    return 0;
}

struct Point {
    double frequency;
    double real;
    double imaginary;
};

struct Solution {
    double conductance;
    double c1;
    double c2;
    double misfit;
};

// admittance G + jwC2 + jwC1/(1 + jw tau), linear in G, C1 and C2 for a given tau, solved by weighted least
// squares; the misfit is the largest relative one
Solution filter_fit(const std::vector<Point>& points, double tau)
{
    std::vector<std::vector<double>> normal(3, std::vector<double>(3, 0));
    std::vector<double> right(3, 0);
    for (const auto& point : points) {
        double w = 2 * pi * point.frequency;
        double d = 1 + w * w * tau * tau;
        double weight = 1 / (square(point.real) + square(point.imaginary));
        double real_row[3] = {1, w * w * tau / d, 0};
        double imaginary_row[3] = {0, w / d, w};
        for (int k = 0; k < 3; ++k) {
            right[k] += weight * (real_row[k] * point.real + imaginary_row[k] * point.imaginary);
            for (int m = 0; m < 3; ++m)
                normal[k][m] += weight * (real_row[k] * real_row[m] + imaginary_row[k] * imaginary_row[m]);
        }
    }
    auto x = solve(normal, right);
    double worst = 0;
    for (const auto& point : points) {
        double w = 2 * pi * point.frequency;
        double d = 1 + w * w * tau * tau;
        double p = x[0] + x[1] * w * w * tau / d - point.real;
        double q = x[2] * w + x[1] * w / d - point.imaginary;
        worst = std::max(worst, std::sqrt((p * p + q * q) / (square(point.real) + square(point.imaginary))));
    }
    return {x[0], x[1], x[2], worst};
}

// largest distance between the measured and the second-order transfer, both normalised to their dc value
double second_order(const std::vector<Point>& closed, double natural, double damping)
{
    double worst = 0;
    for (const auto& point : closed) {
        double w = 2 * pi * point.frequency / natural;
        double d = square(1 - w * w) + square(2 * damping * w);
        double p = (1 - w * w) / d - point.real;
        double q = -2 * damping * w / d - point.imaginary;
        worst = std::max(worst, std::sqrt(p * p + q * q));
    }
    return worst;
}

int regulator(const Options& options)
{
    Rows admittance = read_rows(options.text("admittance"), 5);
    Rows psrr = read_rows(options.text("psrr"), 3);
    double fit_low = options.positive("fit-low");
    double fit_high = options.positive("fit-high");
    auto wanted = options.numbers("psrr-list");
    Report report(options.text("report"));

    std::vector<Point> fits, transfer;
    for (const auto& row : admittance) {
        if (row[0] >= fit_low && row[0] <= fit_high)
            fits.push_back({row[0], row[1], row[2]});
        transfer.push_back({row[0], row[3], row[4]});
    }
    if (fits.size() < 3)
        throw MeasureError("fewer than three filter admittance points in the fitting range");

    // filter: scan tau over three decades, then narrow around the best
    double best = 1e30, best_tau = 0;
    for (int k = 0; k <= 120; ++k) {
        double tau = 1e-8 * std::pow(10.0, 3.0 * k / 120);
        double misfit = filter_fit(fits, tau).misfit;
        if (misfit < best) {
            best = misfit;
            best_tau = tau;
        }
    }
    double span = std::pow(10.0, 3.0 / 120);
    for (int round = 0; round < 40; ++round) {
        double low_tau = best_tau / span, high_tau = best_tau * span;
        for (int k = 0; k <= 10; ++k) {
            double tau = low_tau * std::pow(high_tau / low_tau, k / 10.0);
            double misfit = filter_fit(fits, tau).misfit;
            if (misfit < best) {
                best = misfit;
                best_tau = tau;
            }
        }
        span = std::sqrt(span);
    }
    Solution filter = filter_fit(fits, best_tau);
    std::printf("filter_r %.6g\nfilter_c1 %.6g\nfilter_c2 %.6g\n", best_tau / filter.c1, filter.c1, filter.c2);
    report.add(format("filter_conductance_s = %.4g", filter.conductance));
    report.add(format("filter_fit_error_pct = %.4g", 100 * best));

    // regulator: dc gain at the lowest frequency, then the second-order fit up to where the transfer first falls
    // to half, beyond which parasitic paths take over
    double gain_real = transfer[0].real, gain_imaginary = transfer[0].imaginary;
    double norm = square(gain_real) + square(gain_imaginary);
    if (!(norm > 0))
        throw MeasureError("the regulator transfer is zero at the lowest frequency");
    std::vector<Point> closed;
    double measured_bandwidth = 0, last_magnitude = 0;
    bool past_half = false;
    for (std::size_t i = 0; i < transfer.size(); ++i) {
        double real = (transfer[i].real * gain_real + transfer[i].imaginary * gain_imaginary) / norm;
        double imaginary = (transfer[i].imaginary * gain_real - transfer[i].real * gain_imaginary) / norm;
        double magnitude = std::sqrt(real * real + imaginary * imaginary);
        if (!measured_bandwidth && magnitude < std::sqrt(0.5) && i > 0) {
            double share = (std::sqrt(0.5) - last_magnitude) / (magnitude - last_magnitude);
            measured_bandwidth = std::exp(std::log(transfer[i - 1].frequency) +
                                          share * (std::log(transfer[i].frequency) - std::log(transfer[i - 1].frequency)));
        }
        if (magnitude >= 0.5 && !past_half)
            closed.push_back({transfer[i].frequency, real, imaginary});
        if (magnitude < 0.5)
            past_half = true;
        last_magnitude = magnitude;
    }
    if (!measured_bandwidth)
        throw MeasureError("the regulator transfer never falls by 3 dB");
    best = 1e30;
    double best_natural = 0, best_damping = 0;
    for (int k = 0; k <= 80; ++k)
        for (int m = 0; m <= 60; ++m) {
            double natural = 2 * pi * measured_bandwidth * 0.2 * std::pow(25.0, k / 80.0);
            double damping = 0.1 * std::pow(50.0, m / 60.0);
            double misfit = second_order(closed, natural, damping);
            if (misfit < best) {
                best = misfit;
                best_natural = natural;
                best_damping = damping;
            }
        }
    for (int round = 0; round < 30; ++round) {
        double step_natural = std::exp(std::log(25.0) / 80 / (round + 1));
        double step_damping = std::exp(std::log(50.0) / 60 / (round + 1));
        double centre_natural = best_natural, centre_damping = best_damping;
        for (int k = -2; k <= 2; ++k)
            for (int m = -2; m <= 2; ++m) {
                double natural = centre_natural * std::pow(step_natural, k);
                double damping = centre_damping * std::pow(step_damping, m);
                double misfit = second_order(closed, natural, damping);
                if (misfit < best) {
                    best = misfit;
                    best_natural = natural;
                    best_damping = damping;
                }
            }
    }
    double a = 1 - 2 * square(best_damping);
    double bandwidth = best_natural * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi);
    std::printf("regulator_gain %.6g\nregulator_bandwidth %.6g\nregulator_damping %.6g\n", gain_real, bandwidth,
                best_damping);
    report.add(format("regulator_bandwidth_measured_hz = %.6g", measured_bandwidth));
    report.add(format("regulator_fit_error_pct = %.4g", 100 * best));

    // supply rejection at the listed frequencies, which lie on the decade grid
    std::vector<double> frequencies, magnitudes, phases;
    double angle = 0;
    for (const auto& row : psrr) {
        double next = std::atan2(row[2], row[1]);
        while (next - angle > pi)
            next -= 2 * pi;
        while (next - angle < -pi)
            next += 2 * pi;
        angle = next;
        for (double frequency : wanted)
            if (std::abs(row[0] / frequency - 1) < 1e-3) {
                frequencies.push_back(frequency);
                magnitudes.push_back(std::sqrt(square(row[1]) + square(row[2])));
                phases.push_back(angle);
            }
    }
    if (frequencies.size() != wanted.size())
        throw MeasureError("a supply rejection frequency is off the analysis grid");
    print_line(named_list("regulator_psrr_frequency", frequencies));
    print_line(named_list("regulator_psrr_magnitude", magnitudes));
    print_line(named_list("regulator_psrr_phase", phases));
    return 0;
}

// The tap node takes the whole current into the ladder, and the current through R at dc is the current through
// the c1 switch.
int preset(const Options& options)
{
    std::string fit_path = options.text("fit");
    std::string log = options.text("log");
    Report report(options.text("report"));

    Rows resistance_rows = read_keyed(fit_path, "filter_r", 1);
    if (resistance_rows.size() != 1)
        throw MeasureError(fit_path + ": filter_r is missing or given twice");
    double resistance = resistance_rows[0][0];

    struct Side {
        double current, vctrl, c1, node;
    };
    std::map<std::pair<int, int>, Side> points;
    for (const auto& row : read_keyed(log, "preset", 7)) {
        int tap = whole_number(row[0], "preset tap");
        int side = whole_number(row[1], "preset side");
        points[{tap, side}] = {row[2], row[3], row[4], tap == 0 ? row[5] : row[6]};
    }
    for (int tap : {0, 1})
        for (int side : {-1, 1})
            if (!points.count({tap, side}))
                throw MeasureError("preset points missing");

    double ladder[2], to_vctrl[2], to_c1[2];
    for (int tap = 0; tap < 2; ++tap) {
        const Side& low = points[{tap, -1}];
        const Side& high = points[{tap, 1}];
        double total = low.current - high.current;
        double swing = high.vctrl - low.vctrl;
        double inside = high.c1 - low.c1;
        double at_tap = high.node - low.node;
        double through = (swing - inside) / resistance;
        ladder[tap] = at_tap / total;
        to_c1[tap] = (inside - at_tap) / through;
        to_vctrl[tap] = (swing - at_tap) / (total - through);
        double open_circuit = (high.node + low.node) / 2 + ladder[tap] * (high.current + low.current) / 2;
        const char* name = tap ? "vhi" : "vmid";
        report.add(format("preset_tap_%s_v = %.6g", name, open_circuit));
        report.add(format("preset_source_%s_ohm = %.5g", name, swing / total));
    }
    std::printf("preset_ladder %.6g %.6g\n", ladder[0], ladder[1]);
    std::printf("preset_switch_vctrl %.6g %.6g\n", to_vctrl[0], to_vctrl[1]);
    std::printf("preset_switch_c1 %.6g %.6g\n", to_c1[0], to_c1[1]);
    return 0;
}

// pulse

int divider_stimulus(const Options& options)
{
    auto offsets = options.numbers("offsets");
    double period = options.positive("period");
    double start = options.positive("start");
    double warm = options.number("warm");
    double vdd = options.positive("vdd");
    double ramp = options.positive("ramp");
    auto schedule = create(options.text("schedule"));
    auto stop = create(options.text("stop"));

    std::vector<std::pair<std::string, double>> cycles;
    for (int k = 0; k < whole_number(warm, "warm-up count"); ++k)
        cycles.emplace_back("warm", 0);
    for (double offset : offsets) {
        cycles.emplace_back("offset", offset);
        cycles.emplace_back("quiet", 0);
    }
    print_line("vdivsource divsource 0 pwl(0 0");
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        double time = start + k * period + cycles[k].second;
        std::printf("+ %.6g 0 %.6g %.6g %.6g %.6g %.6g 0\n", time, time + ramp, vdd, time + period / 2 - ramp, vdd,
                    time + period / 2);
        schedule << format("%d %s %.6g\n", static_cast<int>(k), cycles[k].first.c_str(), cycles[k].second);
    }
    print_line("+ )");
    stop << format("%.6g\n", cycles.size() * period);
    return 0;
}

// Each offset cycle is paired with the coincident cycle after it, so that the pump's tail is counted with the
// pulse that caused it. Cycles 1 and 2 of the warm-up are the coincident pair that the others are compared with.
int charge(const Options& options)
{
    Rows record = read_rows(options.text("record"), 6);
    int code = whole_number(options.number("code"), "trim code");
    double vdd = options.positive("vdd");
    double period = options.positive("period");
    std::string schedule_path = options.text("schedule");

    std::map<int, std::string> role;
    std::map<int, double> nominal;
    for (const auto& [words, where] : read_lines(schedule_path)) {
        double index, value;
        if (words.size() != 3 || !parse_number(words[0], index) || !parse_number(words[2], value))
            throw MeasureError(where + "expected 'CYCLE ROLE OFFSET'");
        int cycle = whole_number(index, "cycle");
        role[cycle] = words[1];
        nominal[cycle] = value;
    }

    double half = vdd / 2;
    const auto& first = record.front();
    if (first[3] > half || first[4] > half)
        throw MeasureError("up or dn is high at the operating point");
    double idle = first[5];

    std::map<long, double> charge, charge_moment, input, input_moment;
    std::map<long, double> ref_edge, div_edge, up_rise, up_fall, dn_rise;
    auto cycle_of = [&](double time) { return static_cast<long>(time / period); };
    for (std::size_t k = 1; k < record.size(); ++k) {
        const auto& before = record[k - 1];
        const auto& row = record[k];
        double dt = row[0] - before[0];
        if (!(dt > 0))
            throw MeasureError("time does not increase in the pulse record at row " + std::to_string(k + 1));
        double middle = (row[0] + before[0]) / 2;
        long cycle = cycle_of(middle);
        double flow = (row[5] + before[5]) / 2 * dt;
        double drive = ((row[3] - row[4]) + (before[3] - before[4])) / 2 * dt;
        charge[cycle] += flow;
        charge_moment[cycle] += flow * (middle - cycle * period);
        input[cycle] += drive;
        input_moment[cycle] += drive * (middle - cycle * period);

        auto mark = [&](std::map<long, double>& table, int column, bool rising) {
            double was = before[column], now = row[column];
            if (rising ? (was < half && now >= half) : (was >= half && now < half)) {
                double time = before[0] + (half - was) * dt / (now - was);
                table[cycle_of(time)] = time;
            }
        };
        mark(ref_edge, 1, true);
        mark(div_edge, 2, true);
        mark(up_rise, 3, true);
        mark(up_fall, 3, false);
        mark(dn_rise, 4, true);
    }

    auto at = [](const std::map<long, double>& table, long cycle, const char* what) {
        auto found = table.find(cycle);
        if (found == table.end())
            throw MeasureError(format("no %s edge in cycle %ld", what, cycle));
        return found->second;
    };
    double base = charge[1] + charge[2];
    double base_moment = charge_moment[1] + charge_moment[2] + period * charge[2];
    double base_input = input[1] + input[2];
    double base_input_moment = input_moment[1] + input_moment[2] + period * input[2];
    std::printf("idle %d %.6g\n", code, idle);
    std::printf("edges %d %.6g %.6g %.6g\n", code, at(up_fall, 2, "up falling") - at(up_rise, 2, "up rising"),
                at(up_rise, 2, "up rising") - at(ref_edge, 2, "ref"), at(dn_rise, 2, "dn rising") - at(div_edge, 2, "div"));
    std::optional<double> largest;
    for (int c = 0; role.count(c); ++c) {
        if (role[c] != "offset")
            continue;
        if (!ref_edge.count(c) || !div_edge.count(c))
            throw MeasureError(format("an edge of cycle %d is missing", c));
        double offset = div_edge[c] - ref_edge[c];
        double pair = charge[c] + charge[c + 1];
        std::printf("charge %d %.6g %.6g %.6g\n", code, nominal[c], offset, pair - charge[2] - idle * period);
        double tail = (charge[c + 1] - charge[2]) / (pair - base);
        if (square(nominal[c]) >= square(150e-12) && (!largest || square(tail) > square(*largest)))
            largest = tail;
        if (square(nominal[c]) >= square(49e-12) && square(nominal[c]) <= square(51e-12)) {
            double moment = charge_moment[c] + charge_moment[c + 1] + period * charge[c + 1];
            double input_pair = input[c] + input[c + 1];
            double input_pair_moment = input_moment[c] + input_moment[c + 1] + period * input[c + 1];
            double delay = (moment - base_moment) / (pair - base) -
                           (input_pair_moment - base_input_moment) / (input_pair - base_input);
            std::printf("pole %d %.6g %.6g\n", code, nominal[c], 1 / (2 * pi * delay));
        }
    }
    if (!largest)
        throw MeasureError("no offset of 150 ps or more for the tail");
    std::printf("tail %d %.6g\n", code, *largest);
    return 0;
}

// Net charge a cycle against the offset at the trim codes of the curve. The net charge of the other codes is
// interpolated against log(8 + trim).
int pulse_summary(const Options& options)
{
    std::string charge_path = options.text("charge");
    std::string log = options.text("log");
    auto codes = codes_of(options, "codes");
    auto offsets = options.numbers("offsets");
    double sampler_flag = options.number("sampler");
    if (sampler_flag != 0 && sampler_flag != 1)
        throw UsageError("--sampler must be 0 or 1");
    bool sampler = sampler_flag == 1;
    Report report(options.text("report"));

    std::map<int, std::vector<std::pair<double, double>>> measured;
    std::map<int, double> net;
    std::optional<double> slowest, reset, pfd_delay, down_delay;
    for (const auto& [words, where] : read_lines(charge_path)) {
        std::vector<double> values = numbers_from(words, 1, where);
        const std::string& kind = words[0];
        static const std::map<std::string, std::size_t> widths = {
            {"charge", 4}, {"pole", 3}, {"edges", 4}, {"idle", 2}, {"tail", 2}};
        auto width = widths.find(kind);
        if (width == widths.end() || values.size() != width->second)
            throw MeasureError(where + "expected a charge, pole, edges, idle or tail line of its own width");
        int code = whole_number(values[0], "trim code");
        if (kind == "charge") {
            measured[code].emplace_back(values[2], values[3]);
            if (values[1] == 0)
                net[code] = values[3];
        }
        // a pole too fast for the moments to resolve can come out negative, and is passed over
        if (kind == "pole") {
            report.add(format("pump_pole_%d_%s_hz = %.4g", code, values[1] > 0 ? "up" : "down", values[2]));
            if (values[2] > 0 && (!slowest || values[2] < *slowest))
                slowest = values[2];
        }
        if (kind == "idle")
            report.add(format("pump_pulse_idle_%d_a = %.4g", code, values[1]));
        if (kind == "tail")
            report.add(format("pump_tail_fraction_%d = %.4g", code, values[1]));
        if (kind == "edges" && code == 0) {
            reset = values[1];
            pfd_delay = values[2];
            down_delay = values[3];
        }
    }
    std::map<int, double> low_threshold, high_threshold;
    for (const auto& row : read_keyed(log, "threshold", 3)) {
        int input = whole_number(row[0], "sampler input");
        low_threshold[input] = row[1];
        high_threshold[input] = row[2];
    }

    for (int code : codes)
        if (measured[code].size() != offsets.size() || !net.count(code))
            throw MeasureError(format("charge points of trim %d missing", code));
    if (!slowest || !reset)
        throw MeasureError("pulse runs missing");
    if (sampler && (!low_threshold.count(1) || !low_threshold.count(0)))
        throw MeasureError("sampler runs missing");
    for (int input = 0; input < 2 && sampler; ++input)
        if (high_threshold[input] > 149e-12 || low_threshold[input] < -149e-12)
            throw MeasureError("a sampler threshold lies outside 150 ps");

    // ref and div pass through equal buffers, so the offset at the pfd is that of the stimulus; the edges read from
    // the run stray from it by the time step alone
    double largest = 0;
    for (std::size_t j = 0; j < offsets.size(); ++j)
        for (int code : codes) {
            double stray = measured[code][j].first - offsets[j];
            if (square(stray) > square(largest))
                largest = stray;
        }
    if (square(largest) > square(5e-12))
        throw MeasureError(format("an offset at the pfd strays %g s from its stimulus", largest));
    report.add(format("pump_charge_offset_stray_s = %.3g", largest));
    print_line(named_list("pump_charge_offset", offsets));
    std::string trims = "pump_charge_trim";
    for (int code : codes)
        trims += format(" %d", code);
    print_line(trims);
    for (int code : codes) {
        std::vector<double> values;
        for (const auto& point : measured[code])
            values.push_back(point.second);
        print_line(named_list("pump_charge_" + std::to_string(code), values));
    }

    auto between = [&](int trim) {
        std::size_t k = 0;
        while (k + 2 < codes.size() && codes[k + 1] < trim)
            ++k;
        double a = std::log(8.0 + codes[k]), b = std::log(8.0 + codes[k + 1]);
        return net[codes[k]] + (std::log(8.0 + trim) - a) / (b - a) * (net[codes[k + 1]] - net[codes[k]]);
    };
    std::vector<double> net_line;
    for (int trim = 0; trim < 32; ++trim)
        net_line.push_back(net.count(trim) ? net[trim] : between(trim));
    print_line(named_list("pump_net_charge", net_line));
    std::printf("pump_pole %.6g\npfd_reset %.6g\npfd_delay %.6g\n", *slowest, *reset, *pfd_delay);
    report.add(format("pfd_down_delay_s = %.6g", *down_delay));
    if (sampler) {
        std::printf("sampler_offset %.6g\n",
                    (low_threshold[1] + high_threshold[1] + low_threshold[0] + high_threshold[0]) / 4);
        std::printf("sampler_window %.6g\n",
                    (low_threshold[1] + high_threshold[1] - low_threshold[0] - high_threshold[0]) / 2);
        report.add(format("sampler_refleads_threshold_s = %.6g", (low_threshold[1] + high_threshold[1]) / 2));
        report.add(format("sampler_divleads_threshold_s = %.6g", (low_threshold[0] + high_threshold[0]) / 2));
    }
    return 0;
}

// CPU time

// user and system seconds of the children, the second line of the shell's times
double children_seconds(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(file, line))
        lines.push_back(line);
    if (lines.size() != 2)
        throw MeasureError(path + ": expected the two lines of times");
    auto words = split_words(lines[1]);
    if (words.size() != 2)
        throw MeasureError(path + ": expected user and system time on the second line");
    double total = 0;
    for (const auto& word : words) {
        auto minutes_end = word.find('m');
        double minutes, seconds;
        if (minutes_end == std::string::npos || word.back() != 's' ||
            !parse_number(word.substr(0, minutes_end), minutes) ||
            !parse_number(word.substr(minutes_end + 1, word.size() - minutes_end - 2), seconds))
            throw MeasureError(path + ": '" + word + "' is not a time like 1m2.5s");
        total += minutes * 60 + seconds;
    }
    return total;
}

int cpu(const Options& options)
{
    std::printf("%.6g\n", children_seconds(options.text("times")));
    return 0;
}

int cpu_total(const Options& options)
{
    if (options.operands().empty())
        throw UsageError("cpu-total needs the cpu files");
    double sum = 0;
    for (const auto& path : options.operands()) {
        Rows rows = read_rows(path, 1);
        if (rows.size() != 1 || rows[0].size() != 1)
            throw MeasureError(path + ": expected one number");
        sum += rows[0][0];
    }
    std::printf("%.6g\n", sum);
    return 0;
}

}

int main(int count, char** arguments)
{
    try {
        if (count < 2)
            throw UsageError("a command is needed");
        std::string command = arguments[1];
        int rest = count - 2;
        char** words = arguments + 2;
        using Required = std::set<std::string>;
        using Optional = std::map<std::string, std::string>;
        auto options = [&](const Required& required, const Optional& optional = {}, bool operands = false) {
            return Options(rest, words, required, optional, operands);
        };

        if (command == "ring-probe")
            return ring_probe(options({"vdd", "codes", "fractions", "start", "hold", "schedule"}));
        if (command == "ring-periods")
            return ring_period_list(options({"codes", "report"}, {}, true));
        if (command == "ring-slow-hold")
            return ring_slow_hold(options({"factor"}, {}, true));
        if (command == "ring-stimulus")
            return ring_stimulus(options({"vdd", "periods", "share", "steps", "window-low", "first-settle", "settle",
                                          "check-fraction", "schedule"}));
        if (command == "ring-table")
            return ring_table(options({"vdd", "grid", "window-low", "schedule", "record", "report"}));
        if (command == "lock-point")
            return lock_point(options({"table", "target", "at"}));
        if (command == "kicks")
            return kicks(options({"period", "kicks", "charge", "width", "times"}));
        if (command == "isf")
            return isf(options({"kicks", "record", "width", "charge", "report"}));
        if (command == "bias-points")
            return bias_points(options({"sensitivity", "record", "points", "rise"}));
        if (command == "ring-noise")
            return ring_noise(options({"points", "report"}, {}, true));
        if (command == "capacitance")
            return capacitance(options({"log", "points"}));
        if (command == "delay")
            return delay(options({"record", "low", "high", "stop", "settle", "vdd", "target", "report"}));
        if (command == "supply")
            return supply(options({"record", "vdd", "step", "down", "up", "end", "settle", "tone-start", "tone-settle",
                                   "tone-frequency", "tone-amplitude", "target", "report"}));
        if (command == "pump-table")
            return pump_table(options({"idle", "idle-vctrl", "log", "report"}));
        if (command == "pump-noise")
            return pump_noise(options({"on", "idle", "source", "sink", "report"}));
        if (command == "spectrum")
            return spectrum(options({"raw", "vector", "frequency-name", "value-name"}));
        if (command == "regulator")
            return regulator(options({"admittance", "psrr", "fit-low", "fit-high", "psrr-list", "report"}));
        if (command == "preset")
            return preset(options({"fit", "log", "report"}));
        if (command == "divider-stimulus")
            return divider_stimulus(
                options({"offsets", "period", "start", "warm", "vdd", "ramp", "schedule", "stop"}));
        if (command == "charge")
            return charge(options({"record", "code", "vdd", "period", "schedule"}));
        if (command == "pulse-summary")
            return pulse_summary(options({"charge", "log", "codes", "offsets", "sampler", "report"}));
        if (command == "cpu")
            return cpu(options({"times"}));
        if (command == "cpu-total")
            return cpu_total(options({}, {}, true));
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "comring_fit: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "comring_fit: %s\n", error.what());
        return 1;
    }
}
