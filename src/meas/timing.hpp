// Duty and delay
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

struct Duty {
    double duty_pct = 0;      // total high time over total period
    double duty_min_pct = 0;  // worst single cycles
    double duty_max_pct = 0;
    double period_s = 0;
    double period_min_s = 0;
    double period_max_s = 0;
    long cycles = 0;
};

// Whole cycles only, from one rising crossing to the next, both inside the window.
Duty measure_duty(const Waveform& wave, double level, Window window);

struct PairDuty {
    double split_pct = 0;   // CK rise to the next CKB rise, over the CK period
    double ck_duty_pct = 0;
    double skew_s = 0;      // CKB crossing minus the opposite CK crossing
    double skew_worst_s = 0;  // the pair's skew of largest magnitude, signed
    double period_s = 0;
    long cycles = 0;
};

PairDuty measure_pair_duty(const Waveform& ck, const Waveform& ckb, double level, Window window);

enum class EdgeSelect { rise, fall, both };

EdgeSelect parse_edge_select(const std::string& text);

struct DelayOptions {
    double level_a = 0;
    double level_b = 0;
    EdgeSelect edges = EdgeSelect::both;
    double min_delay = 0;  // skip B crossings earlier than this after the A crossing
    bool invert = false;   // B crosses the other way, for an inverting path
};

struct Delay {
    double mean_s = 0;
    double min_s = 0;
    double max_s = 0;
    long edges = 0;
};

// From every A crossing in the window to the next B crossing of the same
// direction (the opposite one when inverted). The edge choice applies to A.
Delay measure_delay(const Waveform& a, const Waveform& b, const DelayOptions& options, Window window);

struct CodeWindow {
    double code;
    Window window;
};

struct CodeDelay {
    double code;
    Delay delay;
};

struct Steps {
    std::vector<CodeDelay> codes;  // sorted by code
    double range_s = 0;            // last code minus first code
    double step_max_s = 0;         // largest step magnitude between adjacent codes
    double step_min_s = 0;         // smallest signed step, negative when the delay falls
    long nonmonotonic = 0;         // adjacent codes whose delay does not increase
};

std::vector<CodeWindow> read_window_list(const std::string& path);

Steps measure_steps(const Waveform& a, const Waveform& b, const DelayOptions& options,
                    const std::vector<CodeWindow>& windows);

}  // namespace meas
