// Comparator trip points from clocked decisions
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

struct Decision {
    double time;
    double input;
    bool high;
};

// One decision a rising clock crossing inside the window: the input `lead`
// before the crossing, and q `settle` after it against the level.
std::vector<Decision> decisions(const Waveform& clock, const Waveform& q, const Waveform& input, Window window,
                                double level, double lead, double settle);

struct TripPoint {
    double below;  // highest input decided low
    double above;  // lowest input decided high
    double trip;   // half way between them, or the outermost input when not bracketed
    bool bracketed;
};

// Trip point bracketed by the decisions. When every decision went one way the
// trip point lies beyond them, and trip is the input farthest that way, a bound
// on its distance. It fails without decisions, or when a low decision sits
// above a high one.
TripPoint trip_point(const std::vector<Decision>& decisions, const std::string& what);

// Mean input over the decisions.
double mean_input(const std::vector<Decision>& decisions, const std::string& what);

}  // namespace meas
