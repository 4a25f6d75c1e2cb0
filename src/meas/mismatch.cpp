// Fixed-seed threshold mismatch
#include "mismatch.hpp"

#include "error.hpp"

#include <cmath>

namespace meas {

namespace {

std::uint64_t mix(std::uint64_t x) {
    x += 0x9e3779b97f4a7c15ULL;
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

std::uint64_t fnv1a(const std::string& text) {
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 0x100000001b3ULL;
    }
    return hash;
}

// uniform in (0, 1), never 0
double uniform(std::uint64_t bits) { return (static_cast<double>(bits >> 11) + 0.5) * 0x1.0p-53; }

}  // namespace

double mismatch_normal(std::uint64_t seed, const std::string& path) {
    if (path.empty()) throw Error("mismatch draw for an empty device path");

    // Box-Muller on two words of a splitmix stream keyed by seed and path
    std::uint64_t state = mix(mix(seed) ^ fnv1a(path));
    double u1 = uniform(mix(state));
    double u2 = uniform(mix(state + 1));
    const double pi = 3.14159265358979323846;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * pi * u2);
}

double threshold_offset(std::uint64_t seed, const std::string& path, double fins, double sigma_one_fin) {
    if (!(fins >= 1)) throw Error("device " + path + " has fewer than one fin");
    return sigma_one_fin / std::sqrt(fins) * mismatch_normal(seed, path);
}

}  // namespace meas
