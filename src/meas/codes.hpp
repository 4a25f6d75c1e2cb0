// Codes from measured delays
#pragma once

#include <utility>
#include <vector>

namespace meas {

struct GateCode {
    double enable_s = 0;  // en rise, on the controller grid
    long code = 0;
    double residual_s = 0;  // opening time minus the target, on the interpolated table
};

// en rises on a grid and the fine delay adds delays[code] (measured at two or
// more codes, interpolated between them). The latest grid time from which the
// fine delay still reaches the target is taken, then the nearest code.
GateCode gate_code(const std::vector<std::pair<long, double>>& delays, long codes, double target, double grid);

// Delay code that moves a clock edge onto the nearest eye centre, from a
// reference code and a slope in s a code; extra_s is added to the move.
long centre_code(double clock_s, double centre_s, double ui, double slope_s, long reference, long codes,
                 double extra_s);

}  // namespace meas
