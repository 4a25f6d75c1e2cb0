// ngspice wrdata tables
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

// Read the named columns of a table written by wrdata with wr_singlescale and
// wr_vecnames. Names match exactly, then ignoring case, then with or without
// the v() around a node name.
std::vector<Waveform> read_columns(const std::string& path, const std::vector<std::string>& names);

Waveform read_column(const std::string& path, const std::string& name);

}  // namespace meas
