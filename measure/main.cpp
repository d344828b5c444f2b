#include "options.hpp"
#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace comring;

namespace {

const char* usage =
    "usage:\n"
    "  comring_measure lock FILE --ref COL --div COL --vdd V [--fref HZ] [--cycles C]\n"
    "  comring_measure locked FILE --ref COL --div COL --ring COL --vddr COL --supply COL --vdd V --n N\n"
    "                  [--fref HZ] [--cycles C] [--kv HZ_PER_V]\n"
    "  comring_measure frequency FILE --node COL --threshold V [--skip SECONDS] [--until SECONDS]\n"
    "  comring_measure trajectory FILE --ref COL --div COL --vdd V [--fref HZ]\n"
    "  comring_measure average FILE --node COL [--skip SECONDS] [--until SECONDS]\n"
    "  comring_measure first-edge FILE --node COL --threshold V\n"
    "  comring_measure agreement TRAJECTORY --model FILE\n";

struct Figure {
    std::string name;
    double value;
};

void print(const std::vector<Figure>& figures)
{
    for (const auto& figure : figures)
        std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);
}

std::vector<double> edges_between(const std::vector<double>& edges, std::size_t first, std::size_t last)
{
    return std::vector<double>(edges.begin() + first, edges.begin() + last);
}

std::vector<double> reference_edges_of(const Waveforms& waveforms, const Options& options, double threshold,
                                       std::size_t needed, const std::string& purpose)
{
    auto edges = rising_crossings(waveforms.time(), waveforms.column(options.text("ref")), threshold);
    if (edges.size() < needed)
        throw MeasureError(std::to_string(edges.size()) + " reference edges, " + std::to_string(needed) +
                           " needed for " + purpose);
    return edges;
}

// phase error over the final window, the window before it, and the final window's two halves
int lock(const std::string& path, const Options& options)
{
    double vdd = options.positive("vdd");
    double reference_frequency = options.positive("fref");
    long cycles = options.whole("cycles");
    if (cycles % 2 != 0)
        throw UsageError("--cycles must be even, because the drift compares the window's halves");

    Waveforms waveforms = read_wrdata(path);
    double threshold = vdd / 2;
    auto reference_edges = reference_edges_of(waveforms, options, threshold, 2 * cycles + 1,
                                              "the settling and final windows of " + std::to_string(cycles) + " cycles");
    auto divider_edges = rising_crossings(waveforms.time(), waveforms.column(options.text("div")), threshold);
    std::size_t last = reference_edges.size() - 1;
    double limit = 0.5 / reference_frequency;
    auto errors = phase_errors(edges_between(reference_edges, last - cycles, last), divider_edges, limit);
    auto settling = phase_errors(edges_between(reference_edges, last - 2 * cycles, last - cycles), divider_edges, limit);
    std::size_t half = cycles / 2;
    double drift = mean({errors.begin() + half, errors.end()}) - mean({errors.begin(), errors.begin() + half});

    print({
        {"lock_error_ps", largest_magnitude(errors) * 1e12},
        {"lock_error_mean_ps", mean(errors) * 1e12},
        {"drift_ps", drift * 1e12},
        {"settled_error_ps", largest_magnitude(settling) * 1e12},
    });
    return 0;
}

// ring count, power, control ripple and the share of the first cycle's error removed, over the final window
int locked(const std::string& path, const Options& options)
{
    double vdd = options.positive("vdd");
    long ratio = options.whole("n");
    double reference_frequency = options.positive("fref");
    long cycles = options.whole("cycles");
    double gain = options.has("kv") ? options.positive("kv") : 0;

    Waveforms waveforms = read_wrdata(path);
    const auto& time = waveforms.time();
    double threshold = vdd / 2;
    auto reference_edges = reference_edges_of(waveforms, options, threshold, cycles + 1,
                                              "a final window of " + std::to_string(cycles) + " cycles");
    std::size_t last = reference_edges.size() - 1;
    Window window{reference_edges[last - cycles], reference_edges[last]};

    // first cycle against the final window
    auto divider_edges = rising_crossings(time, waveforms.column(options.text("div")), threshold);
    double limit = 0.5 / reference_frequency;
    double initial = phase_errors({reference_edges.front()}, divider_edges, limit).front();
    double settled = mean(phase_errors(edges_between(reference_edges, last - cycles, last), divider_edges, limit));
    if (!(std::abs(initial) > 0))
        throw MeasureError("the first cycle has no phase error, so the correction is undefined");

    // ring cycles against N
    auto ring_edges = rising_crossings(time, waveforms.column(options.text("ring")), threshold);
    long count_error = std::labs(static_cast<long>(count_edges(ring_edges, window)) - cycles * ratio);

    // ngspice gives a source's current as flowing into its positive terminal. A supply that delivers power therefore
    // reads negative, and the sign is flipped here.
    double power = -vdd * average(time, waveforms.column(options.text("supply")), window);

    // control ripple at fref
    double ripple = std::abs(fourier_coefficient(time, waveforms.column(options.text("vddr")), reference_frequency, window));

    std::vector<Figure> figures = {
        {"count_error", static_cast<double>(count_error)},
        {"power_mw", power * 1e3},
        {"ripple_mv", ripple * 1e3},
        {"correction_fraction", (initial - settled) / initial},
    };
    if (options.has("kv")) {
        if (!(ripple > 0))
            throw MeasureError("no ripple at fref, so the spur is undefined");
        figures.push_back({"spur_dbc", 20 * std::log10(gain * ripple / (2 * reference_frequency))});
    }
    print(figures);
    return 0;
}

// from --skip to --until, which defaults to the end of the record
Window span(const std::vector<double>& time, const Options& options)
{
    double skip = options.number("skip");
    double until = options.has("until") ? options.number("until") : time.back();
    if (!(skip >= time.front() && until <= time.back() && skip < until))
        throw MeasureError("the window from the skip to the end lies outside the record or is empty");
    return Window{skip, until};
}

int frequency(const std::string& path, const Options& options)
{
    double threshold = options.number("threshold");

    Waveforms waveforms = read_wrdata(path);
    Window window = span(waveforms.time(), options);
    auto edges = rising_crossings(waveforms.time(), waveforms.column(options.text("node")), threshold);
    std::vector<double> kept;
    for (double edge : edges)
        if (window.contains(edge))
            kept.push_back(edge);
    if (kept.size() < 3)
        throw MeasureError(std::to_string(kept.size()) + " rising crossings in the window, at least 3 needed");

    print({{"frequency_hz", (kept.size() - 1) / (kept.back() - kept.front())}});
    return 0;
}

int average_value(const std::string& path, const Options& options)
{
    Waveforms waveforms = read_wrdata(path);
    const auto& time = waveforms.time();
    print({{"average", average(time, waveforms.column(options.text("node")), span(time, options))}});
    return 0;
}

int first_edge(const std::string& path, const Options& options)
{
    Waveforms waveforms = read_wrdata(path);
    auto edges = rising_crossings(waveforms.time(), waveforms.column(options.text("node")), options.number("threshold"));
    if (edges.empty())
        throw MeasureError("no rising crossing of " + options.text("node"));

    print({{"first_edge_s", edges.front()}});
    return 0;
}

// largest difference of the model's trajectory from the transistors', as a share of the initial error
int agreement(const std::string& path, const Options& options)
{
    auto transistors = read_transistor_trajectory(path);
    auto model = read_model_trajectory(options.text("model"));
    double initial = transistors.front();
    if (!(std::abs(initial) > 0))
        throw MeasureError("the initial phase error is zero, so the agreement is undefined");
    Difference difference = largest_difference(transistors, model);

    print({{"model_agreement_pct", 100 * difference.largest / std::abs(initial)},
           {"agreement_cycle", static_cast<double>(difference.cycle)}});
    return 0;
}

int trajectory(const std::string& path, const Options& options)
{
    double vdd = options.positive("vdd");
    double reference_frequency = options.positive("fref");

    Waveforms waveforms = read_wrdata(path);
    const auto& time = waveforms.time();
    auto reference_edges = rising_crossings(time, waveforms.column(options.text("ref")), vdd / 2);
    auto divider_edges = rising_crossings(time, waveforms.column(options.text("div")), vdd / 2);
    if (divider_edges.empty())
        throw MeasureError("the divider has no rising edges");

    // an unpaired edge near either end of the record is skipped, because its partner can lie outside the record
    double limit = 0.5 / reference_frequency;
    Window inner{time.front() + limit, time.back() - limit};
    std::vector<std::pair<double, double>> points;
    for (double edge : reference_edges) {
        double error = nearest_edge(divider_edges, edge) - edge;
        if (std::abs(error) > limit && !inner.contains(edge))
            continue;
        points.emplace_back(edge, phase_errors({edge}, divider_edges, limit).front());
    }
    if (points.empty())
        throw MeasureError("no reference edge pairs with a divider edge");

    for (const auto& [edge, error] : points)
        std::printf("edge %.9e %.3f\n", edge, error * 1e12);
    return 0;
}

}

int main(int count, char** arguments)
{
    try {
        if (count < 3)
            throw UsageError("a command and a file are needed");
        std::string command = arguments[1];
        std::string path = arguments[2];
        int rest = count - 3;
        char** options = arguments + 3;

        if (command == "lock")
            return lock(path, Options(rest, options, {"ref", "div", "vdd"}, {{"fref", "100e6"}, {"cycles", "32"}}));
        if (command == "locked")
            return locked(path, Options(rest, options, {"ref", "div", "ring", "vddr", "supply", "vdd", "n"},
                                        {{"fref", "100e6"}, {"cycles", "32"}, {"kv", ""}}));
        if (command == "frequency")
            return frequency(path, Options(rest, options, {"node", "threshold"}, {{"skip", "0"}, {"until", ""}}));
        if (command == "trajectory")
            return trajectory(path, Options(rest, options, {"ref", "div", "vdd"}, {{"fref", "100e6"}}));
        if (command == "average")
            return average_value(path, Options(rest, options, {"node"}, {{"skip", "0"}, {"until", ""}}));
        if (command == "first-edge")
            return first_edge(path, Options(rest, options, {"node", "threshold"}, {}));
        if (command == "agreement")
            return agreement(path, Options(rest, options, {"model"}, {}));
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "comring_measure: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "comring_measure: %s\n", error.what());
        return 1;
    }
}
