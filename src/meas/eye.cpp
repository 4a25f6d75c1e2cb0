// Eye of a differential signal
#include "eye.hpp"

#include "error.hpp"
#include "number.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

namespace meas {

namespace {

const double inf = std::numeric_limits<double>::infinity();

double grid_origin(const Waveform& diff, const EyeOptions& options) {
    return std::isfinite(options.window.from) ? options.window.from : diff.start();
}

double grid_end(const Waveform& diff, const EyeOptions& options) {
    return std::min(std::isfinite(options.window.to) ? options.window.to : inf, diff.stop());
}

// A sample is usable when it lies inside both the window and the data.
bool usable(const Waveform& diff, const EyeOptions& options, double origin, double t) {
    return t >= std::max(origin, diff.start()) && t <= grid_end(diff, options);
}

// Smallest positive minus largest negative level over all UIs at one phase.
double blind_opening(const Waveform& diff, const EyeOptions& options, double origin, long uis, double phase,
                     std::vector<int>& bits) {
    double lowest_high = inf, highest_low = -inf;
    bits.assign(uis, -1);
    for (long k = 0; k < uis; ++k) {
        double t = origin + (k + phase) * options.ui;
        if (!usable(diff, options, origin, t)) continue;
        double v = diff.at(t);
        bits[k] = v > 0 ? 1 : 0;
        if (v > 0)
            lowest_high = std::min(lowest_high, v);
        else
            highest_low = std::max(highest_low, v);
    }
    if (!std::isfinite(lowest_high) || !std::isfinite(highest_low)) return -inf;
    return lowest_high - highest_low;
}

// Phase where a linear segment between two openings reaches zero.
double zero_between(double phase0, double opening0, double phase1, double opening1) {
    if (!std::isfinite(opening1)) return phase0;
    return phase0 + (phase1 - phase0) * opening0 / (opening0 - opening1);
}

}  // namespace

double eye_opening(const Waveform& diff, const EyeOptions& options, double origin, const std::vector<int>& bits,
                   double phase) {
    double lowest_high = inf, highest_low = -inf;
    for (size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] < 0) continue;
        double t = origin + (static_cast<double>(k) + phase) * options.ui;
        if (!usable(diff, options, origin, t)) continue;
        double v = diff.at(t);
        if (bits[k] == 1)
            lowest_high = std::min(lowest_high, v);
        else
            highest_low = std::max(highest_low, v);
    }
    if (!std::isfinite(lowest_high) || !std::isfinite(highest_low)) return -inf;
    return lowest_high - highest_low;
}

Eye measure_eye(const Waveform& diff, const EyeOptions& options) {
    if (!(options.ui > 0)) throw Error("--ui must be positive");
    if (options.phase_steps < 4) throw Error("--phase-steps must be at least 4");

    Eye eye;
    eye.origin_s = grid_origin(diff, options);
    eye.uis = static_cast<long>(std::floor((grid_end(diff, options) - eye.origin_s) / options.ui));
    if (eye.uis < 2) throw Error(diff.name + ": fewer than two UIs in the window");

    // Scan every phase with its own decisions
    const long steps = options.phase_steps;
    std::vector<double> blind(steps);
    std::vector<int> bits;
    long best = 0;
    for (long j = 0; j < steps; ++j) {
        blind[j] = blind_opening(diff, options, eye.origin_s, eye.uis, static_cast<double>(j) / steps, bits);
        if (blind[j] > blind[best]) best = j;
    }
    eye.height_v = blind[best];
    if (!std::isfinite(eye.height_v))
        throw Error(diff.name + ": the signal never takes both signs at one phase, so there is no eye");

    // Centre the phase on a flat top. Clean signals give a plateau of equal
    // openings, and its first phase would sit at one side of the eye.
    const double flat = 1e-6;
    long before = 0, after = 0;
    while (before < steps - 1 && blind[(best - before - 1 + steps) % steps] >= eye.height_v - flat) ++before;
    while (after < steps - 1 - before && blind[(best + after + 1) % steps] >= eye.height_v - flat) ++after;
    double centre_phase = static_cast<double>(best) / steps + 0.5 * (after - before) / steps;
    eye.phase_ui = centre_phase - std::floor(centre_phase);
    blind_opening(diff, options, eye.origin_s, eye.uis, eye.phase_ui, eye.bits);
    eye.height_v = eye_opening(diff, options, eye.origin_s, eye.bits, eye.phase_ui);

    // Walk out from the best phase with its decisions held
    const double step = 1.0 / steps;
    eye.opening.resize(2 * steps + 1);
    for (long m = -steps; m <= steps; ++m)
        eye.opening[m + steps] = eye_opening(diff, options, eye.origin_s, eye.bits, eye.phase_ui + m * step);

    const long centre = steps;
    double right = 1.0, left = -1.0;
    for (long m = centre + 1; m <= 2 * steps; ++m) {
        if (eye.opening[m] <= 0) {
            right = zero_between((m - 1 - centre) * step, eye.opening[m - 1], (m - centre) * step, eye.opening[m]);
            break;
        }
    }
    for (long m = centre - 1; m >= 0; --m) {
        if (eye.opening[m] <= 0) {
            left = zero_between((m + 1 - centre) * step, eye.opening[m + 1], (m - centre) * step, eye.opening[m]);
            break;
        }
    }
    eye.width_ui = right - left;
    return eye;
}

void write_eye_traces(const std::string& path, const Waveform& diff, const EyeOptions& options, const Eye& eye) {
    std::ofstream file(path);
    if (!file) throw Error(path + ": cannot write");

    file << "# phase_ui diff_mv, one block a UI; eye_phase_ui = " << format_figure(eye.phase_ui)
         << ", eye_height_mv = " << format_figure(eye.height_v * 1e3) << "\n";
    double first = eye.phase_ui - 1.0, last = eye.phase_ui + 1.0;
    for (long k = 0; k < eye.uis; ++k) {
        double from = eye.origin_s + (k + first) * options.ui;
        double to = eye.origin_s + (k + last) * options.ui;
        auto begin = std::lower_bound(diff.time.begin(), diff.time.end(), from);
        auto end = std::upper_bound(diff.time.begin(), diff.time.end(), to);
        if (begin == end) continue;
        for (auto it = begin; it != end; ++it) {
            size_t i = static_cast<size_t>(it - diff.time.begin());
            char line[64];
            std::snprintf(line, sizeof line, "%.5f %.4f\n", (diff.time[i] - eye.origin_s) / options.ui - k,
                          diff.value[i] * 1e3);
            file << line;
        }
        file << "\n";
    }
    if (!file) throw Error(path + ": write failed");
}

}  // namespace meas
