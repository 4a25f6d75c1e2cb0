// Measurement errors
#pragma once

#include <stdexcept>
#include <string>

namespace meas {

// Every input or measurement failure is reported through this type, so the
// tools can turn it into exit code 2 before any figure is printed.
struct Error : std::runtime_error {
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace meas
