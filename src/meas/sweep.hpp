// Code sweeps in one transient
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

// One code of a sweep: when its pins change, and the window that holds the
// block input edge measured for it.
struct ScheduleEntry {
    long code = 0;
    double change = 0;
    Window edge;
    long pass = 0;
};

// A delay estimate at one code, for placing the code changes between edges.
struct Estimate {
    long code = 0;
    double delay = 0;
};

struct ScheduleOptions {
    long first = 0;
    long last = 0;
    long step = 1;           // codes first, first + step, ... and last
    double period = 0;
    double first_edge = 0;   // input edge measured for the first code
    long hold = 1;           // periods a code
    long measure = 0;        // which edge of a hold is measured, from 0
    double passage = 0;      // time an edge spends where the code acts, before it leaves
    bool passage_is_delay = false;  // the code acts on the whole path (a passage of the delay)
    bool both_edges = false; // the falling edge of a measured period must pass under its code too
    long passes = 1;         // the codes are stepped through this many times
    double pass_shift = 0;   // each pass measures edges this much later in the period
};

// Codes first to last, hold periods each, in one or more passes. A code changes midway between the
// passage of the previous measured edge and that of its own, from the delay
// estimates (linear between estimate codes, held flat outside them).
std::vector<ScheduleEntry> make_schedule(const ScheduleOptions& options, const std::vector<Estimate>& estimates);

std::vector<ScheduleEntry> read_schedule(const std::string& path);
void write_schedule(const std::string& path, const std::vector<ScheduleEntry>& schedule);
std::vector<Estimate> read_estimates(const std::string& path);

struct SweepOptions {
    double level_in = 0;
    double level_out = 0;
    Edge edge = Edge::rise;
    double period = 0;
    double first_min_delay = 0;  // the first code's output edge comes at least this late
};

struct CodeResult {
    long code = 0;
    double input = 0;
    double delay = 0;
    bool lost = false;
    std::string reason;
};

struct Sweep {
    std::vector<CodeResult> codes;  // sorted by code
    long lost = 0;
    long first_lost = -1;
    long steps = 0;                 // adjacent pairs with both codes measured
    double range = 0;               // last code minus first code, NaN if either is lost
    double step_max = 0;            // largest step magnitude over the measured pairs
    double step_min = 0;            // smallest signed step over the measured pairs
    long nonmonotonic = 0;          // measured pairs whose delay does not increase
};

// Delay of every code from its input edge to the output edge it causes. The
// first code's edge is the first output crossing after first_min_delay, and
// each later code's is the one nearest the previous delay, so a delay may run
// to several periods. A code whose output has no crossing, or more than one of
// a direction, within half a period of that prediction is lost.
Sweep measure_sweep(const Waveform& in, const Waveform& out, const SweepOptions& options,
                    const std::vector<ScheduleEntry>& schedule);

void write_sweep_table(const std::string& path, const Sweep& sweep);

struct TableRow {
    long code = 0;
    double delay = 0;  // NaN when lost
};

std::vector<TableRow> read_sweep_table(const std::string& path);

struct DutyChange {
    double change_pct = 0;  // spread of (fall delay - rise delay) over the codes, in % of the period
    double low_pct = 0;
    double high_pct = 0;
    long codes = 0;
    long lost = 0;
};

// Duty change over the code from rising-edge and falling-edge delay tables
// of the same codes. Any lost code makes the change NaN.
DutyChange duty_change(const std::vector<TableRow>& rise, const std::vector<TableRow>& fall, double period);

}  // namespace meas
