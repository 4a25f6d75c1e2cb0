// Stimulus read back for a replay
#pragma once

#include "bits.hpp"

#include <string>
#include <vector>

namespace meas {

struct PwlPoint {
    double time = 0;
    double value = 0;
};

// Points of the PWL voltage source NAME in a deck fragment, as tisdq-stim writes it. A level
// may be a {..} expression in which vdd stands for the given supply.
std::vector<PwlPoint> read_pwl(const std::string& text, const std::string& name, double vdd,
                               const std::string& origin);
std::vector<PwlPoint> read_pwl_file(const std::string& path, const std::string& name, double vdd);

// The line on a UI grid: bit k is high when the line is above the threshold at
// origin + (k + 0.5) ui. Every threshold crossing must lie within tolerance of a UI
// boundary, so that the bits describe the line exactly.
Bits pwl_bits(const std::vector<PwlPoint>& points, double origin, double ui, long count, double threshold,
              double tolerance);

// Model figure against the transistor figure, as a share of the transistor figure: 100 |m - s| / s.
double agreement_pct(double model, double schematic);

}  // namespace meas
