// Code sweeps in one transient
#include "sweep.hpp"

#include "error.hpp"
#include "number.hpp"
#include "rows.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>

namespace meas {

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

long code_of(const std::string& text, const std::string& where) {
    double value = parse_number(text, where);
    if (value != std::floor(value) || value < 0) throw Error(where + ": a code must be a whole number, not " + text);
    return static_cast<long>(value);
}

double estimate_at(const std::vector<Estimate>& estimates, long code) {
    if (estimates.empty()) return 0;
    if (code <= estimates.front().code) return estimates.front().delay;
    if (code >= estimates.back().code) return estimates.back().delay;
    for (size_t k = 1; k < estimates.size(); ++k) {
        const Estimate& low = estimates[k - 1];
        const Estimate& high = estimates[k];
        if (code <= high.code) {
            double share = static_cast<double>(code - low.code) / static_cast<double>(high.code - low.code);
            return low.delay + share * (high.delay - low.delay);
        }
    }
    return estimates.back().delay;
}

std::string time_text(double t) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", t);
    return buffer;
}

}  // namespace

std::vector<ScheduleEntry> make_schedule(const ScheduleOptions& options, const std::vector<Estimate>& given) {
    if (!(options.period > 0)) throw Error("the period must be positive");
    if (options.last < options.first) throw Error("the last code comes before the first");
    if (options.hold < 1) throw Error("a code is held for at least one period");
    if (options.measure < 0 || options.measure >= options.hold) throw Error("the measured edge must lie in the hold");
    if (options.passage < 0) throw Error("the passage cannot be negative");
    if (options.passes < 1) throw Error("a schedule needs at least one pass");
    if (options.step < 1) throw Error("the code step must be positive");

    // Sort the estimates by code
    std::vector<Estimate> estimates = given;
    std::sort(estimates.begin(), estimates.end(), [](const Estimate& x, const Estimate& y) { return x.code < y.code; });
    for (size_t k = 1; k < estimates.size(); ++k)
        if (estimates[k].code == estimates[k - 1].code)
            throw Error("code " + std::to_string(estimates[k].code) + " has two estimates");

    // Place each change midway between two passages
    std::vector<ScheduleEntry> schedule;
    double previous_end = 0;
    std::vector<long> codes;
    for (long code = options.first; code <= options.last; code += options.step) codes.push_back(code);
    if (codes.back() != options.last) codes.push_back(options.last);
    long count = static_cast<long>(codes.size());
    for (long index = 0; index < count * options.passes; ++index) {
        long code = codes[index % count];
        long pass = index / count;
        double edge = options.first_edge + static_cast<double>(index * options.hold + options.measure) * options.period +
                      static_cast<double>(pass) * options.pass_shift;
        double delay = estimate_at(estimates, code);
        double passage = options.passage_is_delay ? delay : options.passage;

        ScheduleEntry entry;
        entry.code = code;
        entry.pass = pass;
        entry.edge.from = edge - options.period / 4;
        entry.edge.to = edge + options.period / 4;
        entry.change = index == 0 ? 0 : (previous_end + edge + delay - passage) / 2;
        if (index > 0 && !(entry.change > schedule.back().change))
            throw Error("code " + std::to_string(code) + " would change before the code ahead of it");
        schedule.push_back(entry);
        previous_end = edge + delay + (options.both_edges ? options.period / 2 : 0);
    }
    return schedule;
}

std::vector<ScheduleEntry> read_schedule(const std::string& path) {
    std::vector<ScheduleEntry> schedule;
    for_each_row(path, 5, "code change edge_from edge_to pass", [&](const auto& fields, const std::string& where) {
        ScheduleEntry entry;
        entry.code = code_of(fields[0], where);
        entry.change = parse_number(fields[1], where);
        entry.edge.from = parse_number(fields[2], where);
        entry.edge.to = parse_number(fields[3], where);
        entry.pass = parse_integer(fields[4], where);
        if (!(entry.edge.to > entry.edge.from)) throw Error(where + ": edge window ends before it starts");
        if (!schedule.empty() && !(entry.change > schedule.back().change))
            throw Error(where + ": changes must come in time order");
        schedule.push_back(entry);
    });
    if (schedule.empty()) throw Error(path + ": no codes");
    return schedule;
}

void write_schedule(const std::string& path, const std::vector<ScheduleEntry>& schedule) {
    std::ofstream file(path);
    if (!file) throw Error(path + ": cannot write");
    file << "# code change_s edge_from_s edge_to_s pass\n";
    for (const ScheduleEntry& entry : schedule)
        file << entry.code << " " << time_text(entry.change) << " " << time_text(entry.edge.from) << " "
             << time_text(entry.edge.to) << " " << entry.pass << "\n";
    if (!file) throw Error(path + ": write failed");
}

std::vector<Estimate> read_estimates(const std::string& path) {
    std::vector<Estimate> estimates;
    for (const TableRow& row : read_sweep_table(path)) {
        if (std::isnan(row.delay)) throw Error(path + ": code " + std::to_string(row.code) + " has no delay to estimate from");
        estimates.push_back({row.code, row.delay});
    }
    return estimates;
}

Sweep measure_sweep(const Waveform& in, const Waveform& out, const SweepOptions& options,
                    const std::vector<ScheduleEntry>& schedule) {
    if (!(options.period > 0)) throw Error("the period must be positive");
    if (schedule.empty()) throw Error("no codes to measure");
    auto in_crossings = crossings(in, options.level_in);
    auto out_crossings = crossings(out, options.level_out);
    auto out_times = crossing_times(out_crossings, Window{}, options.edge);

    // Follow the delay from code to code in time order
    Sweep sweep;
    bool tracking = false;
    double previous = 0;
    for (const ScheduleEntry& entry : schedule) {
        auto inputs = crossing_times(in_crossings, entry.edge, options.edge);
        if (inputs.size() != 1)
            throw Error(in.name + ": " + std::to_string(inputs.size()) + " input edges for code " +
                        std::to_string(entry.code) + " where one was expected");

        CodeResult result;
        result.code = entry.code;
        result.input = inputs[0];
        Window search = tracking ? Window{result.input + previous - options.period / 2,
                                          result.input + previous + options.period / 2}
                                 : Window{result.input + options.first_min_delay,
                                          result.input + options.first_min_delay + options.period};
        std::vector<double> found;
        for (double t : out_times)
            if (t >= search.from && t < search.to) found.push_back(t);

        if (found.empty()) {
            result.lost = true;
            result.reason = "no output edge";
        } else if (tracking && found.size() > 1) {
            result.lost = true;
            result.reason = "more than one output edge";
        } else {
            result.delay = found.front() - result.input;
            previous = result.delay;
            tracking = true;
        }
        if (result.lost) result.delay = not_a_number;
        sweep.codes.push_back(result);
    }

    // Order by code
    std::sort(sweep.codes.begin(), sweep.codes.end(),
              [](const CodeResult& x, const CodeResult& y) { return x.code < y.code; });
    for (size_t k = 1; k < sweep.codes.size(); ++k)
        if (sweep.codes[k].code == sweep.codes[k - 1].code)
            throw Error("code " + std::to_string(sweep.codes[k].code) + " appears twice in the schedule");

    // Count the lost codes
    for (const CodeResult& result : sweep.codes)
        if (result.lost) {
            if (sweep.lost == 0) sweep.first_lost = result.code;
            ++sweep.lost;
        }

    // Compare adjacent codes
    const CodeResult& low = sweep.codes.front();
    const CodeResult& high = sweep.codes.back();
    sweep.range = low.lost || high.lost || sweep.codes.size() < 2 ? not_a_number : high.delay - low.delay;
    sweep.step_min = std::numeric_limits<double>::infinity();
    for (size_t k = 1; k < sweep.codes.size(); ++k) {
        const CodeResult& before = sweep.codes[k - 1];
        const CodeResult& after = sweep.codes[k];
        if (after.code != before.code + 1 || before.lost || after.lost) continue;
        double step = after.delay - before.delay;
        ++sweep.steps;
        sweep.step_max = std::max(sweep.step_max, std::fabs(step));
        sweep.step_min = std::min(sweep.step_min, step);
        if (step <= 0) ++sweep.nonmonotonic;
    }
    if (sweep.steps == 0) sweep.step_max = sweep.step_min = not_a_number;
    return sweep;
}

void write_sweep_table(const std::string& path, const Sweep& sweep) {
    std::ofstream file(path);
    if (!file) throw Error(path + ": cannot write");
    file << "# code delay_ps input_ps lost\n";
    for (const CodeResult& result : sweep.codes)
        file << result.code << " " << (result.lost ? std::string("nan") : format_figure(result.delay * 1e12)) << " "
             << format_figure(result.input * 1e12) << " " << (result.lost ? 1 : 0) << "\n";
    if (!file) throw Error(path + ": write failed");
}

std::vector<TableRow> read_sweep_table(const std::string& path) {
    std::vector<TableRow> rows;
    for_each_row(path, 4, "code delay_ps input_ps lost", [&](const auto& fields, const std::string& where) {
        TableRow row;
        row.code = code_of(fields[0], where);
        bool lost = parse_integer(fields[3], where) != 0;
        row.delay = lost ? not_a_number : parse_number(fields[1], where) * 1e-12;
        if (lost && fields[1] != "nan") throw Error(where + ": a lost code carries nan");
        rows.push_back(row);
    });
    if (rows.empty()) throw Error(path + ": no codes");
    return rows;
}

DutyChange duty_change(const std::vector<TableRow>& rise, const std::vector<TableRow>& fall, double period) {
    if (!(period > 0)) throw Error("the period must be positive");
    std::map<long, double> rises, falls;
    for (const TableRow& row : rise)
        if (!rises.emplace(row.code, row.delay).second) throw Error("code " + std::to_string(row.code) + " twice in the rise table");
    for (const TableRow& row : fall)
        if (!falls.emplace(row.code, row.delay).second) throw Error("code " + std::to_string(row.code) + " twice in the fall table");
    if (rises.size() != falls.size()) throw Error("the rise and fall tables hold different codes");

    // Spread of the duty shift over the codes
    DutyChange change;
    change.low_pct = std::numeric_limits<double>::infinity();
    change.high_pct = -std::numeric_limits<double>::infinity();
    for (const auto& [code, rise_delay] : rises) {
        auto match = falls.find(code);
        if (match == falls.end()) throw Error("code " + std::to_string(code) + " has no falling-edge delay");
        ++change.codes;
        if (std::isnan(rise_delay) || std::isnan(match->second)) {
            ++change.lost;
            continue;
        }
        double shift = (match->second - rise_delay) / period * 100;
        change.low_pct = std::min(change.low_pct, shift);
        change.high_pct = std::max(change.high_pct, shift);
    }
    if (change.lost > 0 || change.codes == 0) {
        change.change_pct = not_a_number;
        if (change.lost == change.codes) change.low_pct = change.high_pct = not_a_number;
    } else {
        change.change_pct = change.high_pct - change.low_pct;
    }
    return change;
}

}  // namespace meas
