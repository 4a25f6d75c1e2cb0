// Fixed-seed threshold mismatch
#pragma once

#include <cstdint>
#include <string>

namespace meas {

// A standard normal value drawn from the seed and a device path alone, so the
// draw does not depend on netlist order or on the other devices.
double mismatch_normal(std::uint64_t seed, const std::string& path);

// Threshold offset of one device in volts: sigma_one_fin / sqrt(fins) times
// the normal value of its path.
double threshold_offset(std::uint64_t seed, const std::string& path, double fins, double sigma_one_fin);

}  // namespace meas
