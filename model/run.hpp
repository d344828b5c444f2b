#pragma once

#include "analysis.hpp"
#include "loop.hpp"

#include <vector>

namespace comring {

constexpr unsigned ctrl_en = 1;
constexpr unsigned ctrl_start = 2;
constexpr unsigned ctrl_auto = 16;
constexpr unsigned ctrl_servo = 32;

inline unsigned ctrl_nsel(int n) { return static_cast<unsigned>(n - 5) << 2; }
inline unsigned field(unsigned value, int low, int width) { return (value >> low) & ((1u << width) - 1); }

// reset held for three reference cycles, then released at time zero of the returned run
double power_up(Loop& loop, int n);

// time after which |error| stays under the limit to the end of the records, negative if it never settles
double settling_time(const std::vector<CycleRecord>& cycles, long finished, double from, double limit);
double settling_time(const Loop& loop, double from, double limit);

// figures of one calibrated loop, and the worst of them
struct RunFigures {
    double crossover = 0;
    double closed_bandwidth = 0;
    double margin = 0;
    double lock_time = 0;
    bool timed = false;
};

struct Summary {
    double crossover_min = 0;
    double crossover_max = 0;
    double closed_min = 0;
    double closed_max = 0;
    double margin_min = 0;
    double lock_time_max = 0;
    bool all_settled = true;
    std::size_t slowest = 0;
};

Summary summarize(const std::vector<RunFigures>& runs);
double peak_to_peak(const std::vector<double>& values);

// time error of ph0 against an ideal N x fref clock, with the delay modulation of its restorer and
// buffers, sampled eight times a reference cycle over the next record
struct TimeError {
    double time;
    double error;
};

std::vector<TimeError> ph0_time_errors(Loop& loop, double record);
double ph0_peak_to_peak(Loop& loop, double record);

// band, trim, vctrl and static error averaged over the last cycles
LockPoint lock_point(const Loop& loop, int cycles);

}
