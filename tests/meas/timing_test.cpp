// Duty and delay tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/timing.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace {

const double period = 166.667e-12;
const double step = 0.5e-12;

// Square wave with 10 ps ramps, the given duty and an offset.
meas::Waveform square(const std::string& name, double duty, double offset, double stop = 3e-9) {
    std::vector<double> edges;
    for (double t = 20e-12 + offset; t < stop; t += period) {
        edges.push_back(t);
        edges.push_back(t + duty * period);
    }
    return check::sample(name, stop, step, [&](double t) { return check::ramp_wave(t, edges, 10e-12, 0, 0.7, 0); });
}

}  // namespace

TEST(duty_reads_the_high_time) {
    auto wave = square("ck", 0.40, 0);
    auto duty = meas::measure_duty(wave, 0.35, meas::Window{});
    EXPECT_NEAR(duty.duty_pct, 40.0, 0.01);
    EXPECT_NEAR(duty.duty_min_pct, 40.0, 0.01);
    EXPECT_NEAR(duty.duty_max_pct, 40.0, 0.01);
    EXPECT_NEAR(duty.period_s, period, 0.01e-12);

    auto wide = square("ck", 0.60, 0);
    EXPECT_NEAR(meas::measure_duty(wide, 0.35, meas::Window{}).duty_pct, 60.0, 0.01);
}

TEST(duty_counts_whole_cycles_in_the_window) {
    auto wave = square("ck", 0.40, 0);
    meas::Window window{0.5e-9, 1.33e-9};
    auto duty = meas::measure_duty(wave, 0.35, window);
    EXPECT_NEAR(duty.duty_pct, 40.0, 0.01);
    EXPECT(duty.cycles == 4);
}

TEST(duty_refuses_a_flat_signal) {
    auto flat = check::sample("flat", 1e-9, step, [](double) { return 0.7; });
    EXPECT_ERROR(meas::measure_duty(flat, 0.35, meas::Window{}));
}

TEST(duty2_splits_at_the_complement_rise) {
    auto ck = square("ck", 0.40, 0);
    auto ckb = check::sample("ckb", 3e-9, step, [&](double t) { return 0.7 - ck.at(t); });
    auto pair = meas::measure_pair_duty(ck, ckb, 0.35, meas::Window{});
    EXPECT_NEAR(pair.split_pct, 40.0, 0.01);
    EXPECT_NEAR(pair.ck_duty_pct, 40.0, 0.01);
    EXPECT_NEAR(pair.skew_s, 0.0, 0.01e-12);

    // Delay the complement by 5 ps
    auto late = check::sample("ckb", 3e-9, step, [&](double t) { return 0.7 - ck.at(t - 5e-12); });
    pair = meas::measure_pair_duty(ck, late, 0.35, meas::Window{});
    EXPECT_NEAR(pair.split_pct, 40.0 + 100 * 5e-12 / period, 0.01);
    EXPECT_NEAR(pair.ck_duty_pct, 40.0, 0.01);
    EXPECT_NEAR(pair.skew_s, 5e-12, 0.01e-12);

    // Move it 5 ps early
    auto early = check::sample("ckb", 3e-9, step, [&](double t) { return 0.7 - ck.at(t + 5e-12); });
    pair = meas::measure_pair_duty(ck, early, 0.35, meas::Window{0.1e-9, 3e-9});
    EXPECT_NEAR(pair.split_pct, 40.0 - 100 * 5e-12 / period, 0.01);
    EXPECT_NEAR(pair.skew_s, -5e-12, 0.01e-12);
}

TEST(duty2_keeps_the_worst_skew) {
    auto ck = square("ck", 0.50, 0);

    // Move one CKB rise 3 ps late and leave the other edges matched
    std::vector<double> edges;
    for (double t = 20e-12; t < 3e-9; t += period) {
        edges.push_back(t);
        edges.push_back(t + period / 2 + (std::fabs(t - (20e-12 + 8 * period)) < 1e-15 ? 3e-12 : 0));
    }
    auto ckb = check::sample("ckb", 3e-9, step, [&](double t) { return check::ramp_wave(t, edges, 10e-12, 0, 0.7, 1); });
    auto pair = meas::measure_pair_duty(ck, ckb, 0.35, meas::Window{});
    EXPECT_NEAR(pair.skew_worst_s, 3e-12, 0.01e-12);
    EXPECT(std::fabs(pair.skew_s) < 0.2e-12);
}

TEST(duty2_sees_a_complement_of_its_own_duty) {
    auto ck = square("ck", 0.50, 0);
    auto ckb = square("ckb", 0.45, period / 2);
    auto pair = meas::measure_pair_duty(ck, ckb, 0.35, meas::Window{});
    EXPECT_NEAR(pair.split_pct, 50.0, 0.01);
    EXPECT_NEAR(pair.ck_duty_pct, 50.0, 0.01);
}

TEST(delay_of_a_delayed_copy) {
    auto a = square("a", 0.5, 0);
    auto b = check::sample("b", 3e-9, step, [&](double t) { return a.at(t - 12.5e-12); });
    meas::DelayOptions options;
    options.level_a = options.level_b = 0.35;
    auto delay = meas::measure_delay(a, b, options, meas::Window{});
    EXPECT_NEAR(delay.mean_s, 12.5e-12, 0.01e-12);
    EXPECT_NEAR(delay.min_s, 12.5e-12, 0.01e-12);
    EXPECT_NEAR(delay.max_s, 12.5e-12, 0.01e-12);

    // Swap the roles: the next crossing of A lies a period less the delay later
    auto back = meas::measure_delay(b, a, options, meas::Window{});
    EXPECT_NEAR(back.mean_s, period - 12.5e-12, 0.01e-12);
}

TEST(delay_worst_of_unequal_edges_in_both_orders) {
    auto a = square("a", 0.5, 0);
    meas::DelayOptions options;
    options.level_a = options.level_b = 0.35;

    // Rising edges 10 ps late, falling edges 20 ps late, and the other way round
    for (int order = 0; order < 2; ++order) {
        double rise_delay = order == 0 ? 10e-12 : 20e-12;
        double fall_delay = order == 0 ? 20e-12 : 10e-12;
        std::vector<double> edges;
        for (double t = 20e-12; t < 3e-9; t += period) {
            edges.push_back(t + rise_delay);
            edges.push_back(t + period / 2 + fall_delay);
        }
        auto b = check::sample("b", 3e-9, step, [&](double t) { return check::ramp_wave(t, edges, 10e-12, 0, 0.7, 0); });

        auto both = meas::measure_delay(a, b, options, meas::Window{});
        EXPECT_NEAR(both.mean_s, 15e-12, 0.05e-12);
        EXPECT_NEAR(both.min_s, 10e-12, 0.01e-12);
        EXPECT_NEAR(both.max_s, 20e-12, 0.01e-12);

        options.edges = meas::EdgeSelect::rise;
        EXPECT_NEAR(meas::measure_delay(a, b, options, meas::Window{}).mean_s, rise_delay, 0.01e-12);
        options.edges = meas::EdgeSelect::fall;
        EXPECT_NEAR(meas::measure_delay(a, b, options, meas::Window{}).mean_s, fall_delay, 0.01e-12);
        options.edges = meas::EdgeSelect::both;
    }
}

TEST(delay_through_an_inverting_path) {
    // B falls 8 ps after A rises and rises 11 ps after A falls
    std::vector<double> edges;
    for (double t = 20e-12; t < 3e-9; t += period) {
        edges.push_back(t + 8e-12);
        edges.push_back(t + period / 2 + 11e-12);
    }
    auto a = square("a", 0.5, 0);
    auto b = check::sample("b", 3e-9, step, [&](double t) { return check::ramp_wave(t, edges, 10e-12, 0, 0.7, 1); });
    meas::DelayOptions options;
    options.level_a = options.level_b = 0.35;
    options.invert = true;
    options.edges = meas::EdgeSelect::rise;
    EXPECT_NEAR(meas::measure_delay(a, b, options, meas::Window{}).mean_s, 8e-12, 0.01e-12);
    options.edges = meas::EdgeSelect::fall;
    EXPECT_NEAR(meas::measure_delay(a, b, options, meas::Window{}).mean_s, 11e-12, 0.01e-12);
}

TEST(delay_longer_than_a_period) {
    auto a = square("a", 0.5, 0);
    auto b = check::sample("b", 3e-9, step, [&](double t) { return a.at(t - period - 30e-12); });
    meas::DelayOptions options;
    options.level_a = options.level_b = 0.35;
    options.min_delay = period;
    meas::Window window{0, 2.5e-9};
    EXPECT_NEAR(meas::measure_delay(a, b, options, window).mean_s, period + 30e-12, 0.01e-12);
}

TEST(delay_with_its_own_level_for_b) {
    auto a = square("a", 0.5, 0);
    auto b = check::sample("b", 3e-9, step, [&](double t) { return 0.5 * a.at(t - 7e-12); });
    meas::DelayOptions options;
    options.level_a = 0.35;
    options.level_b = 0.175;
    EXPECT_NEAR(meas::measure_delay(a, b, options, meas::Window{}).mean_s, 7e-12, 0.01e-12);
}

// Step table of a sweep with one code a 500 ps slot, codes listed out of order.
static meas::Steps sweep(const std::vector<double>& delays) {
    const double slot = 500e-12;
    const int count = static_cast<int>(delays.size());
    auto a = square("a", 0.5, 0, (count + 0.2) * slot);
    auto b = check::sample("b", (count + 0.2) * slot, step, [&](double t) {
        int code = std::min(count - 1, static_cast<int>(t / slot));
        return a.at(t - delays[code]);
    });

    std::vector<meas::CodeWindow> windows;
    for (int code = count - 1; code >= 0; --code)
        windows.push_back({static_cast<double>(code), {code * slot + 50e-12, (code + 1) * slot - 50e-12}});
    meas::DelayOptions options;
    options.level_a = options.level_b = 0.35;
    return meas::measure_steps(a, b, options, windows);
}

TEST(steps_of_a_code_sweep) {
    auto steps = sweep({10e-12, 12e-12, 14e-12, 13e-12, 16e-12});
    EXPECT(steps.codes.size() == 5);
    EXPECT(steps.codes[2].code == 2);
    EXPECT_NEAR(steps.codes[2].delay.mean_s, 14e-12, 0.01e-12);
    EXPECT_NEAR(steps.range_s, 6e-12, 0.01e-12);
    EXPECT_NEAR(steps.step_max_s, 3e-12, 0.01e-12);
    EXPECT_NEAR(steps.step_min_s, -1e-12, 0.01e-12);
    EXPECT(steps.nonmonotonic == 1);
}

TEST(steps_flat_step_is_nonmonotonic) {
    auto steps = sweep({10e-12, 12e-12, 12e-12, 15e-12});
    EXPECT(steps.nonmonotonic == 1);
    EXPECT_NEAR(steps.step_min_s, 0, 0.01e-12);
    EXPECT_NEAR(steps.step_max_s, 3e-12, 0.01e-12);
}

TEST(steps_window_list_file) {
    std::string path = check::scratch_dir() + "/windows.txt";
    std::ofstream(path) << "# code from to\n0 1n 2n\n1 2n 3n\n";
    auto windows = meas::read_window_list(path);
    EXPECT(windows.size() == 2);
    EXPECT_NEAR(windows[1].window.from, 2e-9, 1e-21);

    std::ofstream(path) << "0 1n\n";
    EXPECT_ERROR(meas::read_window_list(path));
}
