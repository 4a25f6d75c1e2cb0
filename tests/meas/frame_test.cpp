// Framing tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/frame.hpp"
#include "meas/prbs.hpp"

#include <cmath>

namespace {

const double ui = 83.333e-12;
const double step = 0.5e-12;
const double gap = 96 * ui;

// Two PRBS7 bursts of 32 bits launched at 1 ns and 1 ns + gap, idle low
// between them, arriving after delay as +-amplitude with ramps centred on
// the UI boundaries.
struct Link {
    std::vector<meas::Bits> sent;
    meas::FrameOptions options;
    meas::Waveform diff;
};

Link link(double delay, double amplitude, double rise, double tau = 0) {
    Link out;
    out.sent = {meas::Prbs7(0x2a).take(32), meas::Prbs7(0x51).take(32)};
    out.options.ui = ui;
    out.options.burst_starts = {1e-9, 1e-9 + gap};

    std::vector<double> edges;
    int level = 0;
    for (size_t b = 0; b < out.sent.size(); ++b) {
        for (size_t j = 0; j <= out.sent[b].size(); ++j) {
            int next = j < out.sent[b].size() ? out.sent[b][j] : 0;
            if (next != level) edges.push_back(out.options.burst_starts[b] + delay + static_cast<double>(j) * ui);
            level = next;
        }
    }
    double stop = out.options.burst_starts.back() + delay + 40 * ui;
    out.diff = check::sample("diff", stop, step,
                             [&](double t) { return check::ramp_wave(t, edges, rise, -amplitude, amplitude, 0); });

    // Slow the edges with a single pole when asked
    if (tau > 0) {
        double state = out.diff.value[0];
        for (size_t k = 1; k < out.diff.value.size(); ++k) {
            state += (out.diff.value[k] - state) * (1 - std::exp(-step / tau));
            out.diff.value[k] = state;
        }
    }
    return out;
}

// Strobe rises every other bit from the toggling preamble (bit -8) to the end
// of the first burst, each at its bit's centre plus an offset, the first one
// late as after a static preamble.
std::vector<double> clock_edges(double delay, double offset, double first_late = 0.45) {
    std::vector<double> edges;
    for (long bit = -8; bit < 32; bit += 2) edges.push_back(1e-9 + delay + (bit + 0.5 + offset) * ui);
    edges.front() += first_late * ui;
    return edges;
}

}  // namespace

TEST(frame_of_a_clean_link) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto frame = meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, 0.1));
    EXPECT(frame.bit == -8);
    EXPECT(frame.edges == 16);
    EXPECT_NEAR(frame.offset_ui, 0.1, 0.02);
    EXPECT_NEAR(frame.offset_worst_ui, 0.1, 0.02);
    EXPECT_NEAR(frame.delay_s, delay, 0.02 * ui);
    EXPECT_NEAR(frame.height_v, 0.2, 0.001);
    EXPECT_NEAR(frame.correlation, 1.0, 0.01);
}

TEST(frame_of_a_path_longer_than_five_uis) {
    // A delay-based pairing that looks 300 ps after each edge takes the
    // previous edge's response here
    const double delay = 480e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto frame = meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, -0.15));
    EXPECT(frame.bit == -8);
    EXPECT_NEAR(frame.offset_ui, -0.15, 0.02);
    EXPECT_NEAR(frame.delay_s, delay, 0.02 * ui);
}

TEST(frame_counts_the_first_edge_back) {
    // Edges starting one period later put the first edge on bit -6, and an
    // odd-bit strobe on bit -7
    const double delay = 300e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto edges = clock_edges(delay, 0.05);
    edges.erase(edges.begin());
    EXPECT(meas::measure_frame(data.diff, data.sent, data.options, edges).bit == -6);
    for (double& edge : edges) edge += ui;
    EXPECT(meas::measure_frame(data.diff, data.sent, data.options, edges).bit == -5);
}

TEST(frame_worst_offset_in_either_order) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto edges = clock_edges(delay, 0.05);
    edges[9] -= 0.2 * ui;
    auto frame = meas::measure_frame(data.diff, data.sent, data.options, edges);
    EXPECT_NEAR(frame.offset_worst_ui, -0.15, 0.02);
    EXPECT_NEAR(frame.offset_ui, 0.05 - 0.2 / 16, 0.02);

    edges = clock_edges(delay, -0.15);
    edges[9] += 0.2 * ui;
    frame = meas::measure_frame(data.diff, data.sent, data.options, edges);
    EXPECT_NEAR(frame.offset_worst_ui, -0.15, 0.02);
}

TEST(frame_through_a_slow_channel) {
    // A pole of 0.4 UI moves the widest opening towards the end of the UI, but
    // the clock keeps its bit
    const double delay = 400e-12;
    auto data = link(delay, 0.2, 10e-12, 0.4 * ui);
    auto frame = meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay + 0.3 * ui, 0));
    EXPECT(frame.bit == -8);
    EXPECT(frame.delay_s > delay);
    EXPECT(frame.delay_s < delay + 0.5 * ui);
    EXPECT(frame.height_v > 0);
    EXPECT(frame.height_v < 0.4);
}

TEST(frame_refuses_a_clock_on_the_crossing) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, 0.45)));
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, -0.4)));

    // Just inside the tolerance on either side
    EXPECT(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, 0.28)).bit == -8);
    EXPECT(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, -0.28)).bit == -8);
}

TEST(frame_refuses_a_lost_edge) {
    // One in the data, and one in the preamble before any framed edge
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto edges = clock_edges(delay, 0);
    edges.erase(edges.begin() + 10);
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, edges));

    edges = clock_edges(delay, 0);
    edges.erase(edges.begin() + 2);
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, edges));
}

TEST(frame_refuses_an_inverted_signal) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    for (double& v : data.diff.value) v = -v;
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, 0)));
}

TEST(frame_refuses_bursts_outside_the_waveform) {
    auto data = link(230e-12, 0.1, 10e-12);
    data.options.burst_starts = {1e-9, 1e-9 + 3 * gap};
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(230e-12, 0)));
}

TEST(frame_refuses_a_burst_count_mismatch) {
    auto data = link(230e-12, 0.1, 10e-12);
    data.options.burst_starts.pop_back();
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, clock_edges(230e-12, 0)));
}

TEST(frame_refuses_a_clock_outside_the_data) {
    auto data = link(230e-12, 0.1, 10e-12);
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, {0.5e-9}));
    EXPECT_ERROR(meas::measure_frame(data.diff, data.sent, data.options, {}));
}

namespace {

// Both bursts of a link with a level of its own for every bit, idle at -0.2,
// and ramps of rise centred on the UI boundaries.
meas::Waveform levels_wave(const Link& data, double delay, double rise,
                           const std::vector<std::vector<double>>& levels) {
    auto level_at = [&](size_t b, long j) {
        if (j < 0 || j >= static_cast<long>(levels[b].size())) return -0.2;
        return levels[b][static_cast<size_t>(j)];
    };
    double stop = data.options.burst_starts.back() + delay + 40 * ui;
    return check::sample("diff", stop, step, [&](double t) {
        size_t b = t < data.options.burst_starts[1] + delay - 4 * ui ? 0 : 1;
        double position = (t - data.options.burst_starts[b] - delay) / ui;
        long j = static_cast<long>(std::floor(position));
        double from_boundary = (position - static_cast<double>(j)) * ui;
        if (from_boundary < rise / 2) {
            double a = level_at(b, j - 1), c = level_at(b, j);
            return a + (c - a) * (0.5 + from_boundary / rise);
        }
        if (ui - from_boundary < rise / 2) {
            double a = level_at(b, j), c = level_at(b, j + 1);
            return a + (c - a) * (0.5 - (ui - from_boundary) / rise);
        }
        return level_at(b, j);
    });
}

// Every clock rise over both bursts, every other bit, at offset from the centres.
std::vector<double> edges_over_bursts(const Link& data, double delay, double offset, long first_bit) {
    std::vector<double> edges;
    for (double start : data.options.burst_starts)
        for (long bit = first_bit; bit < 32; bit += 2) edges.push_back(start + delay + (bit + 0.5 + offset) * ui);
    return edges;
}

}  // namespace

TEST(frame_width_of_a_clean_link) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto frame = meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, 0.1));
    EXPECT(frame.width_ui > 0.9);
    EXPECT(frame.width_ui <= 1.0);

    // A slow pole narrows it
    auto slow = link(delay, 0.1, 10e-12, 0.8 * ui);
    auto narrow = meas::measure_frame(slow.diff, slow.sent, slow.options, clock_edges(delay + 0.4 * ui, 0));
    EXPECT(narrow.width_ui > 0.2);
    EXPECT(narrow.width_ui < 0.85);
}

TEST(frame_classes_by_the_sent_bit) {
    // +-200 mV with an isolated 1 at -100 mV and an isolated 0 at +50 mV: classed
    // by its own sign this reads 150 mV, classed by the sent bits -150 mV
    const double delay = 230e-12;
    auto data = link(delay, 0.2, 10e-12);
    std::vector<std::vector<double>> levels(2);
    bool one = false, zero = false;
    for (size_t b = 0; b < 2; ++b) {
        const auto& bits = data.sent[b];
        for (size_t j = 0; j < bits.size(); ++j) {
            double level = bits[j] ? 0.2 : -0.2;
            bool isolated = j % 2 == 0 && j > 0 && j + 1 < bits.size() && bits[j - 1] != bits[j] &&
                            bits[j + 1] != bits[j];
            if (isolated && bits[j] && !one) level = -0.1, one = true;
            else if (isolated && !bits[j] && !zero) level = 0.05, zero = true;
            levels[b].push_back(level);
        }
    }
    EXPECT(one && zero);
    data.diff = levels_wave(data, delay, 10e-12, levels);
    auto frame = meas::measure_frame(data.diff, data.sent, data.options, clock_edges(delay, 0));
    EXPECT_NEAR(frame.height_v, -0.15, 0.002);
    EXPECT(frame.width_ui == 0);

    // Both wrong bits are even, so the even sampler sees it closed and the odd one open
    auto even = meas::sampled_eye(data.diff, data.sent, data.options, frame.delay_s, edges_over_bursts(data, delay, 0, 0));
    auto odd = meas::sampled_eye(data.diff, data.sent, data.options, frame.delay_s, edges_over_bursts(data, delay, 0, 1));
    EXPECT_NEAR(even.height_v, -0.15, 0.002);
    EXPECT_NEAR(odd.height_v, 0.4, 0.002);
    EXPECT(even.samples == 32);
    EXPECT(odd.samples == 32);
}

TEST(sampled_eye_at_the_clock_phase) {
    // Edges 0.1 UI late see the full height, and a width of about 1 UI
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 10e-12);
    auto eye = meas::sampled_eye(data.diff, data.sent, data.options, delay, edges_over_bursts(data, delay, 0.1, 0));
    EXPECT_NEAR(eye.height_v, 0.2, 0.001);
    EXPECT(eye.width_ui > 0.9);
    EXPECT(eye.samples == 32);

    // Edges on the crossings see it closed
    auto late = meas::sampled_eye(data.diff, data.sent, data.options, delay, edges_over_bursts(data, delay, 0.5, 0));
    EXPECT(late.height_v < 0.05);
    EXPECT_ERROR(meas::sampled_eye(data.diff, data.sent, data.options, delay, {0.2e-9}));
}

namespace {

// Every sample open to q sigma: +-100 mV with 20 ps ramps (10 mV/ps) lose 7 sigma of
// sqrt(1 + (10 x 0.5)^2) mV on each side of a crossing, 3.57 ps, so the width is 83.33 - 7.14 ps.
TEST(eye_at_a_rate_loses_q_sigma_at_each_crossing) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 20e-12);
    auto edges = edges_over_bursts(data, delay, 0, 0);
    auto eye = meas::sampled_eye_at_rate(data.diff, data.sent, data.options, delay, edges, 0, 1e-3, 0.5e-12, 7);
    EXPECT_NEAR(eye.width_ui, (83.333 - 7.14) / 83.333, 1.5 / 64);
    EXPECT_NEAR(eye.height_v, 2 * (0.1 - 7e-3), 0.001);

    // twice the jitter costs about twice as much of the UI
    auto wide = meas::sampled_eye_at_rate(data.diff, data.sent, data.options, delay, edges, 0, 1e-3, 1e-12, 7);
    EXPECT_NEAR(wide.width_ui, (83.333 - 14.07) / 83.333, 1.5 / 64);

    // a threshold 50 mV up shifts both crossings, and the width shrinks by the ramp's share
    auto raised = meas::sampled_eye_at_rate(data.diff, data.sent, data.options, delay, edges, 0.05, 1e-3, 0.5e-12, 7);
    EXPECT_NEAR(raised.height_v, 2 * (0.05 - 7e-3), 0.001);
    EXPECT(raised.width_ui < eye.width_ui);
    EXPECT_ERROR(meas::sampled_eye_at_rate(data.diff, data.sent, data.options, delay, edges, 0, -1e-3, 0.5e-12, 7));
}

}  // namespace

// Centred edges on +-100 mV with 1 mV noise sit far beyond any tail, while edges on the crossings
// of a random stream fail about half of the bits whose neighbour differs.
TEST(bathtub_is_deep_at_the_centre_and_rises_to_the_crossings) {
    const double delay = 230e-12;
    auto data = link(delay, 0.1, 20e-12);
    auto edges = edges_over_bursts(data, delay, 0, 0);
    auto curve = meas::bathtub(data.diff, data.sent, data.options, delay, edges, 0, 1e-3, 0.5e-12, 0, 0.5, 11);
    EXPECT(curve.size() == 11);
    EXPECT(curve.front().error_rate < 1e-20);
    EXPECT(curve.back().error_rate > 0.1 && curve.back().error_rate < 0.4);
    for (size_t k = 1; k < curve.size(); ++k) EXPECT(curve[k].error_rate >= curve[k - 1].error_rate);
    EXPECT_ERROR(meas::bathtub(data.diff, data.sent, data.options, delay, edges, 0, 0, 0.5e-12, 0, 0.5, 11));
}
