// Framing of a sampling clock against the received data
#include "frame.hpp"

#include "error.hpp"
#include "number.hpp"

#include <cmath>
#include <limits>
#include <string>

namespace meas {

namespace {

const double inf = std::numeric_limits<double>::infinity();

// Correlation needed before a delay is believed: an inverted or unrelated
// signal stays well under it, a clean eye reads 1.
const double least_correlation = 0.5;

// Sample time of bit j of burst b at a trial delay, at the middle of its UI.
double bit_time(const FrameOptions& options, size_t b, size_t j, double delay) {
    return options.burst_starts[b] + delay + (static_cast<double>(j) + 0.5) * options.ui;
}

double correlation_at(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                      double delay) {
    double signed_sum = 0, magnitude = 0;
    for (size_t b = 0; b < sent.size(); ++b) {
        for (size_t j = 0; j < sent[b].size(); ++j) {
            double v = diff.at(bit_time(options, b, j, delay));
            signed_sum += sent[b][j] ? v : -v;
            magnitude += std::fabs(v);
        }
    }
    return magnitude > 0 ? signed_sum / magnitude : 0;
}

// Lowest level of the UIs sent as 1 minus the highest of those sent as 0.
double opening_at(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options, double delay) {
    double lowest_high = inf, highest_low = -inf;
    for (size_t b = 0; b < sent.size(); ++b) {
        for (size_t j = 0; j < sent[b].size(); ++j) {
            double v = diff.at(bit_time(options, b, j, delay));
            if (sent[b][j])
                lowest_high = std::fmin(lowest_high, v);
            else
                highest_low = std::fmax(highest_low, v);
        }
    }
    return lowest_high - highest_low;
}

// Index of the middle of the flat top around the best of a scan. Clean
// signals give a plateau of equal values, and its first point would sit at
// one side of the eye.
double plateau_centre(const std::vector<double>& values, size_t best) {
    const double flat = 1e-6;
    size_t before = 0, after = 0;
    while (best >= before + 1 && values[best - before - 1] >= values[best] - flat) ++before;
    while (best + after + 1 < values.size() && values[best + after + 1] >= values[best] - flat) ++after;
    return static_cast<double>(best) + 0.5 * (static_cast<double>(after) - static_cast<double>(before));
}

// Span of shifts from -1 to +1 UI, in steps of 1/steps UI, around zero over
// which the opening stays above zero.
template <typename Opening>
double open_span(long steps, Opening opening) {
    if (!(opening(0.0) > 0)) return 0;
    long before = 0, after = 0;
    while (before < steps && opening(-static_cast<double>(before + 1) / steps) > 0) ++before;
    while (after < steps && opening(static_cast<double>(after + 1) / steps) > 0) ++after;
    return static_cast<double>(before + after) / static_cast<double>(steps);
}

size_t best_index(const std::vector<double>& values) {
    size_t best = 0;
    for (size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[best]) best = k;
    return best;
}

void check_input(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options) {
    if (!(options.ui > 0)) throw Error("--ui must be positive");
    if (!(options.max_delay > 0)) throw Error("--max-delay must be positive");
    if (!(options.tolerance_ui > 0 && options.tolerance_ui < 0.5)) throw Error("--tolerance must lie between 0 and 0.5 UI");
    if (options.phase_steps < 4) throw Error("--phase-steps must be at least 4");
    if (sent.empty()) throw Error("no sent burst");
    if (sent.size() != options.burst_starts.size())
        throw Error(std::to_string(sent.size()) + " sent bursts for " + std::to_string(options.burst_starts.size()) +
                    " burst start times");
    bool ones = false, zeros = false;
    for (const Bits& burst : sent) {
        for (int bit : burst) (bit ? ones : zeros) = true;
    }
    if (!ones || !zeros) throw Error("the sent bits need both values to frame against");
    if (diff.time.size() < 2) throw Error(diff.name + ": too few samples");
}

// Pair every edge with the sent bit whose UI it lands in
void pair_edges_with_bits(const std::vector<Bits>& sent, const FrameOptions& options, double delay,
                          const std::vector<double>& clock_edges, std::vector<double>& times, std::vector<int>& bits) {
    for (double edge : clock_edges) {
        for (size_t b = 0; b < sent.size(); ++b) {
            double position = (edge - options.burst_starts[b] - delay) / options.ui;
            if (position < 0 || position >= static_cast<double>(sent[b].size())) continue;
            times.push_back(edge);
            bits.push_back(sent[b][static_cast<size_t>(position)]);
        }
    }
    bool ones = false, zeros = false;
    for (int bit : bits) (bit ? ones : zeros) = true;
    if (!ones || !zeros) throw Error("the clock edges land on too few data bits to class both values");
}

}  // namespace

Frame measure_centre(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options) {
    check_input(diff, sent, options);

    // Keep every trial delay's last bit inside the waveform
    double latest_bit = -inf;
    for (size_t b = 0; b < sent.size(); ++b) latest_bit = std::fmax(latest_bit, bit_time(options, b, sent[b].size(), 0));
    double reach = std::fmin(options.max_delay, diff.stop() - latest_bit);
    if (options.burst_starts.front() + 0.5 * options.ui < diff.start() || reach < 0)
        throw Error(diff.name + ": the sent bursts do not lie inside the waveform");

    // Coarse delay from the correlation with the sent bits
    const double coarse_step = options.ui / 16;
    std::vector<double> correlation;
    long trials = static_cast<long>(std::floor(reach / coarse_step));
    for (long k = 0; k <= trials; ++k)
        correlation.push_back(correlation_at(diff, sent, options, static_cast<double>(k) * coarse_step));
    size_t best = best_index(correlation);
    Frame frame;
    frame.correlation = correlation[best];
    if (frame.correlation < least_correlation)
        throw Error(diff.name + ": the signal does not follow the sent bits (correlation " +
                    format_figure(frame.correlation) + ")");
    double coarse = plateau_centre(correlation, best) * coarse_step;

    // Eye centre within half a UI of it, each UI classed by its sent bit
    const long steps = options.phase_steps;
    std::vector<double> opening;
    for (long m = -steps / 2; m <= steps / 2; ++m)
        opening.push_back(opening_at(diff, sent, options, coarse + static_cast<double>(m) / steps * options.ui));
    size_t widest = best_index(opening);
    if (opening[widest] > 0) {
        frame.delay_s = coarse + (plateau_centre(opening, widest) - static_cast<double>(steps / 2)) / steps * options.ui;
        frame.height_v = opening_at(diff, sent, options, frame.delay_s);
    } else {
        // A closed eye keeps the correlation's centre
        frame.delay_s = coarse;
        frame.height_v = opening[static_cast<size_t>(steps / 2)];
    }
    frame.width_ui = open_span(steps, [&](double shift) {
        return opening_at(diff, sent, options, frame.delay_s + shift * options.ui);
    });
    return frame;
}

Frame measure_frame(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                    const std::vector<double>& clock_edges) {
    if (options.uis_per_edge < 1) throw Error("a clock edge must come every UI or less often");
    if (clock_edges.empty()) throw Error("no clock edge to frame");
    Frame frame = measure_centre(diff, sent, options);

    // Frame the clock edges inside the first burst's data on that grid
    const double last_bit = static_cast<double>(sent.front().size()) - 1;
    double offset_sum = 0;
    for (size_t i = 0; i < clock_edges.size(); ++i) {
        double position = (clock_edges[i] - bit_time(options, 0, 0, frame.delay_s)) / options.ui;
        if (position < -0.5 || position > last_bit + 0.5) continue;
        long bit = std::lround(position);
        double offset = position - static_cast<double>(bit);
        if (std::fabs(offset) > options.tolerance_ui)
            throw Error("the clock edge at " + format_figure(clock_edges[i] * 1e12) + " ps sits " +
                        format_figure(offset) + " UI from the nearest eye centre, beyond " +
                        format_figure(options.tolerance_ui) + " UI, so it takes no bit of its own");
        long first = bit - options.uis_per_edge * static_cast<long>(i);
        if (frame.edges > 0 && first != frame.bit)
            throw Error("the clock edge at " + format_figure(clock_edges[i] * 1e12) + " ps puts the first edge on bit " +
                        std::to_string(first) + ", earlier edges on bit " + std::to_string(frame.bit) +
                        ", so edges were lost or added");
        frame.bit = first;
        offset_sum += offset;
        if (std::fabs(offset) > std::fabs(frame.offset_worst_ui)) frame.offset_worst_ui = offset;
        ++frame.edges;
    }
    if (frame.edges == 0) throw Error("no clock edge lands in the first burst's data");
    frame.offset_ui = offset_sum / static_cast<double>(frame.edges);

    // Check the spacing from the first edge, so that a lost preamble edge fails too
    for (size_t i = 1; i < clock_edges.size(); ++i) {
        double spacing = (clock_edges[i] - clock_edges[i - 1]) / options.ui;
        if (clock_edges[i] > bit_time(options, 0, sent.front().size(), frame.delay_s)) break;
        if (std::fabs(spacing - static_cast<double>(options.uis_per_edge)) > 0.5)
            throw Error("clock edges " + format_figure(clock_edges[i - 1] * 1e12) + " and " +
                        format_figure(clock_edges[i] * 1e12) + " ps lie " + format_figure(spacing) +
                        " UI apart, so edges were lost or added");
    }
    return frame;
}

SampledEye sampled_eye(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                       double delay, const std::vector<double>& clock_edges) {
    check_input(diff, sent, options);

    std::vector<double> times;
    std::vector<int> bits;
    pair_edges_with_bits(sent, options, delay, clock_edges, times, bits);

    auto opening = [&](double shift) {
        double lowest_high = inf, highest_low = -inf;
        for (size_t k = 0; k < times.size(); ++k) {
            double v = diff.at(times[k] + shift * options.ui);
            if (bits[k])
                lowest_high = std::fmin(lowest_high, v);
            else
                highest_low = std::fmax(highest_low, v);
        }
        return lowest_high - highest_low;
    };
    SampledEye eye;
    eye.height_v = opening(0);
    eye.width_ui = open_span(options.phase_steps, opening);
    eye.samples = static_cast<long>(times.size());
    return eye;
}

SampledEye sampled_eye_at_rate(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                               double delay, const std::vector<double>& clock_edges, double threshold,
                               double noise, double jitter, double q) {
    if (!(noise >= 0) || !(jitter >= 0) || !(q > 0)) throw Error("noise and jitter must not be negative, and q must be positive");
    SampledEye plain = sampled_eye(diff, sent, options, delay, clock_edges);

    std::vector<double> times;
    std::vector<int> bits;
    pair_edges_with_bits(sent, options, delay, clock_edges, times, bits);

    // smallest margin of any sample beyond q sigma of its own noise and slope-scaled jitter
    const double h = 0.5e-12;
    auto margin = [&](double shift) {
        double worst = inf;
        for (size_t k = 0; k < times.size(); ++k) {
            double t = times[k] + shift * options.ui;
            double v = diff.at(t) - threshold;
            double slope = (diff.at(t + h) - diff.at(t - h)) / (2 * h);
            double sigma = std::sqrt(noise * noise + slope * slope * jitter * jitter);
            worst = std::fmin(worst, (bits[k] ? v : -v) - q * sigma);
        }
        return worst;
    };
    SampledEye eye;
    eye.height_v = 2 * margin(0);
    eye.width_ui = open_span(options.phase_steps, margin);
    eye.samples = plain.samples;
    return eye;
}

std::vector<BathtubPoint> bathtub(const Waveform& diff, const std::vector<Bits>& sent, const FrameOptions& options,
                                  double delay, const std::vector<double>& clock_edges, double threshold,
                                  double noise, double jitter, double from_ui, double to_ui, long points) {
    if (!(noise > 0) || !(jitter >= 0)) throw Error("the bathtub needs some noise and no negative jitter");
    if (points < 2 || !(to_ui > from_ui)) throw Error("the bathtub needs two points or more over a rising span");
    check_input(diff, sent, options);
    std::vector<double> times;
    std::vector<int> bits;
    pair_edges_with_bits(sent, options, delay, clock_edges, times, bits);

    // mean tail probability of every sample at each shift
    const double h = 0.5e-12;
    std::vector<BathtubPoint> curve;
    for (long k = 0; k < points; ++k) {
        double shift = from_ui + (to_ui - from_ui) * static_cast<double>(k) / static_cast<double>(points - 1);
        double sum = 0;
        for (size_t n = 0; n < times.size(); ++n) {
            double t = times[n] + shift * options.ui;
            double v = diff.at(t) - threshold;
            double slope = (diff.at(t + h) - diff.at(t - h)) / (2 * h);
            double sigma = std::sqrt(noise * noise + slope * slope * jitter * jitter);
            sum += 0.5 * std::erfc((bits[n] ? v : -v) / sigma / std::sqrt(2.0));
        }
        curve.push_back({shift, sum / static_cast<double>(times.size())});
    }
    return curve;
}

}  // namespace meas
