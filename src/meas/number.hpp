// Number parsing
#pragma once

#include <string>

namespace meas {

// Parse a number with an optional SPICE scale suffix (83.33p, 1.5n, 2meg).
double parse_number(const std::string& text, const std::string& what);

// Parse a whole number.
long parse_integer(const std::string& text, const std::string& what);

// Format a figure for a `name = value` line.
std::string format_figure(double value);

}  // namespace meas
