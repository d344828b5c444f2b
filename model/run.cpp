#include "run.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace comring {

double power_up(Loop& loop, int n)
{
    loop.start_reference(0);
    loop.set_reset(true);
    loop.run_cycles(3);
    loop.set_reset(false);
    double release = loop.now();

    // the controller's reset synchroniser releases two edges later
    loop.run_cycles(3);
    loop.write(ctrl, ctrl_en | ctrl_start | ctrl_nsel(n) | ctrl_auto | ctrl_servo);
    return release;
}

double settling_time(const Loop& loop, double from, double limit)
{
    return settling_time(loop.cycles(), loop.finished_cycles(), from, limit);
}

double settling_time(const std::vector<CycleRecord>& cycles, long finished, double from, double limit)
{
    double settled = -1;
    for (long i = 0; i < finished && i < static_cast<long>(cycles.size()); ++i) {
        const auto& cycle = cycles[i];
        if (cycle.time < from)
            continue;
        bool good = cycle.divider_edges == 1 && std::abs(cycle.error) < limit;
        if (!good)
            settled = -1;
        else if (settled < 0)
            settled = cycle.time;
    }
    return settled < 0 ? -1 : settled - from;
}

// lock time counts only over runs that are timed, and a run that never settles marks the summary
Summary summarize(const std::vector<RunFigures>& runs)
{
    Summary summary;
    if (runs.empty())
        throw std::logic_error("no runs to summarize");
    summary.crossover_min = summary.closed_min = summary.margin_min = 1e300;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        const auto& run = runs[i];
        if (run.crossover < runs[summary.slowest].crossover)
            summary.slowest = i;
        summary.crossover_min = std::min(summary.crossover_min, run.crossover);
        summary.crossover_max = std::max(summary.crossover_max, run.crossover);
        summary.closed_min = std::min(summary.closed_min, run.closed_bandwidth);
        summary.closed_max = std::max(summary.closed_max, run.closed_bandwidth);
        summary.margin_min = std::min(summary.margin_min, run.margin);
        if (run.timed) {
            if (run.lock_time < 0)
                summary.all_settled = false;
            summary.lock_time_max = std::max(summary.lock_time_max, run.lock_time);
        }
    }
    return summary;
}

double peak_to_peak(const std::vector<double>& values)
{
    if (values.empty())
        throw std::logic_error("no values");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

std::vector<TimeError> ph0_time_errors(Loop& loop, double record)
{
    const Fit& fit = loop.fit;
    double output = loop.modulus() * fit.fref;
    double origin = loop.reference_origin();
    std::vector<TimeError> errors;
    loop.probe_every(0.125 / fit.fref, [&](double time, const State& state) {
        double drift = loop.ring_phase(state) - output * (time - origin);
        errors.push_back({time, -drift / output + fit.delay_supply_sensitivity_ph0 * loop.tone_voltage(state)});
    });
    loop.run_until(loop.now() + record);
    loop.stop_probe();
    return errors;
}

double ph0_peak_to_peak(Loop& loop, double record)
{
    std::vector<double> values;
    for (const auto& sample : ph0_time_errors(loop, record))
        values.push_back(sample.error);
    return peak_to_peak(values);
}

LockPoint lock_point(const Loop& loop, int cycles)
{
    const auto& records = loop.cycles();
    LockPoint point;
    point.n = loop.codes().nsel + 5;
    point.band = loop.codes().band;
    point.trim = loop.codes().trim;
    double vctrl = 0;
    double error = 0;
    int used = 0;
    for (long i = loop.finished_cycles(); i-- > 0 && used < cycles;) {
        if (records[i].divider_edges != 1)
            continue;
        vctrl += records[i].vctrl;
        error += records[i].error;
        ++used;
    }
    point.vctrl = used ? vctrl / used : loop.vctrl();
    point.static_error = used ? error / used : 0;
    return point;
}

}
