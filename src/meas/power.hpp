// Supply power
#pragma once

#include "waveform.hpp"

namespace meas {

struct Power {
    double power_w = 0;   // delivered, positive
    double energy_j = 0;  // over the window
    double span_s = 0;
};

// The current is a source branch current, negative while the source delivers.
Power measure_power(const Waveform& current, double vdd, Window window);

}  // namespace meas
