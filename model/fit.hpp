#pragma once

#include <complex>
#include <istream>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace comring {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 16;
constexpr int trim_count = 32;

// a loop fit holds only what a run without the controller reads: no phase sampler and no noise
enum class FitScope { whole, loop };

// the supply bench's transistor run at the lock point of the lowest crossover; phasors are of the edge
// time against the tone A sin(w t), as re sin + im cos
struct SupplyRun {
    int n = 0;
    int band = 0;
    int trim = 0;
    double vctrl = 0;
    double amplitude = 0;
    double frequency = 0;
    // relative ring frequency a volt on the supply of the band and control bits, vddr held
    double band_sensitivity = 0;
    std::complex<double> ph0;
    std::complex<double> div;
};

// parameters of one corner, in SI units, as the model bench's fit writes them
struct Fit {
    FitScope scope = FitScope::whole;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double fref = 0;

    double window_low = 0;
    double tap_vmid = 0;
    double tap_vhi = 0;
    double window_high = 0;

    std::vector<double> ring_vddr;
    std::vector<std::vector<double>> ring_frequency;
    std::vector<std::vector<double>> ring_current;

    std::vector<double> pump_up;
    std::vector<double> pump_down;
    std::vector<double> pump_net_charge;
    std::vector<double> pump_charge_offset;
    std::vector<int> pump_charge_trim;
    std::vector<std::vector<double>> pump_charge;
    std::vector<double> pump_idle_vctrl;
    std::vector<double> pump_idle;
    double pump_offset_step = 0;
    double pump_pole = 0;
    std::vector<double> pump_noise_frequency;
    std::vector<double> pump_noise;
    std::vector<double> pump_noise_idle;
    // idle current into vctrl of pumps with their own mismatch, at tap_vmid
    std::vector<double> pump_standing;

    double pfd_reset = 0;
    double pfd_delay = 0;
    double sampler_offset = 0;
    // width of the band around the offset in which neither output is set, negative where both are
    double sampler_window = 0;

    double filter_r = 0;
    double filter_c1 = 0;
    double filter_c2 = 0;

    // index 0 at vmid, 1 at vhi
    std::vector<double> preset_ladder;
    std::vector<double> preset_switch_vctrl;
    std::vector<double> preset_switch_c1;

    double regulator_gain = 0;
    double regulator_offset = 0;
    double regulator_bandwidth = 0;
    double regulator_damping = 0;
    std::vector<double> regulator_psrr_frequency;
    std::vector<double> regulator_psrr_magnitude;
    std::vector<double> regulator_psrr_phase;
    std::vector<double> regulator_noise_frequency;
    std::vector<double> regulator_noise;

    std::vector<double> ring_noise_frequency;
    std::vector<double> ring_noise;

    double divider_delay = 0;
    double delay_supply_sensitivity_ph0 = 0;
    double delay_supply_sensitivity_div = 0;

    std::optional<SupplyRun> supply;
};

Fit parse_fit(std::istream& input, const std::string& source);
Fit read_fit(const std::string& path);

}
