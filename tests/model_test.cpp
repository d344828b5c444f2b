#include "analysis.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "run.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <numeric>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace comring;

namespace {

std::string program;
std::filesystem::path folder;

// a test corner with a straight ring, so that Kv is exact: band 2 gives 800 MHz at 1.25 V
// and every band has 1.6 GHz/V
struct TestFit {
    double pump_current = 10e-6;
    double idle = 0;
    double net_charge = 0;
    double pump_pole = 50e6;
    double regulator_bandwidth = 40e6;
    double regulator_damping = 0.7;
    double divider_delay = 300e-12;
    double pfd_delay = 150e-12;
    double supply_sensitivity = 0;
    double divider_sensitivity = NAN;
    double sampler_offset = 0;
    double sampler_window = 0;
    // slope of the charge curve next to zero over the DC current, falling back to 1 beyond 100 ps
    double charge_gain = 1;
    // sixteen pumps 100 nA either side of a 20 nA mean, so the sample sigma is 100 nA times sqrt(16/15)
    std::vector<double> standing = {120e-9, -80e-9, 120e-9, -80e-9, 120e-9, -80e-9, 120e-9, -80e-9,
                                    120e-9, -80e-9, 120e-9, -80e-9, 120e-9, -80e-9, 120e-9, -80e-9};
    // a loop fit, without the phase sampler and the noise
    bool loop = false;
    std::map<std::string, std::string> replaced;
    std::vector<std::string> dropped;
    std::vector<std::string> added;
};

const std::vector<std::string> whole_only = {"pump_noise_frequency", "pump_noise", "pump_noise_idle",
                                             "pump_standing", "sampler_offset", "sampler_window", "regulator_noise_frequency",
                                             "regulator_noise", "ring_noise_frequency", "ring_noise"};

constexpr double ring_gain = 1.6e9;
constexpr double lock_vddr = 1.25;

double ring_frequency(int band, double vddr)
{
    return std::max(0.0, 800e6 * std::pow(1.1, 2 - band) + ring_gain * (vddr - lock_vddr));
}

constexpr double preset_ladder = 450;
constexpr double preset_switch_vctrl = 200;
constexpr double preset_switch_c1 = 50;

// the pump's DC current plus the charge_gain excess up to 100 ps, carried on to the curve's ends
double test_charge(const TestFit& test, double offset)
{
    double excess = std::clamp(offset, -100e-12, 100e-12) * (test.charge_gain - 1);
    return test.net_charge + test.pump_current * (offset + excess);
}

std::vector<double> test_charges(const TestFit& test, const std::vector<double>& offsets)
{
    std::vector<double> charges;
    for (double offset : offsets)
        charges.push_back(test_charge(test, offset));
    return charges;
}

std::string numbers(const std::vector<double>& values)
{
    std::ostringstream text;
    text.precision(12);
    for (double value : values)
        text << ' ' << value;
    return text.str();
}

std::vector<double> repeated(double value, int count) { return std::vector<double>(count, value); }

std::string fit_text(const TestFit& test)
{
    std::vector<std::pair<std::string, std::string>> lines;
    auto put = [&](const std::string& name, const std::vector<double>& values) {
        lines.emplace_back(name, numbers(values));
    };
    lines.emplace_back("corner", " test");
    put("vdd", {1.8});
    put("temp", {27});
    put("fref", {100e6});
    put("window_low", {1.044});
    put("tap_vmid", {1.242});
    put("tap_vhi", {1.35});
    put("window_high", {1.44});
    std::vector<double> grid;
    for (int i = 0; i <= 14; ++i)
        grid.push_back(0.9 + 0.05 * i);
    put("ring_vddr", grid);
    for (int band = 0; band < band_count; ++band) {
        std::vector<double> frequency;
        for (double vddr : grid)
            frequency.push_back(ring_frequency(band, vddr));
        put("ring_frequency_" + std::to_string(band), frequency);
        put("ring_current_" + std::to_string(band), repeated(1e-3, grid.size()));
    }
    put("pump_up", repeated(test.pump_current, trim_count));
    put("pump_down", repeated(test.pump_current, trim_count));
    put("pump_net_charge", repeated(test.net_charge, trim_count));
    std::vector<double> offsets = {-500e-12, -100e-12, -20e-12, 0, 20e-12, 100e-12, 500e-12};
    put("pump_charge_offset", offsets);
    put("pump_charge_trim", {0, 31});
    for (int code : {0, 31})
        put("pump_charge_" + std::to_string(code), test_charges(test, offsets));
    put("pump_idle_vctrl", {1.0, 1.2, 1.5});
    put("pump_idle", repeated(test.idle, 3));
    put("pump_offset_step", {20e-9});
    put("pump_pole", {test.pump_pole});
    put("pump_noise_frequency", {1e3, 1e6, 1e8});
    put("pump_noise", {1e-20, 1e-23, 1e-23});
    put("pump_noise_idle", {1e-21, 1e-24, 1e-24});
    put("pump_standing", test.standing);
    put("pfd_reset", {200e-12});
    put("pfd_delay", {test.pfd_delay});
    put("sampler_offset", {test.sampler_offset});
    put("sampler_window", {test.sampler_window});
    put("filter_r", {7.5e3});
    put("filter_c1", {42e-12});
    put("filter_c2", {0.76e-12});
    put("preset_ladder", {preset_ladder, 400});
    put("preset_switch_vctrl", {preset_switch_vctrl, 150});
    put("preset_switch_c1", {preset_switch_c1, 40});
    put("regulator_gain", {1});
    put("regulator_offset", {0});
    put("regulator_bandwidth", {test.regulator_bandwidth});
    put("regulator_damping", {test.regulator_damping});
    put("regulator_psrr_frequency", {1e4, 1e6, 1e8});
    put("regulator_psrr_magnitude", {0.005, 0.005, 0.005});
    put("regulator_psrr_phase", {0, 0, 0});
    put("regulator_noise_frequency", {1e4, 1e8});
    put("regulator_noise", {8e-9, 8e-9});
    put("ring_noise_frequency", {1e4, 1e8});
    put("ring_noise", {1e-5, 1e-13});
    put("divider_delay", {test.divider_delay});
    put("delay_supply_sensitivity_ph0", {test.supply_sensitivity});
    put("delay_supply_sensitivity_div",
        {std::isnan(test.divider_sensitivity) ? test.supply_sensitivity : test.divider_sensitivity});

    std::string text = "# test corner\n";
    if (test.loop)
        text += "scope loop\n";
    for (const auto& [name, values] : lines) {
        if (std::find(test.dropped.begin(), test.dropped.end(), name) != test.dropped.end())
            continue;
        if (test.loop && std::find(whole_only.begin(), whole_only.end(), name) != whole_only.end())
            continue;
        auto replacement = test.replaced.find(name);
        text += name + (replacement == test.replaced.end() ? values : " " + replacement->second) + "\n";
    }
    for (const auto& line : test.added)
        text += line + "\n";
    return text;
}

Fit make_fit(const TestFit& test)
{
    std::istringstream input(fit_text(test));
    return parse_fit(input, "test");
}

std::filesystem::path write_fit(const std::string& name, const TestFit& test)
{
    auto path = folder / name;
    std::ofstream(path) << fit_text(test);
    return path;
}

struct Run {
    int status = -1;
    std::string output;
};

Run run(const std::string& arguments)
{
    auto errors = folder / "stderr.txt";
    std::string command = "'" + program + "' " + arguments + " 2>'" + errors.string() + "'";
    Run result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

// checks return an empty string when they hold

std::string near(const std::string& name, double value, double expected, double tolerance)
{
    if (!(std::abs(value - expected) <= tolerance))
        return name + " = " + std::to_string(value) + ", expected " + std::to_string(expected) + " ";
    return "";
}

std::string refused(const TestFit& test, const std::string& expected)
{
    try {
        make_fit(test);
    } catch (const FitError& error) {
        if (std::string(error.what()).find(expected) == std::string::npos)
            return std::string("refused for another reason: ") + error.what();
        return "";
    }
    return "accepted";
}

// fit reader

std::string fit_complete()
{
    Fit fit = make_fit({});
    return near("ring_frequency_3[2]", fit.ring_frequency[3][2], ring_frequency(3, 1.0), 1) +
           near("filter_c2", fit.filter_c2, 0.76e-12, 1e-18) + (fit.corner == "test" ? "" : "corner ");
}

std::string fit_missing_name()
{
    TestFit test;
    test.dropped = {"pfd_delay"};
    return refused(test, "pfd_delay is missing");
}

std::string fit_unknown_name()
{
    TestFit test;
    test.added = {"pfd_delays 1e-10"};
    return refused(test, "unknown name pfd_delays");
}

std::string fit_not_a_number()
{
    TestFit test;
    test.replaced["filter_r"] = "7.5k";
    return refused(test, "'7.5k' is not a number");
}

std::string fit_short_list()
{
    TestFit test;
    test.replaced["pump_up"] = numbers(repeated(10e-6, trim_count - 1)).substr(1);
    return refused(test, "pump_up has 31 values, 32 expected");
}

std::string fit_short_ring_table()
{
    TestFit test;
    test.replaced["ring_frequency_7"] = "1e8 2e8 3e8";
    return refused(test, "ring_frequency_7 has 3 values, 15 expected");
}

std::string fit_given_twice()
{
    TestFit test;
    test.added = {"filter_r 8e3"};
    return refused(test, "filter_r given twice");
}

std::string fit_charge_not_rising()
{
    TestFit test;
    test.replaced["pump_charge_31"] = "-5e-15 -1e-15 -2e-16 0 -1e-16 1e-15 5e-15";
    return refused(test, "pump_charge_31 must rise with the offset");
}

std::string fit_charge_one_side()
{
    TestFit test;
    test.replaced["pump_charge_offset"] = "0 1e-11 2e-11 5e-11 1e-10 2e-10 5e-10";
    return refused(test, "pump_charge_offset must reach both sides of zero");
}

std::string fit_charge_trim_code()
{
    TestFit test;
    test.replaced["pump_charge_trim"] = "0 32";
    return refused(test, "pump_charge_trim holds a code that is not a trim code");
}

std::string fit_old_sensitivity()
{
    TestFit test;
    test.added = {"delay_supply_sensitivity -2e-10"};
    return refused(test, "unknown name delay_supply_sensitivity");
}

std::string standing_sigma_known()
{
    return near("standing sigma", Pump(make_fit({})).standing_sigma(), 100e-9 * std::sqrt(16.0 / 15), 1e-12);
}

// the largest pump first and then last gives the same sigma, and one doubled spread doubles it
std::string standing_sigma_orders()
{
    TestFit first;
    first.standing = {400e-9, 0, 0, 0, 0, 0, 0, 0};
    TestFit last;
    last.standing = {0, 0, 0, 0, 0, 0, 0, 400e-9};
    TestFit doubled;
    doubled.standing = {800e-9, 0, 0, 0, 0, 0, 0, 0};
    double expected = 400e-9 / std::sqrt(8.0);
    return near("largest first", Pump(make_fit(first)).standing_sigma(), expected, 1e-12) +
           near("largest last", Pump(make_fit(last)).standing_sigma(), expected, 1e-12) +
           near("doubled", Pump(make_fit(doubled)).standing_sigma(), 2 * expected, 1e-12);
}

std::string fit_standing_short()
{
    TestFit test;
    test.standing = {1e-7, -1e-7, 1e-7, -1e-7};
    return refused(test, "pump_standing needs at least 8 values");
}

std::string fit_standing_garbled()
{
    TestFit test;
    test.replaced["pump_standing"] = "1e-7 -1e-7 1e-7 -1e-7 1e-7 -1e-7 1e-7 one";
    return refused(test, "pump_standing");
}

std::string fit_loop_scope()
{
    TestFit test;
    test.loop = true;
    Fit fit = make_fit(test);
    return std::string(fit.scope == FitScope::loop ? "" : "scope not read ") +
           near("filter_c2", fit.filter_c2, 0.76e-12, 1e-18);
}

std::string fit_loop_scope_with_noise()
{
    TestFit test;
    test.loop = true;
    test.added = {"ring_noise 1e-5 1e-13"};
    return refused(test, "unknown name ring_noise");
}

std::string fit_unknown_scope()
{
    TestFit test;
    test.added = {"scope part"};
    return refused(test, "scope must be whole or loop");
}

std::string fit_missing_file()
{
    try {
        read_fit((folder / "absent.txt").string());
    } catch (const FitError&) {
        return "";
    }
    return "accepted a missing file";
}

// filter

// a current step I into C2 beside R + C1: v = I t / (C1 + C2) + I R (C1 / (C1 + C2))^2 (1 - exp(-t / tau)),
// tau = R C1 C2 / (C1 + C2)
std::string filter_step(int code, double sign)
{
    Fit fit = make_fit({});
    LoopSettings settings;
    settings.with_controller = false;
    Loop loop(fit, settings);
    Codes codes;
    codes.en = true;
    codes.offset = code;
    loop.hold_codes(codes);
    double start = 1.2;
    loop.preset_state(start);

    double current = sign * 63 * 20e-9;
    double total = fit.filter_c1 + fit.filter_c2;
    double tau = fit.filter_r * fit.filter_c1 * fit.filter_c2 / total;
    std::string problems;
    for (double time : {1e-9, 3e-9, 10e-9, 30e-9, 100e-9}) {
        loop.run_until(time);
        double expected = start + current * time / total +
                          current * fit.filter_r * std::pow(fit.filter_c1 / total, 2) * (1 - std::exp(-time / tau));
        problems += near("vctrl at " + std::to_string(time * 1e9) + " ns", loop.vctrl(), expected,
                         1e-6 * std::abs(expected - start));
    }
    return problems;
}

std::string filter_source_step() { return filter_step(64 + 63, 1); }

// the same step seen in the ring's phase, with the regulator far away: the phase gains
// Kv (I t^2 / 2 (C1 + C2) + I R (C1 / (C1 + C2))^2 (t - tau (1 - exp(-t / tau)))) over a run without it
std::string ring_phase_step()
{
    TestFit test;
    test.regulator_bandwidth = 1e13;
    Fit fit = make_fit(test);
    LoopSettings settings;
    settings.with_controller = false;
    Codes codes;
    codes.en = true;
    codes.band = 2;
    Loop quiet(fit, settings);
    quiet.hold_codes(codes);
    quiet.preset_state(lock_vddr);
    codes.offset = 64 + 63;
    Loop driven(fit, settings);
    driven.hold_codes(codes);
    driven.preset_state(lock_vddr);

    double current = 63 * 20e-9;
    double total = fit.filter_c1 + fit.filter_c2;
    double tau = fit.filter_r * fit.filter_c1 * fit.filter_c2 / total;
    std::string problems;
    for (double time : {2e-9, 10e-9, 50e-9}) {
        quiet.run_until(time);
        driven.run_until(time);
        double expected = ring_gain * (current * time * time / (2 * total) +
                                       current * fit.filter_r * std::pow(fit.filter_c1 / total, 2) *
                                           (time - tau * (1 - std::exp(-time / tau))));
        double gained = driven.ring_phase() - quiet.ring_phase();
        problems += near("phase gained by " + std::to_string(time * 1e9) + " ns, cycles", gained, expected,
                         1e-4 * expected);
    }
    return problems;
}

std::string filter_sink_step() { return filter_step(63, -1); }

// pump

// the fitted points at the measured codes, the stretch between codes against log(8 + trim), and the DC
// current beyond the measured offsets
std::string pump_charge_curve()
{
    TestFit test;
    test.net_charge = 0.1e-15;
    TestFit steep = test;
    steep.charge_gain = 2;
    std::vector<double> offsets = {-500e-12, -100e-12, -20e-12, 0, 20e-12, 100e-12, 500e-12};
    test.replaced["pump_charge_0"] = numbers(test_charges(steep, offsets)).substr(1);
    Pump pump(make_fit(test));

    double share = (std::log(18.0) - std::log(8.0)) / (std::log(39.0) - std::log(8.0));
    double current = test.pump_current;
    std::string problems;
    for (double offset : {-100e-12, -20e-12, 20e-12, 100e-12, 500e-12, 900e-12, -2e-9}) {
        double clipped = std::clamp(offset, -100e-12, 100e-12);
        problems += near("trim 0 at " + std::to_string(offset * 1e12) + " ps, aC", pump.charge(0, offset) * 1e18,
                         (test.net_charge + current * (offset + clipped)) * 1e18, 1e-3);
        problems += near("trim 31 at " + std::to_string(offset * 1e12) + " ps, aC", pump.charge(31, offset) * 1e18,
                         (test.net_charge + current * offset) * 1e18, 1e-3);
        problems += near("trim 10 at " + std::to_string(offset * 1e12) + " ps, aC", pump.charge(10, offset) * 1e18,
                         (test.net_charge + current * (offset + (1 - share) * clipped)) * 1e18, 1e-3);
    }
    problems += near("gain at trim 0, uA", pump.gain(0) * 1e6, 2 * current * 1e6, 1e-6) +
                near("gain at trim 31, uA", pump.gain(31) * 1e6, current * 1e6, 1e-6);
    return problems;
}

// one cycle at a set offset leaves exactly the fitted charge on C1 and C2, with the pump pole far away so
// that it has all arrived a few ns after the pulse
std::string pump_charge_per_cycle()
{
    TestFit test;
    test.net_charge = 0.2e-15;
    test.charge_gain = 1.6;
    test.pump_pole = 1e12;
    Fit fit = make_fit(test);
    LoopSettings settings;
    settings.with_controller = false;
    Codes codes;
    codes.en = true;
    codes.band = 2;
    codes.trim = 4;
    Pump pump(fit);

    auto released = [&](Loop& loop) {
        loop.hold_codes(codes);
        loop.preset_state(lock_vddr);
        loop.run_until(100e-9);
        codes.sync = false;
        loop.hold_codes(codes);
        codes.sync = true;
    };
    Loop trial(fit, settings);
    released(trial);
    trial.run_until(105e-9);
    if (trial.divider_outputs().empty())
        return "no divider edge ";
    double first = trial.divider_outputs().front();

    std::string problems;
    for (double offset : {15e-12, -60e-12, 300e-12, 900e-12, -1500e-12}) {
        Loop loop(fit, settings);
        released(loop);
        loop.start_reference(first - offset);
        loop.run_until(first + 3e-9);
        double charge = fit.filter_c2 * (loop.vctrl() - lock_vddr) +
                        fit.filter_c1 * (loop.state()[c1_state] - lock_vddr);
        double expected = pump.charge(codes.trim, offset);
        problems += near("charge at " + std::to_string(offset * 1e12) + " ps, aC", charge * 1e18, expected * 1e18,
                         1e-4 * std::abs(expected) * 1e18);
    }
    return problems;
}

// PFD and filter

// while sync holds the divider, the PFD is held in reset too, so the reference alone moves nothing
std::string pfd_held_in_sync()
{
    Fit fit = make_fit({});
    LoopSettings settings;
    settings.with_controller = false;
    Loop loop(fit, settings);
    Codes codes;
    codes.en = true;
    codes.band = 2;
    loop.hold_codes(codes);
    loop.preset_state(lock_vddr);
    loop.start_reference(1e-9);
    loop.run_cycles(50);
    return near("vctrl after 50 reference cycles in sync, mV", (loop.vctrl() - lock_vddr) * 1e3, 0, 1e-9);
}

// the DAC's current settles vctrl off the tap by the ladder and, beside it, the vctrl switch against R and the
// C1 switch, as C1 carries no current at dc
std::string preset_source()
{
    Fit fit = make_fit({});
    LoopSettings settings;
    settings.with_controller = false;
    Loop loop(fit, settings);
    Codes codes;
    codes.en = true;
    codes.preset = true;
    codes.offset = 64 + 63;
    loop.hold_codes(codes);
    loop.preset_state(fit.tap_vmid);
    loop.run_until(20e-6);
    double current = 63 * fit.pump_offset_step;
    double side = preset_switch_vctrl * (fit.filter_r + preset_switch_c1) /
                  (preset_switch_vctrl + fit.filter_r + preset_switch_c1);
    double expected = current * (preset_ladder + side);
    return near("vctrl above the tap, mV", (loop.vctrl() - fit.tap_vmid) * 1e3, expected * 1e3, 1e-4 * expected * 1e3);
}

// open loop

// with the pump pole and the regulator far away, fc = Icp R k fref / 2 pi and the margin is
// atan(fc / fzero) - atan(fc / fpole) less the delay's phase
std::string open_loop_formula(int trim_scale, double charge_gain = 1)
{
    TestFit test;
    test.pump_current = 10e-6 * trim_scale;
    test.charge_gain = charge_gain;
    test.pump_pole = 1e13;
    test.regulator_bandwidth = 1e13;
    Fit fit = make_fit(test);
    LockPoint point;
    point.n = 8;
    point.band = 2;
    point.trim = 4;
    point.vctrl = lock_vddr;
    OpenLoop open(fit, point);

    double k = ring_gain / (8 * fit.fref);
    double formula = charge_gain * test.pump_current * fit.filter_r * k * fit.fref / (2 * pi);
    double fc = open.crossover();
    double series = fit.filter_c1 * fit.filter_c2 / (fit.filter_c1 + fit.filter_c2);
    double latency = 0.5 / fit.fref + fit.pfd_delay + fit.divider_delay;
    double margin = (std::atan(2 * pi * fc * fit.filter_r * fit.filter_c1) -
                     std::atan(2 * pi * fc * fit.filter_r * series) - 2 * pi * fc * latency) *
                    180 / pi;
    double closed = open.closed_loop_bandwidth();
    std::string problems = near("crossover_mhz", fc / 1e6, formula / 1e6, 0.03 * formula / 1e6) +
                           near("|G(fc)|", std::abs(open.gain(fc)), 1, 1e-6) +
                           near("phase_margin_deg", open.phase_margin(), margin, 0.01);
    if (!(closed > 1.4 * fc && closed < 2.2 * fc))
        problems += "closed-loop bandwidth " + std::to_string(closed / 1e6) + " MHz against crossover " +
                    std::to_string(fc / 1e6) + " MHz ";
    return problems;
}

std::string open_loop_hand() { return open_loop_formula(1); }

std::string open_loop_double_current() { return open_loop_formula(2); }

// the crossover follows the charge curve's slope next to zero, not the DC current
std::string open_loop_small_signal() { return open_loop_formula(1, 1.5); }

// the fitted poles only take margin away, and the regulator's at 40 MHz costs several degrees
std::string open_loop_poles()
{
    Fit near_poles = make_fit({});
    TestFit far;
    far.pump_pole = 1e13;
    far.regulator_bandwidth = 1e13;
    Fit far_poles = make_fit(far);
    LockPoint point;
    point.band = 2;
    point.vctrl = lock_vddr;
    double loss = OpenLoop(far_poles, point).phase_margin() - OpenLoop(near_poles, point).phase_margin();
    if (!(loss > 3 && loss < 15))
        return "the pump and regulator poles cost " + std::to_string(loss) + " degrees ";
    return "";
}

// static error

// released 2% fast, the loop settles where the up pulse carries the idle current and the net charge:
// div - ref = -(Iidle T + q) / Icp
struct Settled {
    std::string problems;
    bool reference_leads = false;
    bool divider_leads = false;
};

Settled settle(const TestFit& test)
{
    Fit fit = make_fit(test);
    LoopSettings settings;
    settings.with_controller = false;
    Loop loop(fit, settings);
    Codes codes;
    codes.en = true;
    codes.band = 2;
    codes.trim = 4;
    loop.hold_codes(codes);
    loop.preset_state(lock_vddr + 0.02 * 800e6 / ring_gain);
    loop.run_until(100e-9);
    codes.sync = false;
    loop.hold_codes(codes);
    loop.start_reference(101e-9);
    loop.run_cycles(3000);

    double expected = -(test.idle / fit.fref + test.net_charge) / test.pump_current;
    double worst = 0;
    Settled result;
    for (long i = loop.finished_cycles() - 100; i < loop.finished_cycles(); ++i) {
        const auto& cycle = loop.cycles()[i];
        if (cycle.divider_edges != 1) {
            result.problems = "cycle " + std::to_string(i) + " has " + std::to_string(cycle.divider_edges) +
                              " divider edges ";
            return result;
        }
        worst = std::max(worst, std::abs(cycle.error - expected));
    }
    result.problems =
        near("largest departure from the static error, ps", worst * 1e12, 0, 0.05 * std::abs(expected) * 1e12);
    result.reference_leads = loop.reference_leads();
    result.divider_leads = loop.divider_leads();
    return result;
}

std::string static_error(double idle)
{
    TestFit test;
    test.idle = idle;
    return settle(test).problems;
}

std::string static_error_net_charge()
{
    TestFit test;
    test.net_charge = 0.2e-15;
    return settle(test).problems;
}

// +20 ps with the sampler's offset at 0, then at +30 ps
std::string sampler(double offset, bool reference_leads)
{
    TestFit test;
    test.idle = -20e-9;
    test.sampler_offset = offset;
    Settled result = settle(test);
    if (result.reference_leads != reference_leads || result.divider_leads == reference_leads)
        result.problems += std::string("refleads ") + (result.reference_leads ? "1" : "0") + ", divleads " +
                           (result.divider_leads ? "1 " : "0 ");
    return result.problems;
}

std::string sampler_reference_leads() { return sampler(0, true); }

std::string sampler_offset_beyond() { return sampler(30e-12, false); }

// +20 ps inside a 50 ps window sets neither output
std::string sampler_inside_window()
{
    TestFit test;
    test.idle = -20e-9;
    test.sampler_window = 50e-12;
    Settled result = settle(test);
    if (result.reference_leads || result.divider_leads)
        result.problems += std::string("refleads ") + (result.reference_leads ? "1" : "0") + ", divleads " +
                           (result.divider_leads ? "1 " : "0 ");
    return result.problems;
}

std::string static_error_sinking() { return static_error(-20e-9); }

std::string static_error_sourcing() { return static_error(20e-9); }

// supply tone

// with the delay modulation off, ph0 moves by 2 pi Kv Psrr Vtone / s / (1 + G(s)), so its time error has the
// peak-to-peak value 2 |that| / (2 pi N fref)
std::string supply_tone(double frequency, double sensitivity, double tolerance, double divider_sensitivity = NAN,
                        double band_sensitivity = 0)
{
    TestFit test;
    test.supply_sensitivity = sensitivity;
    test.divider_sensitivity = divider_sensitivity;
    double divider = std::isnan(divider_sensitivity) ? sensitivity : divider_sensitivity;
    // a PSRR at 60 degrees keeps both of its parts against the delay modulation, so that their signs count
    Complex psrr = sensitivity > 0 ? std::polar(0.005, pi / 3) : Complex(0.005, 0);
    test.replaced["regulator_psrr_phase"] = numbers(repeated(std::arg(psrr), 3)).substr(1);
    Fit fit = make_fit(test);
    LoopSettings settings;
    settings.with_controller = false;
    Loop loop(fit, settings);
    Codes codes;
    codes.en = true;
    codes.band = 2;
    codes.trim = 4;
    loop.hold_codes(codes);
    loop.preset_state(lock_vddr);
    loop.run_until(100e-9);
    codes.sync = false;
    loop.hold_codes(codes);
    loop.start_reference(101e-9);
    loop.run_cycles(1000);

    double amplitude = 5e-3;
    double started = loop.now();
    loop.start_tone(amplitude, frequency, band_sensitivity);
    loop.run_until(loop.now() + 4e-6);
    int periods = static_cast<int>(std::ceil(2e-6 * frequency));
    auto samples = ph0_time_errors(loop, periods / frequency);

    // the tone is A sin(w (t - started)), and the time error A (Re T sin + Im T cos) about its mean
    std::vector<double> values;
    for (const auto& sample : samples)
        values.push_back(sample.error);
    double mean = std::accumulate(values.begin(), values.end(), 0.0) / values.size();
    double w = 2 * pi * frequency;
    double in_phase = 0;
    double quadrature = 0;
    for (const auto& sample : samples) {
        double angle = w * (sample.time - started);
        in_phase += 2 * (sample.error - mean) * std::sin(angle) / samples.size();
        quadrature += 2 * (sample.error - mean) * std::cos(angle) / samples.size();
    }

    LockPoint point;
    point.band = 2;
    point.trim = 4;
    point.vctrl = lock_vddr;
    OpenLoop open(fit, point);
    Complex s(0, w);
    Complex loop_gain = 1.0 + open.gain(frequency);
    Complex gain = open.gain(frequency);
    Complex transfer =
        (-ring_gain * psrr / s / (8 * fit.fref) - band_sensitivity / s + sensitivity + gain * (sensitivity - divider)) /
        loop_gain;
    double expected = 2 * amplitude * std::abs(transfer);
    Complex measured(in_phase / amplitude, quadrature / amplitude);
    return near("supply jitter, ps", peak_to_peak(values) * 1e12, expected * 1e12, tolerance * expected * 1e12) +
           near("phase of the time error, deg", std::arg(measured / transfer) * 180 / pi, 0, 100 * tolerance);
}

std::string supply_tone_1mhz() { return supply_tone(1e6, 0, 0.03); }

// Near the crossover the sampled PFD departs from the continuous transfer with its half-period delay, which
// overstates the peaking, so the tolerance is wider there.
std::string supply_tone_5mhz() { return supply_tone(5e6, 0, 0.12); }

// the divider's share of the delay modulation is tracked by the loop, which leaves the ph0 edges moving
// by the sensitivity's amplitude over 1 + G, against the regulator's share
std::string supply_delay_1mhz() { return supply_tone(1e6, 1e-9, 0.03); }

// with the divider's path more sensitive than ph0's, the loop moves ph0 by the difference as well
std::string supply_delay_split_1mhz() { return supply_tone(1e6, 1e-9, 0.03, 2e-9); }

// the band bits' supply moves the ring's frequency past the regulator, -5% a volt
std::string supply_band_1mhz() { return supply_tone(1e6, 0, 0.03, NAN, -0.05); }

// worst picks

RunFigures figures(double crossover, double margin, double lock_time, bool timed = true)
{
    return {crossover, 1.7 * crossover, margin, lock_time, timed};
}

std::string summary_check(const std::vector<RunFigures>& runs, std::size_t slowest, double lock_time, bool settled)
{
    Summary summary = summarize(runs);
    std::string problems = near("crossover_min", summary.crossover_min, 2e6, 1) +
                           near("crossover_max", summary.crossover_max, 3.5e6, 1) +
                           near("closed_min", summary.closed_min, 3.4e6, 1) +
                           near("closed_max", summary.closed_max, 5.95e6, 1) +
                           near("margin_min", summary.margin_min, 57, 1e-9) +
                           near("lock_time_max", summary.lock_time_max, lock_time, 1e-15);
    if (summary.slowest != slowest)
        problems += "slowest run " + std::to_string(summary.slowest) + ", expected " + std::to_string(slowest) + " ";
    if (summary.all_settled != settled)
        problems += "settled flag wrong ";
    return problems;
}

std::string worst_first()
{
    return summary_check({figures(2e6, 57, 4.5e-6), figures(3.5e6, 63, 3e-6), figures(2.5e6, 60, 9e-6, false)}, 0,
                         4.5e-6, true);
}

std::string worst_last()
{
    return summary_check({figures(2.5e6, 60, 9e-6, false), figures(3.5e6, 63, 3e-6), figures(2e6, 57, 4.5e-6)}, 2,
                         4.5e-6, true);
}

std::string unsettled_first()
{
    return summary_check({figures(2e6, 60, -1), figures(3.5e6, 57, 3e-6)}, 0, 3e-6, false);
}

std::string unsettled_last()
{
    return summary_check({figures(3.5e6, 57, 3e-6), figures(2e6, 60, -1)}, 1, 3e-6, false);
}

std::vector<CycleRecord> records(const std::vector<double>& errors)
{
    std::vector<CycleRecord> list;
    for (std::size_t i = 0; i < errors.size(); ++i) {
        CycleRecord record;
        record.time = i * 10e-9;
        record.error = errors[i] * 1e-12;
        record.divider_edges = std::isnan(errors[i]) ? 0 : 1;
        list.push_back(record);
    }
    return list;
}

std::string settling_late_miss()
{
    auto list = records({80, 10, -10, 60, 5, -49, 5});
    return near("settled_ns", settling_time(list, list.size(), 0, 50e-12) * 1e9, 40, 1e-9);
}

std::string settling_early_miss()
{
    auto list = records({5, -49, 5, -60, 10, -10, 80});
    return near("settled", settling_time(list, list.size(), 0, 50e-12), -1, 0);
}

std::string settling_missing_edge()
{
    double missing = std::numeric_limits<double>::quiet_NaN();
    auto list = records({5, 5, missing, 5, 5});
    return near("settled_ns", settling_time(list, list.size(), 0, 50e-12) * 1e9, 30, 1e-9);
}

std::string peak_to_peak_orders()
{
    return near("rising", peak_to_peak({-2, 1, 3}), 5, 0) + near("falling", peak_to_peak({3, 1, -2}), 5, 0);
}

// command line

std::string step_trajectory()
{
    auto path = write_fit("step.txt", {});
    Run result = run("step '" + path.string() + "' --n 8 --band 2 --trim 4 --vctrl 1.25 --hold 100e-9 --lead 1e-9 --cycles 300");
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + " ";
    std::istringstream lines(result.output);
    std::string header;
    std::getline(lines, header);
    if (header != "cycle error_s")
        return "header '" + header + "' ";
    std::vector<double> errors;
    int cycle;
    double error;
    while (lines >> cycle >> error) {
        if (cycle != static_cast<int>(errors.size()))
            return "cycle " + std::to_string(cycle) + " out of order ";
        errors.push_back(error);
    }
    if (errors.size() != 300)
        return std::to_string(errors.size()) + " cycles printed ";
    return near("first_error_ps", errors.front() * 1e12, 1000, 1e-3) +
           near("last_error_ps", errors.back() * 1e12, 0, 1);
}

// the divider's first interval after release is N + 1 ring cycles, so with the ring held at 800 MHz
// the error grows by one ring period, less the correction of the first pulse, between cycles 0 and 1;
// the preset is 10 mV off, which only --held takes out
std::string step_held()
{
    auto path = write_fit("held.txt", {});
    Run result = run("step '" + path.string() + "' --n 8 --band 2 --trim 4 --vctrl 1.26 --hold 100e-9 --lead 0.3e-9 --cycles 3 --held 800e6");
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + " ";
    std::istringstream lines(result.output);
    std::string header;
    std::getline(lines, header);
    int cycle;
    double first, second;
    if (!(lines >> cycle >> first >> cycle >> second))
        return "no trajectory ";
    return near("growth over the first interval, ps", (second - first) * 1e12, 1250 - 25, 30);
}

std::string refused_run(const std::string& arguments, int status)
{
    Run result = run(arguments);
    if (result.status != status)
        return "exit status " + std::to_string(result.status) + ", expected " + std::to_string(status) + " ";
    if (result.output.find('=') != std::string::npos)
        return "figures printed ";
    return "";
}

// given as N, the first interval adds no ring cycle, so the error moves only by the first pulse's correction
std::string step_first_interval(int interval, double growth)
{
    auto path = write_fit("interval.txt", {});
    Run result = run("step '" + path.string() + "' --n 8 --band 2 --trim 4 --vctrl 1.25 --hold 100e-9 --lead 0.3e-9 --cycles 3 " +
                     "--held 800e6 --first-interval " + std::to_string(interval));
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + " ";
    std::istringstream lines(result.output);
    std::string header;
    std::getline(lines, header);
    int cycle;
    double first, second;
    if (!(lines >> cycle >> first >> cycle >> second))
        return "no trajectory ";
    return near("growth over the first interval, ps", (second - first) * 1e12, growth, 30);
}

std::string step_first_interval_n() { return step_first_interval(8, -25); }

std::string step_first_interval_n1() { return step_first_interval(9, 1250 - 25); }

std::string step_bad_first_interval()
{
    auto path = write_fit("bad_interval.txt", {});
    return refused_run("step '" + path.string() +
                           "' --n 8 --band 2 --trim 4 --vctrl 1.25 --hold 100e-9 --lead 1e-9 --cycles 3 --first-interval 7",
                       2);
}

// a loop fit leaves out only what step never reads, and the trajectory does not depend on the hold,
// because the model's ring starts in its steady state and the reference follows the first divider edge
std::string step_loop_fit()
{
    std::string codes = "' --n 8 --band 2 --trim 4 --vctrl 1.25 --lead 1e-9 --cycles 30";
    TestFit test;
    test.loop = true;
    Run whole = run("step '" + write_fit("step_whole.txt", {}).string() + codes + " --hold 100e-9");
    Run part = run("step '" + write_fit("step_loop.txt", test).string() + codes + " --hold 100e-9");
    Run shorter = run("step '" + write_fit("step_short.txt", {}).string() + codes + " --hold 60e-9");
    if (whole.status != 0 || part.status != 0 || shorter.status != 0)
        return "exit status " + std::to_string(whole.status) + ", " + std::to_string(part.status) + " and " +
               std::to_string(shorter.status) + " ";
    return std::string(whole.output == part.output ? "" : "loop fit differs ") +
           (whole.output == shorter.output ? "" : "shorter hold differs ");
}

std::string step_bad_hold()
{
    auto path = write_fit("bad_hold.txt", {});
    return refused_run("step '" + path.string() + "' --n 8 --band 2 --trim 4 --vctrl 1.25 --hold 0 --lead 1e-9 --cycles 3",
                       2);
}

// a whole fit with the supply run appended at the point that `lowest` gives, or at another band
struct SupplyLines {
    Complex ph0{10e-12, 5e-12};
    Complex div{10e-12, 5e-12};
    int band_shift = 0;
};

std::filesystem::path write_supplied_fit(const std::string& name, const SupplyLines& lines, LockPoint* point = nullptr)
{
    auto path = write_fit(name, {});
    std::istringstream words(run("lowest '" + path.string() + "'").output);
    LockPoint lowest;
    if (!(words >> lowest.n >> lowest.band >> lowest.trim >> lowest.vctrl))
        return path;
    if (point)
        *point = lowest;
    char vctrl[32];
    std::snprintf(vctrl, sizeof vctrl, "%.9g", lowest.vctrl);
    std::ofstream(path, std::ios::app) << "supply_point " << lowest.n << " " << lowest.band + lines.band_shift << " "
                                       << lowest.trim << " " << vctrl << "\n"
                                       << "supply_tone 5e-3 1e6\nsupply_band_sensitivity 0\n"
                                       << "supply_ph0 " << lines.ph0.real() << " " << lines.ph0.imag() << "\n"
                                       << "supply_div " << lines.div.real() << " " << lines.div.imag() << "\n";
    return path;
}

double printed(const Run& result, const std::string& name)
{
    auto at = result.output.find("\n" + name + " = ");
    return at == std::string::npos ? NAN : std::atof(result.output.c_str() + at + name.size() + 4);
}

// ph0 / (1 + G) less the divider's own delay G / (1 + G), peak to peak
std::string rows_supply_transistor()
{
    SupplyLines lines;
    lines.div = lines.ph0 + Complex(-3e-12, 2e-12);
    LockPoint point;
    Run result = run("rows '" + write_supplied_fit("rows_supply.txt", lines, &point).string() + "'");
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + " ";
    Complex gain = OpenLoop(make_fit({}), point).gain(1e6);
    double expected = 2 * std::abs((lines.ph0 - gain * (lines.div - lines.ph0)) / (1.0 + gain));
    return near("supply_jitter_transistor_ps", printed(result, "supply_jitter_transistor_ps"), expected * 1e12, 1e-3);
}

std::string rows_supply_elsewhere()
{
    SupplyLines lines;
    lines.band_shift = 1;
    return refused_run("rows '" + write_supplied_fit("rows_elsewhere.txt", lines).string() + "'", 1);
}

std::string fit_supply_band_garbled()
{
    TestFit test;
    test.added = {"supply_point 6 2.5 4 1.25", "supply_tone 5e-3 1e6", "supply_band_sensitivity 0",
                  "supply_ph0 1e-12 0", "supply_div 1e-12 0"};
    return refused(test, "supply_point must be N, band, trim and a positive vctrl");
}

std::string fit_supply_div_missing()
{
    TestFit test;
    test.added = {"supply_point 6 2 4 1.25", "supply_tone 5e-3 1e6", "supply_band_sensitivity 0",
                  "supply_ph0 1e-12 0"};
    return refused(test, "supply_div is missing");
}

std::string rows_without_supply() { return refused_run("rows '" + write_fit("rows_bare.txt", {}).string() + "'", 1); }

std::string rows_loop_fit()
{
    TestFit test;
    test.loop = true;
    return refused_run("rows '" + write_fit("rows_loop.txt", test).string() + "'", 1);
}

std::string loop_fit_controller()
{
    TestFit test;
    test.loop = true;
    Fit fit = make_fit(test);
    try {
        Loop loop(fit);
    } catch (const std::invalid_argument&) {
        return "";
    }
    return "the controller ran on a loop fit ";
}

// a whole run on the test corner prints the mismatch figures, with the sigma of the fit's sixteen pumps
std::string rows_mismatch_figures()
{
    Run result = run("rows '" + write_supplied_fit("rows_whole.txt", {}).string() + "'");
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + " ";
    auto figure = [&](const std::string& name) { return printed(result, name); };
    double sigma = figure("standing_sigma_na");
    double mismatch = figure("lock_time_mismatch_us");
    double matched = figure("lock_time_us");
    std::string miss = near("standing_sigma_na", sigma, 100 * std::sqrt(16.0 / 15), 1e-3);
    if (!(mismatch > 0 && mismatch < 12))
        miss += "lock_time_mismatch_us = " + std::to_string(mismatch) + " ";
    if (!(matched > 0 && matched < 12))
        miss += "lock_time_us = " + std::to_string(matched) + " ";
    if (result.output.find("# N 8: slowest") == std::string::npos)
        miss += "no slowest case for N 8 ";
    return miss;
}

std::string rows_missing_fit() { return refused_run("rows '" + (folder / "absent.txt").string() + "'", 1); }

std::string rows_garbled_fit()
{
    TestFit test;
    test.replaced["regulator_gain"] = "one";
    return refused_run("rows '" + write_fit("garbled.txt", test).string() + "'", 1);
}

std::string step_bad_n()
{
    auto path = write_fit("bad_n.txt", {});
    return refused_run("step '" + path.string() + "' --n 9 --band 2 --trim 4 --vctrl 1.25 --hold 100e-9 --lead 1e-9 --cycles 3",
                       2);
}

std::string step_missing_option()
{
    auto path = write_fit("missing_option.txt", {});
    return refused_run("step '" + path.string() + "' --n 8 --band 2 --trim 4 --vctrl 1.25 --hold 100e-9 --cycles 3", 2);
}

}

int main(int count, char** arguments)
{
    if (count != 2) {
        std::fprintf(stderr, "usage: model_test PROGRAM\n");
        return 2;
    }
    program = std::filesystem::absolute(arguments[1]).string();
    folder = std::filesystem::temp_directory_path() / ("model_test." + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);

    const std::vector<std::pair<std::string, std::function<std::string()>>> cases = {
        {"fit_complete", fit_complete},
        {"fit_missing_name", fit_missing_name},
        {"fit_unknown_name", fit_unknown_name},
        {"fit_not_a_number", fit_not_a_number},
        {"fit_short_list", fit_short_list},
        {"fit_short_ring_table", fit_short_ring_table},
        {"fit_given_twice", fit_given_twice},
        {"fit_charge_not_rising", fit_charge_not_rising},
        {"fit_charge_one_side", fit_charge_one_side},
        {"fit_charge_trim_code", fit_charge_trim_code},
        {"fit_old_sensitivity", fit_old_sensitivity},
        {"standing_sigma_known", standing_sigma_known},
        {"standing_sigma_orders", standing_sigma_orders},
        {"fit_standing_short", fit_standing_short},
        {"fit_standing_garbled", fit_standing_garbled},
        {"fit_loop_scope", fit_loop_scope},
        {"fit_loop_scope_with_noise", fit_loop_scope_with_noise},
        {"fit_unknown_scope", fit_unknown_scope},
        {"fit_missing_file", fit_missing_file},
        {"pump_charge_curve", pump_charge_curve},
        {"pump_charge_per_cycle", pump_charge_per_cycle},
        {"pfd_held_in_sync", pfd_held_in_sync},
        {"preset_source", preset_source},
        {"filter_source_step", filter_source_step},
        {"filter_sink_step", filter_sink_step},
        {"ring_phase_step", ring_phase_step},
        {"open_loop_hand", open_loop_hand},
        {"open_loop_double_current", open_loop_double_current},
        {"open_loop_small_signal", open_loop_small_signal},
        {"open_loop_poles", open_loop_poles},
        {"static_error_sinking", static_error_sinking},
        {"static_error_sourcing", static_error_sourcing},
        {"static_error_net_charge", static_error_net_charge},
        {"sampler_reference_leads", sampler_reference_leads},
        {"sampler_offset_beyond", sampler_offset_beyond},
        {"sampler_inside_window", sampler_inside_window},
        {"supply_tone_1mhz", supply_tone_1mhz},
        {"supply_tone_5mhz", supply_tone_5mhz},
        {"supply_delay_1mhz", supply_delay_1mhz},
        {"supply_delay_split_1mhz", supply_delay_split_1mhz},
        {"supply_band_1mhz", supply_band_1mhz},
        {"worst_first", worst_first},
        {"worst_last", worst_last},
        {"unsettled_first", unsettled_first},
        {"unsettled_last", unsettled_last},
        {"settling_late_miss", settling_late_miss},
        {"settling_early_miss", settling_early_miss},
        {"settling_missing_edge", settling_missing_edge},
        {"peak_to_peak_orders", peak_to_peak_orders},
        {"step_trajectory", step_trajectory},
        {"step_held", step_held},
        {"step_first_interval_n", step_first_interval_n},
        {"step_first_interval_n1", step_first_interval_n1},
        {"step_bad_first_interval", step_bad_first_interval},
        {"step_loop_fit", step_loop_fit},
        {"step_bad_hold", step_bad_hold},
        {"rows_loop_fit", rows_loop_fit},
        {"loop_fit_controller", loop_fit_controller},
        {"rows_mismatch_figures", rows_mismatch_figures},
        {"rows_supply_transistor", rows_supply_transistor},
        {"rows_supply_elsewhere", rows_supply_elsewhere},
        {"rows_without_supply", rows_without_supply},
        {"fit_supply_band_garbled", fit_supply_band_garbled},
        {"fit_supply_div_missing", fit_supply_div_missing},
        {"rows_missing_fit", rows_missing_fit},
        {"rows_garbled_fit", rows_garbled_fit},
        {"step_bad_n", step_bad_n},
        {"step_missing_option", step_missing_option},
    };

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
    std::filesystem::remove_all(folder);
    return failed > 0 ? 1 : 0;
}
