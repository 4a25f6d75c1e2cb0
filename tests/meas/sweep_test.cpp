// Code sweep tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/sweep.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>

namespace {

const double period = 166.667e-12;
const double first_edge = 100e-12;
const long codes = 64;

// Input strobe with 50 % duty and an output whose rising edge k comes delay(k)
// after input edge k, falling edges fall_shift later than half a period after.
struct Strobe {
    meas::Waveform in, out;
};

Strobe strobe(const std::function<double(long)>& delay, double fall_shift = 0,
              const std::function<bool(long)>& drop = [](long) { return false; }) {
    double stop = first_edge + (codes + 4) * period;
    std::vector<double> in_edges, out_edges;
    for (long k = 0; k < codes + 3; ++k) {
        double rise = first_edge + k * period;
        in_edges.push_back(rise);
        in_edges.push_back(rise + period / 2);
        long code = std::min(k, codes - 1);
        if (drop(k)) continue;
        out_edges.push_back(rise + delay(code));
        out_edges.push_back(rise + period / 2 + delay(code) + fall_shift);
    }
    Strobe pair;
    pair.in = check::sample("v(in)", stop, 0.5e-12, [&](double t) { return check::ramp_wave(t, in_edges, 10e-12, 0, 0.7, 0); });
    pair.out = check::sample("v(out)", stop, 0.5e-12, [&](double t) { return check::ramp_wave(t, out_edges, 15e-12, 0, 0.7, 0); });
    return pair;
}

std::vector<meas::ScheduleEntry> every_code() {
    meas::ScheduleOptions options;
    options.first = 0;
    options.last = codes - 1;
    options.period = period;
    options.first_edge = first_edge;
    return meas::make_schedule(options, {});
}

meas::SweepOptions rising() {
    meas::SweepOptions options;
    options.level_in = options.level_out = 0.35;
    options.period = period;
    return options;
}

double figure(const std::string& out, const std::string& name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, name.size() + 3, name + " = ") == 0) return std::stod(line.substr(name.size() + 3));
    return NAN;
}

}  // namespace

TEST(schedule_places_changes_between_passages) {
    meas::ScheduleOptions options;
    options.first = 10;
    options.last = 13;
    options.period = 100e-12;
    options.first_edge = 1e-9;
    options.passage = 40e-12;
    auto schedule = meas::make_schedule(options, {{10, 120e-12}, {12, 140e-12}});
    EXPECT(schedule.size() == 4);
    EXPECT(schedule[0].code == 10 && schedule[3].code == 13);
    EXPECT_NEAR(schedule[0].change, 0, 1e-18);

    // Code 11: previous passage ends at 1.12 ns, its own starts at 1.1 + 0.13 - 0.04 ns
    EXPECT_NEAR(schedule[1].change, (1.12e-9 + 1.19e-9) / 2, 1e-16);
    EXPECT_NEAR(schedule[1].edge.from, 1.1e-9 - 25e-12, 1e-16);
    EXPECT_NEAR(schedule[1].edge.to, 1.1e-9 + 25e-12, 1e-16);

    // Past the last estimate the delay is held
    EXPECT_NEAR(schedule[3].change, (1.2e-9 + 140e-12 + 1.3e-9 + 140e-12 - 40e-12) / 2, 1e-16);
}

TEST(schedule_takes_the_delay_as_passage) {
    meas::ScheduleOptions options;
    options.first = 0;
    options.last = 1;
    options.period = 100e-12;
    options.first_edge = 0.5e-9;
    options.passage_is_delay = true;
    auto schedule = meas::make_schedule(options, {{0, 30e-12}, {1, 50e-12}});
    EXPECT_NEAR(schedule[1].change, (0.53e-9 + 0.6e-9) / 2, 1e-16);

    options.hold = 4;
    options.measure = 1;
    schedule = meas::make_schedule(options, {});
    EXPECT_NEAR(schedule[1].edge.from, 0.5e-9 + 500e-12 - 25e-12, 1e-16);
    EXPECT_NEAR(schedule[1].change, (0.6e-9 + 1.0e-9) / 2, 1e-16);
}

TEST(schedule_steps_a_second_pass_on_the_other_edge) {
    meas::ScheduleOptions options;
    options.first = 0;
    options.last = 3;
    options.period = 100e-12;
    options.first_edge = 1e-9;
    options.passes = 2;
    options.pass_shift = 50e-12;
    auto schedule = meas::make_schedule(options, {});
    EXPECT(schedule.size() == 8);
    EXPECT(schedule[4].code == 0 && schedule[4].pass == 1);
    EXPECT_NEAR(schedule[4].edge.from, 1.45e-9 - 25e-12, 1e-16);
    EXPECT_NEAR(schedule[4].change, (1.3e-9 + 1.45e-9) / 2, 1e-16);
}

TEST(schedule_lets_the_falling_edge_pass_first) {
    meas::ScheduleOptions options;
    options.first = 0;
    options.last = 1;
    options.period = 100e-12;
    options.first_edge = 1e-9;
    options.passage = 20e-12;
    options.both_edges = true;
    auto schedule = meas::make_schedule(options, {{0, 30e-12}, {1, 30e-12}});
    // The falling edge of code 0 leaves at 1.08 ns, the rising edge of code 1 enters at 1.11 ns
    EXPECT_NEAR(schedule[1].change, (1.08e-9 + 1.11e-9) / 2, 1e-16);
    options.both_edges = false;
    schedule = meas::make_schedule(options, {{0, 30e-12}, {1, 30e-12}});
    EXPECT_NEAR(schedule[1].change, (1.03e-9 + 1.11e-9) / 2, 1e-16);
}

TEST(schedule_skips_codes_by_step_and_keeps_the_last) {
    meas::ScheduleOptions options;
    options.last = 511;
    options.step = 64;
    options.period = 100e-12;
    options.hold = 5;
    options.measure = 1;
    auto schedule = meas::make_schedule(options, {});
    EXPECT(schedule.size() == 9);
    EXPECT(schedule[7].code == 448 && schedule[8].code == 511);
    EXPECT_NEAR(schedule[8].edge.from, 4.1e-9 - 25e-12, 1e-16);
}

TEST(schedule_refuses_a_bad_hold) {
    meas::ScheduleOptions options;
    options.last = 3;
    options.period = 100e-12;
    options.measure = 1;
    EXPECT_ERROR(meas::make_schedule(options, {}));
    options.measure = 0;
    options.period = 0;
    EXPECT_ERROR(meas::make_schedule(options, {}));
}

TEST(sweep_reads_rising_delays_over_periods) {
    // Delays from 100 ps to 352 ps run past two periods
    auto pair = strobe([](long code) { return 100e-12 + code * 4e-12; });
    auto sweep = meas::measure_sweep(pair.in, pair.out, rising(), every_code());
    EXPECT(sweep.codes.size() == 64);
    EXPECT(sweep.lost == 0);
    EXPECT(sweep.steps == 63);
    EXPECT_NEAR(sweep.codes.front().delay, 100e-12, 0.05e-12);
    EXPECT_NEAR(sweep.codes.back().delay, 352e-12, 0.05e-12);
    EXPECT_NEAR(sweep.range, 252e-12, 0.05e-12);
    EXPECT_NEAR(sweep.step_max, 4e-12, 0.05e-12);
    EXPECT_NEAR(sweep.step_min, 4e-12, 0.05e-12);
    EXPECT(sweep.nonmonotonic == 0);
}

TEST(sweep_finds_a_back_step_and_the_largest_step_either_way) {
    // Code 20 steps back by 1.5 ps, and the largest step lies early
    auto early = strobe([](long code) {
        double delay = 100e-12 + code * 1e-12 + (code >= 5 ? 2e-12 : 0);
        return code == 20 ? delay - 2.5e-12 : delay;
    });
    auto sweep = meas::measure_sweep(early.in, early.out, rising(), every_code());
    EXPECT(sweep.nonmonotonic == 1);
    EXPECT_NEAR(sweep.step_min, -1.5e-12, 0.05e-12);
    EXPECT_NEAR(sweep.step_max, 3.5e-12, 0.05e-12);

    // The same largest step late in the sweep
    auto late = strobe([](long code) { return 100e-12 + code * 1e-12 + (code >= 60 ? 2.5e-12 : 0); });
    sweep = meas::measure_sweep(late.in, late.out, rising(), every_code());
    EXPECT(sweep.nonmonotonic == 0);
    EXPECT_NEAR(sweep.step_max, 3.5e-12, 0.05e-12);
    EXPECT_NEAR(sweep.range, 65.5e-12, 0.05e-12);
}

TEST(sweep_keeps_the_sign_of_a_falling_delay) {
    // The first delay passes a period, so the search starts 200 ps after the input
    auto pair = strobe([](long code) { return 300e-12 - code * 2e-12; });
    auto options = rising();
    options.first_min_delay = 200e-12;
    auto sweep = meas::measure_sweep(pair.in, pair.out, options, every_code());
    EXPECT_NEAR(sweep.range, -126e-12, 0.05e-12);
    EXPECT(sweep.nonmonotonic == 63);
    EXPECT_NEAR(sweep.step_min, -2e-12, 0.05e-12);
}

TEST(sweep_reads_the_falling_edge) {
    auto pair = strobe([](long code) { return 120e-12 + code * 1e-12; }, 3e-12);
    auto options = rising();
    options.edge = meas::Edge::fall;
    auto schedule = every_code();
    for (auto& entry : schedule) {
        entry.edge.from += period / 2;
        entry.edge.to += period / 2;
    }
    auto sweep = meas::measure_sweep(pair.in, pair.out, options, schedule);
    EXPECT_NEAR(sweep.codes.front().delay, 123e-12, 0.05e-12);
    EXPECT_NEAR(sweep.range, 63e-12, 0.05e-12);
}

TEST(sweep_marks_a_lost_code_and_measures_the_rest) {
    // Period 31 carries no output pulse
    auto pair = strobe([](long code) { return 150e-12 + code * 1e-12; }, 0, [](long k) { return k == 30; });
    auto sweep = meas::measure_sweep(pair.in, pair.out, rising(), every_code());
    EXPECT(sweep.lost == 1);
    EXPECT(sweep.first_lost == 30);
    EXPECT(sweep.steps == 61);
    EXPECT(std::isnan(sweep.codes[30].delay));
    EXPECT_NEAR(sweep.codes[31].delay, 181e-12, 0.05e-12);
    EXPECT_NEAR(sweep.range, 63e-12, 0.05e-12);
}

TEST(sweep_refuses_a_garbled_input) {
    auto pair = strobe([](long code) { return 150e-12 + code * 1e-12; });
    auto flat = check::sample("v(in)", pair.in.stop(), 1e-12, [](double) { return 0.0; });
    EXPECT_ERROR(meas::measure_sweep(flat, pair.out, rising(), every_code()));
    auto schedule = every_code();
    schedule.push_back(schedule.back());
    schedule.back().change += 1e-12;
    EXPECT_ERROR(meas::measure_sweep(pair.in, pair.out, rising(), schedule));
}

TEST(duty_change_spreads_fall_less_rise) {
    // Shifts of +0.2 % at code 0 and -0.4 % at code 2, then the same swapped
    std::vector<meas::TableRow> rise = {{0, 100e-12}, {1, 110e-12}, {2, 120e-12}};
    std::vector<meas::TableRow> fall = {{0, 100e-12 + 0.002 * period}, {1, 110e-12}, {2, 120e-12 - 0.004 * period}};
    auto change = meas::duty_change(rise, fall, period);
    EXPECT_NEAR(change.change_pct, 0.6, 1e-6);
    EXPECT_NEAR(change.low_pct, -0.4, 1e-6);
    EXPECT_NEAR(change.high_pct, 0.2, 1e-6);
    change = meas::duty_change(fall, rise, period);
    EXPECT_NEAR(change.change_pct, 0.6, 1e-6);
    EXPECT_NEAR(change.low_pct, -0.2, 1e-6);

    // A lost code leaves no figure, and unequal tables are refused
    fall[1].delay = NAN;
    EXPECT(std::isnan(meas::duty_change(rise, fall, period).change_pct));
    fall.pop_back();
    EXPECT_ERROR(meas::duty_change(rise, fall, period));
}

TEST(tool_sweep_writes_figures_and_a_table) {
    auto pair = strobe([](long code) { return 100e-12 + code * 3e-12; }, 1e-12);
    std::string wave = check::scratch_dir() + "/sweep.txt", schedule = check::scratch_dir() + "/sweep.schedule";
    check::write_table(wave, {pair.in, pair.out});
    std::string tool = check::bin_dir() + "/tisdq-meas", stim = check::bin_dir() + "/tisdq-stim", out;
    EXPECT(check::run(stim + " schedule --first 0 --last 63 --period 166.667p --first-edge 100p --out " + schedule +
                          " 2>/dev/null") == 0);
    std::string table = check::scratch_dir() + "/sweep.table";
    EXPECT(check::run(tool + " sweep " + wave + " 'v(in)' 'v(out)' --level 0.35 --period 166.667p --schedule " +
                          schedule + " --table " + table + " --prefix dly_ 2>/dev/null",
                      &out) == 0);
    EXPECT_NEAR(figure(out, "dly_range_ps"), 189, 0.05);
    EXPECT_NEAR(figure(out, "dly_step_max_ps"), 3, 0.05);
    EXPECT_NEAR(figure(out, "dly_nonmonotonic"), 0, 0);
    EXPECT_NEAR(figure(out, "dly_lost"), 0, 0);
    std::ifstream written(table);
    EXPECT(static_cast<bool>(written));

    // A missing column stops the tool with no figure
    out.clear();
    EXPECT(check::run(tool + " sweep " + wave + " 'v(in)' 'v(gone)' --level 0.35 --period 166.667p --schedule " +
                          schedule + " 2>/dev/null",
                      &out) == 2);
    EXPECT(out.empty());
}

TEST(tool_codes_steps_the_pins) {
    std::string schedule = check::scratch_dir() + "/codes.schedule", out;
    std::ofstream file(schedule);
    file << "# code change from to pass\n5 0 1e-10 2e-10 0\n6 3e-10 4e-10 5e-10 0\n";
    file.close();
    EXPECT(check::run(check::bin_dir() + "/tisdq-stim codes --schedule " + schedule +
                          " --pin df --width 2 --rise 20p 2>/dev/null",
                      &out) == 0);
    // Bit 0 falls and bit 1 rises at 300 ps
    EXPECT(out.find("Vdf0 df0 0 PWL(\n+ 0 {vdd} 2.9e-10 {vdd} 3.1e-10 0\n") != std::string::npos);
    EXPECT(out.find("Vdf1 df1 0 PWL(\n+ 0 0 2.9e-10 0 3.1e-10 {vdd}\n") != std::string::npos);
    EXPECT(check::run(check::bin_dir() + "/tisdq-stim codes --schedule /nonexistent --pin df --width 2 --rise 20p 2>/dev/null") == 2);
}
