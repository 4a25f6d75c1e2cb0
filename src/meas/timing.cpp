// Duty and delay
#include "timing.hpp"

#include "error.hpp"
#include "number.hpp"
#include "rows.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace meas {

namespace {

// First time in a sorted list at or after t, or the list's end.
std::vector<double>::const_iterator first_from(const std::vector<double>& times, double t) {
    return std::lower_bound(times.begin(), times.end(), t);
}

}  // namespace

Duty measure_duty(const Waveform& wave, double level, Window window) {
    auto all = crossings(wave, level);
    auto rises = crossing_times(all, window, Edge::rise);
    auto falls = crossing_times(all, window, Edge::fall);

    Duty duty;
    double high_total = 0, period_total = 0;
    duty.duty_min_pct = 100;
    duty.period_min_s = std::numeric_limits<double>::infinity();
    for (size_t k = 0; k + 1 < rises.size(); ++k) {
        auto fall = first_from(falls, rises[k]);
        if (fall == falls.end() || *fall >= rises[k + 1]) continue;

        double high = *fall - rises[k];
        double period = rises[k + 1] - rises[k];
        high_total += high;
        period_total += period;
        duty.duty_min_pct = std::min(duty.duty_min_pct, 100 * high / period);
        duty.duty_max_pct = std::max(duty.duty_max_pct, 100 * high / period);
        duty.period_min_s = std::min(duty.period_min_s, period);
        duty.period_max_s = std::max(duty.period_max_s, period);
        ++duty.cycles;
    }
    if (duty.cycles == 0) throw Error(wave.name + ": no whole cycle crosses " + format_figure(level) + " in the window");

    duty.duty_pct = 100 * high_total / period_total;
    duty.period_s = period_total / duty.cycles;
    return duty;
}

PairDuty measure_pair_duty(const Waveform& ck, const Waveform& ckb, double level, Window window) {
    auto ck_all = crossings(ck, level);
    auto ckb_all = crossings(ckb, level);
    auto ck_rises = crossing_times(ck_all, window, Edge::rise);
    auto ckb_rises = crossing_times(ckb_all, Window{}, Edge::rise);

    // Split the period at the CKB rise
    PairDuty pair;
    double split_total = 0, period_total = 0;
    for (size_t k = 0; k + 1 < ck_rises.size(); ++k) {
        auto ckb_rise = first_from(ckb_rises, ck_rises[k]);
        if (ckb_rise == ckb_rises.end() || *ckb_rise >= ck_rises[k + 1]) continue;
        split_total += *ckb_rise - ck_rises[k];
        period_total += ck_rises[k + 1] - ck_rises[k];
        ++pair.cycles;
    }
    if (pair.cycles == 0)
        throw Error(ck.name + ", " + ckb.name + ": no CK cycle with a CKB rise inside it in the window");
    pair.split_pct = 100 * split_total / period_total;
    pair.period_s = period_total / pair.cycles;
    pair.ck_duty_pct = measure_duty(ck, level, window).duty_pct;

    // Pair each CK crossing with the nearest opposite CKB crossing
    auto ckb_falls = crossing_times(ckb_all, Window{}, Edge::fall);
    double skew_total = 0;
    long skew_count = 0;
    for (const Crossing& crossing : ck_all) {
        if (!window.contains(crossing.time)) continue;
        const auto& opposite = crossing.edge == Edge::rise ? ckb_falls : ckb_rises;
        auto after = first_from(opposite, crossing.time);
        double best = std::numeric_limits<double>::infinity();
        if (after != opposite.end()) best = *after - crossing.time;
        if (after != opposite.begin() && crossing.time - *(after - 1) < std::fabs(best)) best = *(after - 1) - crossing.time;
        if (std::fabs(best) < pair.period_s / 2) {
            skew_total += best;
            ++skew_count;
            if (std::fabs(best) > std::fabs(pair.skew_worst_s)) pair.skew_worst_s = best;
        }
    }
    if (skew_count == 0) throw Error(ckb.name + ": no crossing within half a period of a CK crossing");
    pair.skew_s = skew_total / skew_count;
    return pair;
}

EdgeSelect parse_edge_select(const std::string& text) {
    if (text == "rise") return EdgeSelect::rise;
    if (text == "fall") return EdgeSelect::fall;
    if (text == "both") return EdgeSelect::both;
    throw Error("--edge must be rise, fall or both, not '" + text + "'");
}

Delay measure_delay(const Waveform& a, const Waveform& b, const DelayOptions& options, Window window) {
    auto a_all = crossings(a, options.level_a);
    auto b_all = crossings(b, options.level_b);

    Delay delay;
    double total = 0;
    delay.min_s = std::numeric_limits<double>::infinity();
    delay.max_s = -std::numeric_limits<double>::infinity();
    for (Edge edge : {Edge::rise, Edge::fall}) {
        if (options.edges == EdgeSelect::rise && edge != Edge::rise) continue;
        if (options.edges == EdgeSelect::fall && edge != Edge::fall) continue;

        auto a_times = crossing_times(a_all, window, edge);
        Edge b_edge = options.invert ? (edge == Edge::rise ? Edge::fall : Edge::rise) : edge;
        auto b_times = crossing_times(b_all, Window{}, b_edge);
        for (double t : a_times) {
            auto next = first_from(b_times, t + options.min_delay);
            if (next == b_times.end()) continue;
            double d = *next - t;
            total += d;
            delay.min_s = std::min(delay.min_s, d);
            delay.max_s = std::max(delay.max_s, d);
            ++delay.edges;
        }
    }
    if (delay.edges == 0)
        throw Error(a.name + " to " + b.name + ": no crossing of A in the window is followed by one of B");
    delay.mean_s = total / delay.edges;
    return delay;
}

std::vector<CodeWindow> read_window_list(const std::string& path) {
    std::vector<CodeWindow> out;
    for_each_row(path, 3, "code t_from t_to", [&](const auto& fields, const std::string& where) {
        CodeWindow entry;
        entry.code = parse_number(fields[0], where);
        entry.window.from = parse_number(fields[1], where);
        entry.window.to = parse_number(fields[2], where);
        if (entry.window.to <= entry.window.from) throw Error(where + ": window ends before it starts");
        out.push_back(entry);
    });
    if (out.empty()) throw Error(path + ": no windows");
    return out;
}

Steps measure_steps(const Waveform& a, const Waveform& b, const DelayOptions& options,
                    const std::vector<CodeWindow>& windows) {
    Steps steps;
    for (const CodeWindow& entry : windows) {
        try {
            steps.codes.push_back({entry.code, measure_delay(a, b, options, entry.window)});
        } catch (const Error& error) {
            throw Error("code " + format_figure(entry.code) + ": " + error.what());
        }
    }

    // Order by code
    std::sort(steps.codes.begin(), steps.codes.end(),
              [](const CodeDelay& x, const CodeDelay& y) { return x.code < y.code; });
    for (size_t k = 1; k < steps.codes.size(); ++k)
        if (steps.codes[k].code == steps.codes[k - 1].code)
            throw Error("code " + format_figure(steps.codes[k].code) + " appears twice in the window list");
    if (steps.codes.size() < 2) throw Error("a step table needs at least two codes");

    // Compare adjacent codes
    steps.range_s = steps.codes.back().delay.mean_s - steps.codes.front().delay.mean_s;
    steps.step_min_s = std::numeric_limits<double>::infinity();
    for (size_t k = 1; k < steps.codes.size(); ++k) {
        double step = steps.codes[k].delay.mean_s - steps.codes[k - 1].delay.mean_s;
        steps.step_max_s = std::max(steps.step_max_s, std::fabs(step));
        steps.step_min_s = std::min(steps.step_min_s, step);
        if (step <= 0) ++steps.nonmonotonic;
    }
    return steps;
}

}  // namespace meas
