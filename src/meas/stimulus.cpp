// PWL stimulus for ngspice
#include "stimulus.hpp"

#include "error.hpp"
#include "number.hpp"
#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace meas {

namespace {

std::string time_token(double t) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", t);
    return buffer;
}

}  // namespace

Pwl::Pwl(int initial, double rise) : rise_(rise), state_(initial) {
    if (!(rise > 0)) throw Error("--rise must be positive");
    points_.push_back({0.0, initial});
}

void Pwl::set(double time, int state) {
    if (state == state_) return;
    double begin = time - rise_ / 2, end = time + rise_ / 2;
    if (begin <= points_.back().first) {
        char where[80];
        std::snprintf(where, sizeof where, "an edge at %.6g s", time);
        if (points_.size() == 1)
            throw Error(std::string(where) + " starts before time 0 (raise --delay)");
        throw Error(std::string(where) + " starts before the previous edge ends (the rise time is too long)");
    }
    points_.push_back({begin, state_});
    points_.push_back({end, state});
    state_ = state;
}

std::string level_token(const std::string& text, const std::string& what) {
    if (text.size() > 2 && text.front() == '{' && text.back() == '}') return text;
    return format_figure(parse_number(text, what));
}

std::string source_text(const SourceNames& names, const Pwl& pwl, const Levels& levels) {
    if (names.name.empty() || names.plus.empty()) throw Error("a source needs a name and a plus node");
    std::string name = names.name;
    if (name[0] != 'V' && name[0] != 'v') name = "V" + name;

    std::string text = name + " " + names.plus + " " + names.minus + " PWL(\n";
    const auto& points = pwl.points();
    for (size_t k = 0; k < points.size(); k += 4) {
        text += "+";
        for (size_t m = k; m < points.size() && m < k + 4; ++m)
            text += " " + time_token(points[m].first) + " " + (points[m].second ? levels.high : levels.low);
        text += "\n";
    }
    text += "+ )\n";
    return text;
}

Pwl bits_pwl(const Bits& bits, double ui, double rise, double delay) {
    if (bits.empty()) throw Error("no bits to write");
    if (!(ui > 0)) throw Error("--ui must be positive");
    if (!(rise < ui)) throw Error("--rise must be shorter than a UI");

    Pwl pwl(bits[0], rise);
    for (size_t k = 1; k < bits.size(); ++k) pwl.set(delay + static_cast<double>(k) * ui, bits[k]);
    return pwl;
}

double BurstTiming::length() const {
    return period * static_cast<double>(static_periods + toggle_periods + data_periods + post_periods + tail_periods);
}

double BurstTiming::start(long burst) const {
    return delay + static_cast<double>(burst) * (length() + gap);
}

double BurstTiming::data_start(long burst) const {
    return start(burst) + period * static_cast<double>(static_periods + toggle_periods);
}

void check_timing(const BurstTiming& timing) {
    if (!(timing.period > 0)) throw Error("--period must be positive");
    if (!(timing.duty_pct > 0 && timing.duty_pct < 100)) throw Error("--duty must lie between 0 and 100 %");
    if (timing.static_periods < 0 || timing.toggle_periods < 0 || timing.data_periods < 1 ||
        timing.post_periods < 0 || timing.tail_periods < 0)
        throw Error("period counts must not be negative, and a burst needs data periods");
    if (timing.bursts < 1) throw Error("--bursts must be at least 1");
    if (timing.gap < 0) throw Error("--gap must not be negative");

    double shortest = std::fmin(timing.duty_pct, 100 - timing.duty_pct) / 100 * timing.period;
    if (!(timing.rise < shortest)) throw Error("--rise must be shorter than the shorter half of a strobe period");
}

Strobe strobe_pwl(const BurstTiming& timing) {
    check_timing(timing);
    Strobe strobe{Pwl(0, timing.rise), Pwl(1, timing.rise), Pwl(0, timing.rise)};
    double high = timing.duty_pct / 100 * timing.period;
    long toggling = timing.toggle_periods + timing.data_periods + timing.post_periods;

    for (long b = 0; b < timing.bursts; ++b) {
        double start = timing.start(b);
        strobe.enable.set(start, 1);

        // Toggle through preamble, data and postamble
        for (long p = 0; p < toggling; ++p) {
            double rise = start + timing.period * static_cast<double>(timing.static_periods + p);
            strobe.true_line.set(rise, 1);
            strobe.complement.set(rise, 0);
            strobe.true_line.set(rise + high, 0);
            strobe.complement.set(rise + high, 1);
        }

        strobe.enable.set(start + timing.length(), 0);
    }
    return strobe;
}

DataBurst burst_pwl(const BurstTiming& timing, const std::vector<unsigned>& seeds, int idle, long skip) {
    check_timing(timing);
    if (seeds.empty()) throw Error("--seed is missing");
    if (seeds.size() > 1 && static_cast<long>(seeds.size()) != timing.bursts)
        throw Error("give one seed, or one seed for each burst");

    double ui = timing.period / 2;
    if (!(timing.rise < ui)) throw Error("--rise must be shorter than a UI (half a period)");

    if (skip < 0) throw Error("--skip must not be negative");
    if (skip > 0 && seeds.size() > 1) throw Error("--skip needs one seed running on across the bursts");

    DataBurst burst{Pwl(idle, timing.rise), Pwl(0, timing.rise), {}};
    Prbs7 generator(seeds[0]);
    generator.take(skip);
    long count = 2 * timing.data_periods;
    for (long b = 0; b < timing.bursts; ++b) {
        if (seeds.size() > 1) generator = Prbs7(seeds[b]);
        Bits bits = generator.take(count);

        double start = timing.start(b), data = timing.data_start(b);
        burst.enable.set(start, 1);
        for (long k = 0; k < count; ++k) burst.data.set(data + static_cast<double>(k) * ui, bits[k]);
        burst.data.set(data + static_cast<double>(count) * ui, idle);
        burst.enable.set(start + timing.length(), 0);
        burst.sent.push_back(bits);
    }
    return burst;
}

Coverage prbs7_coverage(unsigned seed, long skip, long count) {
    Prbs7 generator(seed);
    generator.take(skip);
    std::vector<long> sends(128, 0);
    for (long k = 0; k < count; ++k) {
        generator.next();
        ++sends[generator.state()];
    }
    Coverage coverage;
    coverage.least_sends = count;
    for (unsigned state = 1; state < 128; ++state) {
        if (sends[state] > 0) ++coverage.positions;
        coverage.least_sends = std::min(coverage.least_sends, sends[state]);
    }
    return coverage;
}

}  // namespace meas
