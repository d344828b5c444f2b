#include "analysis.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "run.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

using namespace comring;

namespace {

const std::vector<std::string> parameter_sets = {"fit_tt",           "ring_dead",        "ring_slow", "ring_short",
                                                 "ring_pinned_fast", "ring_pinned_slow", "pump_offset"};

std::map<std::string, Fit> fits;

constexpr int lock_n = 8;
constexpr double lock_limit = 50e-12;
constexpr long calibration_bound = 800;
constexpr int pinned_trim = 12;

constexpr unsigned status_locked = 1;
constexpr unsigned status_lost = 2;
constexpr unsigned status_caldone = 4;
constexpr unsigned status_calfail = 8;
constexpr unsigned status_tap = 16;
constexpr unsigned status_acquiring = 32;

int state_of(unsigned status) { return static_cast<int>(field(status, 8, 4)); }

std::string text(double value, const char* format = "%g")
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

std::string hex(unsigned value)
{
    char buffer[16];
    std::snprintf(buffer, sizeof buffer, "0x%03x", value);
    return buffer;
}

// a loop from reset, released at the returned loop's time zero, with CTRL written once the
// reset synchroniser has let go
std::unique_ptr<Loop> start(const std::string& set, int n, unsigned control = ctrl_auto | ctrl_servo,
                            LoopSettings settings = {}, const std::vector<std::pair<int, unsigned>>& first = {})
{
    auto loop = std::make_unique<Loop>(fits.at(set), settings);
    loop->start_reference(0);
    loop->set_reset(true);
    loop->run_cycles(3);
    loop->set_reset(false);
    loop->run_cycles(3);
    for (const auto& [index, data] : first)
        loop->write(index, data);
    loop->write(ctrl, ctrl_en | ctrl_start | ctrl_nsel(n) | control);
    return loop;
}

// STATUS read back to back until the state is reached or the bound passes
struct Watch {
    unsigned last = 0;
    unsigned seen = 0;
    bool reached = false;
};

Watch watch(Loop& loop, long cycles, int until_state = -1)
{
    Watch result;
    long stop = loop.finished_cycles() + cycles;
    while (loop.finished_cycles() < stop) {
        result.last = loop.read(status);
        result.seen |= result.last;
        if (state_of(result.last) == until_state) {
            result.reached = true;
            break;
        }
    }
    return result;
}

// STATUS read until the offset acquisition has ended, so that no register moves by itself
bool quiet(Loop& loop, long cycles)
{
    long stop = loop.finished_cycles() + cycles;
    while (loop.finished_cycles() < stop)
        if (!(loop.read(status) & status_acquiring))
            return true;
    return false;
}

// largest |error| over the last cycles, infinite when a cycle has no single divider edge
double recent_error(const Loop& loop, int cycles)
{
    double worst = 0;
    for (long i = loop.finished_cycles() - cycles; i < loop.finished_cycles(); ++i) {
        const auto& cycle = loop.cycles().at(i);
        if (cycle.divider_edges != 1)
            return INFINITY;
        worst = std::max(worst, std::abs(cycle.error));
    }
    return worst;
}

double mean_error(const Loop& loop, int cycles)
{
    double sum = 0;
    for (long i = loop.finished_cycles() - cycles; i < loop.finished_cycles(); ++i)
        sum += loop.cycles().at(i).error;
    return sum / cycles;
}

// codes of the cycle before the preset was last released
const CycleRecord* release_cycle(const Loop& loop)
{
    const CycleRecord* found = nullptr;
    for (long i = 1; i < loop.finished_cycles(); ++i)
        if (loop.cycles()[i - 1].codes.preset && !loop.cycles()[i].codes.preset)
            found = &loop.cycles()[i - 1];
    return found;
}

// trim = clamp(round(3.75 C_tap / (C_hi - C_mid)) - 8, 0, 31), in whole numbers
int expected_trim(int middle, int high, bool tap_high)
{
    int rise = high - middle;
    if (rise <= 0)
        return 31;
    long tap = tap_high ? high : middle;
    long quotient = (2 * 375 * tap + 100 * rise) / (2 * 100 * rise);
    return static_cast<int>(std::clamp(quotient - 8, 0L, 31L));
}

std::string lock_checks(Loop& loop, bool tap_high)
{
    std::string miss;
    Watch locked = watch(loop, calibration_bound, state_locked);
    if (!locked.reached)
        return "no LOCKED within " + std::to_string(calibration_bound) + " cycles (STATUS " +
               hex(locked.last) + ")";
    loop.run_cycles(200);
    unsigned final_status = loop.read(status);
    if (!(final_status & status_locked) || !(final_status & status_caldone) || (final_status & status_calfail))
        miss += "STATUS " + hex(final_status) + " after lock; ";
    if (locked.seen & status_lost)
        miss += "lost asserted during calibration; ";
    if (bool(final_status & status_tap) != tap_high)
        miss += std::string("search tap ") + (tap_high ? "vmid" : "vhi") + ", expected the other; ";

    const CycleRecord* release = release_cycle(loop);
    if (!release)
        miss += "no preset release seen; ";
    else if (release->codes.presethi != tap_high)
        miss += "preset released at the wrong tap; ";

    double error = recent_error(loop, 32);
    if (!(error < lock_limit))
        miss += "phase error " + text(error * 1e12) + " ps over the last 32 cycles; ";

    unsigned band = loop.read(band_register);
    unsigned trim = loop.read(trim_register);
    if (field(band, 8, 4) != static_cast<unsigned>(loop.codes().band) ||
        field(trim, 8, 5) != static_cast<unsigned>(loop.codes().trim))
        miss += "BAND or TRIM in use differs from the outputs; ";
    int middle = static_cast<int>(loop.read(count_vmid));
    int high = static_cast<int>(loop.read(count_vhi));
    int wanted = expected_trim(middle, high, tap_high);
    if (static_cast<int>(field(trim, 8, 5)) != wanted)
        miss += "trim " + std::to_string(field(trim, 8, 5)) + " from counts " + std::to_string(middle) + " and " +
                std::to_string(high) + ", expected " + std::to_string(wanted) + "; ";
    return miss;
}

// cases

std::string calibration(int n)
{
    auto loop = start("fit_tt", n);
    std::string miss = lock_checks(*loop, false);
    if (loop->modulus() != n)
        miss += "divider at " + std::to_string(loop->modulus()) + "; ";
    return miss;
}

// auto off, band and trim overridden, so that vctrl pins at the window's edge and the ring stays off target
// by the error that the parameter set was made for
std::string pinned(const std::string& set, int band, double error)
{
    auto loop = start(set, lock_n, ctrl_servo, {}, {{band_register, static_cast<unsigned>(band)},
                                                    {trim_register, static_cast<unsigned>(pinned_trim)}});
    Watch result = watch(*loop, 1500);
    std::string miss;
    if (result.seen & status_locked)
        miss += "LOCKED asserted; ";
    if (!(result.seen & status_lost) || !(result.last & status_lost))
        miss += "lost never asserted; ";
    if (!loop->clamped())
        miss += "vctrl not at the pump's compliance (" + text(loop->vctrl(), "%.4f") + " V); ";
    long edges = 0;
    for (long i = loop->finished_cycles() - 1000; i < loop->finished_cycles(); ++i)
        edges += loop->cycles()[i].divider_edges;
    if (std::abs(edges - 1000 * (1 + error)) > 3)
        miss += "the ring runs " + std::to_string(edges - 1000) + " cycles in 1000 off target; ";
    std::printf("  %s: %ld divider edges in the last 1000 reference cycles\n", set.c_str(), edges);
    return miss;
}

std::string locked_windows()
{
    auto loop = start("fit_tt", lock_n);
    Watch locked = watch(*loop, calibration_bound, state_locked);
    if (!locked.reached)
        return "no LOCKED to start from";
    loop->run_cycles(1000 * 16);
    unsigned final_status = loop->read(status);
    std::string miss;
    if (final_status & status_lost)
        miss += "lost asserted in 1000 locked windows; ";
    if (!(final_status & status_locked))
        miss += "not LOCKED at the end (STATUS " + hex(final_status) + "); ";
    return miss;
}

std::string new_n_while_locked()
{
    auto loop = start("fit_tt", lock_n);
    if (!watch(*loop, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    loop->write(ctrl, ctrl_en | ctrl_nsel(5) | ctrl_auto | ctrl_servo);
    unsigned after = loop->read(status);
    std::string miss;
    if (state_of(after) != state_start && state_of(after) != state_band)
        miss += "state " + std::to_string(state_of(after)) + " after the write, no recalibration; ";
    if (after & (status_caldone | status_locked))
        miss += "caldone or locked kept through the new N; ";
    miss += lock_checks(*loop, false);
    if (loop->modulus() != 5)
        miss += "divider at " + std::to_string(loop->modulus()) + "; ";
    return miss;
}

std::string reset_in(const std::string& set, int state, bool relock)
{
    unsigned control = ctrl_auto | ctrl_servo;
    std::vector<std::pair<int, unsigned>> first;
    if (set == "ring_pinned_fast") {
        control = ctrl_servo;
        first = {{band_register, 15}, {trim_register, pinned_trim}};
    }
    auto loop = start(set, lock_n, control, {}, first);
    if (!watch(*loop, 2000, state).reached)
        return "state " + std::to_string(state) + " never reached";

    loop->set_reset(true);
    std::string miss;
    for (int cycle = 0; cycle < 4; ++cycle) {
        const Codes& codes = loop->codes();
        if (codes.en || codes.preset || codes.presethi || !codes.sync || codes.gate || codes.band || codes.trim ||
            codes.offset || codes.nsel != 3) {
            miss += "outputs not at their reset values " + std::to_string(cycle) + " cycles into reset; ";
            break;
        }
        loop->run_cycles(1);
    }
    loop->set_reset(false);
    loop->run_cycles(3);
    unsigned after = loop->read(status);
    unsigned control_read = loop->read(ctrl);
    if (after != 0 || control_read != 0x3c)
        miss += "STATUS " + hex(after) + " and CTRL " + hex(control_read) +
                " after reset, expected 0x000 and 0x03c; ";
    if (relock) {
        loop->write(ctrl, ctrl_en | ctrl_start | ctrl_nsel(lock_n) | ctrl_auto | ctrl_servo);
        if (!watch(*loop, calibration_bound, state_locked).reached)
            miss += "no LOCKED after the reset; ";
    }
    return miss;
}

std::string calibration_fails(const std::string& set, bool tap_high)
{
    auto loop = start(set, lock_n);
    constexpr long bound = 400;
    Watch result = watch(*loop, bound, state_calfail);
    std::string miss;
    if (!result.reached)
        return "no CALFAIL within " + std::to_string(bound) + " cycles (STATUS " + hex(result.last) + ")";
    loop->run_cycles(100);
    unsigned final_status = loop->read(status);
    if (state_of(final_status) != state_calfail || !(final_status & status_calfail))
        miss += "CALFAIL not held (STATUS " + hex(final_status) + "); ";
    if (bool(final_status & status_tap) != tap_high)
        miss += std::string("search tap ") + ((final_status & status_tap) ? "vhi" : "vmid") + "; ";
    if (!loop->codes().sync)
        miss += "divider released after CALFAIL; ";
    return miss;
}

std::string second_tap()
{
    auto loop = start("ring_short", lock_n);
    return lock_checks(*loop, true);
}

// a count read one off each way moves the trim the right way and keeps the crossover inside 2 to 4 MHz
std::string trim_counts(int vmid, int vhi)
{
    auto nominal = start("fit_tt", lock_n);
    if (!watch(*nominal, calibration_bound, state_locked).reached)
        return "the nominal calibration does not lock";
    int nominal_trim = nominal->codes().trim;

    LoopSettings settings;
    settings.count_error_vmid = vmid;
    settings.count_error_vhi = vhi;
    auto loop = start("fit_tt", lock_n, ctrl_auto | ctrl_servo, settings);
    std::string miss = lock_checks(*loop, false);
    int trim = loop->codes().trim;
    bool steeper = vhi - vmid > 0;
    if (steeper ? trim > nominal_trim : trim < nominal_trim)
        miss += "trim " + std::to_string(trim) + " against " + std::to_string(nominal_trim) + " as read; ";
    double crossover = OpenLoop(loop->fit, lock_point(*loop, 32)).crossover();
    if (!(crossover >= 2e6 && crossover <= 4e6))
        miss += "crossover " + text(crossover / 1e6) + " MHz; ";
    std::printf("  counts %+d at vmid and %+d at vhi: trim %d (%d as read), crossover %.2f MHz\n", vmid, vhi, trim,
                nominal_trim, crossover / 1e6);
    return miss;
}

int signed_offset(unsigned code) { return (code & 64) ? static_cast<int>(code & 63) : -static_cast<int>(code & 63); }

// the code the servo should find: its DAC cancels the idle current and the net charge a cycle
int cancelling_code(const Loop& loop, double extra)
{
    const Fit& fit = loop.fit;
    double leak = loop.pump.idle(loop.vctrl()) + fit.pump_net_charge.at(loop.codes().trim) * fit.fref + extra;
    return static_cast<int>(std::lround(-leak / fit.pump_offset_step));
}

constexpr long servo_window = 1024;

// 30 windows of 1024 cycles, enough for the servo to seek across its whole range, then the code in use
int converge(Loop& loop)
{
    loop.run_cycles(30 * servo_window);
    return signed_offset(loop.codes().offset);
}

std::string servo_offset()
{
    auto loop = start("pump_offset", lock_n);
    if (!watch(*loop, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    double before = mean_error(*loop, 32);

    int settled = converge(*loop);
    int wanted = cancelling_code(*loop, 0);
    if (std::abs(settled - wanted) > 1)
        return "code " + std::to_string(settled) + " after 30 windows, " + std::to_string(wanted) + " cancels";

    // held for 20 windows, well inside the servo's own probing interval
    std::string miss;
    for (int window = 0; window < 20; ++window) {
        loop->run_cycles(servo_window);
        if (signed_offset(loop->codes().offset) != settled) {
            miss += "code moved from " + std::to_string(settled) + " to " +
                    std::to_string(signed_offset(loop->codes().offset)) + " while holding; ";
            break;
        }
    }
    double after = mean_error(*loop, 32);
    double step = loop->fit.pump_offset_step / loop->fit.fref / loop->pump.gain(loop->codes().trim);
    double band = std::abs(loop->fit.sampler_offset) + std::max(0.0, loop->fit.sampler_window / 2);
    if (!(std::abs(after) < step + band + 2e-12))
        miss += "static error " + text(after * 1e12) + " ps after the servo; ";
    auto final_status = loop->read(status);
    if (!(final_status & status_locked) || (final_status & status_lost))
        miss += "STATUS " + hex(final_status) + "; ";
    std::printf("  static error %.1f ps before the servo, %.1f ps after, code %d (%d cancels)\n", before * 1e12,
                after * 1e12, settled, wanted);
    return miss;
}

// after the servo has settled on the standing offset, the idle current drifts by one DAC step in 100
// windows, for longer than the servo's probing interval; the code must follow either way, and the phase
// error stay under the static error limit. A drift toward the held side shows only in a probe, so the
// code can lag by up to one probing interval.
std::string servo_drift(double sign)
{
    const Fit& fit = fits.at("pump_offset");
    constexpr int windows = 800;
    double window_time = servo_window / fit.fref;
    double rate = sign * fit.pump_offset_step / (100 * window_time);
    auto loop = start("pump_offset", lock_n);
    if (!watch(*loop, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    if (std::abs(converge(*loop) - cancelling_code(*loop, 0)) > 1)
        return "no convergence before the drift";

    double drift_start = loop->now();
    loop->set_idle_drift(rate, drift_start);
    int first = signed_offset(loop->codes().offset);
    double worst = 0;
    for (int window = 0; window < windows; ++window) {
        loop->run_cycles(servo_window);
        worst = std::max(worst, recent_error(*loop, servo_window));
    }
    int last = signed_offset(loop->codes().offset);
    int wanted = cancelling_code(*loop, rate * (loop->now() - drift_start));
    std::string miss;
    if (sign < 0 ? last < first + 2 : last > first - 2)
        miss += "code " + std::to_string(last) + " after " + std::to_string(windows) + " windows, from " +
                std::to_string(first) + ", " + std::to_string(wanted) + " cancels; ";
    if (!(worst < 100e-12))
        miss += "phase error reached " + text(worst * 1e12) + " ps; ";
    auto final_status = loop->read(status);
    if (!(final_status & status_locked) || (final_status & status_lost))
        miss += "STATUS " + hex(final_status) + "; ";
    std::printf("  drift of %+.3f nA a window: code %d to %d, %d cancels at the end, largest error %.1f ps\n",
                rate * window_time * 1e9, first, last, wanted, worst * 1e12);
    return miss;
}

// with no drift the held code leaves at most for a probe window, once in 512 hold windows, and returns
std::string servo_probe()
{
    constexpr int windows = 600;
    auto loop = start("pump_offset", lock_n);
    if (!watch(*loop, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    int settled = converge(*loop);
    loop->run_cycles(4 * servo_window);
    settled = signed_offset(loop->codes().offset);

    int away = 0;
    int changes = 0;
    int previous = settled;
    double worst = 0;
    for (int window = 0; window < windows; ++window) {
        for (int part = 0; part < 8; ++part) {
            loop->run_cycles(servo_window / 8);
            int code = signed_offset(loop->codes().offset);
            changes += code != previous;
            previous = code;
        }
        away += previous != settled;
        worst = std::max(worst, recent_error(*loop, servo_window));
    }
    std::string miss;
    if (changes > 2 || away > 1)
        miss += std::to_string(changes) + " code changes and " + std::to_string(away) + " windows away in " +
                std::to_string(windows) + " windows, at most one probe expected; ";
    if (signed_offset(loop->codes().offset) != settled)
        miss += "code " + std::to_string(signed_offset(loop->codes().offset)) + " at the end, held at " +
                std::to_string(settled) + "; ";
    if (!(worst < 100e-12))
        miss += "phase error reached " + text(worst * 1e12) + " ps; ";
    std::printf("  held at code %d: %d changes, %d windows away, largest error %.1f ps\n", settled, changes, away,
                worst * 1e12);
    return miss;
}

// a current pulse into the filter slips cycles: LOST, then LOCKED again with the lost bit kept
std::string lost_returns()
{
    auto loop = start("fit_tt", lock_n);
    if (!watch(*loop, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    loop->run_cycles(100);

    // 50 uA reached in 200 ns, then removed
    loop->set_idle_drift(50e-6 / 200e-9, loop->now());
    loop->run_until(loop->now() + 200e-9);
    loop->set_idle_drift(0, loop->now());
    long pulse_end = loop->finished_cycles();
    Watch lost = watch(*loop, 200, state_lost);
    if (!lost.reached)
        return "no LOST after the pulse (STATUS " + hex(lost.last) + ")";
    long lost_at = loop->finished_cycles();
    Watch again = watch(*loop, 400, state_locked);
    std::string miss;
    if (!again.reached)
        return "no LOCKED within 400 cycles of LOST (STATUS " + hex(again.last) + ")";
    std::printf("  LOST %ld cycles after the pulse, LOCKED again %ld cycles later\n", lost_at - pulse_end,
                loop->finished_cycles() - lost_at);
    loop->run_cycles(200);
    unsigned final_status = loop->read(status);
    if (!(final_status & status_lost))
        miss += "lost bit cleared (STATUS " + hex(final_status) + "); ";
    if (!(final_status & status_locked))
        miss += "not LOCKED at the end (STATUS " + hex(final_status) + "); ";
    double error = recent_error(*loop, 32);
    if (!(error < lock_limit))
        miss += "phase error " + text(error * 1e12) + " ps over the last 32 cycles; ";
    return miss;
}

// a code stored from an earlier lock and written to OFFSET before calibration gives a first lock as fast
// as one without the standing offset
std::string offset_restore()
{
    auto earlier = start("pump_offset", lock_n);
    if (!watch(*earlier, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    int stored = converge(*earlier);
    unsigned code = stored >= 0 ? 64u | static_cast<unsigned>(stored) : static_cast<unsigned>(-stored);

    auto loop = start("pump_offset", lock_n, ctrl_auto | ctrl_servo, {}, {{offset_register, code}});
    double release = loop->now() - 3 * loop->reference_period();
    loop->run_until(release + 6e-6);
    double settled = settling_time(*loop, release, lock_limit);
    std::string miss;
    if (!(settled >= 0 && settled <= 5e-6))
        miss += "phase error not under 50 ps within 5 us of reset (" + text(settled * 1e6) + " us); ";
    int in_use = signed_offset(field(loop->read(offset_register), 8, 7));
    if (std::abs(in_use - stored) > 1)
        miss += "code in use " + std::to_string(in_use) + ", stored " + std::to_string(stored) + "; ";
    std::printf("  stored code %d: under 50 ps %.2f us after reset\n", stored, settled * 1e6);
    return miss;
}

constexpr double mismatch_limit = 100e-12;
constexpr double mismatch_bound = 5e-6;

double standing_sigma() { return Pump(fits.at("fit_tt")).standing_sigma(); }

// time from reset to the first cycle after which the error stays under the limit to the end of the run
double from_reset(const Loop& loop, double limit)
{
    return settling_time(loop, 3 * loop.reference_period(), limit);
}

// a die with the standing offset at the given share of sigma: the acquisition ends, the code cancels
// it within two steps and the phase error stays under 100 ps from within 5 us of reset
std::string acquisition(int n, double share)
{
    LoopSettings settings;
    settings.idle_offset = share * standing_sigma();
    auto loop = start("fit_tt", n, ctrl_auto | ctrl_servo, settings);
    loop->run_until(8e-6);
    unsigned final_status = loop->read(status);
    int code = signed_offset(loop->codes().offset);
    int wanted = cancelling_code(*loop, settings.idle_offset);
    double settled = from_reset(*loop, mismatch_limit);
    std::string miss;
    if (final_status & status_acquiring)
        miss += "acquisition still running at 8 us; ";
    if (std::abs(code - wanted) > 2)
        miss += "code " + std::to_string(code) + ", " + std::to_string(wanted) + " cancels; ";
    if (!(settled >= 0 && settled <= mismatch_bound))
        miss += "under 100 ps only " + text(settled * 1e6) + " us after reset; ";
    if (!(final_status & status_locked))
        miss += "STATUS " + hex(final_status) + "; ";
    std::printf("  N %d at %+.2f sigma: code %d (%d cancels), under 100 ps %.2f us after reset\n", n, share, code,
                wanted, settled * 1e6);
    return miss;
}

// a slip during the acquisition gives LOST; the acquisition still ends on the cancelling code and the
// loop locks again
std::string lost_in_acquisition()
{
    LoopSettings settings;
    settings.idle_offset = 3 * standing_sigma();
    auto loop = start("fit_tt", lock_n, ctrl_auto | ctrl_servo, settings);
    Watch acquiring = watch(*loop, calibration_bound, state_lockwait);
    if (!acquiring.reached || !(loop->read(status) & status_acquiring))
        return "no acquisition running after release";
    loop->run_cycles(20);
    loop->set_idle_drift(50e-6 / 200e-9, loop->now());
    loop->run_until(loop->now() + 200e-9);
    loop->set_idle_drift(0, loop->now());
    Watch lost = watch(*loop, 200, state_lost);
    if (!lost.reached)
        return "no LOST after the pulse (STATUS " + hex(lost.last) + ")";
    if (!watch(*loop, 1000, state_locked).reached)
        return "no LOCKED after LOST";
    std::string miss;
    if (!quiet(*loop, calibration_bound))
        miss += "the acquisition did not end; ";
    loop->run_cycles(100);
    int code = signed_offset(loop->codes().offset);
    int wanted = cancelling_code(*loop, settings.idle_offset);
    if (std::abs(code - wanted) > 2)
        miss += "code " + std::to_string(code) + ", " + std::to_string(wanted) + " cancels; ";
    double error = recent_error(*loop, 32);
    if (!(error < mismatch_limit))
        miss += "phase error " + text(error * 1e12) + " ps over the last 32 cycles; ";
    if (!(loop->read(status) & status_lost))
        miss += "lost bit cleared; ";
    std::printf("  code %d (%d cancels) after LOST, error %.1f ps\n", code, wanted, error * 1e12);
    return miss;
}

// a new N after the acquisition recalibrates with the code kept and no new acquisition
std::string recalibration_keeps_code()
{
    LoopSettings settings;
    settings.idle_offset = -3 * standing_sigma();
    auto loop = start("fit_tt", lock_n, ctrl_auto | ctrl_servo, settings);
    if (!watch(*loop, calibration_bound, state_locked).reached || !quiet(*loop, calibration_bound))
        return "no acquired lock to start from";
    int kept = signed_offset(loop->codes().offset);
    double written = loop->now();
    loop->write(ctrl, ctrl_en | ctrl_nsel(5) | ctrl_auto | ctrl_servo);
    Watch locked = watch(*loop, calibration_bound, state_locked);
    std::string miss;
    if (!locked.reached)
        return "no LOCKED after the recalibration";
    if (locked.seen & status_acquiring)
        miss += "an acquisition ran again; ";
    loop->run_until(written + 6e-6);
    int code = signed_offset(loop->codes().offset);
    if (std::abs(code - kept) > 1)
        miss += "code " + std::to_string(code) + " after recalibration, " + std::to_string(kept) + " kept; ";
    double settled = settling_time(*loop, written, mismatch_limit);
    if (!(settled >= 0 && settled <= mismatch_bound))
        miss += "under 100 ps only " + text(settled * 1e6) + " us after the write; ";
    std::printf("  code %d kept as %d, under 100 ps %.2f us after the write\n", kept, code, settled * 1e6);
    return miss;
}

// the servo bit cleared during the acquisition, or clear until LOCKED, and then set: the acquisition
// runs from the present code and cancels the offset within 5 us of the set
std::string servo_set_late(bool cleared_during)
{
    LoopSettings settings;
    settings.idle_offset = 1.5 * standing_sigma();
    unsigned control = ctrl_auto | (cleared_during ? ctrl_servo : 0u);
    auto loop = start("fit_tt", lock_n, control, settings);
    if (cleared_during) {
        if (!watch(*loop, calibration_bound, state_lockwait).reached)
            return "no release";
        loop->run_until(loop->now() + 0.3e-6);
        loop->write(ctrl, ctrl_en | ctrl_nsel(lock_n) | ctrl_auto);
        loop->run_until(loop->now() + 0.7e-6);
    } else if (!watch(*loop, calibration_bound, state_locked).reached) {
        return "no LOCKED with the servo clear";
    }
    double set = loop->now();
    loop->write(ctrl, ctrl_en | ctrl_nsel(lock_n) | ctrl_auto | ctrl_servo);
    std::string miss;
    if (!(loop->read(status) & status_acquiring))
        miss += "no acquisition after the servo bit was set; ";
    loop->run_until(set + 6e-6);
    double settled = settling_time(*loop, set, mismatch_limit);
    if (!(settled >= 0 && settled <= mismatch_bound))
        miss += "under 100 ps only " + text(settled * 1e6) + " us after the set; ";
    int code = signed_offset(loop->codes().offset);
    int wanted = cancelling_code(*loop, settings.idle_offset);
    if (std::abs(code - wanted) > 2)
        miss += "code " + std::to_string(code) + ", " + std::to_string(wanted) + " cancels; ";
    std::printf("  servo set %s: code %d (%d cancels), under 100 ps %.2f us after the set\n",
                cleared_during ? "again during the acquisition" : "after LOCKED", code, wanted, settled * 1e6);
    return miss;
}

// a die that needs more than the DAC holds ends the acquisition at the limit, and the servo takes over
std::string beyond_range()
{
    LoopSettings settings;
    settings.idle_offset = -90 * fits.at("fit_tt").pump_offset_step;
    auto loop = start("fit_tt", lock_n, ctrl_auto | ctrl_servo, settings);
    loop->run_until(10e-6);
    unsigned final_status = loop->read(status);
    int code = signed_offset(loop->codes().offset);
    std::string miss;
    if (final_status & status_acquiring)
        miss += "acquisition still running at 10 us; ";
    if (code != 63)
        miss += "code " + std::to_string(code) + ", expected the limit 63; ";
    if (!(final_status & status_locked))
        miss += "STATUS " + hex(final_status) + "; ";
    return miss;
}

// counts 12% and 14% over the target at both taps: the first calibrates, the second ends in CALFAIL
std::string calfail_threshold()
{
    auto nominal = start("fit_tt", lock_n);
    if (!watch(*nominal, calibration_bound, state_locked).reached)
        return "the nominal calibration does not lock";
    int read = static_cast<int>(nominal->read(count_vmid));
    int target = 32 * lock_n;

    std::string miss;
    for (double share : {0.12, 0.14}) {
        LoopSettings settings;
        int error = static_cast<int>(std::lround(target * (1 + share))) - read;
        settings.count_error_vmid = error;
        settings.count_error_vhi = error;
        auto loop = start("fit_tt", lock_n, ctrl_auto | ctrl_servo, settings);
        Watch result = watch(*loop, calibration_bound);
        bool failed = result.seen & status_calfail;
        bool done = result.seen & status_caldone;
        if (share < 0.13 ? failed || !done : !failed)
            miss += "count " + std::to_string(read + error) + " against " + std::to_string(target) + ": STATUS " +
                    hex(result.last) + "; ";
    }
    return miss;
}

std::string read_only_write()
{
    auto loop = start("fit_tt", lock_n);
    if (!watch(*loop, calibration_bound, state_locked).reached)
        return "no LOCKED to start from";
    if (!quiet(*loop, calibration_bound))
        return "the offset acquisition did not end";
    auto snapshot = [&] {
        std::vector<unsigned> values;
        for (int index = 0; index < 8; ++index)
            values.push_back(loop->read(index));
        return values;
    };
    auto before = snapshot();
    Codes codes = loop->codes();
    std::string miss;
    for (int index : {status, count_vmid, count_vhi, reserved})
        if (!loop->write(index, 0xffff))
            miss += "no pslverr for a write to register " + std::to_string(index) + "; ";
    if (loop->write(band_register, 0x0f00 | field(before[band_register], 0, 4)))
        miss += "pslverr for a write to BAND; ";
    auto after = snapshot();
    if (after != before)
        miss += "a register changed; ";
    const Codes& now = loop->codes();
    if (now.band != codes.band || now.trim != codes.trim || now.nsel != codes.nsel || now.en != codes.en ||
        now.preset != codes.preset || now.sync != codes.sync)
        miss += "an output changed; ";
    return miss;
}

}

int main(int count, char** arguments)
{
    try {
        for (int i = 1; i < count; ++i) {
            std::filesystem::path path = arguments[i];
            if (!fits.emplace(path.stem().string(), read_fit(path.string())).second)
                throw std::runtime_error(path.string() + " given twice");
        }
        for (const auto& name : parameter_sets)
            if (!fits.count(name))
                throw std::runtime_error("the parameter set " + name + ".txt is not given");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "comring_logic_bench: %s\n", error.what());
        return 2;
    }

    const std::vector<std::pair<std::string, std::function<std::string()>>> cases = {
        {"calibration_n5", [] { return calibration(5); }},
        {"calibration_n6", [] { return calibration(6); }},
        {"calibration_n7", [] { return calibration(7); }},
        {"calibration_n8", [] { return calibration(8); }},
        {"pinned_fast", [] { return pinned("ring_pinned_fast", 15, 0.015); }},
        {"pinned_slow", [] { return pinned("ring_pinned_slow", 0, -0.02); }},
        {"locked_windows", locked_windows},
        {"new_n_while_locked", new_n_while_locked},
        {"reset_in_start", [] { return reset_in("fit_tt", state_start, true); }},
        {"reset_in_band", [] { return reset_in("fit_tt", state_band, true); }},
        {"reset_in_trim", [] { return reset_in("fit_tt", state_trim, true); }},
        {"reset_in_close", [] { return reset_in("fit_tt", state_close, true); }},
        {"reset_in_lockwait", [] { return reset_in("fit_tt", state_lockwait, true); }},
        {"reset_in_locked", [] { return reset_in("fit_tt", state_locked, true); }},
        {"reset_in_lost", [] { return reset_in("ring_pinned_fast", state_lost, false); }},
        {"reset_in_calfail", [] { return reset_in("ring_dead", state_calfail, false); }},
        {"dead_ring", [] { return calibration_fails("ring_dead", false); }},
        {"slow_ring", [] { return calibration_fails("ring_slow", true); }},
        {"second_tap", second_tap},
        {"trim_counts_vmid_high", [] { return trim_counts(1, -1); }},
        {"trim_counts_vmid_low", [] { return trim_counts(-1, 1); }},
        {"servo_offset", servo_offset},
        {"servo_drift_sinking", [] { return servo_drift(-1); }},
        {"servo_drift_sourcing", [] { return servo_drift(1); }},
        {"servo_probe", servo_probe},
        {"lost_returns", lost_returns},
        {"offset_restore", offset_restore},
        {"acquisition_n5_low", [] { return acquisition(5, -3); }},
        {"acquisition_n5_high", [] { return acquisition(5, 3); }},
        {"acquisition_n5_between", [] { return acquisition(5, 1.3); }},
        {"acquisition_n8_low", [] { return acquisition(8, -3); }},
        {"acquisition_n8_high", [] { return acquisition(8, 3); }},
        {"acquisition_n8_between", [] { return acquisition(8, -1.7); }},
        {"lost_in_acquisition", lost_in_acquisition},
        {"recalibration_keeps_code", recalibration_keeps_code},
        {"servo_set_during_acquisition", [] { return servo_set_late(true); }},
        {"servo_set_after_lock", [] { return servo_set_late(false); }},
        {"beyond_range", beyond_range},
        {"calfail_threshold", calfail_threshold},
        {"read_only_write", read_only_write},
    };

    int failures = 0;
    for (const auto& [name, check] : cases) {
        std::clock_t started = std::clock();
        std::string miss;
        try {
            miss = check();
        } catch (const std::exception& error) {
            miss = std::string("exception: ") + error.what();
        }
        double seconds = double(std::clock() - started) / CLOCKS_PER_SEC;
        if (miss.empty()) {
            std::printf("case %s: pass (%.1f s)\n", name.c_str(), seconds);
        } else {
            std::printf("case %s: miss, %s (%.1f s)\n", name.c_str(), miss.c_str(), seconds);
            ++failures;
        }
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    return 0;
}
