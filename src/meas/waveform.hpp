// Sampled waveforms
#pragma once

#include <limits>
#include <string>
#include <vector>

namespace meas {

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();

    bool contains(double time) const { return time >= from && time <= to; }
};

struct Waveform {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    bool empty() const { return time.empty(); }
    double start() const { return time.front(); }
    double stop() const { return time.back(); }

    // Linear interpolation, held flat outside the sampled span.
    double at(double t) const;
};

// Point-by-point difference of two waveforms on the same time base.
Waveform difference(const Waveform& plus, const Waveform& minus);

enum class Edge { rise, fall };

struct Crossing {
    double time;
    Edge edge;
};

// Every crossing of the level, linearly interpolated between samples. A sample
// exactly at the level counts as high, so rising and falling crossings alternate.
std::vector<Crossing> crossings(const Waveform& wave, double level);

// Crossings inside a window, optionally of one direction only.
std::vector<double> crossing_times(const std::vector<Crossing>& all, Window window, Edge edge);
std::vector<double> crossing_times(const std::vector<Crossing>& all, Window window);

}  // namespace meas
