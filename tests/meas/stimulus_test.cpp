// Stimulus tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/prbs.hpp"
#include "meas/stimulus.hpp"
#include "meas/timing.hpp"

#include <cmath>

namespace {

// Evaluate a PWL on a uniform grid, 0 for low and 1 for high.
meas::Waveform evaluate(const meas::Pwl& pwl, double stop, double step) {
    const auto& points = pwl.points();
    return check::sample("pwl", stop, step, [&](double t) {
        if (t >= points.back().first) return static_cast<double>(points.back().second);
        size_t k = 1;
        while (points[k].first < t) ++k;
        double t0 = points[k - 1].first, t1 = points[k].first;
        double v0 = points[k - 1].second, v1 = points[k].second;
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    });
}

meas::BurstTiming read_timing(double duty) {
    meas::BurstTiming timing;
    timing.period = 166.667e-12;
    timing.rise = 15e-12;
    timing.duty_pct = duty;
    timing.delay = 100e-12;
    timing.bursts = 2;
    timing.gap = 500e-12;
    return timing;
}

}  // namespace

TEST(pwl_bits_cross_on_the_boundaries) {
    meas::Bits bits = {1, 0, 0, 1, 1, 0, 1};
    const double ui = 83.333e-12, delay = 50e-12;
    auto pwl = meas::bits_pwl(bits, ui, 20e-12, delay);
    auto wave = evaluate(pwl, 1e-9, 0.25e-12);

    for (size_t k = 0; k < bits.size(); ++k) EXPECT(std::lround(wave.at(delay + (k + 0.5) * ui)) == bits[k]);
    auto edges = meas::crossings(wave, 0.5);
    EXPECT(edges.size() == 4);
    EXPECT_NEAR(edges[0].time, delay + ui, 0.01e-12);
    EXPECT(edges[0].edge == meas::Edge::fall);
    EXPECT_NEAR(edges[3].time, delay + 6 * ui, 0.01e-12);

    EXPECT_ERROR(meas::bits_pwl(bits, ui, ui, delay));
}

TEST(dqs_duty_is_exact_at_the_source) {
    for (double duty : {40.0, 50.0, 60.0}) {
        auto timing = read_timing(duty);
        auto strobe = meas::strobe_pwl(timing);
        double stop = timing.start(2);
        auto true_line = evaluate(strobe.true_line, stop, 0.25e-12);
        auto complement = evaluate(strobe.complement, stop, 0.25e-12);
        meas::Window first_burst{timing.start(0), timing.start(0) + timing.length()};
        EXPECT_NEAR(meas::measure_duty(true_line, 0.5, first_burst).duty_pct, duty, 0.001);

        auto pair = meas::measure_pair_duty(true_line, complement, 0.5, first_burst);
        EXPECT_NEAR(pair.split_pct, duty, 0.001);
        EXPECT_NEAR(pair.skew_s, 0, 0.001e-12);
    }
}

TEST(dqs_burst_shape) {
    auto timing = read_timing(40);
    auto strobe = meas::strobe_pwl(timing);
    auto true_line = evaluate(strobe.true_line, timing.start(2), 0.25e-12);
    auto enable = evaluate(strobe.enable, timing.start(2), 0.25e-12);

    // Count 16 toggling periods a burst, starting after the static preamble
    auto rises = meas::crossing_times(meas::crossings(true_line, 0.5), meas::Window{}, meas::Edge::rise);
    EXPECT(rises.size() == 32);
    EXPECT_NEAR(rises[0], timing.delay + 4 * timing.period, 0.01e-12);
    EXPECT_NEAR(rises[16], timing.start(1) + 4 * timing.period, 0.01e-12);

    // Enable spans static preamble to tail
    auto enable_edges = meas::crossings(enable, 0.5);
    EXPECT(enable_edges.size() == 4);
    EXPECT_NEAR(enable_edges[0].time, timing.delay, 0.01e-12);
    EXPECT_NEAR(enable_edges[1].time, timing.delay + 22 * timing.period, 0.01e-12);
    EXPECT_NEAR(enable_edges[2].time - enable_edges[1].time, timing.gap, 0.01e-12);
}

TEST(burst_data_is_edge_aligned_with_dqs) {
    auto timing = read_timing(40);
    auto strobe = meas::strobe_pwl(timing);
    auto burst = meas::burst_pwl(timing, {0x7f}, 0);
    double stop = timing.start(2), ui = timing.period / 2;
    auto data = evaluate(burst.data, stop, 0.25e-12);

    // Bit 0 of each burst starts on the first data period's rising strobe edge
    for (long b = 0; b < 2; ++b) {
        double first = timing.data_start(b);
        EXPECT_NEAR(first, timing.start(b) + 8 * timing.period, 1e-21);
        for (size_t k = 0; k < 16; ++k) EXPECT(std::lround(data.at(first + (k + 0.5) * ui)) == burst.sent[b][k]);
        EXPECT(std::lround(data.at(first - 0.5 * ui)) == 0);
        EXPECT(std::lround(data.at(first + 16.5 * ui)) == 0);
    }

    // Seed 127 starts with six 0s, so the first rising data edge is on bit 6
    auto edges = meas::crossings(data, 0.5);
    EXPECT_NEAR(edges[0].time, timing.data_start(0) + 6 * ui, 0.01e-12);

    // One seed runs on across bursts
    auto stream = meas::Prbs7(0x7f).take(32);
    EXPECT(burst.sent[0] == meas::Bits(stream.begin(), stream.begin() + 16));
    EXPECT(burst.sent[1] == meas::Bits(stream.begin() + 16, stream.end()));
    EXPECT(burst.enable.points() == strobe.enable.points());
}

TEST(burst_seed_list_restarts_each_burst) {
    auto timing = read_timing(50);
    auto burst = meas::burst_pwl(timing, {0x7f, 0x7f}, 0);
    EXPECT(burst.sent[0] == burst.sent[1]);
    EXPECT_ERROR(meas::burst_pwl(timing, {1, 2, 3}, 0));
}

TEST(stimulus_refuses_bad_timing) {
    auto timing = read_timing(40);
    timing.rise = 0.45 * timing.period;
    EXPECT_ERROR(meas::strobe_pwl(timing));

    timing = read_timing(40);
    timing.delay = 0;
    EXPECT_ERROR(meas::strobe_pwl(timing));
}

TEST(source_text_is_a_spice_source) {
    meas::Pwl pwl(0, 10e-12);
    pwl.set(100e-12, 1);
    meas::SourceNames names{"VDQ", "dq", "0"};
    meas::Levels levels{"0", "{vdd}"};
    std::string text = meas::source_text(names, pwl, levels);
    EXPECT(text == "VDQ dq 0 PWL(\n+ 0 0 9.5e-11 0 1.05e-10 {vdd}\n+ )\n");
    EXPECT(meas::level_token("{vdd*0.5}", "--high") == "{vdd*0.5}");
    EXPECT_ERROR(meas::level_token("vdd", "--high"));
}

TEST(burst_skip_offsets_the_sequence) {
    // An aggressor 42 bits on is the victim's stream from bit 42
    auto timing = read_timing(50);
    auto victim = meas::burst_pwl(timing, {0x25}, 0);
    auto aggressor = meas::burst_pwl(timing, {0x25}, 0, 42);
    auto stream = meas::Prbs7(0x25).take(42 + 32);
    EXPECT(aggressor.sent[0] == meas::Bits(stream.begin() + 42, stream.begin() + 58));
    EXPECT(aggressor.sent[1] == meas::Bits(stream.begin() + 58, stream.end()));
    EXPECT(victim.sent[0] == meas::Bits(stream.begin(), stream.begin() + 16));
    EXPECT_ERROR(meas::burst_pwl(timing, {0x25, 0x26}, 0, 42));
    EXPECT_ERROR(meas::burst_pwl(timing, {0x25}, 0, -1));
}

TEST(prbs7_coverage_counts_positions) {
    // 254 bits send every position twice, 253 leave one position once, 100 reach 100 positions
    auto twice = meas::prbs7_coverage(0x25, 0, 254);
    EXPECT(twice.positions == 127);
    EXPECT(twice.least_sends == 2);
    auto short_of = meas::prbs7_coverage(0x25, 85, 253);
    EXPECT(short_of.positions == 127);
    EXPECT(short_of.least_sends == 1);
    auto part = meas::prbs7_coverage(0x25, 0, 100);
    EXPECT(part.positions == 100);
    EXPECT(part.least_sends == 0);
}
