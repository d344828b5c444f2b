#include "analysis.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "run.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <map>
#include <memory>
#include <string>
#include <vector>

using namespace comring;

namespace {

const char* usage =
    "usage:\n"
    "  comring_model rows FIT\n"
    "  comring_model lowest FIT\n"
    "  comring_model noise FIT\n"
    "  comring_model step FIT --n N --band B --trim T --vctrl V --hold S --lead S --cycles C [--held HZ]\n"
    "                     [--first-interval K]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double run_length = 12e-6;
constexpr double settled_tail = 2e-6;
constexpr double lock_limit = 50e-12;
constexpr double tone_amplitude = 5e-3;
constexpr double tone_frequency = 1e6;
constexpr double jitter_low = 10e3;
constexpr double jitter_high = 50e6;
constexpr double mismatch_limit = 100e-12;
// standing offsets from -3 to +3 sigma in steps of a quarter sigma, so that dies between the search's
// codes are run as well as the ends
constexpr int mismatch_points = 25;
constexpr double mismatch_span = 3;

// the two trim counts read one count off in opposite directions
struct Variant {
    int vmid;
    int vhi;
    const char* name;
};

const Variant variants[] = {{0, 0, "counts as read"}, {1, -1, "vmid count high, vhi count low"},
                            {-1, 1, "vmid count low, vhi count high"}};

struct Calibration {
    int n = 0;
    Variant variant{0, 0, ""};
    std::unique_ptr<Loop> loop;
    unsigned status = 0;
    double lock_time = -1;
    LockPoint point;
    double crossover = 0;
    double closed_bandwidth = 0;
    double margin = 0;
    double gain = 0;
};

Calibration calibrate(const Fit& fit, int n, const Variant& variant, double standing = 0,
                      double limit = lock_limit)
{
    Calibration run;
    run.n = n;
    run.variant = variant;
    LoopSettings settings;
    settings.count_error_vmid = variant.vmid;
    settings.count_error_vhi = variant.vhi;
    settings.idle_offset = standing;
    run.loop = std::make_unique<Loop>(fit, settings);
    double release = power_up(*run.loop, n);
    run.loop->run_until(release + run_length);
    run.status = run.loop->read(status);
    double settled = settling_time(*run.loop, release, limit);
    run.lock_time = settled >= 0 && settled <= run_length - settled_tail ? settled : -1;
    run.point = lock_point(*run.loop, 32);
    OpenLoop open(fit, run.point);
    run.crossover = open.crossover();
    run.closed_bandwidth = open.closed_loop_bandwidth();
    run.margin = open.phase_margin();
    run.gain = open.ring_gain();
    return run;
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

// sign and magnitude, bit 6 set to source into vctrl
int signed_code(int offset) { return (offset & 64) ? (offset & 63) : -(offset & 63); }

// 10 mV peak-to-peak at 1 MHz on vdd, three periods to settle and three measured
double supply_jitter(Loop& loop, double band_sensitivity)
{
    // the servo's code is frozen, because one of its steps inside the record would read as jitter
    unsigned in_use = field(loop.read(offset_register), 8, 7);
    loop.write(offset_register, in_use);
    loop.write(ctrl, ctrl_en | ctrl_nsel(loop.modulus()) | ctrl_auto);
    loop.run_until(loop.now() + 2e-6);

    loop.start_tone(tone_amplitude, tone_frequency, band_sensitivity);
    loop.run_until(loop.now() + 3 / tone_frequency);
    return ph0_peak_to_peak(loop, 3 / tone_frequency);
}

// every N with the counts as read and one count off either way
std::vector<Calibration> calibrations(const Fit& fit)
{
    std::vector<Calibration> runs;
    for (int n = 5; n <= 8; ++n)
        for (const auto& variant : variants)
            runs.push_back(calibrate(fit, n, variant));
    return runs;
}

Summary summary_of(const std::vector<Calibration>& runs)
{
    std::vector<RunFigures> figures;
    for (const auto& run : runs)
        figures.push_back({run.crossover, run.closed_bandwidth, run.margin, run.lock_time,
                           run.variant.vmid == 0 && run.variant.vhi == 0});
    return summarize(figures);
}

// the lock point at which the supply bench runs the transistors
int lowest(const Fit& fit)
{
    auto runs = calibrations(fit);
    const Calibration& run = runs[summary_of(runs).slowest];
    std::printf("%d %d %d %.9g\n", run.n, run.point.band, run.point.trim, run.point.vctrl);
    return 0;
}

// the tone run on the transistors, closed through the loop at 1 MHz: ph0 / (1 + G) less the divider's own
// delay modulation G / (1 + G)
double supply_jitter_transistor(const Fit& fit, const Calibration& run)
{
    const SupplyRun& supply = *fit.supply;
    if (supply.frequency != tone_frequency)
        throw std::runtime_error("the supply run's tone is not at the model's frequency");
    double scale = tone_amplitude / supply.amplitude;
    Complex ph0 = supply.ph0 * scale;
    Complex own = (supply.div - supply.ph0) * scale;
    Complex gain = OpenLoop(fit, run.point).gain(tone_frequency);
    std::printf("# supply tone on the transistors: ph0 %.2f ps and the divider's own delay %.2f ps peak to peak "
                "open loop, |G| %.3f at 1 MHz\n",
                2 * std::abs(ph0) * 1e12, 2 * std::abs(own) * 1e12, std::abs(gain));
    return 2 * std::abs((ph0 - gain * own) / (1.0 + gain));
}

int rows(const Fit& fit)
{
    std::clock_t started = std::clock();
    if (!fit.supply)
        throw std::runtime_error("the fit holds no supply run, which the rows need");
    auto runs = calibrations(fit);

    std::printf("# comring loop model at corner %s, calibrated from reset through comring_ctrl\n", fit.corner.c_str());
    std::printf("# bandwidth is the open-loop unity-gain crossover, closed-loop bandwidth the -3 dB frequency\n");
    for (const auto& run : runs)
        std::printf("# N %d, %s: band %d, trim %d, vctrl %.4f V, k %.2f/V, crossover %.3f MHz, "
                    "closed loop %.3f MHz, margin %.2f deg, settled %.2f us after reset, status 0x%03x%s\n",
                    run.n, run.variant.name, run.point.band, run.point.trim, run.point.vctrl, run.gain,
                    run.crossover / 1e6, run.closed_bandwidth / 1e6, run.margin, run.lock_time * 1e6, run.status,
                    (run.status & 1) ? "" : " (not locked)");

    Summary summary = summary_of(runs);
    const Calibration* slowest = &runs[summary.slowest];
    const SupplyRun& supply = *fit.supply;
    if (supply.n != slowest->n || supply.band != slowest->point.band || supply.trim != slowest->point.trim ||
        std::abs(supply.vctrl - slowest->point.vctrl) > 1e-6)
        throw std::runtime_error("the supply run is not at the lowest crossover's lock point");
    double lock_time = summary.lock_time_max;
    if (!summary.all_settled) {
        std::printf("# a loop did not settle under 50 ps within %.0f us of reset, so the run length is given\n",
                    (run_length - settled_tail) * 1e6);
        lock_time = run_length;
    }

    print("bandwidth_min_mhz", summary.crossover_min / 1e6);
    print("bandwidth_max_mhz", summary.crossover_max / 1e6);
    print("closed_loop_bandwidth_min_mhz", summary.closed_min / 1e6);
    print("closed_loop_bandwidth_max_mhz", summary.closed_max / 1e6);
    print("phase_margin_deg", summary.margin_min);
    print("lock_time_us", lock_time * 1e6);

    double static_error = 0;
    for (const auto& run : runs)
        static_error = std::max(static_error, std::abs(run.point.static_error));
    std::printf("# static phase error: mean over the last 32 cycles of each run, nominal pump, servo running\n");
    print("static_error_max_ps", static_error * 1e12);

    std::printf("# supply tone 10 mV peak-to-peak at 1 MHz on vdd, at N %d, band %d, trim %d (lowest crossover); "
                "ring %.3g a volt on the band bits' supply\n",
                slowest->n, slowest->point.band, slowest->point.trim, supply.band_sensitivity);
    print("supply_jitter_transistor_ps", supply_jitter_transistor(fit, *slowest) * 1e12);
    print("supply_jitter_ps", supply_jitter(*slowest->loop, supply.band_sensitivity) * 1e12);

    const Calibration& top = runs[3 * 3];
    OpenLoop open(fit, top.point);
    auto frequencies = log_grid(jitter_low, jitter_high, 3000);
    auto sources = open.noise(frequencies);
    double output = 8 * fit.fref;
    double total = 0;
    std::vector<std::pair<std::string, double>> parts;
    for (const auto& source : sources) {
        double power = integrate(frequencies, source.density);
        total += power;
        parts.emplace_back(source.name, std::sqrt(power) / (2 * pi * output));
    }
    std::printf("# random jitter is an estimate: fitted ring, resistor, regulator and pump noise, an assumed "
                "divider and PFD floor of %.0f dBc/Hz, and a noiseless reference\n",
                10 * std::log10(open.divider_floor() / 2));
    print("rms_jitter_ps", std::sqrt(total) / (2 * pi * output) * 1e12);
    for (const auto& [name, jitter] : parts)
        print(("rms_jitter_" + name + "_ps").c_str(), jitter * 1e12);

    double sigma = Pump(fit).standing_sigma();
    std::printf("# lock from reset with the pump's standing offset at -3 to +3 sigma in %d steps, sigma %.1f nA "
                "(%.1f DAC steps) from %zu pumps with their own mismatch\n",
                mismatch_points, sigma * 1e9, sigma / fit.pump_offset_step, fit.pump_standing.size());
    double mismatch_time = 0;
    bool mismatch_settled = true;
    for (int n = 5; n <= 8; ++n) {
        double worst = 0;
        double worst_offset = 0;
        int worst_excursion = 0;
        int worst_final = 0;
        for (int point = 0; point < mismatch_points; ++point) {
            double share = -mismatch_span + 2 * mismatch_span * point / (mismatch_points - 1);
            Calibration run = calibrate(fit, n, variants[0], share * sigma, mismatch_limit);
            if (run.lock_time < 0) {
                mismatch_settled = false;
                std::printf("# N %d at %+.2f sigma: no settling under 100 ps within %.0f us of reset\n", n, share,
                            (run_length - settled_tail) * 1e6);
                continue;
            }
            if (run.lock_time >= worst) {
                worst = run.lock_time;
                worst_offset = share;
                worst_excursion = 0;
                for (const auto& cycle : run.loop->cycles())
                    if (std::abs(signed_code(cycle.codes.offset)) > std::abs(worst_excursion))
                        worst_excursion = signed_code(cycle.codes.offset);
                worst_final = signed_code(run.loop->codes().offset);
            }
        }
        std::printf("# N %d: slowest %.2f us at %+.2f sigma, code %+d at the farthest and %+d at the end\n", n,
                    worst * 1e6, worst_offset, worst_excursion, worst_final);
        mismatch_time = std::max(mismatch_time, worst);
    }
    if (!mismatch_settled)
        mismatch_time = run_length;
    print("lock_time_mismatch_us", mismatch_time * 1e6);
    print("standing_sigma_na", sigma * 1e9);

    const Calibration& nominal = runs[3 * 3];
    Pump pump(fit);
    std::printf("# pump charge slope next to zero offset against the mean dc current, at trim %d (N 8)\n",
                nominal.point.trim);
    print("pump_gain_ua", pump.gain(nominal.point.trim) * 1e6);
    print("pump_dc_ua", (pump.up(nominal.point.trim) + pump.down(nominal.point.trim)) / 2 * 1e6);

    for (int n = 5; n <= 8; ++n) {
        const Calibration& run = runs[(n - 5) * 3];
        print(("band_n" + std::to_string(n)).c_str(), run.point.band);
        print(("trim_n" + std::to_string(n)).c_str(), run.point.trim);
        if (n == 5 || n == 8)
            print(("lock_vctrl_n" + std::to_string(n) + "_v").c_str(), run.point.vctrl);
    }
    std::printf("# %.1f s of CPU\n", double(std::clock() - started) / CLOCKS_PER_SEC);
    return 0;
}

int noise(const Fit& fit)
{
    Calibration run = calibrate(fit, 8, variants[0]);
    OpenLoop open(fit, run.point);
    auto frequencies = log_grid(1e3, 1e8, 101);
    auto sources = open.noise(frequencies);
    std::printf("# phase noise at %g MHz, corner %s, band %d, trim %d, an estimate from the loop model\n",
                8 * fit.fref / 1e6, fit.corner.c_str(), run.point.band, run.point.trim);
    std::printf("# frequency_hz");
    for (const auto& source : sources)
        std::printf(" %s", source.name.c_str());
    std::printf(" total (dBc/Hz)\n");
    for (std::size_t i = 0; i < frequencies.size(); ++i) {
        double total = 0;
        std::printf("%.6e", frequencies[i]);
        for (const auto& source : sources) {
            total += source.density[i];
            std::printf(" %.2f", 10 * std::log10(source.density[i] / 2));
        }
        std::printf(" %.2f\n", 10 * std::log10(total / 2));
    }
    return 0;
}

double option_number(const std::map<std::string, std::string>& options, const std::string& key)
{
    auto found = options.find(key);
    if (found == options.end())
        throw UsageError("missing option --" + key);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError("--" + key + " needs a number, got '" + found->second + "'");
    return value;
}

int option_whole(const std::map<std::string, std::string>& options, const std::string& key, int low, int high)
{
    double value = option_number(options, key);
    if (value != std::floor(value) || value < low || value > high)
        throw UsageError("--" + key + " needs a whole number from " + std::to_string(low) + " to " +
                         std::to_string(high));
    return static_cast<int>(value);
}

// the transistor loop's start: codes forced, vctrl and C1 at the preset, the divider held and then
// released, and the reference placed to lead the first divider edge
int step(const Fit& fit, const std::map<std::string, std::string>& options)
{
    int n = option_whole(options, "n", 5, 8);
    Codes codes;
    codes.en = true;
    codes.band = option_whole(options, "band", 0, band_count - 1);
    codes.trim = option_whole(options, "trim", 0, trim_count - 1);
    codes.nsel = n - 5;
    codes.offset = 0;
    double vctrl = option_number(options, "vctrl");

    // with the transistor ring's held frequency given, the preset moves so that the model's ring starts
    // there too, because a small offset of the fitted table would otherwise read as a steady slip
    if (options.count("held")) {
        Ring ring(fit);
        Regulator regulator(fit);
        double held = option_number(options, "held");
        for (int i = 0; i < 20; ++i) {
            double vddr = regulator.target(vctrl);
            double gain = ring.gain(codes.band, vddr) * regulator.gain;
            if (!(gain > 0))
                throw std::runtime_error("the ring has no gain at the preset");
            vctrl -= (ring.frequency(codes.band, vddr) - held) / gain;
        }
    }
    double hold = option_number(options, "hold");
    if (!(hold > 0))
        throw UsageError("--hold needs a positive time");
    double lead = option_number(options, "lead");
    int cycles = option_whole(options, "cycles", 1, 1000000);

    LoopSettings settings;
    settings.with_controller = false;
    if (options.count("first-interval"))
        settings.first_interval_extra = option_whole(options, "first-interval", n, n + 1) - n;

    // the reference may start before the divider is released, as it can in the transistor run
    auto start = [&](Loop& loop, double reference) {
        codes.sync = true;
        loop.hold_codes(codes);
        loop.preset_state(vctrl);
        if (reference >= 0)
            loop.start_reference(reference);
        loop.run_until(hold);
        codes.sync = false;
        loop.hold_codes(codes);
    };

    Loop trial(fit, settings);
    start(trial, -1);
    while (trial.divider_outputs().empty() && trial.now() < hold + 1e-6)
        trial.run_until(trial.now() + 1e-9);
    if (trial.divider_outputs().empty())
        throw std::runtime_error("the divider gives no edge within 1 us of release");
    double first = trial.divider_outputs().front();
    if (first - lead < 0)
        throw std::runtime_error("the lead puts the first reference edge before the run starts");

    Loop loop(fit, settings);
    start(loop, first - lead);
    loop.run_cycles(cycles + 1);
    std::printf("cycle error_s\n");
    for (int k = 0; k < cycles; ++k) {
        const auto& record = loop.cycles().at(k);
        if (record.divider_edges != 1)
            throw std::runtime_error("reference cycle " + std::to_string(k) + " has " +
                                     std::to_string(record.divider_edges) + " divider edges");
        std::printf("%d %.6e\n", k, record.error);
    }
    return 0;
}

std::map<std::string, std::string> parse_options(int count, char** arguments)
{
    std::map<std::string, std::string> options;
    for (int i = 0; i < count; i += 2) {
        std::string key = arguments[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= count)
            throw UsageError("expected --option value, got '" + key + "'");
        if (!options.emplace(key.substr(2), arguments[i + 1]).second)
            throw UsageError("option " + key + " given twice");
    }
    for (const auto& [key, value] : options)
        if (key != "n" && key != "band" && key != "trim" && key != "vctrl" && key != "hold" && key != "lead" &&
            key != "cycles" && key != "held" && key != "first-interval")
            throw UsageError("unknown option --" + key);
    return options;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 3)
            throw UsageError("a command and a fit file are needed");
        std::string command = argv[1];
        Fit fit = read_fit(argv[2]);
        if ((command == "rows" || command == "noise" || command == "lowest") && fit.scope != FitScope::whole)
            throw std::runtime_error(std::string(argv[2]) + " is a loop fit, which holds no sampler or noise");
        if (command == "rows" && argc == 3)
            return rows(fit);
        if (command == "lowest" && argc == 3)
            return lowest(fit);
        if (command == "noise" && argc == 3)
            return noise(fit);
        if (command == "step")
            return step(fit, parse_options(argc - 3, argv + 3));
        throw UsageError("unknown command or extra arguments");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "comring_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "comring_model: %s\n", error.what());
        return 1;
    }
}
