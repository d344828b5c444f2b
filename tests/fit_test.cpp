#include "fit_test.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <map>
#include <random>
#include <sstream>
#include <sys/wait.h>

namespace fit_test {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string program;
std::filesystem::path folder;

using Lines = std::vector<std::string>;

struct Result {
    int status = -1;
    std::string output;
    std::string errors;
    std::map<std::string, std::vector<double>> lists;
};

std::string quote(const std::string& text)
{
    return "'" + text + "'";
}

std::string path_of(const std::string& name)
{
    return (folder / name).string();
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    return std::string(std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>());
}

std::string write(const std::string& name, const Lines& lines)
{
    std::string path = path_of(name);
    std::ofstream file(path);
    for (const auto& line : lines)
        file << line << "\n";
    return path;
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// lines of a name and numbers, or of a name, '=' and a number
std::map<std::string, std::vector<double>> parse(const std::string& text)
{
    std::map<std::string, std::vector<double>> lists;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, word;
        words >> name;
        std::vector<double> values;
        while (words >> word) {
            if (word == "=")
                continue;
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (*end != '\0')
                break;
            values.push_back(value);
        }
        if (!name.empty())
            lists[name] = values;
    }
    return lists;
}

Result run(const std::string& arguments)
{
    std::string output = path_of("output.txt");
    std::string errors = path_of("errors.txt");
    std::string command = quote(program) + " " + arguments + " >" + quote(output) + " 2>" + quote(errors);
    int status = std::system(command.c_str());
    Result result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.output = read_text(output);
    result.errors = read_text(errors);
    result.lists = parse(result.output);
    return result;
}

// a report starts empty for each run
std::string fresh_report(const std::string& name)
{
    return write(name, {});
}

std::string value(const std::map<std::string, std::vector<double>>& lists, const std::string& name,
                  std::size_t index, double expected, double tolerance)
{
    auto found = lists.find(name);
    if (found == lists.end() || found->second.size() <= index)
        return name + "[" + std::to_string(index) + "] missing ";
    double got = found->second[index];
    if (!(std::abs(got - expected) <= tolerance))
        return name + "[" + std::to_string(index) + "] = " + format("%.8g", got) + ", expected " +
               format("%.8g", expected) + " ";
    return "";
}

std::string near(const Result& result, const std::string& name, std::size_t index, double expected, double tolerance)
{
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;
    return value(result.lists, name, index, expected, tolerance);
}

std::string relative(const Result& result, const std::string& name, std::size_t index, double expected,
                     double share)
{
    return near(result, name, index, expected, std::abs(expected) * share);
}

std::string reported(const std::string& report, const std::string& name, double expected, double tolerance)
{
    return value(parse(read_text(report)), name, 0, expected, tolerance);
}

// fails with a non-zero exit and a message on stderr that names the fault
std::string fails(const Result& result, const std::string& message)
{
    if (result.status == 0)
        return "exit status 0 ";
    if (result.errors.find(message) == std::string::npos)
        return "stderr lacks '" + message + "': " + result.errors;
    return "";
}

// ngspice ascii raw file, one plot
std::string write_raw(const std::string& name, const std::vector<std::string>& names, const std::vector<std::vector<double>>& points)
{
    Lines lines = {"Title: comring test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
                   "No. Variables: " + std::to_string(names.size()),
                   "No. Points: " + std::to_string(points.size()), "Variables:"};
    for (std::size_t k = 0; k < names.size(); ++k)
        lines.push_back("\t" + std::to_string(k) + "\t" + names[k] + "\tvoltage-density");
    lines.push_back("Values:");
    for (std::size_t p = 0; p < points.size(); ++p)
        for (std::size_t k = 0; k < names.size(); ++k)
            lines.push_back((k == 0 ? " " + std::to_string(p) : std::string()) + "\t" + format("%.15e", points[p][k]));
    return write(name, lines);
}

std::vector<double> jittered_times(double start, double stop, double step, unsigned seed)
{
    std::mt19937 generator(seed);
    std::vector<double> times{start};
    while (times.back() < stop)
        times.push_back(std::min(stop, times.back() + step * (0.6 + 0.8 * (generator() / 4294967296.0))));
    return times;
}

// ring table

constexpr double supply = 1.8;
const std::vector<double> grid_fractions = {0.55, 0.58, 0.61, 0.64, 0.665, 0.69, 0.72, 0.75, 0.775, 0.80, 0.83};
const std::string grid_text = "0.55 0.58 0.61 0.64 0.665 0.69 0.72 0.75 0.775 0.80 0.83";

// a linear ring: frequency against vddr, falling with the band; stopped codes give no edge below their stop
double ring_frequency(int code, double volts)
{
    return 1.2e9 * (volts - 0.3 * supply) / (0.5 * supply) / (1 + 0.2 * code);
}

double ring_current(int code, double volts)
{
    return 2e-4 * volts * (1 + 0.05 * code);
}

struct RingCase {
    std::vector<int> codes;
    std::map<int, double> stop_volts;
    std::string garble;
};

// each code ramps from 0.875 to 0.51 of vdd and back in 40 ns a way, and code 8 is held at 0.58 of vdd at the end
void write_ring(const std::string& name, const RingCase& ring)
{
    Lines schedule, record;
    double top = 0.875 * supply, bottom = 0.51 * supply, way = 40e-9, settle = 5e-9;
    struct Piece {
        int code;
        double start, stop, from, to;
    };
    std::vector<Piece> pieces;
    double time = 0;
    for (int code : ring.codes) {
        pieces.push_back({code, time, time + settle, top, top});
        pieces.push_back({code, time + settle, time + settle + way, top, bottom});
        pieces.push_back({code, time + settle + way, time + settle + 2 * way, bottom, top});
        schedule.push_back("ramp " + std::to_string(code) + " " + format("%.10g", time + settle) + " " +
                           format("%.10g", time + settle + way) + " " + format("%.10g", time + settle + 2 * way));
        time += settle + 2 * way;
    }
    double held = 0.58 * supply;
    pieces.push_back({8, time, time + 2e-9, top, held});
    pieces.push_back({8, time + 2e-9, time + 30e-9, held, held});
    schedule.push_back("level 8 " + format("%.10g", time + 8e-9) + " " + format("%.10g", time + 30e-9) + " " +
                       format("%.10g", held));
    write(name + "_schedule.txt", schedule);

    // the phase is integrated on a fine step, and the ring lags its supply by 0.5 ns, which shifts the two ways
    // by 1.8% in opposite senses
    auto supply_at = [&](double t) {
        std::size_t k = 0;
        while (k + 1 < pieces.size() && t > pieces[k].stop)
            ++k;
        const Piece& p = pieces[k];
        return p.from + (p.to - p.from) * std::clamp((t - p.start) / (p.stop - p.start), 0.0, 1.0);
    };
    double phase = 0.1;
    std::size_t piece = 0;
    double previous = 0;
    for (double t : jittered_times(0, pieces.back().stop, 10e-12, 5)) {
        while (piece + 1 < pieces.size() && t > pieces[piece].stop)
            ++piece;
        const Piece& p = pieces[piece];
        double volts = p.from + (p.to - p.from) * (t - p.start) / (p.stop - p.start);
        auto stop = ring.stop_volts.find(p.code);
        bool stopped = stop != ring.stop_volts.end() && volts < stop->second;
        double frequency = stopped ? 0 : ring_frequency(p.code, t > 0.5e-9 ? supply_at(t - 0.5e-9) : volts);
        phase += frequency * (t - previous);
        previous = t;
        double amps = stopped ? 1e-6 * volts : ring_current(p.code, volts);
        double x = stopped ? 0.3 : std::sin(2 * pi * phase);
        record.push_back(format("%.12e", t) + " " + format("%.8e", x) + " " + format("%.8e", volts) + " " +
                         format("%.8e", amps));
    }
    if (!ring.garble.empty())
        record[record.size() / 2] = ring.garble;
    write(name + "_record.txt", record);
}

std::vector<int> gray_codes()
{
    return {0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8};
}

Result ring_table(const std::string& name, const RingCase& ring)
{
    write_ring(name, ring);
    return run("ring-table --vdd 1.8 --grid " + quote(grid_text) + " --window-low 0.58 --schedule " +
               quote(path_of(name + "_schedule.txt")) + " --record " + quote(path_of(name + "_record.txt")) +
               " --report " + quote(fresh_report(name + "_report.txt")));
}

std::string ring_linear()
{
    Result result = ring_table("ring_linear", {gray_codes(), {}, ""});
    std::string problem;
    for (std::size_t j = 0; j < grid_fractions.size(); ++j)
        problem += near(result, "ring_vddr", j, grid_fractions[j] * supply, 1e-6);
    for (int band : {0, 5, 15})
        for (std::size_t j : {0, 5, 10}) {
            double volts = grid_fractions[j] * supply;
            problem += relative(result, "ring_frequency_" + std::to_string(band), j, ring_frequency(band, volts), 5e-3);
            problem += relative(result, "ring_current_" + std::to_string(band), j, ring_current(band, volts), 5e-3);
        }
    auto report = parse(read_text(path_of("ring_linear_report.txt")));
    problem += value(report, "ring_hold_check_frequency_pct", 0, 0, 0.3);
    problem += value(report, "ring_stopped_points", 0, 0, 0);
    return problem;
}

// band 5 stops below 0.56 of vdd: the grid's first point holds no frequency and the current drawn there
std::string ring_stopped_below_window()
{
    Result result = ring_table("ring_stopped", {gray_codes(), {{5, 0.56 * supply}}, ""});
    double volts = 0.55 * supply;
    return near(result, "ring_frequency_5", 0, 0, 0) + relative(result, "ring_current_5", 0, 1e-6 * volts, 1e-3) +
           relative(result, "ring_frequency_5", 2, ring_frequency(5, 0.61 * supply), 5e-3) +
           relative(result, "ring_frequency_4", 0, ring_frequency(4, volts), 5e-3) +
           reported(path_of("ring_stopped_report.txt"), "ring_stopped_points", 1, 0);
}

std::string ring_stopped_in_window()
{
    return fails(ring_table("ring_stopped_window", {gray_codes(), {{9, 0.60 * supply}}, ""}),
                 "band 9 has no samples near 1.044 V, inside the control window");
}

std::string ring_band_missing()
{
    auto codes = gray_codes();
    codes.erase(std::find(codes.begin(), codes.end(), 7));
    return fails(ring_table("ring_band_missing", {codes, {}, ""}), "band 7 was not measured");
}

std::string ring_garbled()
{
    return fails(ring_table("ring_garbled", {gray_codes(), {}, "1.0e-7 0.5 1.2 x"}), "'x' is not a number");
}

std::string ring_short_row()
{
    return fails(ring_table("ring_short_row", {gray_codes(), {}, "1.0e-7 0.5 1.2"}), "3 columns, 4 needed");
}

std::string ring_record_absent()
{
    write("ring_absent_schedule.txt", {"ramp 0 1e-9 2e-9 3e-9"});
    return fails(run("ring-table --vdd 1.8 --grid " + quote(grid_text) + " --window-low 0.58 --schedule " +
                     quote(path_of("ring_absent_schedule.txt")) + " --record " + quote(path_of("absent.txt")) +
                     " --report " + quote(fresh_report("ring_absent_report.txt"))),
                 "cannot open");
}

// two codes on vdd = 2 V in 4 steps of 0.1825 V, the lowest below the window; code 0 runs at 0.5 GHz at 1 V and
// 1 GHz at 1.5 V, code 1 at half that
std::string ring_stimulus_schedule()
{
    auto periods = write("stimulus_periods.txt", {"0 1.0 2e-9 1.5 1e-9", "1 1.0 4e-9 1.5 2e-9"});
    auto schedule = path_of("stimulus_schedule.txt");
    Result result = run("ring-stimulus --vdd 2 --periods " + quote(periods) + " --share 0.5 --steps 4 --window-low 0.58 "
                        "--first-settle 10 --settle 3 --check-fraction 0.58 --schedule " + quote(schedule));
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;

    // each step lasts half a period at its middle, and the step below the window a whole low period
    auto lengths = [](double scale) {
        std::vector<double> list;
        for (double middle : {1.65875, 1.47625, 1.29375})
            list.push_back(0.5 / (scale * (5e8 + (middle - 1.0) * 1e9)));
        list.push_back(0.5 / (scale * 2.5e8));
        return list;
    };
    std::vector<std::vector<double>> expected;
    double time = 10 / 1.25e9;
    for (int code = 0; code < 2; ++code) {
        double scale = code == 0 ? 1 : 0.5;
        if (code == 1)
            time += 3 / (0.5 * 1.25e9);
        double way = 0;
        for (double length : lengths(scale))
            way += length;
        expected.push_back({static_cast<double>(code), time, time + way, time + 2 * way});
        time += 2 * way;
    }
    expected.push_back({1, time + 8e-9, time + 20e-9, 1.16});

    std::istringstream text(read_text(schedule));
    std::vector<std::vector<double>> rows;
    for (std::string word; text >> word;) {
        std::vector<double> row(4);
        for (double& number : row)
            text >> number;
        rows.push_back(row);
    }
    if (rows.size() != expected.size())
        return std::to_string(rows.size()) + " schedule lines ";
    std::string problem;
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (int k = 0; k < 4; ++k)
            if (std::abs(rows[r][k] - expected[r][k]) > 1e-5 * std::max(1e-9, std::abs(expected[r][k])))
                problem += "schedule line " + std::to_string(r) + " column " + std::to_string(k) + " = " +
                           format("%.6g", rows[r][k]) + ", expected " + format("%.6g", expected[r][k]) + " ";
    if (result.output.find("vsupply supply 0 pwl(0 1.75 8e-09 1.75 ") == std::string::npos)
        problem += "the supply does not hold the top until the first ramp ";
    if (result.output.find(format(" %.6g 1.02 ", expected[0][2])) == std::string::npos)
        problem += "the first ramp does not reach 0.51 of vdd at its low ";
    if (result.output.find(format(" %.6g 1.2025 ", expected[0][2] + 2e-9)) == std::string::npos)
        problem += "the way up does not start with the step below the window ";
    return problem;
}

std::string ring_stimulus_levels_reversed()
{
    auto periods = write("stimulus_reversed.txt", {"0 1.5 1e-9 1.0 2e-9"});
    return fails(run("ring-stimulus --vdd 2 --periods " + quote(periods) + " --share 0.5 --steps 4 --window-low 0.58 "
                     "--first-settle 10 --settle 3 --check-fraction 0.58 --schedule " +
                     quote(path_of("stimulus_reversed_schedule.txt"))),
                 "the high level above");
}

std::string ring_stimulus_short_line()
{
    auto periods = write("stimulus_short.txt", {"0 1.0 2e-9 1.5"});
    return fails(run("ring-stimulus --vdd 2 --periods " + quote(periods) + " --share 0.5 --steps 4 --window-low 0.58 "
                     "--first-settle 10 --settle 3 --check-fraction 0.58 --schedule " +
                     quote(path_of("stimulus_short_schedule.txt"))),
                 "4 columns, 5 needed");
}

// probe holds of 60 ns, each measured over its last 40 ns
struct Hold {
    int code;
    double volts;
    double period;
};

Result probe(const std::string& name, const std::vector<Hold>& holds)
{
    Lines schedule, record;
    double start = 0;
    for (const auto& hold : holds) {
        schedule.push_back("probe " + std::to_string(hold.code) + " " + format("%.10g", start + 20e-9) + " " +
                           format("%.10g", start + 60e-9) + " " + format("%.10g", hold.volts));
        start += 60e-9;
    }
    double phase = 0, previous = 0;
    for (double t : jittered_times(0, start, 20e-12, 9)) {
        std::size_t hold = std::min<std::size_t>(holds.size() - 1, static_cast<std::size_t>(t / 60e-9));
        phase += (t - previous) / holds[hold].period;
        previous = t;
        record.push_back(format("%.12e", t) + " " + format("%.6e", std::sin(2 * pi * phase)) + " " +
                         format("%.6e", holds[hold].volts) + " 1e-4");
    }
    write(name + "_schedule.txt", schedule);
    write(name + "_record.txt", record);
    return run("ring-periods --codes '0 8 15' --report " + quote(fresh_report(name + "_report.txt")) + " " +
               quote(path_of(name + "_schedule.txt")) + " " + quote(path_of(name + "_record.txt")));
}

// code 0 runs at 2 ns at 1.044 V and 1 ns at 1.494 V, code 15 at 8 and 4 ns, linear in the code in between
std::string probe_periods(const Result& result)
{
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;
    std::istringstream text(result.output);
    std::vector<std::vector<double>> rows;
    for (std::string line; std::getline(text, line);) {
        std::istringstream words(line);
        std::vector<double> row;
        for (double number; words >> number;)
            row.push_back(number);
        rows.push_back(row);
    }
    const std::vector<std::vector<double>> expected = {{0, 1.044, 2e-9, 1.494, 1e-9},
                                                       {8, 1.044, 2e-9 + 8.0 / 15 * 6e-9, 1.494, 1e-9 + 8.0 / 15 * 3e-9},
                                                       {15, 1.044, 8e-9, 1.494, 4e-9}};
    if (rows.size() != 3)
        return std::to_string(rows.size()) + " lines ";
    std::string problem;
    for (std::size_t r = 0; r < 3; ++r)
        for (std::size_t k = 0; k < 5; ++k)
            if (rows[r].size() != 5 || std::abs(rows[r][k] - expected[r][k]) > 2e-4 * expected[r][k])
                problem += "line " + std::to_string(r) + " column " + std::to_string(k) + " ";
    return problem;
}

std::string probe_fast_first()
{
    return probe_periods(probe("probe_fast_first", {{0, 1.494, 1e-9}, {0, 1.044, 2e-9}, {15, 1.044, 8e-9}, {15, 1.494, 4e-9}}));
}

std::string probe_slow_first()
{
    return probe_periods(probe("probe_slow_first", {{15, 1.044, 8e-9}, {15, 1.494, 4e-9}, {0, 1.494, 1e-9}, {0, 1.044, 2e-9}}));
}

std::string probe_too_slow()
{
    return fails(probe("probe_too_slow", {{0, 1.494, 1e-9}, {0, 1.044, 2e-9}, {15, 1.044, 45e-9}, {15, 1.494, 4e-9}}),
                 "band 15 gives 0 periods");
}

std::string probe_one_level()
{
    return fails(probe("probe_one_level", {{0, 1.044, 2e-9}, {15, 1.044, 8e-9}}), "the same two codes at two levels");
}

// the slow band's hold is 4 times the fast band's low period, scaled by the slow to fast ratio at the high level
std::string probe_slow_hold()
{
    probe("probe_hold", {{0, 1.494, 1e-9}, {0, 1.044, 2e-9}, {15, 1.494, 4e-9}});
    Result result = run("ring-slow-hold --factor 4 " + quote(path_of("probe_hold_schedule.txt")) + " " +
                        quote(path_of("probe_hold_record.txt")));
    double hold = std::atof(result.output.c_str());
    return result.status == 0 && std::abs(hold - 32e-9) < 0.05e-9 ? "" : "hold " + result.output + result.errors;
}

std::string probe_slow_hold_missing()
{
    probe("probe_hold_missing", {{0, 1.494, 1e-9}, {15, 1.494, 4e-9}, {15, 1.044, 8e-9}});
    return fails(run("ring-slow-hold --factor 4 " + quote(path_of("probe_hold_missing_schedule.txt")) + " " +
                     quote(path_of("probe_hold_missing_record.txt"))),
                 "the fastest band at both levels");
}

// lock point

std::string write_table(const std::string& name, const std::function<double(int, double)>& frequency,
                        int dropped = -1)
{
    Lines lines = {"ring_vddr 0.99 1.044 1.098 1.152 1.197 1.242 1.296 1.35 1.395 1.44 1.494"};
    const double grid[] = {0.99, 1.044, 1.098, 1.152, 1.197, 1.242, 1.296, 1.35, 1.395, 1.44, 1.494};
    for (int band = 0; band < 16; ++band) {
        std::string f = "ring_frequency_" + std::to_string(band), i = "ring_current_" + std::to_string(band);
        for (double volts : grid) {
            f += " " + format("%.10g", frequency(band, volts));
            i += " " + format("%.10g", 1e-3 * volts);
        }
        lines.push_back(f);
        if (band != dropped)
            lines.push_back(i);
    }
    return write(name + ".txt", lines);
}

// band b runs at (1.6 - 0.05 b) GHz per volt above 0.5 V; at vmid 1.242 V band 4 gives 1.039 GHz, band 5 1.002 GHz
Result lock_point(const std::string& name, double target, int dropped = -1)
{
    auto table = write_table(name, [](int band, double volts) { return (1.6e9 - 0.05e9 * band) * (volts - 0.5); },
                             dropped);
    return run("lock-point --table " + quote(table) + " --target " + format("%.10g", target) + " --at 1.242");
}

std::string lock_expected(const Result& result, int band, double target)
{
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;
    std::istringstream words(result.output);
    double found_band, volts, amps, gain;
    if (!(words >> found_band >> volts >> amps >> gain))
        return "unreadable: " + result.output;
    double slope = 1.6e9 - 0.05e9 * band;
    double expected_volts = 0.5 + target / slope;
    std::string problem;
    if (found_band != band)
        problem += "band " + format("%.0f", found_band) + " ";
    if (std::abs(volts - expected_volts) > 1e-5)
        problem += "vddr " + format("%.6g", volts) + " ";
    if (std::abs(amps - 1e-3 * expected_volts) > 1e-8)
        problem += "current " + format("%.6g", amps) + " ";
    if (std::abs(gain - slope / target) > 1e-4 * slope / target)
        problem += "k " + format("%.6g", gain) + " ";
    return problem;
}

// the nearest band lies above the target in one case and below it in the other
std::string lock_nearest_above()
{
    return lock_expected(lock_point("lock_above", 1.025e9), 4, 1.025e9);
}

std::string lock_nearest_below()
{
    return lock_expected(lock_point("lock_below", 1.01e9), 5, 1.01e9);
}

std::string lock_current_missing()
{
    return fails(lock_point("lock_current_missing", 1.03e9, 3), "no ring_current_3");
}

std::string lock_out_of_reach()
{
    auto table = write_table("lock_flat", [](int band, double) { return 4e8 + 1e7 * band; });
    return fails(run("lock-point --table " + quote(table) + " --target 8e8 --at 1.242"), "holds the target");
}

// impulse sensitivity

// a sine whose phase steps by h q at each kick, h = amplitude cos(2 pi phase)
struct Kicked {
    std::string kicks;
    std::string record;
};

Kicked write_kicked(const std::string& name, double amplitude, double period, int kicks)
{
    double width = 20e-12, charge = 2e-15;
    std::vector<double> times;
    Lines kick_lines;
    for (int k = 0; k < kicks; ++k) {
        times.push_back(14 * period + k * 3.618034 * period);
        kick_lines.push_back(format("%.10g", times.back()));
    }
    double stop = times.back() + 3.618034 * period + 3 * period;
    std::vector<double> steps(kicks, 0);
    for (int k = 0; k < kicks; ++k) {
        double centre = times[k] + width / 2;
        double phase = centre / period;
        for (int j = 0; j < k; ++j)
            phase += steps[j] / (2 * pi);
        double cycle = phase - std::floor(phase);
        steps[k] = amplitude * std::cos(2 * pi * cycle) * charge;
    }
    Lines record;
    for (double t : jittered_times(0, stop, period / 50, 21)) {
        double phase = t / period;
        for (int k = 0; k < kicks; ++k)
            if (t > times[k] + width / 2)
                phase += steps[k] / (2 * pi);
        record.push_back(format("%.12e", t) + " " + format("%.10e", std::sin(2 * pi * phase)));
    }
    return {write(name + "_kicks.txt", kick_lines), write(name + "_record.txt", record)};
}

Result isf_run(const std::string& name, const Kicked& kicked)
{
    return run("isf --kicks " + quote(kicked.kicks) + " --record " + quote(kicked.record) +
               " --width 20e-12 --charge 2e-15 --report " + quote(fresh_report(name + "_report.txt")));
}

std::string isf_against(const Result& result, double amplitude)
{
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;
    std::istringstream lines(result.output);
    double phase, sensitivity;
    int count = 0;
    std::string problem;
    while (lines >> phase >> sensitivity) {
        double expected = amplitude * std::cos(2 * pi * phase);
        if (std::abs(sensitivity - expected) > 0.02 * std::abs(amplitude) + 1e9)
            problem += "kick " + std::to_string(count) + " at phase " + format("%.3f", phase) + ": " +
                       format("%.4g", sensitivity) + ", expected " + format("%.4g", expected) + " ";
        ++count;
    }
    if (count != 16)
        problem += std::to_string(count) + " kicks ";
    return problem;
}

// the sensitivity of each kick against the cosine that made the record; halving it or flipping its sign fails
std::string isf_cosine()
{
    auto kicked = write_kicked("isf_cosine", 4e12, 1.25e-9, 16);
    Result result = isf_run("isf_cosine", kicked);
    return isf_against(result, 4e12) + reported(path_of("isf_cosine_report.txt"), "isf_period_s", 1.25e-9, 1e-13);
}

std::string isf_silent()
{
    auto kicked = write_kicked("isf_silent", 0, 1.25e-9, 16);
    return isf_against(isf_run("isf_silent", kicked), 0);
}

std::string isf_too_few_crossings()
{
    auto kicked = write_kicked("isf_few", 4e12, 1.25e-9, 16);
    Lines kicks;
    std::istringstream text(read_text(kicked.kicks));
    for (std::string line; std::getline(text, line);)
        kicks.push_back(line);
    kicks.push_back("1.0e-7");
    write("isf_few_kicks.txt", kicks);
    return fails(isf_run("isf_few", kicked), "kick 17 has too few crossings on a side");
}

std::string isf_garbled_kicks()
{
    auto kicked = write_kicked("isf_garbled", 4e12, 1.25e-9, 16);
    write("isf_garbled_kicks.txt", {"1.75e-8", "2.2e-8s"});
    return fails(isf_run("isf_garbled", kicked), "'2.2e-8s' is not a number");
}

// kicks of 2 fC in 20 ps, 3.618 periods apart from the 14th period
std::string kick_schedule()
{
    auto times = path_of("kick_times.txt");
    Result result = run("kicks --period 1.25e-9 --kicks 2 --charge 2e-15 --width 20e-12 --times " + quote(times));
    std::string problem;
    if (read_text(times) != "1.75e-08\n2.20225e-08\n")
        problem += "times: " + read_text(times);
    if (result.output != "ikick 0 p0 pwl(0 0 1.75e-08 0 1.751e-08 0.0002 1.752e-08 0 2.20225e-08 0 2.20325e-08 0.0002 "
                         "2.20425e-08 0)\n.param tstop=3.02951e-08 tstep=2.5e-11\n")
        problem += "stimulus: " + result.output + result.errors;
    return problem;
}

std::string kick_count_negative()
{
    return fails(run("kicks --period 1.25e-9 --kicks -1 --charge 2e-15 --width 20e-12 --times " +
                     quote(path_of("kick_negative.txt"))),
                 "must not be negative");
}

// bias points

// columns 3 to 10 are sines of their own phase and offset, so every bias point is known
double node_level(int column, double t, double period)
{
    return 0.1 * column + 0.5 * std::sin(2 * pi * t / period + column);
}

std::string write_bias_record(const std::string& name, double period, double stop)
{
    Lines record;
    for (double t : jittered_times(0, stop, period / 400, 17)) {
        std::string line = format("%.12e", t) + " " + format("%.10e", std::sin(2 * pi * (t / period - 0.25)));
        for (int column = 2; column < 10; ++column)
            line += " " + format("%.10e", node_level(column, t, period));
        record.push_back(line);
    }
    return write(name + "_record.txt", record);
}

Result bias_points(const std::string& name, const Lines& sensitivity, double stop)
{
    auto record = write_bias_record(name, 1e-9, stop);
    return run("bias-points --sensitivity " + quote(write(name + "_sensitivity.txt", sensitivity)) + " --record " +
               quote(record) + " --points 4 --rise 10");
}

// the tenth rising crossing of sin(2 pi (t/T - 1/4)) lies at 9.25 T
std::string bias_check(const Result& result)
{
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;
    std::string problem;
    std::string text = result.output;
    for (char& letter : text)
        if (letter == '(' || letter == ')')
            letter = ' ';
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string command, name, values;
        words >> command >> name >> values;
        if (command != "compose" || name.rfind("bias_", 0) != 0)
            continue;
        const char* names[] = {"bias_p0", "bias_n0", "bias_p1", "bias_n1", "bias_p2", "bias_n2", "bias_p3", "bias_n3"};
        int column = 2 + static_cast<int>(std::find(names, names + 8, name) - names);
        for (int j = 0; j < 4; ++j) {
            double got;
            words >> got;
            double expected = node_level(column, (9.25 + j / 4.0) * 1e-9, 1e-9);
            if (std::abs(got - expected) > 2e-4)
                problem += name + "[" + std::to_string(j) + "] = " + format("%.6g", got) + " ";
        }
    }
    return problem;
}

std::string sensitivity_values(const Result& result)
{
    auto found = result.output.find("compose sensitivity values");
    if (found == std::string::npos)
        return "";
    return result.output.substr(found + 26, result.output.find('\n', found) - found - 26);
}

std::string bias_levels()
{
    return bias_check(bias_points("bias_levels", {}, 14e-9));
}

// phases 0.1 and 0.6 hold 1 and 3; at 0 the neighbours wrap round the circle, and at 0.25 a negative value is
// bracketed for compose
std::string bias_sensitivity_wraps()
{
    Result forward = bias_points("bias_wrap_forward", {"0.1 1e12", "0.6 -3e12"}, 14e-9);
    Result reverse = bias_points("bias_wrap_reverse", {"0.6 -3e12", "0.1 1e12"}, 14e-9);
    // 0 lies between 0.6 - 1 and 0.1, 0.25 and 0.5 between 0.1 and 0.6, and 0.75 between 0.6 and 1.1
    std::string want = " 2e+11 (-2e+11) (-2.2e+12) (-1.8e+12)";
    std::string problem = bias_check(forward);
    if (sensitivity_values(forward) != want)
        problem += "forward:" + sensitivity_values(forward) + " ";
    if (sensitivity_values(reverse) != want)
        problem += "reverse:" + sensitivity_values(reverse) + " ";
    return problem;
}

std::string bias_no_period()
{
    return fails(bias_points("bias_no_period", {}, 9.5e-9), "no clean period before the first kick");
}

std::string bias_missing_column()
{
    write("bias_narrow_record.txt", {"0 0.1 0.2", "1e-12 0.1 0.2"});
    return fails(run("bias-points --sensitivity " + quote(write("bias_narrow_sensitivity.txt", {})) + " --record " +
                     quote(path_of("bias_narrow_record.txt")) + " --points 4 --rise 10"),
                 "3 columns, 10 needed");
}

// ring noise

// two bias points of sensitivity 1e12 and -2e12 rad/C, a device with flicker and one without; z = 2
std::vector<std::string> noise_names = {"frequency",        "inoise_spectrum",        "onoise_spectrum",
                                        "onoise.m.xa.m1",   "onoise.m.xa.m1.1overf",  "onoise.m.xa.m1.id",
                                        "onoise.m.xb.m2"};

std::string write_noise(const std::string& name, double scale)
{
    // onoise = 2 inoise, so each device's input-referred density is half its output density
    return write_raw(name, noise_names,
                     {{1e6, 1.0, 2.0, 4e-9 * scale, 2e-9 * scale, 3e-9, 6e-9 * scale},
                      {1e9, 1.0, 2.0, 1e-9, 0, 0, 1e-9}});
}

double ring_density(double frequency)
{
    // white: h^2 (total^2 - flicker^2 + other^2) / z^2, averaged; flicker: (mean of h sqrt(flicker^2) / z)^2
    double h[2] = {1e12, -2e12}, scale[2] = {1, 1.5};
    double white = 0, coherent = 0;
    for (int n = 0; n < 2; ++n) {
        double total = 4e-9 * scale[n], flicker = 2e-9 * scale[n], other = 6e-9 * scale[n];
        white += h[n] * h[n] * (total * total - flicker * flicker + other * other) / 4;
        coherent += h[n] * flicker / 2;
    }
    double omega = 2 * pi * frequency;
    return 8 * (white / 2 + (coherent / 2) * (coherent / 2)) / (omega * omega);
}

std::string noise_points_file(const std::string& name)
{
    return write(name + "_points.spice", {".control", "setplot const", "compose bias_p0 values 0.1 (-0.2)",
                                          "compose sensitivity values 1e12 (-2e12)", ".endc"});
}

std::string ring_noise_density()
{
    auto points = noise_points_file("ring_noise");
    auto first = write_noise("noise_0.raw", 1);
    auto second = write_noise("noise_1.raw", 1.5);
    auto report = fresh_report("ring_noise_report.txt");
    Result result = run("ring-noise --points " + quote(points) + " --report " + quote(report) + " " + quote(first) +
                        " " + quote(second));
    return relative(result, "ring_noise", 0, ring_density(1e6), 1e-5) + near(result, "ring_noise_frequency", 0, 1e6, 0) +
           (result.lists["ring_noise"].size() == 1 ? "" : "the point above 200 MHz is kept ") +
           reported(report, "isf_rms", std::sqrt((1e24 + 4e24) / 2), 1e9) +
           reported(report, "isf_mean", -0.5e12, 1e8);
}

std::string ring_noise_file_count()
{
    auto points = noise_points_file("ring_noise_count");
    auto first = write_noise("noise_0.raw", 1);
    return fails(run("ring-noise --points " + quote(points) + " --report " +
                     quote(fresh_report("ring_noise_count_report.txt")) + " " + quote(first)),
                 "1 noise files for 2 bias points");
}

std::string ring_noise_cut_short()
{
    auto points = noise_points_file("ring_noise_cut");
    write_noise("noise_0.raw", 1);
    auto second = write_noise("noise_1.raw", 1);
    std::string text = read_text(second);
    std::ofstream(second) << text.substr(0, text.rfind('\t'));
    return fails(run("ring-noise --points " + quote(points) + " --report " +
                     quote(fresh_report("ring_noise_cut_report.txt")) + " " + quote(path_of("noise_0.raw")) + " " +
                     quote(second)),
                 "the last point is cut short");
}

std::string ring_noise_no_input()
{
    auto points = noise_points_file("ring_noise_input");
    auto names = noise_names;
    names[1] = "inoise_total";
    auto first = write_raw("noise_0.raw", names, {{1e6, 1, 2, 1e-9, 1e-9, 0, 1e-9}});
    auto second = write_raw("noise_1.raw", names, {{1e6, 1, 2, 1e-9, 1e-9, 0, 1e-9}});
    return fails(run("ring-noise --points " + quote(points) + " --report " +
                     quote(fresh_report("ring_noise_input_report.txt")) + " " + quote(first) + " " + quote(second)),
                 "no vector 'inoise_spectrum'");
}

std::string capacitance_mean()
{
    auto log = write("capacitance.log", {"Circuit: x", "ring_capacitance 0 1.0E-13", "ring_capacitance 1 2.0E-13",
                                         "ring_capacitance 2 4.5E-13"});
    Result result = run("capacitance --log " + quote(log) + " --points 3");
    return result.status == 0 && std::abs(std::atof(result.output.c_str()) - 2.5e-13) < 1e-19
               ? ""
               : "capacitance " + result.output + result.errors;
}

std::string capacitance_count()
{
    auto log = write("capacitance_count.log", {"ring_capacitance 0 1.0E-13", "ring_capacitance 1 2.0E-13"});
    return fails(run("capacitance --log " + quote(log) + " --points 3"), "2 ring capacitance points");
}

std::string capacitance_garbled()
{
    auto log = write("capacitance_garbled.log", {"ring_capacitance 0 1.0E-13", "ring_capacitance 1 nan2"});
    return fails(run("capacitance --log " + quote(log) + " --points 2"), "'nan2' is not a number");
}

// delays

// the ring runs at 800 MHz; ph0 follows ring0 by 100 ps at low vdd and 80 ps at high, the clock follows ring1 by
// 50 ps, and div follows every fifth clock edge by 200 and 230 ps
std::string write_delay(const std::string& name, bool div_high_missing)
{
    double period = 1.25e-9, low = 6e-9, high = 14e-9, stop = 22e-9;
    auto vdd_at = [&](double t) { return t < low ? 1.8 : t < high ? 1.8 * 0.98 : 1.8 * 1.02; };
    auto ramp = [&](double t, const std::vector<double>& edges, double width, double level) {
        for (double edge : edges) {
            double since = t - edge;
            if (since > -15e-12 && since < width + 15e-12)
                return level * std::clamp(std::min((since + 15e-12) / 30e-12, (width + 15e-12 - since) / 30e-12), 0.0, 1.0);
        }
        return 0.0;
    };
    std::vector<double> ph0, clock, div;
    for (int k = 0; k < 18; ++k) {
        double ring0_rise = 0.2e-9 + k * period;
        double ring1_rise = ring0_rise + period / 4;
        double t_ph0 = ring0_rise + (ring0_rise < high ? 100e-12 : 80e-12);
        ph0.push_back(t_ph0);
        clock.push_back(ring1_rise + 50e-12);
        if (k % 5 == 2 && !(div_high_missing && ring1_rise > high))
            div.push_back(clock.back() + (clock.back() < high ? 200e-12 : 230e-12));
    }
    Lines record;
    for (double t : jittered_times(0, stop, 4e-12, 31)) {
        double level = vdd_at(t);
        record.push_back(format("%.12e", t) + " " + format("%.8e", std::sin(2 * pi * (t - 0.2e-9) / period)) + " " +
                         format("%.8e", std::sin(2 * pi * (t - 0.2e-9 - period / 4) / period)) + " " +
                         format("%.8e", ramp(t, clock, period / 2, level)) + " " +
                         format("%.8e", ramp(t, ph0, period / 2, level)) + " " +
                         format("%.8e", ramp(t, div, 2 * period, level)) + " " + format("%.8e", level));
    }
    return write(name + ".txt", record);
}

Result delay_run(const std::string& name, bool div_high_missing)
{
    return run("delay --record " + quote(write_delay(name, div_high_missing)) +
               " --low 6e-9 --high 14e-9 --stop 22e-9 --settle 1.5e-9 --vdd 1.8 --target 800e6 --report " +
               quote(fresh_report(name + "_report.txt")));
}

std::string delay_known()
{
    Result result = delay_run("delay_known", false);
    double step = 0.04 * 1.8;
    return near(result, "divider_delay", 0, 50e-12 + 215e-12, 0.5e-12) +
           near(result, "delay_supply_sensitivity_ph0", 0, -20e-12 / step, 0.5e-12 / step) +
           near(result, "delay_supply_sensitivity_div", 0, 30e-12 / step, 0.5e-12 / step) +
           reported(path_of("delay_known_report.txt"), "ring_table_check_pct", 0, 0.05);
}

std::string delay_edge_missing()
{
    return fails(delay_run("delay_missing", true), "an edge is missing in a vdd window");
}

std::string delay_short_row()
{
    auto path = write("delay_short.txt", {"0 0 0 0 0 0 1.8", "1e-12 0 0 0 0 1.8"});
    return fails(run("delay --record " + quote(path) +
                     " --low 6e-9 --high 14e-9 --stop 22e-9 --settle 1.5e-9 --vdd 1.8 --target 800e6 --report " +
                     quote(fresh_report("delay_short_report.txt"))),
                 "6 columns, 7 needed");
}

// supply tone

// The ring runs at 800 MHz and moves by -5% a volt of the bits' supply in its steps; a 10 MHz tone, to keep the
// record short, moves the rising ph0 edges by 20 ps at 0.5 rad and the rising div edges, every eighth, by 25 ps at
// -0.3 rad. The falling edges stay on the grid, so a reduction on them finds no tone.
std::string write_supply(const std::string& name, double stop)
{
    double period = 1.25e-9, vdd = 1.8, step = 0.01, down = 25e-9, up = 45e-9, end = 65e-9, start = 70e-9;
    double w = 2 * pi * 10e6, sensitivity = -0.05;
    auto offset = [&](double t) { return t < down ? 0.0 : t < up ? -step * vdd : t < end ? step * vdd : 0.0; };
    auto supply_at = [&](double t) { return t < start ? vdd : vdd + 5e-3 * std::sin(w * (t - start)); };
    auto moved = [&](double t, double size, double angle) {
        return t < start ? t : t + size * std::sin(w * (t - start) + angle);
    };
    // pulses as rising and falling edge times
    using Pulses = std::vector<std::pair<double, double>>;
    Pulses ph0, div;
    for (int k = 0; k * period < stop + period; ++k) {
        double rise = 0.3e-9 + k * period;
        ph0.emplace_back(moved(rise, 20e-12, 0.5), rise + period / 2);
        if (k % 8 == 3)
            div.emplace_back(moved(rise + 0.2e-9, 25e-12, -0.3), rise + 0.2e-9 + 4 * period);
    }
    auto level = [&](double t, const Pulses& pulses) {
        auto after = std::upper_bound(pulses.begin(), pulses.end(), std::make_pair(t + 15e-12, 0.0));
        if (after == pulses.begin())
            return 0.0;
        auto [rise, fall] = *(after - 1);
        return std::clamp(std::min((t - rise + 15e-12) / 30e-12, (fall + 15e-12 - t) / 30e-12), 0.0, 1.0);
    };
    Lines record;
    double phase = 0, previous = 0;
    for (double t : jittered_times(0, stop, 5e-12, 17)) {
        phase += (1 + sensitivity * offset(t)) * (t - previous) / period;
        previous = t;
        double volts = supply_at(t);
        record.push_back(format("%.12e", t) + " " + format("%.8e", std::sin(2 * pi * phase)) + " " +
                         format("%.8e", volts * level(t, ph0)) + " " + format("%.8e", volts * level(t, div)) +
                         " " + format("%.8e", volts));
    }
    return write(name + ".txt", record);
}

Result supply_run(const std::string& name, double stop)
{
    return run("supply --record " + quote(write_supply(name, stop)) +
               " --vdd 1.8 --step 0.01 --down 25e-9 --up 45e-9 --end 65e-9 --settle 2e-9 --tone-start 70e-9"
               " --tone-settle 5e-9 --tone-frequency 10e6 --tone-amplitude 5e-3 --target 800e6 --report " +
               quote(fresh_report(name + "_report.txt")));
}

std::string supply_known()
{
    Result result = supply_run("supply_known", 180e-9);
    return near(result, "supply_tone", 0, 5e-3, 1e-9) + near(result, "supply_tone", 1, 10e6, 1) +
           near(result, "supply_band_sensitivity", 0, -0.05, 0.002) +
           near(result, "supply_ph0", 0, 20e-12 * std::cos(0.5), 0.3e-12) +
           near(result, "supply_ph0", 1, 20e-12 * std::sin(0.5), 0.3e-12) +
           near(result, "supply_div", 0, 25e-12 * std::cos(-0.3), 0.3e-12) +
           near(result, "supply_div", 1, 25e-12 * std::sin(-0.3), 0.3e-12);
}

std::string supply_cut_short()
{
    return fails(supply_run("supply_short", 120e-9), "the supply record ends before the tone's period does");
}

std::string supply_garbled()
{
    return fails(run("supply --record " + quote(write("supply_garbled.txt", {"0 0 0 0 1.8", "1e-9 0 nan2 0 1.8"})) +
                     " --vdd 1.8 --step 0.01 --down 25e-9 --up 45e-9 --end 65e-9 --settle 2e-9 --tone-start 70e-9"
                     " --tone-settle 5e-9 --tone-frequency 10e6 --tone-amplitude 5e-3 --target 800e6 --report " +
                     quote(fresh_report("supply_garbled_report.txt"))),
                 "nan2");
}

std::string supply_steps_out_of_order()
{
    return fails(run("supply --record " + quote(write("supply_order.txt", {"0 0 0 0 1.8", "1e-9 0 0 0 1.8"})) +
                     " --vdd 1.8 --step 0.01 --down 45e-9 --up 25e-9 --end 65e-9 --settle 2e-9 --tone-start 70e-9"
                     " --tone-settle 5e-9 --tone-frequency 10e6 --tone-amplitude 5e-3 --target 800e6 --report " +
                     quote(fresh_report("supply_order_report.txt"))),
                 "the supply steps must be in order");
}

// pump, filter and regulator

// the legs of 1, 2, 4, 8 and 16 uA less a compression of 200 per ampere, with the idle current removed
double pump_model(int code, double base, double compression)
{
    double sum = 0, squares = 0;
    for (int bit = 0; bit < 5; ++bit)
        if ((code >> bit) & 1) {
            double leg = 1e-6 * (1 << bit);
            sum += leg;
            squares += leg * leg;
        }
    return base + sum - compression * (sum * sum - squares);
}

Result pump_table(const std::string& name, const std::string& dropped, const std::string& garble = "")
{
    Lines idle, vctrl, log = {"Circuit: comring fit"};
    for (int code = 0; code < 32; ++code)
        idle.push_back(format("%.8e", code) + " " + format("%.8e", 1e-9 * (1 + 0.01 * code)));
    for (double level : {0.99, 1.1, 1.2})
        vctrl.push_back(format("%.8e", level) + " " + format("%.8e", 1e-9 * (level - 1.1)));
    log.push_back("regulator_offset -0.0002");
    for (int code : {0, 1, 2, 4, 8, 16, 31, 21}) {
        double idle_current = 1e-9 * (1 + 0.01 * code);
        log.push_back("up " + std::to_string(code) + " " + format("%.10e", pump_model(code, 8e-6, 200) + idle_current));
        log.push_back("down " + std::to_string(code) + " " +
                      format("%.10e", idle_current - pump_model(code, 7.9e-6, 150)));
    }
    log.push_back("offset 0 0 5.0E-10");
    log.push_back("offset 1 0 5.2E-10");
    log.push_back("offset 0 32 -6.4E-07");
    log.push_back("offset 1 32 6.4E-07");
    log.push_back("offset 0 63 -1.26E-06");
    log.push_back("offset 1 63 1.26E-06");
    auto match = std::find_if(log.begin(), log.end(), [&](const std::string& line) {
        return !dropped.empty() && line.rfind(dropped, 0) == 0;
    });
    if (match != log.end())
        log.erase(match);
    if (!garble.empty())
        log.push_back(garble);
    return run("pump-table --idle " + quote(write(name + "_idle.txt", idle)) + " --idle-vctrl " +
               quote(write(name + "_vctrl.txt", vctrl)) + " --log " + quote(write(name + ".log", log)) +
               " --report " + quote(fresh_report(name + "_report.txt")));
}

std::string pump_compression()
{
    Result result = pump_table("pump_compression", "");
    std::string problem;
    for (int code : {0, 3, 7, 21, 30, 31}) {
        problem += relative(result, "pump_up", code, pump_model(code, 8e-6, 200), 2e-5);
        problem += relative(result, "pump_down", code, pump_model(code, 7.9e-6, 150), 2e-5);
    }
    return problem + near(result, "pump_offset_step", 0, 2.52e-6 / 126, 1e-15) +
           near(result, "regulator_offset", 0, -0.0002, 1e-12) + near(result, "pump_idle", 0, -0.11e-9, 1e-15) +
           near(result, "pump_idle_vctrl", 2, 1.2, 1e-9) +
           reported(path_of("pump_compression_report.txt"), "pump_up_check_error_pct", 0, 1e-4) +
           reported(path_of("pump_compression_report.txt"), "pump_offset_zero_a", 2e-11, 1e-16);
}

std::string pump_leg_missing()
{
    return fails(pump_table("pump_leg_missing", "up 16 "), "no up current for trim 16");
}

std::string pump_garbled()
{
    return fails(pump_table("pump_garbled", "", "down 4 -1.2e-5x"), "'-1.2e-5x' is not a number");
}

std::string pump_no_regulator()
{
    return fails(pump_table("pump_no_regulator", "regulator_offset -0.0002"), "regulator_offset is missing");
}

// device noise of the pump on the output, the filter's and regulator's devices left out; z = 4
std::vector<std::string> pump_names = {"frequency", "inoise_spectrum", "onoise_spectrum", "onoise.m.xpump.m1",
                                       "onoise.m.xpump.m1.1overf", "onoise.m.xfilter.m2", "onoise.m.xreg.m3"};

std::string write_pump_noise(const std::string& name, double first, double second)
{
    return write_raw(name, pump_names, {{1e6, 0.5, 2.0, first, 1e-12, 5e-9, 5e-9}, {1e7, 0.5, 2.0, second, 0, 5e-9, 5e-9}});
}

Result pump_noise_run(const std::string& name, double source_first, double source_second)
{
    auto report = fresh_report(name + "_report.txt");
    return run("pump-noise --on " + quote(write_pump_noise(name + "_on.raw", 8e-11, 4e-11)) + " --idle " +
               quote(write_pump_noise(name + "_idle.raw", 1e-11, 1e-11)) + " --source " +
               quote(write_pump_noise(name + "_source.raw", source_first, source_second)) + " --sink " +
               quote(write_pump_noise(name + "_sink.raw", 3e-11, 3e-11)) + " --report " + quote(report));
}

// the larger of sourcing and sinking is kept, the source larger at 1 MHz and the sink at 10 MHz, then the reverse
std::string pump_noise_larger()
{
    Result forward = pump_noise_run("pump_noise_forward", 4e-11, 2e-11);
    Result reverse = pump_noise_run("pump_noise_reverse", 2e-11, 4e-11);
    return relative(forward, "pump_noise", 0, 64e-22 / 16, 1e-9) + relative(forward, "pump_noise", 1, 16e-22 / 16, 1e-9) +
           relative(forward, "pump_noise_idle", 0, 16e-22 / 16, 1e-9) +
           relative(forward, "pump_noise_idle", 1, 9e-22 / 16, 1e-9) +
           relative(reverse, "pump_noise_idle", 0, 9e-22 / 16, 1e-9) +
           relative(reverse, "pump_noise_idle", 1, 16e-22 / 16, 1e-9) + near(forward, "pump_noise_frequency", 1, 1e7, 0) +
           reported(path_of("pump_noise_forward_report.txt"), "pump_noise_idle_dac_off_1mhz_a2hz", 1e-22 / 16, 1e-30);
}

// ngspice's nan in a left-out part is passed over, and one in a part that counts fails
std::string pump_noise_nan()
{
    std::vector<std::string> names = pump_names;
    names.push_back("onoise.m.xfilter.m4.id");
    auto with_nan = [&](const std::string& name, double pump_part, double filter_part) {
        return write_raw(name, names, {{1e6, 0.5, 2.0, pump_part, 1e-12, 5e-9, 5e-9, filter_part},
                                       {1e7, 0.5, 2.0, pump_part, 0, 5e-9, 5e-9, filter_part}});
    };
    auto left_out = with_nan("pump_noise_nan_filter.raw", 4e-11, NAN);
    auto counted = with_nan("pump_noise_nan_pump.raw", NAN, 1e-12);
    auto run_with = [&](const std::string& raw, const std::string& name) {
        return run("pump-noise --on " + quote(raw) + " --idle " + quote(raw) + " --source " + quote(raw) + " --sink " +
                   quote(raw) + " --report " + quote(fresh_report(name)));
    };
    return relative(run_with(left_out, "pump_noise_nan_filter_report.txt"), "pump_noise", 0, 16e-22 / 16, 1e-9) +
           fails(run_with(counted, "pump_noise_nan_pump_report.txt"), "onoise.m.xpump.m1 is not a number");
}

std::string pump_noise_frequencies()
{
    auto on = write_pump_noise("pump_noise_grid_on.raw", 1e-11, 1e-11);
    auto other = write_raw("pump_noise_grid_other.raw", pump_names,
                           {{1e6, 0.5, 2.0, 1e-11, 0, 0, 0}, {2e7, 0.5, 2.0, 1e-11, 0, 0, 0}});
    return fails(run("pump-noise --on " + quote(on) + " --idle " + quote(other) + " --source " + quote(on) +
                     " --sink " + quote(on) + " --report " + quote(fresh_report("pump_noise_grid_report.txt"))),
                 "differ in their frequencies");
}

std::string spectrum_lists()
{
    auto raw = write_raw("spectrum.raw", {"frequency", "onoise_spectrum"}, {{1e3, 2e-8}, {1e4, 1e-8}});
    Result result = run("spectrum --raw " + quote(raw) +
                        " --vector onoise_spectrum --frequency-name regulator_noise_frequency --value-name regulator_noise");
    return near(result, "regulator_noise_frequency", 1, 1e4, 0) + near(result, "regulator_noise", 0, 2e-8, 0) +
           near(result, "regulator_noise", 1, 1e-8, 0);
}

std::string spectrum_missing_vector()
{
    auto raw = write_raw("spectrum_missing.raw", {"frequency", "inoise_spectrum"}, {{1e3, 2e-8}});
    return fails(run("spectrum --raw " + quote(raw) + " --vector onoise_spectrum --frequency-name a --value-name b"),
                 "no onoise_spectrum");
}

// R = 4.7 kohm, C1 = 67 pF, C2 = 1.2 pF and 2 nS; a regulator of 0.98 gain, 30 MHz and damping 0.7; the supply
// rejection of a pole at 10 MHz behind a delay of 20 ns, whose phase passes -pi
struct Regulator {
    std::string admittance;
    std::string psrr;
};

Regulator write_regulator(const std::string& name, bool flat)
{
    Lines admittance, psrr;
    double natural = 2 * pi * 30e6, damping = 0.7;
    for (int k = 0; k <= 60; ++k) {
        double frequency = 1e3 * std::pow(10.0, k / 10.0);
        double w = 2 * pi * frequency;
        std::complex<double> j(0, 1);
        auto y = 2e-9 + j * w * 1.2e-12 + j * w * 67e-12 / (1.0 + j * w * 4.7e3 * 67e-12);
        double x = w / natural;
        auto h = flat ? std::complex<double>(0.98, 0) : 0.98 / (1.0 - x * x + j * 2.0 * damping * x);
        auto s = 1e-3 / (1.0 + j * frequency / 10e6) * std::exp(-j * w * 20e-9);
        admittance.push_back(format("%.10e", frequency) + " " + format("%.10e", y.real()) + " " +
                             format("%.10e", y.imag()) + " " + format("%.10e", h.real()) + " " +
                             format("%.10e", h.imag()));
        psrr.push_back(format("%.10e", frequency) + " " + format("%.10e", s.real()) + " " + format("%.10e", s.imag()));
    }
    return {write(name + "_ac.txt", admittance), write(name + "_psrr.txt", psrr)};
}

Result regulator_run(const std::string& name, const Regulator& files, const std::string& list)
{
    return run("regulator --admittance " + quote(files.admittance) + " --psrr " + quote(files.psrr) +
               " --fit-low 1e3 --fit-high 2e7 --psrr-list " + quote(list) + " --report " +
               quote(fresh_report(name + "_report.txt")));
}

std::string regulator_known()
{
    Result result = regulator_run("regulator_known", write_regulator("regulator_known", false), "1e5 1e7 1e8");
    double a = 1 - 2 * 0.7 * 0.7;
    double bandwidth = 30e6 * std::sqrt(a + std::sqrt(a * a + 1));
    double w = 2 * pi * 1e8;
    double magnitude = 1e-3 / std::sqrt(1 + 100.0);
    double phase = -std::atan(10.0) - w * 20e-9;
    return relative(result, "filter_r", 0, 4.7e3, 1e-3) + relative(result, "filter_c1", 0, 67e-12, 1e-3) +
           relative(result, "filter_c2", 0, 1.2e-12, 1e-3) + relative(result, "regulator_gain", 0, 0.98, 1e-6) +
           relative(result, "regulator_bandwidth", 0, bandwidth, 1e-2) +
           relative(result, "regulator_damping", 0, 0.7, 1e-2) + near(result, "regulator_psrr_frequency", 2, 1e8, 0) +
           relative(result, "regulator_psrr_magnitude", 2, magnitude, 1e-5) +
           near(result, "regulator_psrr_phase", 2, phase, 1e-4);
}

std::string regulator_off_grid()
{
    return fails(regulator_run("regulator_off_grid", write_regulator("regulator_off_grid", false), "1e5 2e5"),
                 "off the analysis grid");
}

std::string regulator_never_falls()
{
    return fails(regulator_run("regulator_flat", write_regulator("regulator_flat", true), "1e5"),
                 "never falls by 3 dB");
}

// a ladder of 800 and 900 ohm, switches of 300 and 350 ohm to vctrl and 500 and 450 ohm to C1, R = 4.7 kohm
Result preset_run(const std::string& name, bool complete)
{
    double resistance = 4.7e3;
    Lines log = {"Circuit: comring fit"};
    const double ladder[2] = {800, 900}, to_vctrl[2] = {300, 350}, to_c1[2] = {500, 450};
    for (int tap = 0; tap < 2; ++tap) {
        double total = -2e-5;
        double through = to_vctrl[tap] * total / (resistance + to_c1[tap] + to_vctrl[tap]);
        double at_tap = ladder[tap] * total;
        double swing = at_tap + to_vctrl[tap] * (total - through);
        double inside = at_tap + to_c1[tap] * through;
        double node = 1.24 + 0.1 * tap;
        for (int side : {-1, 1}) {
            double half = side > 0 ? 0.5 : -0.5;
            double current = 1e-6 + (side > 0 ? -0.5 : 0.5) * total;
            double wrong = 9.9;
            double middle = tap == 0 ? node + half * at_tap : wrong;
            double high = tap == 1 ? node + half * at_tap : wrong;
            if (!complete && tap == 1 && side == 1)
                continue;
            log.push_back("preset " + std::to_string(tap) + " " + std::to_string(side) + " " +
                          format("%.12e", current) + " " + format("%.12e", 1.25 + half * swing) + " " +
                          format("%.12e", 1.25 + half * inside) + " " + format("%.12e", middle) + " " +
                          format("%.12e", high));
        }
    }
    auto fit = write(name + "_fit.txt", {"filter_r 4700", "filter_c1 6.7e-11"});
    return run("preset --fit " + quote(fit) + " --log " + quote(write(name + ".log", log)) + " --report " +
               quote(fresh_report(name + "_report.txt")));
}

std::string preset_network()
{
    Result result = preset_run("preset_network", true);
    return relative(result, "preset_ladder", 0, 800, 1e-6) + relative(result, "preset_ladder", 1, 900, 1e-6) +
           relative(result, "preset_switch_vctrl", 0, 300, 1e-6) + relative(result, "preset_switch_vctrl", 1, 350, 1e-6) +
           relative(result, "preset_switch_c1", 0, 500, 1e-6) + relative(result, "preset_switch_c1", 1, 450, 1e-6) +
           reported(path_of("preset_network_report.txt"), "preset_tap_vmid_v", 1.24 + 800 * 1e-6, 1e-6);
}

std::string preset_point_missing()
{
    return fails(preset_run("preset_missing", false), "preset points missing");
}

std::string preset_no_resistance()
{
    auto fit = write("preset_no_r_fit.txt", {"filter_c1 6.7e-11"});
    return fails(run("preset --fit " + quote(fit) + " --log " + quote(write("preset_no_r.log", {})) + " --report " +
                     quote(fresh_report("preset_no_r_report.txt"))),
                 "filter_r is missing");
}

// pulse

std::string divider_schedule()
{
    auto schedule = path_of("divider_schedule.txt");
    auto stop = path_of("divider_stop.txt");
    Result result = run("divider-stimulus --offsets '-50e-12 50e-12' --period 10e-9 --start 2e-9 --warm 2 --vdd 1.8 "
                        "--ramp 60e-12 --schedule " + quote(schedule) + " --stop " + quote(stop));
    std::string expected_schedule = "0 warm 0\n1 warm 0\n2 offset -5e-11\n3 quiet 0\n4 offset 5e-11\n5 quiet 0\n";
    std::string problem;
    if (read_text(schedule) != expected_schedule)
        problem += "schedule: " + read_text(schedule);
    if (read_text(stop) != "6e-08\n")
        problem += "stop: " + read_text(stop);
    if (result.output.find("+ 2.195e-08 0 2.201e-08 1.8 2.689e-08 1.8 2.695e-08 0") == std::string::npos)
        problem += "the early offset edge is misplaced ";
    return problem;
}

// cycles of 10 ns: ref at 2 ns, div offset in the offset cycles, up from ref and dn from div until 100 ps after the
// later, and the pump current a first-order lag of 40 ps behind 20 uA (up minus dn), on an idle of 1 nA
struct PulseRecord {
    std::vector<double> offsets;
    bool up_high_at_start = false;
    int missing_div_cycle = -1;
};

std::string write_pulse(const std::string& name, const PulseRecord& pulse)
{
    double period = 10e-9, vdd = 1.8, delay = 50e-12, reset = 100e-12, tau = 40e-12;
    std::vector<double> delays = {0, 0, 0};
    Lines schedule = {"0 warm 0", "1 warm 0", "2 warm 0"};
    for (double offset : pulse.offsets) {
        schedule.push_back(std::to_string(delays.size()) + " offset " + format("%.6g", offset));
        delays.push_back(offset);
        schedule.push_back(std::to_string(delays.size()) + " quiet 0");
        delays.push_back(0);
    }
    write(name + "_schedule.txt", schedule);
    auto edge = [](double t, double at) { return std::clamp((t - at) / 20e-12 + 0.5, 0.0, 1.0); };
    Lines record;
    double current = 0, previous = 0, previous_drive = 0;
    for (double t : jittered_times(0, delays.size() * period, 2.5e-12, 41)) {
        int cycle = std::min<int>(delays.size() - 1, static_cast<int>(t / period));
        double ref_at = cycle * period + 2e-9, div_at = ref_at + delays[cycle];
        double end = std::max(ref_at, div_at) + delay + reset;
        double ref = vdd * (edge(t, ref_at) - edge(t, ref_at + 5e-9));
        double div = cycle == pulse.missing_div_cycle ? 0 : vdd * (edge(t, div_at) - edge(t, div_at + 5e-9));
        double up = vdd * (edge(t, ref_at + delay) - edge(t, end));
        double dn = vdd * (edge(t, div_at + delay) - edge(t, end));
        if (pulse.up_high_at_start && t == 0)
            up = vdd;
        double drive = 20e-6 * (up - dn) / vdd;
        current += (0.5 * (drive + previous_drive) - current) * (1 - std::exp(-(t - previous) / tau));
        previous = t;
        previous_drive = drive;
        record.push_back(format("%.12e", t) + " " + format("%.8e", ref) + " " + format("%.8e", div) + " " +
                         format("%.8e", up) + " " + format("%.8e", dn) + " " + format("%.10e", 1e-9 + current));
    }
    return write(name + ".txt", record);
}

Result charge_run(const std::string& name, const PulseRecord& pulse)
{
    auto record = write_pulse(name, pulse);
    return run("charge --record " + quote(record) + " --code 5 --vdd 1.8 --period 10e-9 --schedule " +
               quote(path_of(name + "_schedule.txt")));
}

// the net charge is 20 uA times the offset, and the lag shows as a pole at 1/(2 pi 40 ps)
std::string charge_offsets()
{
    Result result = charge_run("charge_offsets", {{-200e-12, -50e-12, 0, 50e-12, 200e-12}, false, -1});
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;
    std::string problem;
    std::istringstream lines(result.output);
    int charges = 0, poles = 0;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string kind;
        double code, first, second, third;
        words >> kind >> code >> first >> second >> third;
        if (kind == "idle" && std::abs(first - 1e-9) > 1e-15)
            problem += "idle " + format("%.6g", first) + " ";
        if (kind == "edges" && (std::abs(first - 100e-12) > 1e-12 || std::abs(second - 50e-12) > 1e-12 ||
                                std::abs(third - 50e-12) > 1e-12))
            problem += line + " ";
        if (kind == "charge") {
            ++charges;
            if (std::abs(third - 20e-6 * first) > 1e-18 + 2e-3 * std::abs(20e-6 * first))
                problem += line + " ";
            if (std::abs(second - first) > 1e-12)
                problem += "offset " + line + " ";
        }
        if (kind == "pole") {
            ++poles;
            if (std::abs(second - 1 / (2 * pi * 40e-12)) > 0.03 / (2 * pi * 40e-12))
                problem += line + " ";
        }
        if (kind == "tail" && std::abs(first) > 1e-3)
            problem += line + " ";
    }
    if (charges != 5 || poles != 2)
        problem += std::to_string(charges) + " charges and " + std::to_string(poles) + " poles ";
    return problem;
}

std::string charge_up_high()
{
    return fails(charge_run("charge_up_high", {{-200e-12, 200e-12}, true, -1}), "up or dn is high at the operating point");
}

std::string charge_edge_missing()
{
    return fails(charge_run("charge_edge_missing", {{-200e-12, 200e-12}, false, 5}), "an edge of cycle 5 is missing");
}

Lines pulse_charge_lines(double first_pole, double second_pole, double stray)
{
    return {"idle 0 1e-09",
            "edges 0 1.2e-10 5e-11 6e-11",
            "charge 0 -5e-11 -5e-11 -1e-15",
            "charge 0 0 " + format("%.6g", stray) + " 1e-16",
            "charge 0 5e-11 5e-11 1.2e-15",
            "pole 0 -5e-11 " + format("%.6g", first_pole),
            "pole 0 5e-11 -3e+09",
            "tail 0 0.01",
            "idle 31 1.1e-09",
            "edges 31 1.3e-10 5e-11 6e-11",
            "charge 31 -5e-11 -5e-11 -4e-15",
            "charge 31 0 -4e-12 3e-16",
            "charge 31 5e-11 5e-11 4.4e-15",
            "pole 31 -5e-11 " + format("%.6g", second_pole),
            "tail 31 0.02"};
}

Result pulse_summary(const std::string& name, const Lines& charge, const Lines& log, const std::string& sampler)
{
    return run("pulse-summary --charge " + quote(write(name + "_charge.txt", charge)) + " --log " +
               quote(write(name + ".log", log)) + " --codes '0 31' --offsets '-5e-11 0 5e-11' --sampler " + sampler +
               " --report " + quote(fresh_report(name + "_report.txt")));
}

const Lines threshold_log = {"threshold 1 -2e-11 1e-11", "threshold 0 -4e-11 -3e-11"};

// the slowest positive pole is kept, the slower one first and then last; the largest stray keeps its sign
std::string pulse_slowest_pole()
{
    Result first = pulse_summary("pulse_first", pulse_charge_lines(1e9, 2e9, 3e-12), threshold_log, "1");
    Result last = pulse_summary("pulse_last", pulse_charge_lines(2e9, 1e9, 3e-12), threshold_log, "1");
    double net_8 = 1e-16 + (std::log(16.0) - std::log(8.0)) / (std::log(39.0) - std::log(8.0)) * 2e-16;
    return near(first, "pump_pole", 0, 1e9, 0) + near(last, "pump_pole", 0, 1e9, 0) +
           near(first, "pfd_reset", 0, 1.2e-10, 0) + near(first, "pfd_delay", 0, 5e-11, 0) +
           relative(first, "pump_net_charge", 8, net_8, 1e-5) + near(first, "pump_net_charge", 31, 3e-16, 0) +
           near(first, "pump_charge_31", 2, 4.4e-15, 0) + near(first, "pump_charge_trim", 1, 31, 0) +
           near(first, "sampler_offset", 0, -20e-12, 1e-18) + near(first, "sampler_window", 0, 30e-12, 1e-18) +
           reported(path_of("pulse_first_report.txt"), "pump_charge_offset_stray_s", -4e-12, 1e-15) +
           reported(path_of("pulse_last_report.txt"), "pump_pole_31_down_hz", 1e9, 1);
}

std::string pulse_larger_stray_first()
{
    Result result = pulse_summary("pulse_stray", pulse_charge_lines(1e9, 2e9, 4.5e-12), threshold_log, "1");
    return near(result, "pump_pole", 0, 1e9, 0) +
           reported(path_of("pulse_stray_report.txt"), "pump_charge_offset_stray_s", 4.5e-12, 1e-15);
}

std::string pulse_stray_too_large()
{
    return fails(pulse_summary("pulse_strays", pulse_charge_lines(1e9, 2e9, 6e-12), threshold_log, "1"),
                 "strays 6e-12 s");
}

std::string pulse_no_sampler()
{
    Result result = pulse_summary("pulse_no_sampler", pulse_charge_lines(1e9, 2e9, 0), {}, "0");
    return near(result, "pump_pole", 0, 1e9, 0) + (result.lists.count("sampler_offset") ? "sampler printed " : "");
}

std::string pulse_sampler_missing()
{
    return fails(pulse_summary("pulse_sampler_missing", pulse_charge_lines(1e9, 2e9, 0), {"threshold 1 -2e-11 1e-11"}, "1"),
                 "sampler runs missing");
}

std::string pulse_points_missing()
{
    auto lines = pulse_charge_lines(1e9, 2e9, 0);
    lines.erase(lines.begin() + 11);
    return fails(pulse_summary("pulse_points_missing", lines, threshold_log, "1"), "charge points of trim 31 missing");
}

std::string pulse_unknown_line()
{
    auto lines = pulse_charge_lines(1e9, 2e9, 0);
    lines.push_back("charge 31 5e-11");
    return fails(pulse_summary("pulse_unknown_line", lines, threshold_log, "1"), "of its own width");
}

// CPU time

std::string cpu_seconds()
{
    auto times = write("cpu_times.txt", {"0m0.010000s 0m0.000000s", "1m24.910000s 0m0.780000s"});
    Result result = run("cpu --times " + quote(times));
    return result.status == 0 && std::abs(std::atof(result.output.c_str()) - 85.69) < 1e-9
               ? ""
               : "cpu " + result.output + result.errors;
}

std::string cpu_garbled()
{
    auto times = write("cpu_garbled.txt", {"0m0.010000s 0m0.000000s", "1m24.91s 0.78"});
    return fails(run("cpu --times " + quote(times)), "is not a time like 1m2.5s");
}

std::string cpu_total()
{
    auto first = write("cpu_first.txt", {"25.69"});
    auto second = write("cpu_second.txt", {"99.16"});
    Result result = run("cpu-total " + quote(first) + " " + quote(second));
    return result.status == 0 && std::abs(std::atof(result.output.c_str()) - 124.85) < 1e-9
               ? ""
               : "cpu-total " + result.output + result.errors;
}

std::string cpu_total_empty()
{
    auto empty = write("cpu_empty.txt", {});
    return fails(run("cpu-total " + quote(empty)), "no rows");
}

std::string unknown_command()
{
    Result result = run("ring-tables --vdd 1.8");
    return result.status == 2 && result.errors.find("unknown command") != std::string::npos ? "" : "accepted";
}

std::string unknown_option()
{
    Result result = run("capacitance --log x --points 3 --extra 1");
    return result.status == 2 && result.errors.find("unknown option --extra") != std::string::npos ? "" : "accepted";
}

}

Cases cases(const std::filesystem::path& fit_program, const std::filesystem::path& cases_folder)
{
    program = fit_program.string();
    folder = cases_folder / "fit";
    std::filesystem::create_directories(folder);
    return {
        {"ring_linear", ring_linear},
        {"ring_stopped_below_window", ring_stopped_below_window},
        {"ring_stopped_in_window", ring_stopped_in_window},
        {"ring_band_missing", ring_band_missing},
        {"ring_garbled", ring_garbled},
        {"ring_short_row", ring_short_row},
        {"ring_record_absent", ring_record_absent},
        {"ring_stimulus_schedule", ring_stimulus_schedule},
        {"ring_stimulus_levels_reversed", ring_stimulus_levels_reversed},
        {"ring_stimulus_short_line", ring_stimulus_short_line},
        {"probe_fast_first", probe_fast_first},
        {"probe_slow_first", probe_slow_first},
        {"probe_too_slow", probe_too_slow},
        {"probe_one_level", probe_one_level},
        {"probe_slow_hold", probe_slow_hold},
        {"probe_slow_hold_missing", probe_slow_hold_missing},
        {"lock_nearest_above", lock_nearest_above},
        {"lock_nearest_below", lock_nearest_below},
        {"lock_current_missing", lock_current_missing},
        {"lock_out_of_reach", lock_out_of_reach},
        {"kick_schedule", kick_schedule},
        {"kick_count_negative", kick_count_negative},
        {"isf_cosine", isf_cosine},
        {"isf_silent", isf_silent},
        {"isf_too_few_crossings", isf_too_few_crossings},
        {"isf_garbled_kicks", isf_garbled_kicks},
        {"bias_levels", bias_levels},
        {"bias_sensitivity_wraps", bias_sensitivity_wraps},
        {"bias_no_period", bias_no_period},
        {"bias_missing_column", bias_missing_column},
        {"ring_noise_density", ring_noise_density},
        {"ring_noise_file_count", ring_noise_file_count},
        {"ring_noise_cut_short", ring_noise_cut_short},
        {"ring_noise_no_input", ring_noise_no_input},
        {"capacitance_mean", capacitance_mean},
        {"capacitance_count", capacitance_count},
        {"capacitance_garbled", capacitance_garbled},
        {"delay_known", delay_known},
        {"delay_edge_missing", delay_edge_missing},
        {"delay_short_row", delay_short_row},
        {"supply_known", supply_known},
        {"supply_cut_short", supply_cut_short},
        {"supply_garbled", supply_garbled},
        {"supply_steps_out_of_order", supply_steps_out_of_order},
        {"pump_compression", pump_compression},
        {"pump_leg_missing", pump_leg_missing},
        {"pump_garbled", pump_garbled},
        {"pump_no_regulator", pump_no_regulator},
        {"pump_noise_larger", pump_noise_larger},
        {"pump_noise_nan", pump_noise_nan},
        {"pump_noise_frequencies", pump_noise_frequencies},
        {"spectrum_lists", spectrum_lists},
        {"spectrum_missing_vector", spectrum_missing_vector},
        {"regulator_known", regulator_known},
        {"regulator_off_grid", regulator_off_grid},
        {"regulator_never_falls", regulator_never_falls},
        {"preset_network", preset_network},
        {"preset_point_missing", preset_point_missing},
        {"preset_no_resistance", preset_no_resistance},
        {"divider_schedule", divider_schedule},
        {"charge_offsets", charge_offsets},
        {"charge_up_high", charge_up_high},
        {"charge_edge_missing", charge_edge_missing},
        {"pulse_slowest_pole", pulse_slowest_pole},
        {"pulse_larger_stray_first", pulse_larger_stray_first},
        {"pulse_stray_too_large", pulse_stray_too_large},
        {"pulse_no_sampler", pulse_no_sampler},
        {"pulse_sampler_missing", pulse_sampler_missing},
        {"pulse_points_missing", pulse_points_missing},
        {"pulse_unknown_line", pulse_unknown_line},
        {"cpu_seconds", cpu_seconds},
        {"cpu_garbled", cpu_garbled},
        {"cpu_total", cpu_total},
        {"cpu_total_empty", cpu_total_empty},
        {"unknown_command", unknown_command},
        {"unknown_option", unknown_option},
    };
}

}
