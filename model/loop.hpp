#pragma once

#include "blocks.hpp"
#include "controller.hpp"

#include <Eigen/Dense>
#include <algorithm>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <vector>

namespace comring {

// states of the linear system between events; the pump current is kept in uA and the regulator's
// rate as vddr's slope over its natural frequency, to keep the exponential well scaled
enum StateIndex { vctrl_state, c1_state, pump_state, vddr_state, rate_state, phase_state, sine_state, cosine_state,
                  one_state, state_count };

using State = Eigen::Matrix<double, state_count, 1>;
using System = Eigen::Matrix<double, state_count, state_count>;

struct CycleRecord {
    double time = 0;
    double error = 0;
    int divider_edges = 0;
    double vctrl = 0;
    Codes codes;
};

struct LoopSettings {
    bool with_controller = true;
    // ring cycles the divider adds to its first interval after sync falls; the transistor divider adds one
    // when sync falls close to a clock edge, which is the slower start, so it is the default
    int first_interval_extra = 1;
    // standing current into vctrl beside the fitted idle current, as a part's mismatch would add
    double idle_offset = 0;
    // 32-cycle counts read wrong by this many, at vmid and at vhi
    int count_error_vmid = 0;
    int count_error_vhi = 0;
};

// the loop from reference edge to reference edge, exact between events
class Loop {
public:
    Loop(const Fit& fit, LoopSettings settings = {});

    // without a controller the codes are held as given
    void hold_codes(const Codes& codes);
    void preset_state(double vctrl);
    void start_reference(double first_edge);
    // band_sensitivity: relative ring frequency a volt of the tone, past the regulator
    void start_tone(double amplitude, double frequency, double band_sensitivity = 0);
    // idle current changing at rate A/s from the given time
    void set_idle_drift(double rate, double from);

    void set_reset(bool asserted);
    bool write(int index, unsigned data);
    unsigned read(int index);

    void run_cycles(long count);
    void run_until(double time);
    void probe_every(double spacing, std::function<void(double, const State&)> probe);
    void stop_probe() { probe = nullptr; }

    double now() const { return time; }
    const State& state() const { return x; }
    double vctrl() const { return x[vctrl_state]; }
    double vddr() const;
    double ring_phase() const { return phase_base + x[phase_state]; }
    double ring_phase(const State& at) const { return phase_base + at[phase_state]; }
    double tone_voltage(const State& at) const { return tone_amplitude * at[sine_state]; }
    const Codes& codes() const { return applied; }
    const std::vector<CycleRecord>& cycles() const { return records; }
    const std::vector<double>& divider_outputs() const { return divider_times; }
    double reference_origin() const { return reference_start; }
    // cycles whose divider edge has had time to arrive
    long finished_cycles() const { return std::max(0L, next_cycle - 1); }
    double reference_period() const { return period; }
    int modulus() const { return applied.nsel + 5; }
    int counter() const;
    bool clamped() const { return clamp != 0; }
    bool reference_leads() const { return refleads; }
    bool divider_leads() const { return divleads; }

    const Fit fit;
    const Ring ring;
    const Pump pump;
    const Filter filter;
    const Regulator regulator;

private:
    enum class Event { up_rise, down_rise, pfd_reset, divider_output };

    LoopSettings settings;
    std::unique_ptr<Controller> controller;
    double period;

    double time = 0;
    State x = State::Zero();
    double phase_base = 0;
    Codes applied;

    double reference_start = 0;
    bool reference_running = false;
    long next_cycle = 0;
    std::multimap<double, Event> events;

    bool up = false;
    bool down = false;
    double overlap = 0;
    double up_time = 0;
    double down_time = 0;
    double reset_end = -1;
    bool refleads = false;
    bool divleads = false;

    bool divider_running = false;
    bool divider_released = false;
    double divider_target = 0;

    double gate_start = 0;
    long gate_start_cycle = 0;
    bool gate_presethi = false;
    int count = 0;

    int clamp = 0;
    double drift_rate = 0;
    double drift_start = 0;
    double tone_amplitude = 0;
    double tone_frequency = 0;
    Complex tone_psrr;
    double tone_band_sensitivity = 0;

    std::function<void(double, const State&)> probe;
    double probe_spacing = 0;
    double next_probe = 0;

    std::vector<CycleRecord> records;
    std::vector<double> divider_times;

    double next_reference() const { return reference_start + next_cycle * period; }
    double pump_drive() const;
    void preset_network(double& vctrl_conductance, double& c1_conductance, double& cross_conductance) const;
    System system(int clamp_mode) const;
    double unclamped_slope() const;
    void update_clamp();
    void apply(const Codes& codes);
    void advance(double until);
    bool propagate(double until);
    void take_probes(const System& matrix, double until);
    void reference_edge();
    void handle(Event event);
    void divider_edge(double crossing, const State& at);
    void sample_phase();
    CycleRecord& record(long cycle);
};

State propagate_state(const System& matrix, const State& start, double step);

}
