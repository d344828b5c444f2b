#include "loop.hpp"

#include <unsupported/Eigen/MatrixFunctions>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace comring {

constexpr double microamp = 1e-6;

// x(t + h) = exp(M h) x(t), summed as a series on the state for short steps and by Pade otherwise;
// both are exact to rounding
State propagate_state(const System& matrix, const State& start, double step)
{
    if (step <= 0)
        return start;
    // the phase row feeds nothing back, so it is left out of the norm that sets the pieces
    Eigen::Matrix<double, one_state, one_state> dynamics = matrix.topLeftCorner<one_state, one_state>();
    dynamics.row(phase_state).setZero();
    double norm = dynamics.cwiseAbs().rowwise().sum().maxCoeff() * step;
    if (norm > 30) {
        System scaled = matrix * step;
        return scaled.exp() * start;
    }

    // pieces of norm up to 4, each summed until norm^k / k! falls under 1e-17
    int pieces = std::max(1, static_cast<int>(std::ceil(norm / 4)));
    double piece_norm = norm / pieces;
    int terms = 1;
    for (double bound = piece_norm; bound > 1e-17 && terms < 60; bound *= piece_norm / ++terms) {
    }
    System piece = matrix * (step / pieces);
    State x = start;
    for (int k = 0; k < pieces; ++k) {
        State term = x;
        State sum = x;
        for (int order = 1; order <= terms; ++order) {
            State next = piece.lazyProduct(term) / order;
            term = next;
            sum += term;
        }
        x = sum;
    }
    return x;
}

namespace {

// where the cubic through both ends' values and slopes meets the target, as Newton's first guess
double hermite_crossing(double start, double start_rate, double end, double end_rate, double target, double step)
{
    double lower = 0;
    double upper = step;
    auto value = [&](double t) {
        double u = t / step;
        return (2 * u * u * u - 3 * u * u + 1) * start + (u * u * u - 2 * u * u + u) * step * start_rate +
               (-2 * u * u * u + 3 * u * u) * end + (u * u * u - u * u) * step * end_rate;
    };
    for (int i = 0; i < 50; ++i) {
        double middle = (lower + upper) / 2;
        (value(middle) < target ? lower : upper) = middle;
    }
    return (lower + upper) / 2;
}

}

Loop::Loop(const Fit& fit, LoopSettings settings)
    : fit(fit), ring(fit), pump(fit), filter(fit), regulator(fit), settings(settings), period(1 / fit.fref)
{
    x[one_state] = 1;
    x[cosine_state] = 1;
    if (settings.with_controller && fit.scope != FitScope::whole)
        throw std::invalid_argument("the controller needs the phase sampler of a whole fit");
    if (settings.with_controller) {
        controller = std::make_unique<Controller>();
        applied = controller->codes();
    }
}

void Loop::hold_codes(const Codes& codes)
{
    if (controller)
        throw std::logic_error("codes come from the controller");
    apply(codes);
}

void Loop::preset_state(double vctrl)
{
    x[vctrl_state] = vctrl;
    x[c1_state] = vctrl;
    x[pump_state] = 0;
    x[vddr_state] = applied.en ? regulator.target(vctrl) : 0.0;
    x[rate_state] = 0;
    clamp = 0;
}

void Loop::start_reference(double first_edge)
{
    if (first_edge < time)
        throw std::logic_error("the reference cannot start in the past");
    reference_start = first_edge;
    reference_running = true;
    next_cycle = 0;
}

void Loop::start_tone(double amplitude, double frequency, double band_sensitivity)
{
    tone_amplitude = amplitude;
    tone_frequency = frequency;
    tone_band_sensitivity = band_sensitivity;
    tone_psrr = regulator.psrr(frequency);
    x[sine_state] = 0;
    x[cosine_state] = 1;
}

void Loop::set_idle_drift(double rate, double from)
{
    drift_rate = rate;
    drift_start = from;
}

double Loop::vddr() const
{
    return x[vddr_state] + tone_amplitude * (tone_psrr.real() * x[sine_state] + tone_psrr.imag() * x[cosine_state]);
}

void Loop::set_reset(bool asserted)
{
    controller->set_reset(asserted);
    apply(controller->codes());
}

bool Loop::write(int index, unsigned data)
{
    controller->request(true, index, data);
    while (controller->busy())
        run_cycles(1);
    return controller->error();
}

unsigned Loop::read(int index)
{
    controller->request(false, index, 0);
    while (controller->busy())
        run_cycles(1);
    return controller->read_data();
}

void Loop::run_cycles(long count)
{
    if (!reference_running)
        throw std::logic_error("the reference is not running");
    if (count > 0)
        advance(next_reference() + (count - 1) * period);
}

void Loop::run_until(double until) { advance(until); }

void Loop::probe_every(double spacing, std::function<void(double, const State&)> callback)
{
    probe = std::move(callback);
    probe_spacing = spacing;
    next_probe = time + spacing;
}

int Loop::counter() const
{
    if (applied.gate)
        return static_cast<int>(std::floor(ring_phase()) - std::floor(gate_start)) & 511;
    return count & 511;
}

// up alone, down alone, or both during the reset pulse
double Loop::pump_drive() const
{
    if (!applied.en)
        return 0;
    if (up && down)
        return overlap;
    if (up)
        return pump.up(applied.trim);
    if (down)
        return -pump.down(applied.trim);
    return 0;
}

// the tap node of the preset joins the ladder, the vctrl switch and the C1 switch, and is folded into
// conductances to the tap's open-circuit voltage and between vctrl and C1
void Loop::preset_network(double& vctrl_conductance, double& c1_conductance, double& cross_conductance) const
{
    int tap = applied.presethi ? 1 : 0;
    double ladder = 1 / fit.preset_ladder[tap];
    double to_vctrl = 1 / fit.preset_switch_vctrl[tap];
    double to_c1 = 1 / fit.preset_switch_c1[tap];
    double total = ladder + to_vctrl + to_c1;
    vctrl_conductance = to_vctrl * ladder / total;
    c1_conductance = to_c1 * ladder / total;
    cross_conductance = to_vctrl * to_c1 / total;
}

// C2 dvctrl/dt = ipump + iidle + idac - (vctrl - v1)/R + preset (Gv (vtap - vctrl) + Gx (v1 - vctrl))
// C1 dv1/dt = (vctrl - v1)/R + preset (Gc (vtap - v1) + Gx (vctrl - v1))
// dipump/dt = wp (idrive - ipump)
// vddr'' + 2 zeta w vddr' + w^2 vddr = w^2 (vmid + offset + gain (vctrl - vmid)), zero with en low
// dphase/dt = f0 + kv (vddr + psrr vsupply - v0), in ring cycles
System Loop::system(int clamp_mode) const
{
    System m = System::Zero();
    bool on = applied.en;
    bool presetting = on && applied.preset;
    double tap = applied.presethi ? fit.tap_vhi : fit.tap_vmid;
    double gv = 0;
    double gc = 0;
    double gx = 0;
    if (presetting)
        preset_network(gv, gc, gx);
    double r = filter.r;
    double c1 = filter.c1;
    double c2 = filter.c2;

    if (clamp_mode == 0) {
        double v0 = x[vctrl_state];
        m(vctrl_state, pump_state) = microamp / c2;
        m(vctrl_state, vctrl_state) = -1 / (r * c2);
        m(vctrl_state, c1_state) = 1 / (r * c2);
        if (on) {
            double slope = pump.idle_slope(v0);
            double idle = pump.idle(v0) + settings.idle_offset + drift_rate * (time - drift_start);
            m(vctrl_state, vctrl_state) += slope / c2;
            m(vctrl_state, one_state) += (idle - slope * v0 + pump.offset(applied.offset)) / c2;
        }
        if (presetting) {
            m(vctrl_state, vctrl_state) -= (gv + gx) / c2;
            m(vctrl_state, c1_state) += gx / c2;
            m(vctrl_state, one_state) += gv * tap / c2;
        }
    }

    m(c1_state, vctrl_state) = 1 / (r * c1);
    m(c1_state, c1_state) = -1 / (r * c1);
    if (presetting) {
        m(c1_state, c1_state) -= (gc + gx) / c1;
        m(c1_state, vctrl_state) += gx / c1;
        m(c1_state, one_state) += gc * tap / c1;
    }

    double wp = pump.pole();
    m(pump_state, pump_state) = -wp;
    m(pump_state, one_state) = wp * pump_drive() / microamp;

    double w = regulator.omega;
    m(vddr_state, rate_state) = w;
    m(rate_state, vddr_state) = -w;
    m(rate_state, rate_state) = -2 * regulator.damping * w;
    if (on) {
        m(rate_state, vctrl_state) = w * regulator.gain;
        m(rate_state, one_state) = w * regulator.target(0);
    }

    double supply = vddr();
    double f0 = on ? ring.frequency(applied.band, supply) : 0.0;
    if (f0 > 0) {
        double kv = ring.gain(applied.band, supply);
        m(phase_state, one_state) = f0 - kv * supply;
        m(phase_state, vddr_state) = kv;
        m(phase_state, sine_state) = (kv * tone_psrr.real() + f0 * tone_band_sensitivity) * tone_amplitude;
        m(phase_state, cosine_state) = kv * tone_amplitude * tone_psrr.imag();
    }

    double wt = 2 * pi * tone_frequency;
    m(sine_state, cosine_state) = wt;
    m(cosine_state, sine_state) = -wt;
    return m;
}

double Loop::unclamped_slope() const { return system(0).row(vctrl_state).dot(x); }

// the pump holds vctrl at its compliance only while it pushes outward
void Loop::update_clamp()
{
    if (!applied.en || applied.preset) {
        clamp = 0;
        return;
    }
    double slope = unclamped_slope();
    if ((clamp == 1 && slope < 0) || (clamp == -1 && slope > 0))
        clamp = 0;
    if (clamp == 0) {
        if (std::abs(x[vctrl_state] - fit.window_high) < 1e-9 && slope > 0) {
            clamp = 1;
            x[vctrl_state] = fit.window_high;
        } else if (std::abs(x[vctrl_state] - fit.window_low) < 1e-9 && slope < 0) {
            clamp = -1;
            x[vctrl_state] = fit.window_low;
        }
    }
}

void Loop::apply(const Codes& codes)
{
    Codes old = applied;
    applied = codes;

    if (codes.gate && !old.gate) {
        gate_start = ring_phase();
        gate_start_cycle = next_cycle;
        gate_presethi = codes.presethi;
    }
    if (!codes.gate && old.gate) {
        count = static_cast<int>(std::floor(ring_phase()) - std::floor(gate_start));
        if (next_cycle - gate_start_cycle > 16)
            count += gate_presethi ? settings.count_error_vhi : settings.count_error_vmid;
        count = std::max(count, 0);
    }

    // sync holds the PFD in reset as well as the divider
    if (codes.sync && !old.sync) {
        up = false;
        down = false;
    }

    // the divider gives an edge at the first ring edge after sync falls
    if (!codes.sync && old.sync) {
        divider_running = true;
        divider_target = std::floor(ring_phase()) + 1;
        divider_released = true;
    }
    if (codes.sync)
        divider_running = false;

    update_clamp();
}

void Loop::advance(double until)
{
    while (true) {
        double next = until;
        if (reference_running)
            next = std::min(next, next_reference());
        if (!events.empty())
            next = std::min(next, events.begin()->first);
        if (!propagate(next))
            continue;

        while (!events.empty() && events.begin()->first <= time) {
            Event event = events.begin()->second;
            events.erase(events.begin());
            handle(event);
        }
        if (reference_running && next_reference() <= time)
            reference_edge();
        if (time >= until)
            return;
    }
}

// moves to until, or stops early at a divider crossing or at the pump's compliance
bool Loop::propagate(double until)
{
    double step = until - time;
    if (step <= 0)
        return true;
    System m = system(clamp);
    State end = propagate_state(m, x, step);
    if (!end.allFinite())
        throw std::runtime_error("the loop's state is no longer finite at " + std::to_string(until * 1e9) + " ns");
    if (clamp != 0)
        end[vctrl_state] = x[vctrl_state];

    double target = divider_target - phase_base;
    double divider_crossing = -1;
    State at_divider = x;
    if (divider_running && x[phase_state] < target && end[phase_state] >= target) {
        double lower = 0;
        double upper = step;
        double guess = hermite_crossing(x[phase_state], m.row(phase_state).dot(x), end[phase_state],
                                        m.row(phase_state).dot(end), target, step);
        for (int i = 0; i < 60; ++i) {
            at_divider = propagate_state(m, x, guess);
            double miss = at_divider[phase_state] - target;
            (miss < 0 ? lower : upper) = guess;
            double rate = m.row(phase_state).dot(at_divider);
            if ((rate > 0 && std::abs(miss / rate) < 1e-15) || upper - lower < 1e-17)
                break;
            double next = rate > 0 ? guess - miss / rate : (lower + upper) / 2;
            guess = next > lower && next < upper ? next : (lower + upper) / 2;
        }
        divider_crossing = guess;
    }

    double clamp_crossing = -1;
    int side_crossed = 0;
    if (clamp == 0 && applied.en && !applied.preset) {
        for (int side : {1, -1}) {
            double edge = side > 0 ? fit.window_high : fit.window_low;
            double before = side * (x[vctrl_state] - edge);
            double after = side * (end[vctrl_state] - edge);
            if (!(before < 1e-9 && after > 0))
                continue;
            double lower = 0;
            double upper = step;
            for (int i = 0; i < 60 && upper - lower > 1e-16; ++i) {
                double middle = (lower + upper) / 2;
                State at = propagate_state(m, x, middle);
                (side * (at[vctrl_state] - edge) < 0 ? lower : upper) = middle;
            }
            if (clamp_crossing < 0 || upper < clamp_crossing) {
                clamp_crossing = upper;
                side_crossed = side;
            }
        }
    }

    // nothing changes at a divider crossing itself, so the step goes on unless its output or the
    // compliance comes first
    if (divider_crossing >= 0 && (clamp_crossing < 0 || divider_crossing < clamp_crossing)) {
        divider_edge(time + divider_crossing, at_divider);
        if (events.begin()->first < until)
            return false;
    }

    if (clamp_crossing < 0) {
        take_probes(m, until);
        x = end;
        time = until;
        return true;
    }

    double at = time + clamp_crossing;
    take_probes(m, at);
    x = propagate_state(m, x, clamp_crossing);
    time = at;
    clamp = side_crossed;
    x[vctrl_state] = side_crossed > 0 ? fit.window_high : fit.window_low;
    return false;
}

void Loop::take_probes(const System& matrix, double until)
{
    while (probe && next_probe <= until) {
        probe(next_probe, propagate_state(matrix, x, next_probe - time));
        next_probe += probe_spacing;
    }
}

void Loop::reference_edge()
{
    long cycle = next_cycle++;
    if (controller) {
        controller->clock_reference({counter(), refleads, divleads});
        apply(controller->codes());
    }

    CycleRecord& entry = record(cycle);
    entry.time = time;
    entry.vctrl = x[vctrl_state];
    entry.codes = applied;
    events.emplace(time + fit.pfd_delay, Event::up_rise);

    double whole = std::floor(x[phase_state]);
    phase_base += whole;
    x[phase_state] -= whole;
}

void Loop::handle(Event event)
{
    switch (event) {
    case Event::up_rise:
    case Event::down_rise: {
        // an edge that arrives during the reset pulse or while sync holds the PFD is lost
        if (time < reset_end || applied.sync)
            break;
        bool& own = event == Event::up_rise ? up : down;
        if (own)
            break;
        own = true;
        (event == Event::up_rise ? up_time : down_time) = time;
        if (up && down) {
            sample_phase();
            reset_end = time + fit.pfd_reset;

            // the reset pulse carries whatever the fitted charge of this offset holds beyond the DC
            // current of the single pulse before it
            double lead = down_time - up_time;
            int trim = applied.trim;
            double single = (lead >= 0 ? pump.up(trim) : pump.down(trim)) * lead;
            overlap = (pump.charge(trim, lead) - single) / fit.pfd_reset;
            events.emplace(reset_end, Event::pfd_reset);
        }
        break;
    }
    case Event::pfd_reset:
        up = false;
        down = false;
        break;
    case Event::divider_output: {
        if (controller)
            controller->clock_divider();
        divider_times.push_back(time);
        events.emplace(time + fit.pfd_delay, Event::down_rise);
        if (reference_running) {
            long cycle = std::lround((time - reference_start) / period);
            if (cycle >= 0) {
                CycleRecord& entry = record(cycle);
                double error = time - (reference_start + cycle * period);
                if (entry.divider_edges == 0 || std::abs(error) < std::abs(entry.error))
                    entry.error = error;
                ++entry.divider_edges;
            }
        }
        break;
    }
    }
    update_clamp();
}

// the arbiter decides which of up and dn rose first, with its fitted offset and window
void Loop::sample_phase()
{
    double lead = down_time - up_time;
    refleads = lead > fit.sampler_offset + fit.sampler_window / 2;
    divleads = lead < fit.sampler_offset - fit.sampler_window / 2;
}

void Loop::divider_edge(double crossing, const State& at)
{
    double delay = fit.divider_delay + fit.delay_supply_sensitivity_div * tone_voltage(at);
    events.emplace(crossing + delay, Event::divider_output);
    divider_target += modulus() + (divider_released ? settings.first_interval_extra : 0);
    divider_released = false;
}

CycleRecord& Loop::record(long cycle)
{
    if (static_cast<long>(records.size()) <= cycle) {
        CycleRecord blank;
        blank.error = std::numeric_limits<double>::quiet_NaN();
        records.resize(cycle + 1, blank);
    }
    return records[cycle];
}

}
