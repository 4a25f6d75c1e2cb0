// Codes from measured delays
#include "codes.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace meas {

namespace {

double delay_at(const std::vector<std::pair<long, double>>& delays, double code) {
    size_t k = 1;
    while (k + 1 < delays.size() && code > static_cast<double>(delays[k].first)) ++k;
    const auto& a = delays[k - 1];
    const auto& b = delays[k];
    return a.second + (b.second - a.second) * (code - static_cast<double>(a.first)) / static_cast<double>(b.first - a.first);
}

}  // namespace

GateCode gate_code(const std::vector<std::pair<long, double>>& delays, long codes, double target, double grid) {
    if (delays.size() < 2) throw Error("the gate table needs two codes or more");
    if (!(grid > 0)) throw Error("--grid must be positive");
    for (size_t k = 1; k < delays.size(); ++k)
        if (delays[k].first <= delays[k - 1].first || delays[k].second <= delays[k - 1].second)
            throw Error("the gate table must rise with the code");
    if (delays.front().first != 0 || delays.back().first != codes - 1)
        throw Error("the gate table must hold codes 0 and " + std::to_string(codes - 1));
    double span = delays.back().second - delays.front().second;
    if (span < grid) throw Error("the fine delay spans less than the controller grid");

    GateCode result;
    result.enable_s = std::floor((target - delays.front().second) / grid) * grid;
    double wanted = target - result.enable_s;

    // Nearest code on the interpolated table
    double best = std::numeric_limits<double>::infinity();
    for (long code = 0; code < codes; ++code) {
        double error = delay_at(delays, static_cast<double>(code)) - wanted;
        if (std::fabs(error) < std::fabs(best)) {
            best = error;
            result.code = code;
        }
    }
    result.residual_s = best;
    return result;
}

long centre_code(double clock_s, double centre_s, double ui, double slope_s, long reference, long codes,
                 double extra_s) {
    if (!(ui > 0)) throw Error("--ui must be positive");
    if (!(slope_s > 0)) throw Error("the delay line must delay more at higher codes");
    if (reference < 0 || reference >= codes) throw Error("the reference code lies outside the code range");

    // Nearest centre, within half a UI either way
    double error = (centre_s - clock_s) / ui;
    error -= std::floor(error + 0.5);
    double move = error * ui + extra_s;
    long code = reference + std::lround(move / slope_s);
    if (code < 0 || code >= codes)
        throw Error("the centre needs code " + std::to_string(code) + ", outside 0 to " + std::to_string(codes - 1));
    return code;
}

}  // namespace meas
