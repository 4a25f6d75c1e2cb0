// Comparator trip points from clocked decisions
#include "offset.hpp"

#include "error.hpp"

#include <cmath>
#include <limits>

namespace meas {

std::vector<Decision> decisions(const Waveform& clock, const Waveform& q, const Waveform& input, Window window,
                                double level, double lead, double settle) {
    std::vector<Decision> out;
    for (double time : crossing_times(crossings(clock, level), window, Edge::rise)) {
        if (time + settle > q.stop()) throw Error("q ends before the decision at " + std::to_string(time * 1e12) + " ps settles");
        out.push_back({time, input.at(time - lead), q.at(time + settle) > level});
    }
    return out;
}

TripPoint trip_point(const std::vector<Decision>& decisions, const std::string& what) {
    if (decisions.empty()) throw Error(what + ": no decision in the window");
    const double none = std::numeric_limits<double>::infinity();
    TripPoint point{-none, none, 0, true};
    for (const auto& decision : decisions) {
        if (decision.high) {
            point.above = std::fmin(point.above, decision.input);
        } else {
            point.below = std::fmax(point.below, decision.input);
        }
    }
    if (std::isinf(point.above)) {
        // every decision low: the trip point lies above the highest input
        point.trip = point.below;
        point.bracketed = false;
        return point;
    }
    if (std::isinf(point.below)) {
        point.trip = point.above;
        point.bracketed = false;
        return point;
    }
    if (point.below >= point.above)
        throw Error(what + ": a low decision at " + std::to_string(point.below * 1e3) + " mV sits above a high one at " +
                    std::to_string(point.above * 1e3) + " mV");
    point.trip = 0.5 * (point.below + point.above);
    return point;
}

double mean_input(const std::vector<Decision>& decisions, const std::string& what) {
    if (decisions.empty()) throw Error(what + ": no decision in the window");
    double sum = 0;
    for (const auto& decision : decisions) sum += decision.input;
    return sum / decisions.size();
}

}  // namespace meas
