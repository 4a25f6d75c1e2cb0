// Slice model parameters
#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace model {

constexpr int lanes = 8;

// Every figure the behavioural slice uses. The defaults are nominal assumptions, not
// measurements; a key=value file overrides any of them.
struct Parameters {
    // clocks
    double period_ps = 166.667;
    double controller_period_ps = 1333.333;
    double vdd = 0.70;

    // read timing from the command to the static preamble at rxdqs
    double round_trip_ps = 5583.0;

    // strobe
    bool strobe_present = true;
    double strobe_duty_pct = 50.0;
    double channel_duty_gain = 1.5;
    double path_duty_pct = 1.0;
    double chatter_low_min_ps = 100.0;
    double chatter_low_max_ps = 600.0;
    double chatter_high_min_ps = 20.0;
    double chatter_high_max_ps = 90.0;
    unsigned chatter_seed = 7;

    // gate
    double gate_delay_ps = 139.0;
    double gate_step_ps = 59.5;
    double gate_run_fall_ps = 45.0;

    // strobe codes
    double dcc_step_pct = 0.35;
    int dcc_neutral = 64;
    double dly_step_ps = 0.30;
    double dsk_step_ps = 0.83;

    // measured delay tables (code, ps) of the rising and falling CK edge; empty ones fall back to
    // the steps above
    using Table = std::vector<std::pair<double, double>>;
    Table dsk_rise_table, dsk_fall_table, dly_rise_table, dly_fall_table;

    // duty (%) that the strobe path from rxdqs to the CK pins adds at a dcc code; when given it
    // replaces dcc_step_pct, dcc_neutral and path_duty_pct
    Table dcc_duty_table;

    // timing origin: rxdqs to a CK rise at dly 0 and dsk 0, and DQ from the DRAM edge to the sampler input
    double strobe_delay_ps = 275.0;
    double dq_delay_ps = 300.0;

    // DQ at the sampler input: half swing, first-order edge and peak data jitter
    double dq_swing_mv = 250.0;
    double dq_tau_ps = 30.0;
    double dq_jitter_ps = 8.0;
    unsigned jitter_seed = 3;
    std::array<double, lanes> skew_ps{};

    // samplers: offsets drawn from the seed unless given, trim code 32 adds nothing
    double offset_sigma_mv = 15.0;
    unsigned offset_seed = 1;
    std::array<double, lanes> offset_even_mv{};
    std::array<double, lanes> offset_odd_mv{};
    double trim_step_mv = 2.6;
    double sampler_offset_mv = 0.0;  // systematic, part of every offset above

    // link model: the sampler takes its input this long after its clock edge
    double aperture_ps = 0.0;

    // link model: random jitter on every data and strobe edge, and noise at every sampler
    // decision, drawn from random_seed
    double data_jitter_rms_ps = 0.5;
    double strobe_jitter_rms_ps = 0.5;
    double sampler_noise_rms_mv = 1.0;
    unsigned random_seed = 11;

    // duty detector on lane 0
    double detector_tau_ps = 2000.0;
    double detector_offset_mv = 0.0;

    // demux
    double wclk_delay_ps = 42.0;

    double ui_ps() const { return period_ps / 2; }

    // delay of a code from code 0, from its table when there is one
    double dsk_delay_ps(int code, bool rising) const;
    double dly_delay_ps(int code, bool rising) const;

    // duty added between rxdqs and the CK pins at a dcc code, in %
    double path_duty_at(int dcc) const;
};

// Linear interpolation in a table sorted by code, held flat beyond its ends.
double interpolate(const Parameters::Table& table, double code);

// Nominal parameters with the offsets drawn from offset_seed.
Parameters nominal();

// Nominal parameters overridden by a key=value file (# starts a comment). Lists take eight
// numbers. An unknown key, a garbled value or a missing file throws meas::Error.
Parameters read_parameters(const std::string& path);

// The comment after each key of a key=value file, naming where its value comes from. Keys
// without a comment map to an empty text.
std::map<std::string, std::string> read_parameter_notes(const std::string& path);

// Apply one key and value to the parameters.
void set_parameter(Parameters& parameters, const std::string& key, const std::string& value);

// Draw the sampler offsets again from offset_seed and offset_sigma_mv.
void draw_offsets(Parameters& parameters);

}  // namespace model
