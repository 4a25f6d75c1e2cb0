// Framing of a sampling clock against the received data
#pragma once

#include "bits.hpp"
#include "waveform.hpp"

#include <vector>

namespace meas {

struct FrameOptions {
    double ui = 0;
    std::vector<double> burst_starts;  // launch time of data bit 0 of each sent burst
    double max_delay = 2e-9;           // latest data path delay searched
    double tolerance_ui = 0.3;         // farthest a clock edge may sit from an eye centre
    long uis_per_edge = 2;             // a strobe rise every other bit
    long phase_steps = 64;
};

struct Frame {
    double delay_s = 0;     // launch to arrival of a bit's eye centre, less half a UI
    double height_v = 0;    // opening at the centre, every UI classed by its sent bit
    double width_ui = 0;    // span around the centre where that opening stays above zero
    double correlation = 0; // sent bits against the signal at the delay, 1 for a clean eye
    long bit = 0;           // data bit taken by the first clock edge, counted from bit 0 of the first burst
    double offset_ui = 0;   // mean of the framed edges, each minus its bit's eye centre
    double offset_worst_ui = 0;
    long edges = 0;         // clock edges framed, those inside the first burst's data
};

// The data path delay comes from the correlation of the signal with the sent
// bits, so it cannot land a bit off however long the path is. The centre is
// then taken where the opening between UIs classed by their sent bits is
// largest within half a UI of it. Every clock edge that lands in the first
// burst's data is framed on that grid, and the first edge's bit is counted back
// from them, because the first edges after a static preamble come late. An edge
// farther than the tolerance from every centre, edges that disagree on the
// first edge's bit, or edges spaced other than uis_per_edge apart, are an error.
Frame measure_frame(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                    const std::vector<double>& clock_edges);

// The first half of measure_frame, for a signal with no clock beside it:
// delay_s, height_v, width_ui and correlation.
Frame measure_centre(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options);

// Eye seen by one sampler: the signal at each of its clock edges that lands on
// a sent data bit of any burst, classed by that bit. The width is the span of
// shifts of every edge together over which the opening stays above zero.
struct SampledEye {
    double height_v = 0;
    double width_ui = 0;
    long samples = 0;
};

SampledEye sampled_eye(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                       double delay, const std::vector<double>& clock_edges);

// The same samples against a decision threshold, with Gaussian noise (V rms) and random jitter
// (s rms) that the signal's slope turns into voltage. A sample counts as open at a shift while it
// stays q sigma on its own side of the threshold (q = 7.03 for a rate of 1e-12), and the width is
// the span of shifts over which every sample is open. The height is the smallest such margin on
// either side at no shift, doubled.
SampledEye sampled_eye_at_rate(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                               double delay, const std::vector<double>& clock_edges, double threshold,
                               double noise, double jitter, double q);

struct BathtubPoint {
    double shift_ui;
    double error_rate;
};

// Estimated error rate against a shift of the clock edges: the mean over the samples of the
// Gaussian tail beyond each sample's margin to the threshold, with noise and slope-scaled jitter.
std::vector<BathtubPoint> bathtub(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                                  double delay, const std::vector<double>& clock_edges, double threshold,
                                  double noise, double jitter, double from_ui, double to_ui, long points);

}  // namespace meas
