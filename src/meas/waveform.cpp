// Sampled waveforms
#include "waveform.hpp"

#include "error.hpp"

#include <algorithm>

namespace meas {

double Waveform::at(double t) const {
    if (time.empty()) throw Error(name + ": no samples");
    if (t <= time.front()) return value.front();
    if (t >= time.back()) return value.back();

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    size_t i = static_cast<size_t>(upper - time.begin());
    double t0 = time[i - 1], t1 = time[i];
    double fraction = (t - t0) / (t1 - t0);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

Waveform difference(const Waveform& plus, const Waveform& minus) {
    if (plus.time != minus.time) throw Error(plus.name + " and " + minus.name + " have different time bases");
    Waveform out;
    out.name = plus.name + "-" + minus.name;
    out.time = plus.time;
    out.value.resize(plus.value.size());
    for (size_t i = 0; i < plus.value.size(); ++i) out.value[i] = plus.value[i] - minus.value[i];
    return out;
}

std::vector<Crossing> crossings(const Waveform& wave, double level) {
    std::vector<Crossing> out;
    for (size_t i = 1; i < wave.time.size(); ++i) {
        bool was_high = wave.value[i - 1] >= level;
        bool is_high = wave.value[i] >= level;
        if (was_high == is_high) continue;

        double v0 = wave.value[i - 1], v1 = wave.value[i];
        double t0 = wave.time[i - 1], t1 = wave.time[i];
        double t = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        out.push_back({t, is_high ? Edge::rise : Edge::fall});
    }
    return out;
}

std::vector<double> crossing_times(const std::vector<Crossing>& all, Window window, Edge edge) {
    std::vector<double> out;
    for (const Crossing& crossing : all)
        if (crossing.edge == edge && window.contains(crossing.time)) out.push_back(crossing.time);
    return out;
}

std::vector<double> crossing_times(const std::vector<Crossing>& all, Window window) {
    std::vector<double> out;
    for (const Crossing& crossing : all)
        if (window.contains(crossing.time)) out.push_back(crossing.time);
    return out;
}

}  // namespace meas
