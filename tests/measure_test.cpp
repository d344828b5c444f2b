#include "fit_test.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

using namespace comring;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double vdd = 1.8;
constexpr double period = 10e-9;
constexpr double ramp = 100e-12;
constexpr double first_edge = 2e-9;

std::string program;
std::filesystem::path folder;

using Signal = std::function<double(double)>;

// signals

std::vector<double> sample_times(double stop, unsigned seed)
{
    std::mt19937 generator(seed);
    std::vector<double> times{0.0};
    while (times.back() < stop) {
        double step = 3e-12 + 37e-12 * (generator() / 4294967296.0);
        times.push_back(std::min(times.back() + step, stop));
    }
    return times;
}

// threshold crossings sit at the given times, in the middle of each ramp
Signal pulses(std::vector<double> crossings, double width)
{
    return [crossings, width](double time) {
        auto after = std::upper_bound(crossings.begin(), crossings.end(), time + ramp / 2);
        if (after == crossings.begin())
            return 0.0;
        double since = time - (*(after - 1) - ramp / 2);
        double level = std::min({since / ramp, 1.0, (width + ramp - since) / ramp});
        return vdd * std::clamp(level, 0.0, 1.0);
    };
}

std::vector<double> edge_times(int count, double start, double spacing)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(start + k * spacing);
    return times;
}

void write_wrdata(const std::filesystem::path& path, const std::vector<std::string>& names,
                  const std::vector<double>& times, const std::vector<Signal>& signals)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " %-15s", "time");
    for (const auto& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (double time : times) {
        std::fprintf(file, " %.8e ", time);
        for (const auto& signal : signals)
            std::fprintf(file, " %.8e ", signal(time));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

// loop record

// the final window holds reference edges 37 to 68 of 70, from 372 to 692 ns, and the settling window 5 to 36.
// Values change 4 ns outside the final window, so a measurement that strays from it reads the wrong ones.
constexpr double window_start = first_edge + 37 * period;
constexpr double window_stop = first_edge + 69 * period;

bool inside(double time)
{
    return time >= window_start - 4e-9 && time < window_stop + 4e-9;
}

struct Loop {
    int edges = 70;
    std::function<double(int)> delay = [](int k) { return k == 0 ? 300e-12 : k >= 37 && k <= 68 ? 30e-12 : 120e-12; };
    std::vector<int> missing;
    double ratio = 8;
    double ratio_outside = 9;
    double current = -1e-3;
    double current_outside = -3e-3;
    double fundamental = 0.0;
    double fundamental_outside = 8e-3;
    double third = 0.0;
};

const std::vector<std::string> loop_columns = {"v(ref)", "v(div)", "v(ring)", "v(vddr)", "i(vsupply)"};

std::filesystem::path write_loop(const std::string& name, const Loop& loop)
{
    auto reference = edge_times(loop.edges, first_edge, period);
    std::vector<double> divider;
    for (int k = 0; k < loop.edges; ++k)
        if (std::find(loop.missing.begin(), loop.missing.end(), k) == loop.missing.end())
            divider.push_back(reference[k] + loop.delay(k));

    double stop = first_edge + loop.edges * period;
    std::vector<double> ring{0.3 * period / loop.ratio};
    while (ring.back() < stop)
        ring.push_back(ring.back() + period / (inside(ring.back()) ? loop.ratio : loop.ratio_outside));

    std::vector<Signal> signals = {
        pulses(reference, period / 2),
        pulses(divider, period / 2),
        pulses(ring, period / loop.ratio / 2),
        [=](double time) {
            double fundamental = inside(time) ? loop.fundamental : loop.fundamental_outside;
            return 1.25 + fundamental * std::sin(2 * pi * 100e6 * time + 0.4) +
                   loop.third * std::sin(2 * pi * 300e6 * time + 1.1);
        },
        [=](double time) { return inside(time) ? loop.current : loop.current_outside; },
    };

    auto path = folder / (name + ".txt");
    write_wrdata(path, loop_columns, sample_times(stop, 7), signals);
    return path;
}

// running the program

struct Run {
    int status = -1;
    std::string output;
    std::string errors;
    std::map<std::string, double> figures;
};

std::string quote(const std::string& text)
{
    return "'" + text + "'";
}

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream file(path);
    return std::string(std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>());
}

Run run(const std::string& arguments)
{
    auto output = folder / "output.txt";
    auto errors = folder / "errors.txt";
    std::string command = quote(program) + " " + arguments + " >" + quote(output) + " 2>" + quote(errors);
    int status = std::system(command.c_str());

    Run result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.output = read_text(output);
    result.errors = read_text(errors);
    std::istringstream lines(result.output);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value)
        if (equals == "=")
            result.figures[name] = value;
    return result;
}

std::string lock_arguments(const std::filesystem::path& path, const std::string& reference = "v(ref)",
                           const std::string& divider = "v(div)")
{
    return "lock " + quote(path) + " --ref " + quote(reference) + " --div " + quote(divider) + " --vdd 1.8";
}

std::string locked_arguments(const std::filesystem::path& path, const std::string& supply = "i(vsupply)")
{
    return "locked " + quote(path) + " --ref 'v(ref)' --div 'v(div)' --ring 'v(ring)' --vddr 'v(vddr)' --supply " +
           quote(supply) + " --vdd 1.8 --n 8";
}

// checks return an empty string when they hold

std::string near(const Run& result, const std::string& name, double expected, double tolerance)
{
    auto found = result.figures.find(name);
    if (found == result.figures.end())
        return name + " missing (exit " + std::to_string(result.status) + ": " + result.errors + ") ";
    if (std::abs(found->second - expected) > tolerance)
        return name + " = " + std::to_string(found->second) + ", expected " + std::to_string(expected) + " ";
    return "";
}

std::string near(const std::string& name, double value, double expected, double tolerance)
{
    if (std::abs(value - expected) > tolerance)
        return name + " = " + std::to_string(value) + ", expected " + std::to_string(expected) + " ";
    return "";
}

std::string fails(const Run& result)
{
    if (result.status == 0)
        return "exit status 0 ";
    if (result.errors.empty())
        return "no message on stderr ";
    if (!result.figures.empty() || result.output.find('=') != std::string::npos)
        return "figures printed: " + result.output;
    return "";
}

// cases

std::string crossing_interpolation()
{
    std::vector<double> time = {0.0, 1e-9, 1.3e-9, 4e-9, 6e-9};
    std::vector<double> values = {0.0, 0.2, 0.5, 1.4, 0.0};
    auto crossings = rising_crossings(time, values, 0.9);
    if (crossings.size() != 1)
        return "expected one crossing ";
    return near("crossing_ns", crossings.front() * 1e9, 1.3 + 2.7 * 0.4 / 0.9, 1e-9);
}

std::string fourier_amplitude()
{
    auto time = sample_times(200e-9, 3);
    std::vector<double> values;
    for (double t : time)
        values.push_back(0.7 + 0.01 * std::cos(2 * pi * 50e6 * t - 2.0) + 0.03 * std::sin(2 * pi * 150e6 * t));
    double amplitude = std::abs(fourier_coefficient(time, values, 50e6, {20e-9, 180e-9}));
    return near("amplitude", amplitude, 0.01, 1e-6);
}

std::string late_divider()
{
    Loop loop;
    loop.delay = [](int) { return 37e-12; };
    Run result = run(lock_arguments(write_loop("late_divider", loop)));
    return near(result, "lock_error_ps", 37, 0.5) + near(result, "lock_error_mean_ps", 37, 0.5) +
           near(result, "settled_error_ps", 37, 0.5) + near(result, "drift_ps", 0, 0.1);
}

std::string early_divider()
{
    Loop loop;
    loop.delay = [](int) { return -20e-12; };
    Run result = run(lock_arguments(write_loop("early_divider", loop)));
    return near(result, "lock_error_mean_ps", -20, 0.5) + near(result, "lock_error_ps", 20, 0.5);
}

std::string swapped_inputs()
{
    Loop loop;
    loop.delay = [](int) { return 37e-12; };
    Run result = run(lock_arguments(write_loop("swapped_inputs", loop), "v(div)", "v(ref)"));
    return near(result, "lock_error_mean_ps", -37, 0.5) + near(result, "lock_error_ps", 37, 0.5);
}

std::string ring_at_ratio()
{
    Run result = run(locked_arguments(write_loop("ring_at_ratio", Loop())));
    return near(result, "count_error", 0, 0);
}

std::string ring_slow()
{
    Loop loop;
    loop.ratio = 7.9;
    loop.ratio_outside = 7.9;
    Run result = run(locked_arguments(write_loop("ring_slow", loop)));
    auto found = result.figures.find("count_error");
    if (found == result.figures.end())
        return "count_error missing ";
    return (found->second == 3 || found->second == 4) ? "" : "count_error = " + std::to_string(found->second) + " ";
}

std::string supply_power()
{
    Run result = run(locked_arguments(write_loop("supply_power", Loop())));
    return near(result, "power_mw", 1.8, 1e-6);
}

std::string control_ripple()
{
    Loop loop;
    loop.fundamental = 2e-3;
    loop.third = 5e-3;
    auto path = write_loop("control_ripple", loop);
    Run result = run(locked_arguments(path) + " --kv 2.4e9");
    double spur = 20 * std::log10(2.4e9 * 2e-3 / 200e6);
    return near(result, "ripple_mv", 2, 0.02) + near(result, "spur_dbc", spur, 0.1);
}

std::string no_spur_without_gain()
{
    Run result = run(locked_arguments(write_loop("no_spur_without_gain", Loop())));
    return result.figures.count("spur_dbc") ? "spur_dbc printed without --kv " : "";
}

// the worst error sits on the final window's first or last edge, and a larger one just outside
std::string worst_first()
{
    Loop loop;
    loop.delay = [](int k) { return k == 37 ? -55e-12 : k == 60 ? 30e-12 : k == 69 ? 90e-12 : 10e-12; };
    Run result = run(lock_arguments(write_loop("worst_first", loop)));
    return near(result, "lock_error_ps", 55, 0.5) + near(result, "settled_error_ps", 10, 0.5);
}

std::string worst_last()
{
    Loop loop;
    loop.delay = [](int k) { return k == 36 ? 90e-12 : k == 40 ? 30e-12 : k == 68 ? -55e-12 : 10e-12; };
    Run result = run(lock_arguments(write_loop("worst_last", loop)));
    return near(result, "lock_error_ps", 55, 0.5) + near(result, "settled_error_ps", 90, 0.5);
}

std::string settling_window()
{
    Loop loop;
    loop.delay = [](int k) { return k == 20 ? 80e-12 : 10e-12; };
    Run result = run(lock_arguments(write_loop("settling_window", loop)));
    return near(result, "settled_error_ps", 80, 0.5) + near(result, "lock_error_ps", 10, 0.5);
}

// halves of the final window are edges 37 to 52 and 53 to 68
std::string drift_rising()
{
    Loop loop;
    loop.delay = [](int k) { return k <= 52 ? 20e-12 : 26e-12; };
    Run result = run(lock_arguments(write_loop("drift_rising", loop)));
    return near(result, "drift_ps", 6, 0.1) + near(result, "lock_error_mean_ps", 23, 0.1);
}

std::string drift_falling()
{
    Loop loop;
    loop.delay = [](int k) { return k <= 52 ? 26e-12 : 20e-12; };
    Run result = run(lock_arguments(write_loop("drift_falling", loop)));
    return near(result, "drift_ps", -6, 0.1);
}

std::string drift_odd_cycles()
{
    return fails(run(lock_arguments(write_loop("drift_odd_cycles", Loop())) + " --cycles 31"));
}

std::string correction_toward_lock()
{
    Run result = run(locked_arguments(write_loop("correction_toward_lock", Loop())));
    return near(result, "correction_fraction", 0.9, 1e-3);
}

std::string correction_lagging()
{
    Loop loop;
    loop.delay = [](int k) { return k == 0 ? -200e-12 : -20e-12; };
    Run result = run(locked_arguments(write_loop("correction_lagging", loop)));
    return near(result, "correction_fraction", 0.9, 1e-3);
}

std::string correction_wrong_way()
{
    Loop loop;
    loop.delay = [](int k) { return k == 0 ? 100e-12 : k >= 37 && k <= 68 ? 250e-12 : 90e-12; };
    Run result = run(locked_arguments(write_loop("correction_wrong_way", loop)));
    return near(result, "correction_fraction", -1.5, 1e-3);
}

std::string correction_no_step()
{
    Loop loop;
    loop.delay = [](int) { return 0.0; };
    return fails(run(locked_arguments(write_loop("correction_no_step", loop))));
}

std::string locked_too_few_edges()
{
    Loop loop;
    loop.edges = 32;
    return fails(run(locked_arguments(write_loop("locked_too_few_edges", loop))));
}

std::string locked_missing_supply()
{
    return fails(run(locked_arguments(write_loop("locked_missing_supply", Loop()), "i(vdd)")));
}

std::string missing_file()
{
    return fails(run(lock_arguments(folder / "absent.txt")));
}

std::string missing_column()
{
    return fails(run(lock_arguments(write_loop("missing_column", Loop()), "v(clock)")));
}

std::string edit_row(const std::string& name, const std::function<std::string(const std::string&)>& change)
{
    auto path = write_loop(name, Loop());
    std::ifstream input(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(input, line);)
        lines.push_back(line);
    input.close();

    lines[lines.size() / 2] = change(lines[lines.size() / 2]);
    std::ofstream output(path);
    for (const auto& line : lines)
        output << line << "\n";
    output.close();
    return fails(run(lock_arguments(path)));
}

std::string garbled_row()
{
    return edit_row("garbled_row", [](const std::string& line) { return line.substr(0, 40) + "x" + line.substr(41); });
}

std::string short_row()
{
    return edit_row("short_row", [](const std::string& line) { return line.substr(0, line.rfind(' ', line.size() - 2)); });
}

std::string time_reversed()
{
    return edit_row("time_reversed", [](const std::string& line) { return " 1.00000000e-09" + line.substr(15); });
}

std::string too_few_edges()
{
    Loop loop;
    loop.edges = 40;
    return fails(run(lock_arguments(write_loop("too_few_edges", loop))));
}

std::string unpaired_edge()
{
    Loop loop;
    loop.missing = {50};
    return fails(run(lock_arguments(write_loop("unpaired_edge", loop))));
}

std::string ring_frequency()
{
    double skip = 50e-9;
    auto slow = edge_times(20, 1e-9, 2.5e-9);
    auto fast = edge_times(100, skip + 0.2e-9, 1.25e-9);
    Signal before = pulses(slow, 1.25e-9);
    Signal after = pulses(fast, 0.625e-9);
    auto path = folder / "ring_frequency.txt";
    write_wrdata(path, {"v(node)"}, sample_times(skip + 127e-9, 11),
                 {[=](double time) { return time < skip ? before(time) : after(time); }});
    Run result = run("frequency " + quote(path) + " --node 'v(node)' --threshold 0.6 --skip 50e-9");
    return near(result, "frequency_hz", 800e6, 1e3);
}

std::string frequency_too_few()
{
    auto path = folder / "frequency_too_few.txt";
    write_wrdata(path, {"v(node)"}, sample_times(10e-9, 5), {pulses({2e-9, 6e-9}, 1e-9)});
    return fails(run("frequency " + quote(path) + " --node 'v(node)' --threshold 0.6"));
}

std::string regulated_average()
{
    auto path = folder / "regulated_average.txt";
    write_wrdata(path, {"v(vddr)"}, sample_times(100e-9, 13), {[](double time) {
                     return time < 40e-9 ? 0.2 : 1.25 + 0.01 * std::sin(2 * pi * 100e6 * time);
                 }});
    return near(run("average " + quote(path) + " --node 'v(vddr)' --skip 40e-9"), "average", 1.25, 1e-4);
}

std::string average_window()
{
    auto path = folder / "average_window.txt";
    write_wrdata(path, {"v(vddr)"}, sample_times(100e-9, 13), {[](double time) {
                     return time < 60e-9 ? 1.20 + 0.01 * std::sin(2 * pi * 100e6 * time) : 1.16;
                 }});
    return near(run("average " + quote(path) + " --node 'v(vddr)' --skip 20e-9 --until 60e-9"), "average", 1.20, 1e-4) +
           near(run("average " + quote(path) + " --node 'v(vddr)' --skip 70e-9"), "average", 1.16, 1e-6);
}

std::string frequency_window()
{
    auto first = edge_times(40, 1e-9, 1.25e-9);
    auto second = edge_times(40, 52e-9, 1.3e-9);
    Signal early = pulses(first, 0.625e-9);
    Signal late = pulses(second, 0.65e-9);
    auto path = folder / "frequency_window.txt";
    write_wrdata(path, {"v(node)"}, sample_times(105e-9, 19),
                 {[=](double time) { return time < 51e-9 ? early(time) : late(time); }});
    return near(run("frequency " + quote(path) + " --node 'v(node)' --threshold 0.9 --skip 5e-9 --until 45e-9"),
                "frequency_hz", 800e6, 1e3) +
           near(run("frequency " + quote(path) + " --node 'v(node)' --threshold 0.9 --skip 55e-9"), "frequency_hz",
                1 / 1.3e-9, 1e3);
}

std::string window_reversed()
{
    auto path = folder / "window_reversed.txt";
    write_wrdata(path, {"v(vddr)"}, sample_times(100e-9, 13), {[](double) { return 1.0; }});
    return fails(run("average " + quote(path) + " --node 'v(vddr)' --skip 60e-9 --until 40e-9"));
}

std::string average_outside()
{
    auto path = folder / "average_outside.txt";
    write_wrdata(path, {"v(vddr)"}, sample_times(20e-9, 13), {[](double) { return 1.0; }});
    return fails(run("average " + quote(path) + " --node 'v(vddr)' --skip 40e-9"));
}

std::string divider_first_edge()
{
    auto path = folder / "divider_first_edge.txt";
    write_wrdata(path, {"v(div)"}, sample_times(40e-9, 17), {pulses({13.7e-9, 23.7e-9, 33.7e-9}, 5e-9)});
    return near(run("first-edge " + quote(path) + " --node 'v(div)' --threshold 0.9"), "first_edge_s", 13.7e-9, 0.1e-12);
}

std::string divider_silent()
{
    auto path = folder / "divider_silent.txt";
    write_wrdata(path, {"v(div)"}, sample_times(40e-9, 17), {[](double) { return 0.0; }});
    return fails(run("first-edge " + quote(path) + " --node 'v(div)' --threshold 0.9"));
}

std::string phase_trajectory()
{
    Loop loop;
    loop.delay = [](int k) { return (60.0 - 2.0 * k) * 1e-12; };
    Run result = run("trajectory " + quote(write_loop("phase_trajectory", loop)) +
                     " --ref 'v(ref)' --div 'v(div)' --vdd 1.8");
    if (result.status != 0)
        return "exit " + std::to_string(result.status) + ": " + result.errors;

    std::istringstream lines(result.output);
    std::string word;
    double time, error;
    int k = 0;
    while (lines >> word >> time >> error) {
        std::string problem = near("edge_ns", time * 1e9, (first_edge + k * period) * 1e9, 1e-6) +
                              near("error_ps", error, 60.0 - 2.0 * k, 0.01);
        if (!problem.empty())
            return "edge " + std::to_string(k) + ": " + problem;
        ++k;
    }
    return k == loop.edges ? "" : std::to_string(k) + " edges ";
}

// model against transistors

std::filesystem::path write_lines(const std::string& name, const std::vector<std::string>& lines)
{
    auto path = folder / (name + ".txt");
    std::ofstream file(path);
    for (const auto& line : lines)
        file << line << "\n";
    return path;
}

std::filesystem::path write_transistors(const std::string& name, const std::vector<double>& errors)
{
    std::vector<std::string> lines;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        char line[64];
        std::snprintf(line, sizeof line, "edge %.9e %.3f", 101e-9 + k * period, errors[k]);
        lines.push_back(line);
    }
    return write_lines(name + "_transistors", lines);
}

std::filesystem::path write_model(const std::string& name, const std::vector<double>& errors)
{
    std::vector<std::string> lines{"cycle error_s"};
    for (std::size_t k = 0; k < errors.size(); ++k) {
        char line[64];
        std::snprintf(line, sizeof line, "%zu %.6e", k, errors[k] * 1e-12);
        lines.push_back(line);
    }
    return write_lines(name + "_model", lines);
}

Run compare(const std::string& name, const std::vector<double>& transistors, const std::vector<double>& model)
{
    return run("agreement " + quote(write_transistors(name, transistors)) + " --model " +
               quote(write_model(name, model)));
}

const std::vector<double> step = {800, 500, 200, 0, -100, -50, 0};

std::string agreement_early()
{
    Run result = compare("agreement_early", step, {800, 540, 230, 10, -120, -50, 0});
    return near(result, "model_agreement_pct", 5, 1e-3) + near(result, "agreement_cycle", 1, 0);
}

std::string agreement_late()
{
    Run result = compare("agreement_late", step, {800, 520, 230, 10, -160, -50, 0});
    return near(result, "model_agreement_pct", 7.5, 1e-3) + near(result, "agreement_cycle", 4, 0);
}

std::string agreement_lagging()
{
    Run result = compare("agreement_lagging", {-400, -250, -100, 0, 50}, {-400, -270, -100, 10, 50});
    return near(result, "model_agreement_pct", 5, 1e-3) + near(result, "agreement_cycle", 1, 0);
}

std::string agreement_inverted()
{
    Run result = compare("agreement_inverted", step, {-800, -500, -200, 0, 100, 50, 0});
    return near(result, "model_agreement_pct", 200, 1e-3) + near(result, "agreement_cycle", 0, 0);
}

std::string agreement_short_model()
{
    return fails(compare("agreement_short_model", step, {800, 500, 200}));
}

std::string agreement_garbled_model()
{
    auto model = write_lines("agreement_garbled", {"cycle error_s", "0 8e-10", "1 5e-1O", "2 2e-10"});
    return fails(run("agreement " + quote(write_transistors("agreement_garbled", {800, 500, 200})) + " --model " +
                     quote(model)));
}

std::string agreement_skipped_cycle()
{
    auto model = write_lines("agreement_skipped", {"0 8e-10", "2 2e-10", "3 0"});
    return fails(run("agreement " + quote(write_transistors("agreement_skipped", {800, 500})) + " --model " +
                     quote(model)));
}

std::string agreement_missing_model()
{
    return fails(run("agreement " + quote(write_transistors("agreement_missing", step)) + " --model " +
                     quote(folder / "absent_model.txt")));
}

std::string agreement_no_step()
{
    return fails(compare("agreement_no_step", {0, 10, 5}, {0, 10, 5}));
}

}

int main(int count, char** arguments)
{
    if (count != 4) {
        std::fprintf(stderr, "usage: measure_test MEASURE_PROGRAM FIT_PROGRAM FOLDER\n");
        return 2;
    }
    program = std::filesystem::absolute(arguments[1]);
    folder = std::filesystem::absolute(arguments[3]);
    std::filesystem::create_directories(folder);

    std::vector<std::pair<std::string, std::function<std::string()>>> cases = {
        {"crossing_interpolation", crossing_interpolation},
        {"fourier_amplitude", fourier_amplitude},
        {"late_divider", late_divider},
        {"early_divider", early_divider},
        {"swapped_inputs", swapped_inputs},
        {"ring_at_ratio", ring_at_ratio},
        {"ring_slow", ring_slow},
        {"supply_power", supply_power},
        {"control_ripple", control_ripple},
        {"no_spur_without_gain", no_spur_without_gain},
        {"worst_first", worst_first},
        {"worst_last", worst_last},
        {"settling_window", settling_window},
        {"drift_rising", drift_rising},
        {"drift_falling", drift_falling},
        {"drift_odd_cycles", drift_odd_cycles},
        {"correction_toward_lock", correction_toward_lock},
        {"correction_lagging", correction_lagging},
        {"correction_wrong_way", correction_wrong_way},
        {"correction_no_step", correction_no_step},
        {"locked_too_few_edges", locked_too_few_edges},
        {"locked_missing_supply", locked_missing_supply},
        {"missing_file", missing_file},
        {"missing_column", missing_column},
        {"garbled_row", garbled_row},
        {"short_row", short_row},
        {"time_reversed", time_reversed},
        {"too_few_edges", too_few_edges},
        {"unpaired_edge", unpaired_edge},
        {"ring_frequency", ring_frequency},
        {"frequency_too_few", frequency_too_few},
        {"phase_trajectory", phase_trajectory},
        {"regulated_average", regulated_average},
        {"average_outside", average_outside},
        {"average_window", average_window},
        {"frequency_window", frequency_window},
        {"window_reversed", window_reversed},
        {"divider_first_edge", divider_first_edge},
        {"divider_silent", divider_silent},
        {"agreement_early", agreement_early},
        {"agreement_late", agreement_late},
        {"agreement_lagging", agreement_lagging},
        {"agreement_inverted", agreement_inverted},
        {"agreement_short_model", agreement_short_model},
        {"agreement_garbled_model", agreement_garbled_model},
        {"agreement_skipped_cycle", agreement_skipped_cycle},
        {"agreement_missing_model", agreement_missing_model},
        {"agreement_no_step", agreement_no_step},
    };
    for (auto& fit_case : fit_test::cases(std::filesystem::absolute(arguments[2]), folder))
        cases.push_back(std::move(fit_case));

    int passed = 0;
    int failed = 0;
    for (const auto& [name, check] : cases) {
        std::string problem;
        try {
            problem = check();
        } catch (const std::exception& error) {
            problem = std::string("exception: ") + error.what();
        }
        if (problem.empty()) {
            std::printf("pass %s\n", name.c_str());
            ++passed;
        } else {
            std::printf("FAIL %s: %s\n", name.c_str(), problem.c_str());
            ++failed;
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);

    // records stay behind for inspection when a case fails
    if (failed > 0)
        return 1;
    std::filesystem::remove_all(folder);
    return 0;
}
