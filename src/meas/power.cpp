// Supply power
#include "power.hpp"

#include "error.hpp"

#include <algorithm>

namespace meas {

Power measure_power(const Waveform& current, double vdd, Window window) {
    double from = std::max(window.from, current.start());
    double to = std::min(window.to, current.stop());
    if (!(to > from)) throw Error(current.name + ": the window holds no samples");

    // Integrate the current by trapezoids, clipped to the window
    double charge = 0;
    double t_previous = from, i_previous = current.at(from);
    auto begin = std::upper_bound(current.time.begin(), current.time.end(), from);
    for (auto it = begin; it != current.time.end() && *it < to; ++it) {
        size_t k = static_cast<size_t>(it - current.time.begin());
        charge += 0.5 * (i_previous + current.value[k]) * (*it - t_previous);
        t_previous = *it;
        i_previous = current.value[k];
    }
    charge += 0.5 * (i_previous + current.at(to)) * (to - t_previous);

    Power power;
    power.span_s = to - from;
    power.energy_j = -charge * vdd;
    power.power_w = power.energy_j / power.span_s;
    return power;
}

}  // namespace meas
