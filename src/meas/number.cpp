// Number parsing
#include "number.hpp"

#include "error.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace meas {

namespace {

std::string lowered(const std::string& text) {
    std::string out = text;
    for (char& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

bool scale_of(const std::string& suffix, double& scale) {
    static const struct { const char* name; double scale; } table[] = {
        {"", 1.0},    {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15},
        {"a", 1e-18},
    };
    for (const auto& entry : table) {
        if (suffix == entry.name) {
            scale = entry.scale;
            return true;
        }
    }
    return false;
}

}  // namespace

double parse_number(const std::string& text, const std::string& what) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE)
        throw Error(what + ": cannot read a number from '" + text + "'");

    double scale = 1.0;
    if (!scale_of(lowered(end), scale))
        throw Error(what + ": unknown suffix in '" + text + "'");

    value *= scale;
    if (!std::isfinite(value)) throw Error(what + ": '" + text + "' is not finite");
    return value;
}

long parse_integer(const std::string& text, const std::string& what) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 0);
    if (end == begin || *end != '\0' || errno == ERANGE)
        throw Error(what + ": cannot read a whole number from '" + text + "'");
    return value;
}

std::string format_figure(double value) {
    char buffer[64];
    if (value == std::floor(value) && std::fabs(value) < 1e15)
        std::snprintf(buffer, sizeof buffer, "%.0f", value);
    else
        std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}  // namespace meas
